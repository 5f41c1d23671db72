// pvr_phase3_1: TDPL phase controller, functional model without delays
//
// Two-bit Johnson counter on the rising CLK edge. (EVAL, DISCHARGE) steps through charge (0, 0),
// evaluate (1, 0), discharge (1, 1) and release (0, 1), so that exactly one output moves per
// edge. RESET_N low clears both flip-flops at once, which is the charge step.

module pvr_phase3_1 (CLK, RESET_N, EVAL, DISCHARGE);
  input CLK, RESET_N;
  output EVAL, DISCHARGE;
  reg EVAL, DISCHARGE;

  always @(posedge CLK or negedge RESET_N)
    if (!RESET_N) begin
      EVAL <= 1'b0;
      DISCHARGE <= 1'b0;
    end else begin
      EVAL <= !DISCHARGE;
      DISCHARGE <= EVAL;
    end
endmodule
