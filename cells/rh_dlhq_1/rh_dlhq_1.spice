************************************************************************
* rh_dlhq_1.spice     DICE latch, transparent while GATE is high
************************************************************************

.SUBCKT rh_dlhq_1 D GATE Q VDD VSS
*.PININFO D:I GATE:I Q:O VDD:B VSS:B
* gate buffer
MP1 CLK_N GATE VDD VDD sg13_lv_pmos w=840.00n l=130.00n
MN1 CLK_N GATE VSS VSS sg13_lv_nmos w=740.00n l=130.00n
MP2 CLK_P CLK_N VDD VDD sg13_lv_pmos w=1.00u l=130.00n
MN2 CLK_P CLK_N VSS VSS sg13_lv_nmos w=550.00n l=130.00n
* data buffer
* D_P has its own inverter of D, so it does not wait for the loaded D_N
MP6 D_X D VDD VDD sg13_lv_pmos w=840.00n l=130.00n
MN6 D_X D VSS VSS sg13_lv_nmos w=550.00n l=130.00n
MP3 D_N D VDD VDD sg13_lv_pmos w=1.24u l=130.00n
MN3 D_N D VSS VSS sg13_lv_nmos w=850.00n l=130.00n
MP4 D_P D_X VDD VDD sg13_lv_pmos w=1.24u l=130.00n
* D_P discharges LA and LC through the access devices, so its pull-down
* is two full n-row devices in parallel.
MN4A D_P D_X VSS VSS sg13_lv_nmos w=850.00n l=130.00n
MN4B D_P D_X VSS VSS sg13_lv_nmos w=850.00n l=130.00n
* storage cell
MPA LA LD VDD VDD sg13_lv_pmos w=300.00n l=130.00n
MNA LA LB VSS VSS sg13_lv_nmos w=300.00n l=130.00n
MXA LA CLK_P D_P VSS sg13_lv_nmos w=300.00n l=130.00n
MPB LB LA VDD VDD sg13_lv_pmos w=300.00n l=130.00n
MNB LB LC VSS VSS sg13_lv_nmos w=300.00n l=130.00n
MXB LB CLK_P D_N VSS sg13_lv_nmos w=300.00n l=130.00n
MPC LC LB VDD VDD sg13_lv_pmos w=300.00n l=130.00n
MNC LC LD VSS VSS sg13_lv_nmos w=300.00n l=130.00n
MXC LC CLK_P D_P VSS sg13_lv_nmos w=300.00n l=130.00n
MPD LD LC VDD VDD sg13_lv_pmos w=300.00n l=130.00n
MND LD LA VSS VSS sg13_lv_nmos w=300.00n l=130.00n
MXD LD CLK_P D_N VSS sg13_lv_nmos w=300.00n l=130.00n
* pMOS access
* The nMOS access devices alone pass a weak high, and the node written
* high was the last one to settle.
MYA LA CLK_N D_P VDD sg13_lv_pmos w=600.00n l=130.00n
MYB LB CLK_N D_N VDD sg13_lv_pmos w=600.00n l=130.00n
MYC LC CLK_N D_P VDD sg13_lv_pmos w=600.00n l=130.00n
MYD LD CLK_N D_N VDD sg13_lv_pmos w=600.00n l=130.00n
* output
MP5 Q LB VDD VDD sg13_lv_pmos w=1.24u l=130.00n
MN5 Q LB VSS VSS sg13_lv_nmos w=850.00n l=130.00n
.ENDS
