// FAx1_ASAP7_75t_R whose CON drives an INVx1_ASAP7_75t_R on net c1, so that a case on c1 holds one output of a
// two-output cell while SN still switches.
module fax1_con_held (a, b, ci, s, con);
  input a, b, ci;
  output s, con;
  wire c1;
  FAx1_ASAP7_75t_R u1 (.A(a), .B(b), .CI(ci), .CON(c1), .SN(s));
  INVx1_ASAP7_75t_R u2 (.A(c1), .Y(con));
endmodule
