* =============================================================================
* hug_one.spice          inverter whose gate hugs its output
* =============================================================================
.SUBCKT hug_one A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN1 Y A VSS VSS sg13_lv_nmos w=420.00n l=130.00n
MP1 Y A VDD VDD sg13_lv_pmos w=840.00n l=130.00n
.ENDS
