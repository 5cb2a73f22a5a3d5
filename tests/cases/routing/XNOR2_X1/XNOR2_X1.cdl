* pixcount XNOR2_X1 routing case
* Y = !(A ^ B) as nab = NAND(A, B) and Y = !(nab & (A | B)).
.SUBCKT XNOR2_X1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 nab A n0 VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
MN1 n0 B VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
MP0 nab A VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
MP1 nab B VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
MN2 Y nab n1 VSS sg13_lv_nmos w=0.72u l=0.13u ng=1
MN3 n1 B VSS VSS sg13_lv_nmos w=0.72u l=0.13u ng=1
MN4 n1 A VSS VSS sg13_lv_nmos w=0.72u l=0.13u ng=1
MP2 Y nab VDD VDD sg13_lv_pmos w=1.06u l=0.13u ng=1
MP3 Y B p0 VDD sg13_lv_pmos w=1.06u l=0.13u ng=1
MP4 p0 A VDD VDD sg13_lv_pmos w=1.06u l=0.13u ng=1
.ENDS
