[cell]
name = "DLHQ_X1"
kind = "logic"

[pins]
D = "input"
GATE = "input"
Q = "output"
VDD = "power"
VSS = "ground"

# No [function], because Q holds its state and no Boolean expression of the inputs gives it.
