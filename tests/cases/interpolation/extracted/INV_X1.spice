* INV_X1 ports for runs on the fake ngspice
.subckt INV_X1 A Y VDD VSS
.ends
