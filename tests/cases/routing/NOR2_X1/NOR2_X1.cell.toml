[cell]
name = "NOR2_X1"
kind = "logic"

[pins]
A = "input"
B = "input"
Y = "output"
VDD = "power"
VSS = "ground"

[function]
Y = "!(A|B)"
