module pvr_bad_small (A, Y);
  input A;
  output Y;
  assign Y = ~A;
endmodule
