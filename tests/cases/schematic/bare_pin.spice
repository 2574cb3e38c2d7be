************************************************************************
* bare_pin.spice            pin Y listed without a direction
************************************************************************

.SUBCKT bare_pin A Y VDD VSS
*.PININFO A:I Y VDD:B VSS:B
MN1 Y A VSS VSS sg13_lv_nmos w=420.00n l=130.00n
MP1 Y A VDD VDD sg13_lv_pmos w=840.00n l=130.00n
.ENDS
