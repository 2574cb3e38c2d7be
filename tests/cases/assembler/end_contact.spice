* =============================================================================
* end_contact.spice          one inverter with room beside its gate
* =============================================================================
.SUBCKT end_contact A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN1 Y A VSS VSS sg13_lv_nmos w=300.00n l=130.00n
MP1 Y A VDD VDD sg13_lv_pmos w=420.00n l=130.00n
.ENDS
