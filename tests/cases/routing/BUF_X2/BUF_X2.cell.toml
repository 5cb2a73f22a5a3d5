[cell]
name = "BUF_X2"
kind = "logic"

[pins]
A = "input"
X = "output"
VDD = "power"
VSS = "ground"

[function]
X = "A"
