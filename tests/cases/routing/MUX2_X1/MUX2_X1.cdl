* pixcount MUX2_X1 routing case
* X = S ? A1 : A0 as an inverter on S, a complex gate onto the inner node m and an output inverter.
.SUBCKT MUX2_X1 A0 A1 S X VDD VSS
*.PININFO A0:I A1:I S:I X:O VDD:B VSS:B
MN0 SN S VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
MP0 SN S VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=1
MN1 m A0 n0 VSS sg13_lv_nmos w=0.72u l=0.13u ng=1
MN2 n0 SN VSS VSS sg13_lv_nmos w=0.72u l=0.13u ng=1
MN3 m A1 n1 VSS sg13_lv_nmos w=0.72u l=0.13u ng=1
MN4 n1 S VSS VSS sg13_lv_nmos w=0.72u l=0.13u ng=1
MP1 p0 S VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
MP2 m A0 p0 VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
MP3 p1 SN VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
MP4 m A1 p1 VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
MN5 X m VSS VSS sg13_lv_nmos w=0.72u l=0.13u ng=1
MP5 X m VDD VDD sg13_lv_pmos w=1.06u l=0.13u ng=1
.ENDS
