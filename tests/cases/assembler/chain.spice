* =============================================================================
* chain.spice          two inverters in a chain
* =============================================================================
.SUBCKT chain A Z VDD VSS
*.PININFO A:I Z:O VDD:B VSS:B
MN1 Y A VSS VSS sg13_lv_nmos w=300.00n l=130.00n
MP1 Y A VDD VDD sg13_lv_pmos w=300.00n l=130.00n
MN2 Z Y VSS VSS sg13_lv_nmos w=300.00n l=130.00n
MP2 Z Y VDD VDD sg13_lv_pmos w=300.00n l=130.00n
.ENDS
