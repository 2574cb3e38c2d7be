* =============================================================================
* short_gate.spice          inverter with a 125 nm nMOS gate
* =============================================================================
.SUBCKT short_gate A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN1 Y A VSS VSS sg13_lv_nmos w=420.00n l=125.00n
MP1 Y A VDD VDD sg13_lv_pmos w=840.00n l=130.00n
.ENDS
