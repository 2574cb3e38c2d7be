* =============================================================================
* pairs_abc.spice          three inverters from one input
* =============================================================================
.SUBCKT pairs_abc A VDD VSS
*.PININFO A:I VDD:B VSS:B
MN1 X A VSS VSS sg13_lv_nmos w=300.00n l=130.00n
MP1 X A VDD VDD sg13_lv_pmos w=420.00n l=130.00n
MN2 Y A VSS VSS sg13_lv_nmos w=300.00n l=130.00n
MP2 Y A VDD VDD sg13_lv_pmos w=420.00n l=130.00n
MN3 Z A VSS VSS sg13_lv_nmos w=300.00n l=130.00n
MP3 Z A VDD VDD sg13_lv_pmos w=420.00n l=130.00n
.ENDS
