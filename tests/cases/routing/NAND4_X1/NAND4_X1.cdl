* pixcount NAND4_X1 routing case
* Y = !(A & B & C & D) with four NMOS in series.
.SUBCKT NAND4_X1 A B C D Y VDD VSS
*.PININFO A:I B:I C:I D:I Y:O VDD:B VSS:B
MN0 Y A n0 VSS sg13_lv_nmos w=0.72u l=0.13u ng=1
MN1 n0 B n1 VSS sg13_lv_nmos w=0.72u l=0.13u ng=1
MN2 n1 C n2 VSS sg13_lv_nmos w=0.72u l=0.13u ng=1
MN3 n2 D VSS VSS sg13_lv_nmos w=0.72u l=0.13u ng=1
MP0 Y A VDD VDD sg13_lv_pmos w=1.06u l=0.13u ng=1
MP1 Y B VDD VDD sg13_lv_pmos w=1.06u l=0.13u ng=1
MP2 Y C VDD VDD sg13_lv_pmos w=1.06u l=0.13u ng=1
MP3 Y D VDD VDD sg13_lv_pmos w=1.06u l=0.13u ng=1
.ENDS
