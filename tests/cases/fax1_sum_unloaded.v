// One FAx1_ASAP7_75t_R whose CON is an output and whose SN drives the net sum and nothing else.
module fax1_sum_unloaded (A, B, CI, CON);
  input A, B, CI;
  output CON;
  wire sum;

  FAx1_ASAP7_75t_R u1 (.A(A), .B(B), .CI(CI), .CON(CON), .SN(sum));
endmodule
