* the same pair, internal nets renamed and lines reordered
.SUBCKT PAIR VSS VDD
M1 out_b in_b VSS VSS sg13_lv_nmos w=0.72u l=0.13u
M2 out_a in_a VDD VDD sg13_lv_pmos w=1.06u l=0.13u
M3 out_a in_a VSS VSS sg13_lv_nmos w=0.72u l=0.13u
M4 out_b in_b VDD VDD sg13_lv_pmos w=1.06u l=0.13u
.ENDS
