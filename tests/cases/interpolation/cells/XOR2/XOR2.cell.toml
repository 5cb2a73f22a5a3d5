[cell]
name = "XOR2"
kind = "logic"
sites = 6

[pins]
A = "input"
B = "input"
Y = "output"
VDD = "power"
VSS = "ground"

[function]
Y = "A^B"
