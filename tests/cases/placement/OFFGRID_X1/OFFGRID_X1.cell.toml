[cell]
name = "OFFGRID_X1"
kind = "logic"

[pins]
A = "input"
Y = "output"
VSS = "ground"
