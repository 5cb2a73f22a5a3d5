* pixcount FOLD_X1 placement case
* MN0 is 10 nm past the NMOS finger limit and folds into two fingers of 0.365, MN1 sits at the limit.
.SUBCKT FOLD_X1 A B Y VSS
*.PININFO A:I B:I Y:O VSS:B
MN0 Y A VSS VSS sg13_lv_nmos w=0.73u l=0.13u ng=1
MN1 Y B VSS VSS sg13_lv_nmos w=0.72u l=0.13u ng=1
.ENDS
