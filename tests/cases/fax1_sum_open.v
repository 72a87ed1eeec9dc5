// One FAx1_ASAP7_75t_R whose CON is an output and whose SN pin is left out of the instance.
module fax1_sum_open (A, B, CI, CON);
  input A, B, CI;
  output CON;

  FAx1_ASAP7_75t_R u1 (.A(A), .B(B), .CI(CI), .CON(CON));
endmodule
