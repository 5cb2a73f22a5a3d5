* pixcount INV_X4 routing case
* Y = !A with four fingers in each device.
.SUBCKT INV_X4 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos w=2.88u l=0.13u ng=4
MP0 Y A VDD VDD sg13_lv_pmos w=4.24u l=0.13u ng=4
.ENDS
