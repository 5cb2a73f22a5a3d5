// Two-input NAND, Y = !(A & B).
`timescale 1ns/1ps
`celldefine
module NAND2_X1 (A, B, Y);
  input A;
  input B;
  output Y;

  nand (Y, A, B);

  // SPECIFY BLOCK
  // Written by char/specify.py from the tt Liberty (cell_rise and cell_fall at slew 0.174 ns and load 0.039 pF at X1, scaled by drive).
  specify
    (A => Y) = (0.202, 0.251);
    (B => Y) = (0.204, 0.251);
  endspecify
endmodule
`endcelldefine
