* =============================================================================
* gate_column.spice          two inverters whose gates share a column
* =============================================================================
.SUBCKT gate_column A B Y Z VDD VSS
*.PININFO A:I B:I Y:O Z:O VDD:B VSS:B
MN1 Y A VSS VSS sg13_lv_nmos w=300.00n l=130.00n
MP1 Z B VDD VDD sg13_lv_pmos w=420.00n l=130.00n
.ENDS
