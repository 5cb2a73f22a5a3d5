[cell]
name = "NAND2_X1"
kind = "logic"
sites = 4

[pins]
A = "input"
B = "input"
Y = "output"
VDD = "power"
VSS = "ground"

# B is an input that the function never reads
[function]
Y = "!A"
