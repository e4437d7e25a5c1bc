// khor_ilfd: behavioural model of the KHOR divider core, its injection and its input stage

`include "constants.vams"
`include "disciplines.vams"

module khor_ilfd(lo_p, lo_n, c1p, c1n, c2p, c2n);
    inout lo_p, lo_n, c1p, c1n, c2p, c2n;
    electrical lo_p, lo_n, c1p, c1n, c2p, c2n;

    // coil currents in mA, held on internal nodes
    electrical i1, i2;
    // far side of the injection coupling, and the injection gate
    electrical x1, gate;

    // coupled coils
    parameter real l1 = 6n from (0:inf);
    parameter real l2 = 6n from (0:inf);
    parameter real k = 0.75 from (-1:1);
    parameter real r1 = 4.5 from [0:inf);
    parameter real r2 = 4.5 from [0:inf);

    // tank capacitance and loss conductance across each coil
    parameter real c1 = 0.3p from (0:inf);
    parameter real c2 = 0.3p from (0:inf);
    parameter real g1 = 0.0;
    parameter real g2 = 0.0;

    // winding capacitance between like ends of the two coils (c1p to c2p, c1n to c2n), which the wanted
    // mode does not charge
    parameter real cx = 0.0 from [0:inf);

    // cross-coupled pairs, i = -isat tanh(g0 v / isat)
    parameter real g0a = 10m from (0:inf);
    parameter real isata = 2m from (0:inf);
    parameter real g0b = 10m from (0:inf);
    parameter real isatb = 2m from (0:inf);

    // injection device behind the coupling capacitance, its channel current the forward less the reverse
    // part. Each part is gmax od^2 / (vk + od), square-law below the overdrive vk and linear above it, with
    // the overdrive od = slope ln(1 + exp((vg - n v - vt) / slope)) and v the terminal's voltage.
    parameter real cc = 0.75p from (0:inf);
    parameter real gmax = 20m from [0:inf);
    parameter real vk = 0.2 from (0:inf);
    parameter real vt = 0.4;
    parameter real slope = 0.05 from (0:inf);
    parameter real n = 1.0 from (0:inf);
    parameter real vinj = 0.6;

    // input stage: termination, then gain with one pole from the pins to the injection gate, limited
    // to vlim at the gate as the input pair's tail current switches over
    parameter real gterm = 10m from [0:inf);
    parameter real gain = 1.0;
    parameter real fpole = 10e9 from (0:inf);
    parameter real vlim = 1.0 from (0:inf);

    real mutual, v1, v2, vx, vg;

    // one direction of the channel current, at the gate voltage less n times the terminal's
    analog function real channel;
        input v;
        real v, u, overdrive;
        begin
            u = (v - vt) / slope;
            if (u > 40.0)
                overdrive = slope * u;
            else
                overdrive = slope * ln(1.0 + exp(u));
            channel = gmax * overdrive * overdrive / (vk + overdrive);
        end
    endfunction

    analog begin
        mutual = k * sqrt(l1 * l2);
        v1 = V(c1p, c1n);
        v2 = V(c2p, c2n);
        vx = V(x1, c1n);

        // coils: each node equation holds v = L di/dt + M di'/dt + R i, scaled to mA
        I(i1) <+ 1m * (1m * (l1 * ddt(V(i1)) + mutual * ddt(V(i2)) + r1 * V(i1)) - v1);
        I(i2) <+ 1m * (1m * (l2 * ddt(V(i2)) + mutual * ddt(V(i1)) + r2 * V(i2)) - v2);
        I(c1p, c1n) <+ 1m * V(i1);
        I(c2p, c2n) <+ 1m * V(i2);

        // tanks
        I(c1p, c1n) <+ c1 * ddt(v1) + g1 * v1;
        I(c2p, c2n) <+ c2 * ddt(v2) + g2 * v2;

        // like ends joined by cx each sit at half of v1 - v2 in the odd mode, as one cx / 2 across v1 - v2
        I(c1p, c1n) <+ 0.5 * cx * ddt(v1 - v2);
        I(c2p, c2n) <+ 0.5 * cx * ddt(v2 - v1);

        // negative conductance of each pair
        I(c1p, c1n) <+ -isata * tanh(g0a * v1 / isata);
        I(c2p, c2n) <+ -isatb * tanh(g0b * v2 / isatb);

        // input stage
        I(lo_p, lo_n) <+ gterm * V(lo_p, lo_n);
        I(gate) <+ 1m * (V(gate) - vlim * tanh(gain * V(lo_p, lo_n) / vlim) + ddt(V(gate)) / (`M_TWO_PI * fpole));

        // injection mixing: the channel's current at the gate voltage and the voltage across it
        vg = vinj + V(gate);
        I(c1p, x1) <+ cc * ddt(V(c1p, x1));
        I(x1, c1n) <+ channel(vg + n * vx / 2.0) - channel(vg - n * vx / 2.0);
    end
endmodule
