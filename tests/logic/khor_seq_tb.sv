`timescale 1ns / 1ps

// Self-checking bench of khor_seq with the analog model. A monitor compares the outputs with the expected
// sequence after every clock edge and every change of en or of an output, and each scenario below only drives
// en and the clock. Every miss adds one to the failure count.

module khor_seq_tb;

  localparam realtime PERIOD = 5.0;
  localparam realtime MARGIN = 0.01;
  localparam int SEED = 20240611;

  logic clk = 1'b0;
  logic clock_running = 1'b1;
  logic en;
  logic bias_en, fast_charge, core_en, out_en, ready;
  logic bias_up, locked;

  int seed = SEED;
  int edges = 0;
  int checks = 0;
  int failures = 0;
  logic monitoring = 1'b0;

  khor_seq dut (
      .clk(clk),
      .en(en),
      .bias_en(bias_en),
      .fast_charge(fast_charge),
      .core_en(core_en),
      .out_en(out_en),
      .ready(ready)
  );

  khor_analog_model analog (
      .bias_en(bias_en),
      .core_en(core_en),
      .bias_up(bias_up),
      .locked(locked)
  );

  // clock on a fixed grid, so that a stopped clock comes back in phase
  always begin
    #(PERIOD / 2);
    if (clock_running) clk = ~clk;
  end

  // rising edges with en high since en last rose; edge n is cycle n - 2 of the cell note
  always @(en) edges = 0;
  always @(posedge clk) if (en === 1'b1) edges++;

  function automatic logic [4:0] expected(input int n, input logic enable);
    if (enable !== 1'b1) return 5'b00000;
    return {n >= 2, n >= 2 && n < 4, n >= 3, n >= 5, n >= 13};
  endfunction

  function automatic string show(input logic [4:0] value);
    return $sformatf("bias_en %b fast_charge %b core_en %b out_en %b ready %b", value[4], value[3], value[2],
                     value[1], value[0]);
  endfunction

  task automatic fail(input string message);
    failures++;
    if (failures <= 40) $display("FAIL at %0.3f ns: %s", $realtime, message);
  endtask

  // monitor
  always @(posedge clk or en or bias_en or fast_charge or core_en or out_en or ready) begin
    #(MARGIN / 10);
    if (monitoring) begin
      checks++;
      if ({bias_en, fast_charge, core_en, out_en, ready} !== expected(edges, en))
        fail($sformatf("edge %0d, en %b: %s, expected %s", edges, en,
                       show({bias_en, fast_charge, core_en, out_en, ready}), show(expected(edges, en))));
    end
  end

  // ready must never lead the modelled lock
  always @(posedge ready) begin
    #(MARGIN / 10);
    if (monitoring && locked !== 1'b1) fail("ready rose before the modelled lock");
  end

  always @(negedge locked) begin
    #(MARGIN / 10);
    if (monitoring && ready !== 1'b0) fail("ready stayed high after the modelled lock was lost");
  end

  function automatic realtime offset();
    return MARGIN + (PERIOD - 2 * MARGIN) * ($unsigned($random(seed)) % 10000) / 10000.0;
  endfunction

  task automatic wait_edges(input int count);
    repeat (count) @(posedge clk);
  endtask

  // en changes land at a random point of the clock period, at least MARGIN from an edge
  task automatic raise_en();
    @(posedge clk);
    #(offset());
    en = 1'b1;
  endtask

  task automatic drop_en();
    @(posedge clk);
    #(offset());
    en = 1'b0;
  endtask

  task automatic hold_low(input int count);
    drop_en();
    wait_edges(count);
  endtask

  task automatic expect_outputs(input logic [4:0] value, input string where);
    checks++;
    if ({bias_en, fast_charge, core_en, out_en, ready} !== value)
      fail($sformatf("%s: %s, expected %s", where, show({bias_en, fast_charge, core_en, out_en, ready}),
                     show(value)));
  endtask

  int wakeups = 0;
  int lock_seen = 0;
  always @(posedge locked) lock_seen++;

  logic [4:0] held;
  realtime place;
  realtime width;

  initial begin
    // power-up with en low and the clock running
    #1 en = 1'b0;
    wait_edges(3);
    monitoring = 1'b1;

    // normal wake-up
    repeat (3) begin
      raise_en();
      wait_edges(20);
      wakeups++;
      if (locked !== 1'b1) fail("the analog model never locked");
      hold_low(3);
    end

    // short low pulse on en at every cycle, the whole sequence then restarts
    for (int n = 0; n <= 14; n++) begin
      raise_en();
      wait_edges(n);
      @(posedge clk);
      place = offset();
      if (place > PERIOD - 3 * MARGIN) place = PERIOD - 3 * MARGIN;
      width = MARGIN + (PERIOD - place - 2 * MARGIN) * ($unsigned($random(seed)) % 10000) / 10000.0;
      #(place) en = 1'b0;
      #(width) en = 1'b1;
      wait_edges(16);
      hold_low(2);
    end

    // en falling at each cycle, every output low without a clock edge
    for (int n = 0; n <= 14; n++) begin
      raise_en();
      wait_edges(n);
      drop_en();
      #(MARGIN / 2);
      expect_outputs(5'b00000, $sformatf("en fell after edge %0d", n + 1));
      wait_edges(2);
    end

    // clock stopped with en high, outputs hold and the sequence resumes
    for (int n = 0; n <= 14; n++) begin
      raise_en();
      wait_edges(n);
      #(offset()) clock_running = 1'b0;
      held = {bias_en, fast_charge, core_en, out_en, ready};
      #(40 * PERIOD);
      expect_outputs(held, $sformatf("clock stopped at edge %0d with en high", edges));
      #(offset()) clock_running = 1'b1;
      wait_edges(16 - n);
      hold_low(2);
    end

    // clock stopped, then en low: power-down without a clock, and no start until the clock returns
    for (int n = 0; n <= 14; n++) begin
      raise_en();
      wait_edges(n);
      #(offset()) clock_running = 1'b0;
      #(offset()) en = 1'b0;
      #(MARGIN / 2);
      expect_outputs(5'b00000, $sformatf("en fell after edge %0d, clock stopped", n));
      #(20 * PERIOD + offset()) en = 1'b1;
      #(20 * PERIOD);
      expect_outputs(5'b00000, "en high, clock still stopped");
      #(offset()) clock_running = 1'b1;
      wait_edges(16);
      hold_low(2);
    end

    if (lock_seen < wakeups) fail("the analog model locked fewer times than the normal wake-ups");
    monitoring = 1'b0;
    $display("%0d checks", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
