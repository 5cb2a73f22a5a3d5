* pixcount NOR3_X1 routing case
* Y = !(A | B | C) with three PMOS in series.
.SUBCKT NOR3_X1 A B C Y VDD VSS
*.PININFO A:I B:I C:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos w=0.72u l=0.13u ng=1
MN1 Y B VSS VSS sg13_lv_nmos w=0.72u l=0.13u ng=1
MN2 Y C VSS VSS sg13_lv_nmos w=0.72u l=0.13u ng=1
MP0 p0 A VDD VDD sg13_lv_pmos w=1.06u l=0.13u ng=1
MP1 p1 B p0 VDD sg13_lv_pmos w=1.06u l=0.13u ng=1
MP2 Y C p1 VDD sg13_lv_pmos w=1.06u l=0.13u ng=1
.ENDS
