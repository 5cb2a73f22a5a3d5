// One INV_X1 between two ports, for table lookups in OpenSTA.
module inverter (a, y);
  input a;
  output y;

  INV_X1 u1 (.A(a), .Y(y));
endmodule
