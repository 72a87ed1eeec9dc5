// 4-bit ripple adder, timed at 20 ps input slew with 1.44 fF on each output. It instantiates one full-adder
// module per bit, since synth keeps a 4-bit add as a single $alu.
module full_adder (a, b, ci, s, co);
  input a, b, ci;
  output s, co;
  assign s = a ^ b ^ ci;
  assign co = (a & b) | (a & ci) | (b & ci);
endmodule

module adder (a, b, ci, s, co);
  input [3:0] a, b;
  input ci;
  output [3:0] s;
  output co;
  wire carry1, carry2, carry3;

  full_adder bit0 (.a(a[0]), .b(b[0]), .ci(ci), .s(s[0]), .co(carry1));
  full_adder bit1 (.a(a[1]), .b(b[1]), .ci(carry1), .s(s[1]), .co(carry2));
  full_adder bit2 (.a(a[2]), .b(b[2]), .ci(carry2), .s(s[2]), .co(carry3));
  full_adder bit3 (.a(a[3]), .b(b[3]), .ci(carry3), .s(s[3]), .co(co));
endmodule
