* NAND2_X1 for runs of the fake ngspice
.subckt NAND2_X1 A B Y VDD VSS
X0 VSS B n1 VSS sg13_lv_nmos w=0.72u l=0.13u
X1 Y B VDD VDD sg13_lv_pmos w=1.06u l=0.13u
X2 n1 A Y VSS sg13_lv_nmos w=0.72u l=0.13u
X3 VDD A Y VDD sg13_lv_pmos w=1.06u l=0.13u
.ends NAND2_X1
