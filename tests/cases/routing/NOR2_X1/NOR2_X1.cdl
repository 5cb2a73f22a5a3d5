* pixcount NOR2_X1 routing case
* Y = !(A | B).
.SUBCKT NOR2_X1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos w=0.72u l=0.13u ng=1
MN1 Y B VSS VSS sg13_lv_nmos w=0.72u l=0.13u ng=1
MP0 p0 A VDD VDD sg13_lv_pmos w=1.06u l=0.13u ng=1
MP1 Y B p0 VDD sg13_lv_pmos w=1.06u l=0.13u ng=1
.ENDS
