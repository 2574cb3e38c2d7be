* =============================================================================
* uneven.spice          narrow and wide devices sharing a contact
* =============================================================================
.SUBCKT uneven A B Y Z VDD VSS
*.PININFO A:I B:I Y:O Z:O VDD:B VSS:B
MN1 Y A VSS VSS sg13_lv_nmos w=300.00n l=130.00n
MN2 Y B VSS VSS sg13_lv_nmos w=840.00n l=130.00n
MP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n
MP2 Y B VDD VDD sg13_lv_pmos w=300.00n l=130.00n
MN3 Z A VSS VSS sg13_lv_nmos w=840.00n l=130.00n
MN4 Z B VSS VSS sg13_lv_nmos w=300.00n l=130.00n
MP3 Z A VDD VDD sg13_lv_pmos w=300.00n l=130.00n
MP4 Z B VDD VDD sg13_lv_pmos w=1.12u l=130.00n
.ENDS
