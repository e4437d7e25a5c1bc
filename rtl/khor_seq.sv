`timescale 1ns / 1ps

// Power-up sequencer for the divider. en is synchronised to clk by two flops, then a chain of flops that fills
// with ones steps the analog controls on in order: bias and fast charge, the core a cycle later, fast charge off,
// the output stage, and ready at cycle 11. en low clears every flop at once, so power-down needs no clock and a
// short low pulse on en restarts the whole sequence.

module khor_seq (
    input  logic clk,
    input  logic en,
    output logic bias_en,
    output logic fast_charge,
    output logic core_en,
    output logic out_en,
    output logic ready
);

  localparam int CORE_CYCLE = 1;
  localparam int CHARGE_END_CYCLE = 2;
  localparam int OUT_CYCLE = 3;
  localparam int READY_CYCLE = 11;

  // Stage k rises at the edge of cycle k - 1, counted as in the cell note, so stage 0 and stage 1 are the
  // synchroniser. A chain replaces a counter because every output must then be a flop with at most one gate
  // ahead of it, which meets 200 MHz at the kit's slowest Liberty (1.28 V).
  logic [READY_CYCLE+1:0] stage;

  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      stage       <= '0;
      fast_charge <= 1'b0;
    end else begin
      stage       <= {stage[READY_CYCLE:0], 1'b1};
      fast_charge <= stage[0] && !stage[CHARGE_END_CYCLE];
    end
  end

  // taps, each a flop of the chain
  assign bias_en = stage[1];
  assign core_en = stage[CORE_CYCLE+1];
  assign out_en  = stage[OUT_CYCLE+1];
  assign ready   = stage[READY_CYCLE+1];

endmodule
