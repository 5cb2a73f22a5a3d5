[cell]
name = "NAND4_X1"
kind = "logic"

[pins]
A = "input"
B = "input"
C = "input"
D = "input"
Y = "output"
VDD = "power"
VSS = "ground"

[function]
Y = "!(A&B&C&D)"
