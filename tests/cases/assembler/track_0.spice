* =============================================================================
* track_0.spice          two inverters in a chain
* =============================================================================
.SUBCKT track_0 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN1 X A VSS VSS sg13_lv_nmos w=420.00n l=130.00n
MP1 X A VDD VDD sg13_lv_pmos w=840.00n l=130.00n
MN2 Y X VSS VSS sg13_lv_nmos w=420.00n l=130.00n
MP2 Y X VDD VDD sg13_lv_pmos w=840.00n l=130.00n
.ENDS
