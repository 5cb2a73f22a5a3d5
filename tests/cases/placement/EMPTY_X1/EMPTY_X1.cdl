* pixcount EMPTY_X1 placement case
* A logic cell with ports and no devices.
.SUBCKT EMPTY_X1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
.ENDS
