// pvr_tdpl_inv_1: TDPL dual-rail inverter, functional model without delays

module pvr_tdpl_inv_1 (A, A_N, EVAL, DISCHARGE, Y, Y_N);
  input A, A_N, EVAL, DISCHARGE;
  output Y, Y_N;

  assign Y = DISCHARGE | (EVAL & A_N);
  assign Y_N = DISCHARGE | (EVAL & A);
endmodule
