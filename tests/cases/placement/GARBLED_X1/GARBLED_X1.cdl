* pixcount GARBLED_X1 placement case
* The width of MN0 is not a number.
.SUBCKT GARBLED_X1 A Y VSS
*.PININFO A:I Y:O VSS:B
MN0 Y A VSS VSS sg13_lv_nmos w=0.7x2u l=0.13u ng=1
.ENDS
