* pixcount OFFGRID_X1 placement case
* MN0 folds into two fingers of 0.3625, which is off the 5 nm grid.
.SUBCKT OFFGRID_X1 A Y VSS
*.PININFO A:I Y:O VSS:B
MN0 Y A VSS VSS sg13_lv_nmos w=0.725u l=0.13u ng=1
.ENDS
