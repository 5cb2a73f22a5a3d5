* pixcount HITLATCH_X1 routing case
* SR latch of n1 = NOR(HIT, n2) and n2 = NOR(RST, n1), with Q = NOR(RST, n1) so that RST wins.
.SUBCKT HITLATCH_X1 HIT RST Q VDD VSS
*.PININFO HIT:I RST:I Q:O VDD:B VSS:B
MN0 n1 HIT VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
MN1 n1 n2 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
MP0 p0 HIT VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
MP1 n1 n2 p0 VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
MN2 n2 RST VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
MN3 n2 n1 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
MP2 p1 RST VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
MP3 n2 n1 p1 VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
MN4 Q RST VSS VSS sg13_lv_nmos w=0.72u l=0.13u ng=1
MN5 Q n1 VSS VSS sg13_lv_nmos w=0.72u l=0.13u ng=1
MP4 p2 RST VDD VDD sg13_lv_pmos w=1.06u l=0.13u ng=1
MP5 Q n1 p2 VDD sg13_lv_pmos w=1.06u l=0.13u ng=1
.ENDS
