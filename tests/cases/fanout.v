// Finding S3 of the design review: INVx1_ASAP7_75t_R driving three INVx1_ASAP7_75t_R, timed at 20 ps
// input slew with 0.72 fF on each output.
module fanout (a, y0, y1, y2);
  input a;
  output y0, y1, y2;
  wire n;

  INVx1_ASAP7_75t_R driver (.A(a), .Y(n));
  INVx1_ASAP7_75t_R load0 (.A(n), .Y(y0));
  INVx1_ASAP7_75t_R load1 (.A(n), .Y(y1));
  INVx1_ASAP7_75t_R load2 (.A(n), .Y(y2));
endmodule
