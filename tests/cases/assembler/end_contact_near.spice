* =============================================================================
* end_contact_near.spice       one inverter, contact too close
* =============================================================================
.SUBCKT end_contact_near A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN1 Y A VSS VSS sg13_lv_nmos w=300.00n l=130.00n
MP1 Y A VDD VDD sg13_lv_pmos w=420.00n l=130.00n
.ENDS
