* pixcount SERIES2 shared-diffusion case, device lines in reverse order
.SUBCKT SERIES2 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MP1 Y B p1 VDD sg13_lv_pmos w=1.06u l=0.13u ng=1
MP0 p1 A VDD VDD sg13_lv_pmos w=1.06u l=0.13u ng=1
MN1 n1 B VSS VSS sg13_lv_nmos w=0.72u l=0.13u ng=1
MN0 Y A n1 VSS sg13_lv_nmos w=0.72u l=0.13u ng=1
.ENDS
