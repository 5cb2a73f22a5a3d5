module INV_X1 (A, Y);
  input A;
  output Y;
  not (Y, A);
endmodule
