[cell]
name = "OR2_X1"
kind = "logic"

[pins]
A = "input"
B = "input"
X = "output"
VDD = "power"
VSS = "ground"

[function]
X = "A|B"
