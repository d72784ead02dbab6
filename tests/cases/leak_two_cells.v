// Leakage test: one inverter, one flip-flop
module tomeli_cal (input CLK, input RST_N, input A, output Y, output Q);
  sg13g2_inv_1 u0 (.A(A), .Y(Y));
  sg13g2_dfrbpq_1 u1 (.CLK(CLK), .RESET_B(RST_N), .D(A), .Q(Q));
endmodule
