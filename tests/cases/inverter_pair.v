// Two inverters in series whose middle net drives nothing else, found by extract and then joined into a
// wire. extract matches no pair whose middle net is a port or has a second load.
module inverter_pair (a, y);
  input a;
  output y;
  wire middle;

  \$_NOT_ first (.A(a), .Y(middle));
  \$_NOT_ second (.A(middle), .Y(y));
endmodule
