************************************************************************
* pin_edge.spice      two inverters on one input
************************************************************************

.SUBCKT pin_edge A Y Z VDD VSS
*.PININFO A:I Y:O Z:O VDD:B VSS:B
MP1 Y A VDD VDD sg13_lv_pmos w=420.00n l=130.00n
MN1 Y A VSS VSS sg13_lv_nmos w=300.00n l=130.00n
MP2 Z A VDD VDD sg13_lv_pmos w=420.00n l=130.00n
MN2 Z A VSS VSS sg13_lv_nmos w=300.00n l=130.00n
.ENDS
