// INVx1_ASAP7_75t_R driving INVx1_ASAP7_75t_L, a design of two flavours whose R stage carries the L gate.
module mixed_flavours (a, y);
  input a;
  output y;
  wire middle;

  INVx1_ASAP7_75t_R first (.A(a), .Y(middle));
  INVx1_ASAP7_75t_L second (.A(middle), .Y(y));
endmodule
