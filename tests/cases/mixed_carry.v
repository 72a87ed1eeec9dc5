// Two full adders in a carry chain and a NAND gate, timed at 20 ps input slew with 1.44 fF on y and 0 fF on z.
// The low bit adds a fixed carry-in and its sum is never read, as RTL often leaves them, and the threshold swap
// of mixed_carry.ys puts the three flavours on the slowest path.
module full_adder (a, b, ci, s, co);
  input a, b, ci;
  output s, co;
  assign s = a ^ b ^ ci;
  assign co = (a & b) | (a & ci) | (b & ci);
endmodule

module mixed_carry (a, b, c, d, e, y, z);
  input a, b, c, d, e;
  output y, z;
  wire carry, sum, unused;

  full_adder low (.a(a), .b(b), .ci(1'b1), .s(unused), .co(carry));
  full_adder high (.a(c), .b(d), .ci(carry), .s(sum), .co(z));
  assign y = ~(sum & e);
endmodule
