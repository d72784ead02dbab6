// Leakage test: a netlist that does not parse
module tomeli_cal (input A, output Y)
  sg13g2_inv_1 u0 (.A(A) .Y(Y);
