// Central block: pvr_phase3_1 steps a chain of TDPL gates (AND, then XOR, then AND) through
// charge, evaluate, discharge and release. A kit XOR of the last gate's rails marks a valid
// result, and the C-element joins it with a request into an acknowledge.

module central (clk, reset_n, a, a_n, b, b_n, c, c_n, d, d_n, req, y, y_n, ack, ack_n);
  input clk, reset_n, a, a_n, b, b_n, c, c_n, d, d_n, req;
  output y, y_n, ack, ack_n;
  wire eval, discharge, t, t_n, u, u_n, valid;

  // phase controller
  pvr_phase3_1 u_phase (.CLK(clk), .RESET_N(reset_n), .EVAL(eval), .DISCHARGE(discharge));

  // TDPL chain
  pvr_tdpl_and2_1 u_and (.A(a), .A_N(a_n), .B(b), .B_N(b_n), .EVAL(eval), .DISCHARGE(discharge),
                         .Y(t), .Y_N(t_n));
  pvr_tdpl_xor2_1 u_xor (.A(t), .A_N(t_n), .B(c), .B_N(c_n), .EVAL(eval), .DISCHARGE(discharge),
                         .Y(u), .Y_N(u_n));
  pvr_tdpl_and2_1 u_last (.A(u), .A_N(u_n), .B(d), .B_N(d_n), .EVAL(eval), .DISCHARGE(discharge),
                          .Y(y), .Y_N(y_n));

  // completion and handshake
  sg13g2_xor2_1 u_valid (.A(y), .B(y_n), .X(valid));
  pvr_cel2_1 u_cel (.A(valid), .B(req), .Y(ack));
  sg13g2_inv_1 u_ack_n (.A(ack), .Y(ack_n));
endmodule
