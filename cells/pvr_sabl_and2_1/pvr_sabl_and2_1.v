// pvr_sabl_and2_1: SABL reference AND/NAND gate, functional model without delays

module pvr_sabl_and2_1 (A, A_N, B, B_N, CLK, Y, Y_N);
  input A, A_N, B, B_N, CLK;
  output Y, Y_N;

  // Y_N follows the pull-down network itself, which equals A_N | B_N for valid inputs but waits
  // for B when A_N arrives first
  assign Y = CLK & A & B;
  assign Y_N = CLK & (B_N | (A_N & B));
endmodule
