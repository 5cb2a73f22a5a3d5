* pixcount XOR2_X1 routing case
* X = A ^ B as y = NOR(A, B) and X = !(y | A & B).
.SUBCKT XOR2_X1 A B X VDD VSS
*.PININFO A:I B:I X:O VDD:B VSS:B
MN0 y A VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
MN1 y B VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
MP0 p0 A VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
MP1 y B p0 VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
MN2 X y VSS VSS sg13_lv_nmos w=0.72u l=0.13u ng=1
MN3 X B n0 VSS sg13_lv_nmos w=0.72u l=0.13u ng=1
MN4 n0 A VSS VSS sg13_lv_nmos w=0.72u l=0.13u ng=1
MP2 p1 A VDD VDD sg13_lv_pmos w=1.06u l=0.13u ng=1
MP3 p1 B VDD VDD sg13_lv_pmos w=1.06u l=0.13u ng=1
MP4 X y p1 VDD sg13_lv_pmos w=1.06u l=0.13u ng=1
.ENDS
