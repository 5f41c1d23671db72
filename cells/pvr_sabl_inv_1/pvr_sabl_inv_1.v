// pvr_sabl_inv_1: SABL reference dual-rail inverter, functional model without delays

module pvr_sabl_inv_1 (A, A_N, CLK, Y, Y_N);
  input A, A_N, CLK;
  output Y, Y_N;

  assign Y = CLK & A_N;
  assign Y_N = CLK & A;
endmodule
