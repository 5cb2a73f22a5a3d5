[cell]
name = "INV_X1"
kind = "logic"
sites = 3

[pins]
A = "input"
Y = "output"
VDD = "power"
VSS = "ground"

# Y is missing, so the characteriser has no function to follow
[function]
A = "!A"
