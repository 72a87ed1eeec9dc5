// One NAND2xp5_ASAP7_75t_R with B tied to 1'b1, so that Y follows A inverted.
module nand_tied (a, y);
  input a;
  output y;

  NAND2xp5_ASAP7_75t_R u1 (.A(a), .B(1'b1), .Y(y));
endmodule
