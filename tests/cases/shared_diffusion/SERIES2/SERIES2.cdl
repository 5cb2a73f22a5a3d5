* pixcount SERIES2 shared-diffusion case
* Two series stacks. n1 is the source of MN0 and the drain of MN1, p1 the drain of MP0 and the source of MP1, and
* pixgen draws each as one uncontacted diffusion between the two gates. The cell has no logic function, because Y
* floats while A and B differ.
.SUBCKT SERIES2 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 Y A n1 VSS sg13_lv_nmos w=0.72u l=0.13u ng=1
MN1 n1 B VSS VSS sg13_lv_nmos w=0.72u l=0.13u ng=1
MP0 p1 A VDD VDD sg13_lv_pmos w=1.06u l=0.13u ng=1
MP1 Y B p1 VDD sg13_lv_pmos w=1.06u l=0.13u ng=1
.ENDS
