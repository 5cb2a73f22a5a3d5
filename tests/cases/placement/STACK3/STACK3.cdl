* pixcount STACK3 placement case
* Three NMOS in series, so the two inner nodes are uncontacted shared diffusions.
.SUBCKT STACK3 Y G1 G2 G3 VSS
*.PININFO G1:I G2:I G3:I Y:O VSS:B
MN0 Y G1 n1 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
MN1 n1 G2 n2 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
MN2 n2 G3 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
.ENDS
