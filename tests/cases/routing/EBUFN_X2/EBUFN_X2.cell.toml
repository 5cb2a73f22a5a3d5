[cell]
name = "EBUFN_X2"
kind = "logic"

[pins]
A = "input"
EN = "input"
Z = "output"
VDD = "power"
VSS = "ground"

# No [function], because Z is three-state while EN is high and the cell source has no key for that, so
# Z = "A" alone would be false.
