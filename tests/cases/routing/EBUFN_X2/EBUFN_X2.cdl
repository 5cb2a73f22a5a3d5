* pixcount EBUFN_X2 routing case
* Z = A while EN is low and high impedance while EN is high. Each device of the tri-state inverter has two fingers.
.SUBCKT EBUFN_X2 A EN Z VDD VSS
*.PININFO A:I EN:I Z:O VDD:B VSS:B
MN0 an A VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
MP0 an A VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=1
MN1 enn EN VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
MP1 enn EN VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=1
MN2 n0 an VSS VSS sg13_lv_nmos w=1.44u l=0.13u ng=2
MN3 Z enn n0 VSS sg13_lv_nmos w=1.44u l=0.13u ng=2
MP2 p0 an VDD VDD sg13_lv_pmos w=2.12u l=0.13u ng=2
MP3 Z EN p0 VDD sg13_lv_pmos w=2.12u l=0.13u ng=2
.ENDS
