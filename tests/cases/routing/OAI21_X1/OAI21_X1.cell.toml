[cell]
name = "OAI21_X1"
kind = "logic"

[pins]
A1 = "input"
A2 = "input"
B1 = "input"
Y = "output"
VDD = "power"
VSS = "ground"

[function]
Y = "!((A1|A2) & B1)"
