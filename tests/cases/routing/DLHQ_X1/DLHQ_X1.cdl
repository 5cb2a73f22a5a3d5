* pixcount DLHQ_X1 routing case
* Q follows D while GATE is high. A feedback inverter and a transmission gate that conducts while GATE is low hold x.
.SUBCKT DLHQ_X1 D GATE Q VDD VSS
*.PININFO D:I GATE:I Q:O VDD:B VSS:B
MN0 gn GATE VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
MP0 gn GATE VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=1
MN1 x GATE D VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
MP1 x gn D VDD sg13_lv_pmos w=0.80u l=0.13u ng=1
MN2 qn x VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
MP2 qn x VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=1
MN3 f qn VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MP3 f qn VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
MN4 x gn f VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MP4 x GATE f VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
MN5 Q qn VSS VSS sg13_lv_nmos w=0.72u l=0.13u ng=1
MP5 Q qn VDD VDD sg13_lv_pmos w=1.06u l=0.13u ng=1
.ENDS
