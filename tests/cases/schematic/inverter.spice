************************************************************************
* inverter.spice            inverter that reads cleanly
************************************************************************

.SUBCKT inverter A Y VDD VSS
*.PININFO A:I Y:o VDD:B VSS:B
MN1 Y A VSS VSS sg13_lv_nmos w=420.00n l=130.00n
MP1 Y A VDD VDD sg13_lv_pmos w=.84u l=1.3e-7
.ENDS
