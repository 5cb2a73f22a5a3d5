* pixcount INV_X1, garbled for the S/D study: the NMOS line is cut short after its gate
.SUBCKT INV_X1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A
MP0 Y A VDD VDD sg13_lv_pmos w=1.06u l=0.13u ng=1
.ENDS
