// One FAx1 whose CON drives a port, so that the sum arrival shows the load on CON (finding R3).
module fax1_con_load (A, B, CI, CON, SN);
  input A, B, CI;
  output CON, SN;
  FAx1_ASAP7_75t_R adder (.A(A), .B(B), .CI(CI), .CON(CON), .SN(SN));
endmodule
