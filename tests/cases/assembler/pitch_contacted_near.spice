* =============================================================================
* pitch_contacted_near.spice          two inverters sharing their output
* =============================================================================
.SUBCKT pitch_contacted_near A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN1 Y A VSS VSS sg13_lv_nmos w=300.00n l=130.00n
MN2 Y B VSS VSS sg13_lv_nmos w=300.00n l=130.00n
MP1 Y A VDD VDD sg13_lv_pmos w=420.00n l=130.00n
MP2 Y B VDD VDD sg13_lv_pmos w=420.00n l=130.00n
.ENDS
