* pixcount FLOATING_X1 input case
* INV_X1 with one more NMOS, whose gate net G is no port and no source or drain.
.SUBCKT FLOATING_X1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos w=0.72u l=0.13u ng=1
MP0 Y A VDD VDD sg13_lv_pmos w=1.06u l=0.13u ng=1
MN1 Y G VSS VSS sg13_lv_nmos w=0.72u l=0.13u ng=1
.ENDS
