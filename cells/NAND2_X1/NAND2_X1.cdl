* pixcount NAND2_X1
* Every device takes its row's widest finger (0.72 and 1.06) to come near sg13g2_nand2_1 (0.74 series NMOS,
* 1.12 PMOS) within the 2.94 um cell height.
.SUBCKT NAND2_X1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 Y A n1 VSS sg13_lv_nmos w=0.72u l=0.13u ng=1
MN1 n1 B VSS VSS sg13_lv_nmos w=0.72u l=0.13u ng=1
MP0 Y A VDD VDD sg13_lv_pmos w=1.06u l=0.13u ng=1
MP1 Y B VDD VDD sg13_lv_pmos w=1.06u l=0.13u ng=1
.ENDS
