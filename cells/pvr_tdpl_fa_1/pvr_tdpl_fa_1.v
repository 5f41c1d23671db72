// pvr_tdpl_fa_1: TDPL full adder, functional model without delays

module pvr_tdpl_fa_1 (A, A_N, B, B_N, CI, CI_N, EVAL, DISCHARGE, S, S_N, CO, CO_N);
  input A, A_N, B, B_N, CI, CI_N, EVAL, DISCHARGE;
  output S, S_N, CO, CO_N;

  // Each output follows its stages' networks on the rails, which give S = A ^ B ^ CI and
  // CO = maj(A, B, CI) for valid inputs and wait while an input they need is still a spacer.
  // The inner rails are P = A ^ B, G = A & B and T = P & CI, and CO = T | (G & T_N).
  assign S = DISCHARGE | (EVAL & ((((A & B_N) | (A_N & B)) & CI_N) | (((A & B) | (A_N & B_N)) & CI)));
  assign S_N = DISCHARGE | (EVAL & ((((A & B_N) | (A_N & B)) & CI) | (((A & B) | (A_N & B_N)) & CI_N)));
  assign CO = DISCHARGE | (EVAL & ((((A & B_N) | (A_N & B)) & CI) | ((A & B) & (CI_N | (((A & B) | (A_N & B_N)) & CI)))));
  assign CO_N = DISCHARGE | (EVAL & ((B_N | (A_N & B)) & (CI_N | (((A & B) | (A_N & B_N)) & CI))));
endmodule
