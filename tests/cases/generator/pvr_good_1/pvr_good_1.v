module pvr_good_1 (A, Y);
  input A;
  output Y;
  assign Y = ~A;
endmodule
