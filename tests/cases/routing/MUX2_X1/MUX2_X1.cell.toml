[cell]
name = "MUX2_X1"
kind = "logic"

[pins]
A0 = "input"
A1 = "input"
S = "input"
X = "output"
VDD = "power"
VSS = "ground"

[function]
X = "S&A1 | !S&A0"
