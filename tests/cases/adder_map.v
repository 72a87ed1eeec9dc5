// FAx1_ASAP7_75t_R gives CON and SN both inverted, and a full adder with every input inverted gives both
// outputs inverted. So a bit either takes true inputs and inverts its outputs (full_adder) or inverts its
// inputs and gives true outputs (full_adder_inverted). The adder script alternates the two along the carry
// chain and then removes the inverter pair this leaves on every other carry.
module full_adder (a, b, ci, s, co);
  input a, b, ci;
  output s, co;
  wire \_TECHMAP_REPLACE_.sum_n ;
  wire \_TECHMAP_REPLACE_.carry_n ;

  FAx1_ASAP7_75t_R _TECHMAP_REPLACE_ (.A(a), .B(b), .CI(ci), .SN(\_TECHMAP_REPLACE_.sum_n ),
                                      .CON(\_TECHMAP_REPLACE_.carry_n ));
  \$_NOT_ \_TECHMAP_REPLACE_.sum_inverter (.A(\_TECHMAP_REPLACE_.sum_n ), .Y(s));
  \$_NOT_ \_TECHMAP_REPLACE_.carry_inverter (.A(\_TECHMAP_REPLACE_.carry_n ), .Y(co));
endmodule

module full_adder_inverted (a, b, ci, s, co);
  input a, b, ci;
  output s, co;
  wire \_TECHMAP_REPLACE_.a_n ;
  wire \_TECHMAP_REPLACE_.b_n ;
  wire \_TECHMAP_REPLACE_.ci_n ;

  \$_NOT_ \_TECHMAP_REPLACE_.a_inverter (.A(a), .Y(\_TECHMAP_REPLACE_.a_n ));
  \$_NOT_ \_TECHMAP_REPLACE_.b_inverter (.A(b), .Y(\_TECHMAP_REPLACE_.b_n ));
  \$_NOT_ \_TECHMAP_REPLACE_.carry_inverter (.A(ci), .Y(\_TECHMAP_REPLACE_.ci_n ));
  FAx1_ASAP7_75t_R _TECHMAP_REPLACE_ (.A(\_TECHMAP_REPLACE_.a_n ), .B(\_TECHMAP_REPLACE_.b_n ),
                                      .CI(\_TECHMAP_REPLACE_.ci_n ), .SN(s), .CON(co));
endmodule
