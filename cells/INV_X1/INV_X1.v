// Inverter, Y = !A.
`timescale 1ns/1ps
`celldefine
module INV_X1 (A, Y);
  input A;
  output Y;

  not (Y, A);

  // SPECIFY BLOCK
  // Written by char/specify.py from the tt Liberty (cell_rise and cell_fall at slew index 2, load index 2).
  specify
    (A => Y) = (0.198, 0.175);
  endspecify
endmodule
`endcelldefine
