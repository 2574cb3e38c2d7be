* =============================================================================
* shared_track_near.spice          four inverters in a chain
* =============================================================================
.SUBCKT shared_track_near A W VDD VSS
*.PININFO A:I W:O VDD:B VSS:B
MN1 X A VSS VSS sg13_lv_nmos w=420.00n l=130.00n
MP1 X A VDD VDD sg13_lv_pmos w=840.00n l=130.00n
MN2 Y X VSS VSS sg13_lv_nmos w=420.00n l=130.00n
MP2 Y X VDD VDD sg13_lv_pmos w=840.00n l=130.00n
MN3 Z Y VSS VSS sg13_lv_nmos w=420.00n l=130.00n
MP3 Z Y VDD VDD sg13_lv_pmos w=840.00n l=130.00n
MN4 W Z VSS VSS sg13_lv_nmos w=420.00n l=130.00n
MP4 W Z VDD VDD sg13_lv_pmos w=840.00n l=130.00n
.ENDS
