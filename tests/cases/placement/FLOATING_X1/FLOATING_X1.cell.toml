[cell]
name = "FLOATING_X1"
kind = "logic"

[pins]
A = "input"
Y = "output"
VDD = "power"
VSS = "ground"
