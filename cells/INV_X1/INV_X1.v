// Inverter, Y = !A.
`timescale 1ns/1ps
`celldefine
module INV_X1 (A, Y);
  input A;
  output Y;

  not (Y, A);

  // SPECIFY BLOCK
  // Written by char/specify.py from the tt Liberty (cell_rise and cell_fall at slew 0.174 ns and load 0.039 pF at X1, scaled by drive).
  specify
    (A => Y) = (0.198, 0.175);
  endspecify
endmodule
`endcelldefine
