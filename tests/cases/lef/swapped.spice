************************************************************************
* swapped.spice                  inverter with input Q and output D
************************************************************************

.SUBCKT swapped Q D VDD VSS
*.PININFO Q:I D:O VDD:B VSS:B
MN1 D Q VSS VSS sg13_lv_nmos w=420.00n l=130.00n
MP1 D Q VDD VDD sg13_lv_pmos w=840.00n l=130.00n
.ENDS
