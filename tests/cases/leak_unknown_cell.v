// Leakage test: a cell that no Liberty holds
module tomeli_cal (input A, output Y);
  sg13g2_inv_1 u0 (.A(A), .Y(n));
  nokit_inv_1 u1 (.A(n), .Y(Y));
endmodule
