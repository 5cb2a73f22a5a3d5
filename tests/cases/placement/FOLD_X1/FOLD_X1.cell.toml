[cell]
name = "FOLD_X1"
kind = "logic"

[pins]
A = "input"
B = "input"
Y = "output"
VSS = "ground"
