// Two-input NAND, Y = !(A & B).
`timescale 1ns/1ps
`celldefine
module NAND2_X1 (A, B, Y);
  input A;
  input B;
  output Y;

  nand (Y, A, B);

  // SPECIFY BLOCK
  // Written by char/specify.py from the tt Liberty (cell_rise and cell_fall at slew index 2, load index 2).
  specify
    (A => Y) = (0.201, 0.250);
    (B => Y) = (0.204, 0.249);
  endspecify
endmodule
`endcelldefine
