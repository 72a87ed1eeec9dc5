// Inverters and two-input XOR gates onto the written library, ahead of abc, so that abc cannot rebuild an
// XOR from other cells.
module \$_NOT_ (A, Y);
  input A;
  output Y;

  INVx1_ASAP7_75t_R _TECHMAP_REPLACE_ (.A(A), .Y(Y));
endmodule

module \$_XOR_ (A, B, Y);
  input A, B;
  output Y;

  XOR2xp5_ASAP7_75t_R _TECHMAP_REPLACE_ (.A(A), .B(B), .Y(Y));
endmodule

module \$_XNOR_ (A, B, Y);
  input A, B;
  output Y;
  wire \_TECHMAP_REPLACE_.xor ;

  XOR2xp5_ASAP7_75t_R \_TECHMAP_REPLACE_.gate (.A(A), .B(B), .Y(\_TECHMAP_REPLACE_.xor ));
  INVx1_ASAP7_75t_R \_TECHMAP_REPLACE_.inverter (.A(\_TECHMAP_REPLACE_.xor ), .Y(Y));
endmodule
