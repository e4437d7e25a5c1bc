`timescale 1ns / 1ps

// Behavioural stand-in for the analog part: the bias settles a fixed time after bias_en, and the core locks a
// fixed time after core_en once the bias is up. Both fall at once when their enable falls.

module khor_analog_model #(
    parameter realtime BIAS_SETTLE = 20.0,
    parameter realtime LOCK_TIME = 40.0
) (
    input  logic bias_en,
    input  logic core_en,
    output logic bias_up,
    output logic locked
);

  int bias_event = 0;
  int core_event = 0;
  logic core_timed = 1'b0;

  initial bias_up = 1'b0;

  // Each change of an enable starts a new event, and a timer that finds a newer event than its own ends quietly.
  task automatic settle_bias(input int event_number);
    #(BIAS_SETTLE);
    if (event_number == bias_event) bias_up = 1'b1;
  endtask

  task automatic time_lock(input int event_number);
    #(LOCK_TIME);
    if (event_number == core_event) core_timed = 1'b1;
  endtask

  always @(bias_en) begin
    bias_event++;
    bias_up = 1'b0;
    if (bias_en === 1'b1) fork settle_bias(bias_event); join_none
  end

  always @(core_en) begin
    core_event++;
    core_timed = 1'b0;
    if (core_en === 1'b1) fork time_lock(core_event); join_none
  end

  // a core that has had its lock time still waits for the bias
  assign locked = core_en === 1'b1 && core_timed && bias_up;

endmodule
