module pvr_bad_nomodel (A, Y);
  input A;
  output Y;
  assign Y = ~A;
endmodule
