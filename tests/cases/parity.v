// 8-input parity, timed at 20 ps input slew with 1.44 fF on y.
module parity (x, y);
  input [7:0] x;
  output y;

  assign y = ^x;
endmodule
