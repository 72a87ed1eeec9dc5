// INVx1_ASAP7_75t_R and INVx1_ASAP7_75t_SL on one input, each with 1.44 fF on its output, so that the two
// flavours' tables give the two delays of one flat circuit.
module flavour_pair (a, y_regular, y_super_low);
  input a;
  output y_regular, y_super_low;

  INVx1_ASAP7_75t_R regular (.A(a), .Y(y_regular));
  INVx1_ASAP7_75t_SL super_low (.A(a), .Y(y_super_low));
endmodule
