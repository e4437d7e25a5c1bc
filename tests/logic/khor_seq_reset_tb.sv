`timescale 1ns / 1ps

// Reset test of khor_seq. Icarus starts every flop at x, which stands for the unknown state of real flops at
// power-up. After en has been held low, with the clock stopped and with it running, every output must be a
// known 0, and each unknown output at a sample counts. A second copy shows power-up with en already high, which
// the port table forbids, and its outputs are printed but not counted.

module khor_seq_reset_tb;

  localparam realtime PERIOD = 5.0;

  logic clk = 1'b0;
  logic clock_running = 1'b0;
  logic en;
  logic [4:0] outputs;

  logic hot_clk = 1'b0;
  logic hot_en = 1'b1;
  logic [4:0] hot_outputs;

  int samples = 0;
  int unknowns = 0;

  khor_seq dut (
      .clk(clk),
      .en(en),
      .bias_en(outputs[4]),
      .fast_charge(outputs[3]),
      .core_en(outputs[2]),
      .out_en(outputs[1]),
      .ready(outputs[0])
  );

  khor_seq hot (
      .clk(hot_clk),
      .en(hot_en),
      .bias_en(hot_outputs[4]),
      .fast_charge(hot_outputs[3]),
      .core_en(hot_outputs[2]),
      .out_en(hot_outputs[1]),
      .ready(hot_outputs[0])
  );

  always begin
    #(PERIOD / 2);
    if (clock_running) clk = ~clk;
  end

  always #(PERIOD / 2) hot_clk = ~hot_clk;

  task automatic sample(input string where);
    samples++;
    for (int bit_index = 0; bit_index < 5; bit_index++)
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) unknowns++;
    if (outputs === 5'b00000)
      $display("reset sample %0d, %s: %b", samples, where, outputs);
    else
      $display("reset sample %0d, %s: %b, NOT ALL KNOWN 0", samples, where, outputs);
  endtask

  // power-up with en already high, forbidden by the port table
  initial begin
    $display({"not gating, forbidden case: power-up with en already high, ",
              "outputs as bias_en fast_charge core_en out_en ready"});
    #1 $display("not gating, forbidden case: at power-up, before any clock edge: %b", hot_outputs);
    for (int edge_count = 1; edge_count <= 14; edge_count++) begin
      @(posedge hot_clk) #1;
      $display("not gating, forbidden case: after clock edge %0d: %b", edge_count, hot_outputs);
    end
    #1 hot_en = 1'b0;
    #1 $display("not gating, forbidden case: after en fell: %b", hot_outputs);
  end

  initial begin
    // en low from power-up; the first nanosecond, with en undriven, stands for the supply ramp
    #1 en = 1'b0;
    #(20 * PERIOD);
    sample("en held low from power-up, clock stopped");

    clock_running = 1'b1;
    #(10 * PERIOD);
    sample("en held low, clock running for 10 cycles");

    // a whole wake-up, then en held low with the clock running
    en = 1'b1;
    #(20 * PERIOD + 1.3);
    en = 1'b0;
    #(10 * PERIOD);
    sample("after a wake-up, en held low, clock running");

    // a wake-up, the clock stopped, then en held low
    en = 1'b1;
    #(20 * PERIOD + 0.7);
    clock_running = 1'b0;
    #(3 * PERIOD);
    en = 1'b0;
    #(20 * PERIOD);
    sample("after a wake-up, clock stopped, en held low");

    // en low with the clock stopped part-way through the sequence
    clock_running = 1'b1;
    en = 1'b1;
    #(6 * PERIOD + 2.1);
    clock_running = 1'b0;
    en = 1'b0;
    #(20 * PERIOD);
    sample("clock stopped part-way through a wake-up, en held low");

    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
