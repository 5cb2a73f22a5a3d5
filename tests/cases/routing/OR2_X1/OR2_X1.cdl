* pixcount OR2_X1 routing case
* X = A | B as a NOR2 stage and an output inverter.
.SUBCKT OR2_X1 A B X VDD VSS
*.PININFO A:I B:I X:O VDD:B VSS:B
MN0 y A VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
MN1 y B VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
MP0 p0 A VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
MP1 y B p0 VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
MN2 X y VSS VSS sg13_lv_nmos w=0.72u l=0.13u ng=1
MP2 X y VDD VDD sg13_lv_pmos w=1.06u l=0.13u ng=1
.ENDS
