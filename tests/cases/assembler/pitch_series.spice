* =============================================================================
* pitch_series.spice          two-input NAND
* =============================================================================
.SUBCKT pitch_series A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN1 X A VSS VSS sg13_lv_nmos w=300.00n l=130.00n
MN2 Y B X VSS sg13_lv_nmos w=300.00n l=130.00n
MP1 Y A VDD VDD sg13_lv_pmos w=420.00n l=130.00n
MP2 Y B VDD VDD sg13_lv_pmos w=420.00n l=130.00n
.ENDS
