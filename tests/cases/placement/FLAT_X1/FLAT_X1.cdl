* pixcount FLAT_X1 placement case
* An inverter whose NMOS folds into two fingers. At 4 sites two pads held apart by the pad-to-pad rule
* leave the optimiser a flat face, on which the model in nm put a pad at 906 nm.
.SUBCKT FLAT_X1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
MP0 Y A VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=1
.ENDS
