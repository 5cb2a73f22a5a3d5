[cell]
name = "SERIES2"
kind = "logic"

[pins]
A = "input"
B = "input"
Y = "output"
VDD = "power"
VSS = "ground"
