* INV_X1 for runs of the fake ngspice
.subckt INV_X1 A Y VDD VSS
X0 VSS A Y VSS sg13_lv_nmos w=0.72u l=0.13u
X1 VDD A Y VDD sg13_lv_pmos w=1.06u l=0.13u
.ends INV_X1
