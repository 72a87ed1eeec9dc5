// Finding R2: INVx1_R driving a 2 um wire into INVx1_R. The wire's length is given by the test that times it.
module wire_pair (a, y);
  input a;
  output y;
  wire middle;

  INVx1_ASAP7_75t_R first (.A(a), .Y(middle));
  INVx1_ASAP7_75t_R second (.A(middle), .Y(y));
endmodule
