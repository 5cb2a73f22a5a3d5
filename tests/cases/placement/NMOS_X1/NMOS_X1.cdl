* pixcount NMOS_X1 placement case
* One pull-down device, so the cell is one column wide.
.SUBCKT NMOS_X1 A Y VSS
*.PININFO A:I Y:O VSS:B
MN0 Y A VSS VSS sg13_lv_nmos w=0.72u l=0.13u ng=1
.ENDS
