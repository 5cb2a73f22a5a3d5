* pixcount OAI22_X1 routing case
* Y = !((A1 | A2) & (B1 | B2)).
.SUBCKT OAI22_X1 A1 A2 B1 B2 Y VDD VSS
*.PININFO A1:I A2:I B1:I B2:I Y:O VDD:B VSS:B
MN0 n0 A1 VSS VSS sg13_lv_nmos w=0.72u l=0.13u ng=1
MN1 n0 A2 VSS VSS sg13_lv_nmos w=0.72u l=0.13u ng=1
MN2 Y B1 n0 VSS sg13_lv_nmos w=0.72u l=0.13u ng=1
MN3 Y B2 n0 VSS sg13_lv_nmos w=0.72u l=0.13u ng=1
MP0 p0 A1 VDD VDD sg13_lv_pmos w=1.06u l=0.13u ng=1
MP1 Y A2 p0 VDD sg13_lv_pmos w=1.06u l=0.13u ng=1
MP2 p1 B1 VDD VDD sg13_lv_pmos w=1.06u l=0.13u ng=1
MP3 Y B2 p1 VDD sg13_lv_pmos w=1.06u l=0.13u ng=1
.ENDS
