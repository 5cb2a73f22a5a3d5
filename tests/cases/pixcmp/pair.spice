* two inverters on shared supplies
.SUBCKT PAIR VDD VSS
MN0 y0 a0 VSS VSS sg13_lv_nmos w=0.72u l=0.13u
MP0 y0 a0 VDD VDD sg13_lv_pmos w=1.06u l=0.13u
MN1 y1 a1 VSS VSS sg13_lv_nmos w=0.72u l=0.13u
MP1 y1 a1 VDD VDD sg13_lv_pmos w=1.06u l=0.13u
.ENDS
