// A two-way select of NAND2xp5 gates, timed at 20 ps input slew with 1.44 fF on y. The path from a to y
// needs s high at u and low at v, so it is false, and the search drops it under the case s=1.
module false_path (a, b, s, y);
  input a, b, s;
  output y;
  wire u, sb, v, w;

  NAND2xp5_ASAP7_75t_R select_a (.A(a), .B(s), .Y(u));
  INVx1_ASAP7_75t_R select_inverter (.A(s), .Y(sb));
  NAND2xp5_ASAP7_75t_R mask (.A(u), .B(sb), .Y(v));
  NAND2xp5_ASAP7_75t_R select_b (.A(b), .B(s), .Y(w));
  NAND2xp5_ASAP7_75t_R output_gate (.A(v), .B(w), .Y(y));
endmodule
