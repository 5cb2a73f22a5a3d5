[cell]
name = "HITLATCH_X1"
kind = "logic"

[pins]
HIT = "input"
RST = "input"
Q = "output"
VDD = "power"
VSS = "ground"

# No [function], because Q holds its state and no Boolean expression of the inputs gives it.
