`timescale 1ns / 1ps

// Power-up sequencer for the divider. en is synchronised to clk by two flops, then a saturating counter steps
// the analog controls on in order: bias and fast charge, the core a cycle later, fast charge off, the output
// stage, and ready at cycle 11. en low clears every flop at once, so power-down needs no clock and a short low
// pulse on en restarts the whole sequence.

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

  logic [1:0] sync;
  logic [3:0] count;
  logic [3:0] next_count;

  // counter holds at zero until the synchroniser is through
  assign next_count = (sync[1] && count != 4'(READY_CYCLE)) ? count + 4'd1 : count;

  // Outputs are flops decoded from the next state, so the analog control nets never see a decoder glitch.
  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      sync        <= '0;
      count       <= '0;
      bias_en     <= 1'b0;
      fast_charge <= 1'b0;
      core_en     <= 1'b0;
      out_en      <= 1'b0;
      ready       <= 1'b0;
    end else begin
      sync        <= {sync[0], 1'b1};
      count       <= next_count;
      bias_en     <= sync[0];
      fast_charge <= sync[0] && next_count < 4'(CHARGE_END_CYCLE);
      core_en     <= sync[0] && next_count >= 4'(CORE_CYCLE);
      out_en      <= next_count >= 4'(OUT_CYCLE);
      ready       <= next_count == 4'(READY_CYCLE);
    end
  end

endmodule
