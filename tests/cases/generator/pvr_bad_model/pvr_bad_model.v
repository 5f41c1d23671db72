module pvr_bad_model (A, Y);
  input A;
  output Y;
  assign Y = ~A;
endmodule
