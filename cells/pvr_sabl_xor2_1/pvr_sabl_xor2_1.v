// pvr_sabl_xor2_1: SABL reference XOR/XNOR gate, functional model without delays

module pvr_sabl_xor2_1 (A, A_N, B, B_N, CLK, Y, Y_N);
  input A, A_N, B, B_N, CLK;
  output Y, Y_N;

  assign Y = CLK & ((A & B_N) | (A_N & B));
  assign Y_N = CLK & ((A & B) | (A_N & B_N));
endmodule
