[cell]
name = "NOR3_X1"
kind = "logic"

[pins]
A = "input"
B = "input"
C = "input"
Y = "output"
VDD = "power"
VSS = "ground"

[function]
Y = "!(A|B|C)"
