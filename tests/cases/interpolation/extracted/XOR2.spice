* XOR2 ports for runs on the fake ngspice
.subckt XOR2 A B Y VDD VSS
.ends
