* pixcount BUF_X2 routing case
* X = A as an input inverter and an output inverter of two fingers in each device.
.SUBCKT BUF_X2 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN0 an A VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
MP0 an A VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=1
MN1 X an VSS VSS sg13_lv_nmos w=1.44u l=0.13u ng=2
MP1 X an VDD VDD sg13_lv_pmos w=2.12u l=0.13u ng=2
.ENDS
