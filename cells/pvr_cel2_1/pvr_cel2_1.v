// pvr_cel2_1: Muller C-element of A and B, functional model without delays

module pvr_cel2_1 (A, B, Y);
  input A, B;
  output Y;
  reg Y;

  always @(A or B)
    if (A == B)
      Y = A;
endmodule
