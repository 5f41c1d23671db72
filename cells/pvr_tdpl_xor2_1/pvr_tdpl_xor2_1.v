// pvr_tdpl_xor2_1: TDPL XOR/XNOR gate, functional model without delays

module pvr_tdpl_xor2_1 (A, A_N, B, B_N, EVAL, DISCHARGE, Y, Y_N);
  input A, A_N, B, B_N, EVAL, DISCHARGE;
  output Y, Y_N;

  assign Y = DISCHARGE | (EVAL & ((A & B_N) | (A_N & B)));
  assign Y_N = DISCHARGE | (EVAL & ((A & B) | (A_N & B_N)));
endmodule
