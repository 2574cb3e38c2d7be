* =============================================================================
* pin_split.spice          nMOS and pMOS gates on separate inputs
* =============================================================================
.SUBCKT pin_split A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN1 Y A VSS VSS sg13_lv_nmos w=600.00n l=130.00n
MP1 Y B VDD VDD sg13_lv_pmos w=840.00n l=130.00n
.ENDS
