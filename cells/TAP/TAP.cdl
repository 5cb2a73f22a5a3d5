* pixcount TAP, well and substrate ties only
.SUBCKT TAP VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
