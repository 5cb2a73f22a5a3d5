* pixcount AND2_X1 routing case
* X = A & B as a NAND2 stage and an output inverter.
.SUBCKT AND2_X1 A B X VDD VSS
*.PININFO A:I B:I X:O VDD:B VSS:B
MN0 y A n0 VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
MN1 n0 B VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
MP0 y A VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
MP1 y B VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
MN2 X y VSS VSS sg13_lv_nmos w=0.72u l=0.13u ng=1
MP2 X y VDD VDD sg13_lv_pmos w=1.06u l=0.13u ng=1
.ENDS
