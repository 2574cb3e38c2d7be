* =============================================================================
* garbled_schematic.spice          device parameter without a value
* =============================================================================
.SUBCKT garbled_schematic A Y VDD VSS
MN1 Y A VSS VSS sg13_lv_nmos w=420.00n l
MP1 Y A VDD VDD sg13_lv_pmos w=840.00n l=130.00n
.ENDS
