* pixcount STACK8 placement case
* An inverter with a weak pull-down of eight NMOS in series on A. The seven inner nodes are uncontacted,
* so the pad rules alone set the pitch of the NMOS row, and the cell takes 9 sites where the gate pitch
* would allow 8.
.SUBCKT STACK8 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A n1 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
MN1 n1 A n2 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
MN2 n2 A n3 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
MN3 n3 A n4 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
MN4 n4 A n5 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
MN5 n5 A n6 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
MN6 n6 A n7 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
MN7 n7 A VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
MP0 Y A VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=1
.ENDS
