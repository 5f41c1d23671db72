module pvr_bad_grid (A, Y);
  input A;
  output Y;
  assign Y = ~A;
endmodule
