[cell]
name = "INV_X1"
kind = "logic"
sites = 3

[pins]
A = "input"
Y = "output"
VDD = "power"
VSS = "ground"

[function]
Y = "!A"
