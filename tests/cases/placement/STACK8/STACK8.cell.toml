[cell]
name = "STACK8"
kind = "logic"

[pins]
A = "input"
Y = "output"
VDD = "power"
VSS = "ground"

[function]
Y = "!A"
