[cell]
name = "INV_X4"
kind = "logic"

[pins]
A = "input"
Y = "output"
VDD = "power"
VSS = "ground"

[function]
Y = "!A"
