// INVx1_ASAP7_75t_R driving two INVx1_ASAP7_75t_R, of which the second drives the net spare and nothing else.
module unloaded_fanout (a, y);
  input a;
  output y;
  wire middle, spare;

  INVx1_ASAP7_75t_R driver (.A(a), .Y(middle));
  INVx1_ASAP7_75t_R load (.A(middle), .Y(y));
  INVx1_ASAP7_75t_R unloaded (.A(middle), .Y(spare));
endmodule
