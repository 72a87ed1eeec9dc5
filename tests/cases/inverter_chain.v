// Two INVx1_ASAP7_75t_R in a chain, the one-point check of the path timers.
module inverter_chain (A, Y);
  input A;
  output Y;
  wire n1;
  INVx1_ASAP7_75t_R first (.A(A), .Y(n1));
  INVx1_ASAP7_75t_R second (.A(n1), .Y(Y));
endmodule
