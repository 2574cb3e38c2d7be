************************************************************************
* rh_dfrbpq_1.spice   DICE flip-flop, rising edge, active-low reset
************************************************************************

.SUBCKT rh_dfrbpq_1 CLK D RESET_B Q VDD VSS
*.PININFO CLK:I D:I RESET_B:I Q:O VDD:B VSS:B
* clock merged with reset
MP2 CLK_G CLK VDD VDD sg13_lv_pmos w=420.00n l=130.00n
MP3 CLK_G RESET_B VDD VDD sg13_lv_pmos w=300.00n l=130.00n
MN3 CLK_G RESET_B CLK_G_X VSS sg13_lv_nmos w=500.00n l=130.00n
MN2 CLK_G_X CLK VSS VSS sg13_lv_nmos w=500.00n l=130.00n
MP4 CLK_P CLK_G VDD VDD sg13_lv_pmos w=740.00n l=130.00n
MN4 CLK_P CLK_G VSS VSS sg13_lv_nmos w=550.00n l=130.00n
* CLK_N waits for CLK_P to fall, so the two phases never overlap
MP5 CLK_N RST_SA CLK_N_X1 VDD sg13_lv_pmos w=740.00n l=130.00n
MP6 CLK_N_X1 CLK CLK_N_X2 VDD sg13_lv_pmos w=740.00n l=130.00n
MP7 CLK_N_X2 CLK_P VDD VDD sg13_lv_pmos w=740.00n l=130.00n
MN5 CLK_N RST_SA VSS VSS sg13_lv_nmos w=300.00n l=130.00n
MN6 CLK_N CLK VSS VSS sg13_lv_nmos w=300.00n l=130.00n
MN7 CLK_N CLK_P VSS VSS sg13_lv_nmos w=300.00n l=130.00n
* data buffer
* D_P has its own inverter of D, so it falls without waiting for D_N,
* which the master slows down.
MP8 D_N D VDD VDD sg13_lv_pmos w=640.00n l=130.00n
MN8 D_N D VSS VSS sg13_lv_nmos w=640.00n l=130.00n
MP9 D_X D VDD VDD sg13_lv_pmos w=420.00n l=130.00n
MN9 D_X D VSS VSS sg13_lv_nmos w=300.00n l=130.00n
MP10 D_P D_X VDD VDD sg13_lv_pmos w=600.00n l=130.00n
MN10 D_P D_X VSS VSS sg13_lv_nmos w=740.00n l=130.00n
* master storage cell
MPMA MA MD VDD VDD sg13_lv_pmos w=300.00n l=130.00n
MNMA MA MB VSS VSS sg13_lv_nmos w=300.00n l=130.00n
MXMA MA CLK_N D_P VSS sg13_lv_nmos w=500.00n l=130.00n
MPMB MB MA VDD VDD sg13_lv_pmos w=300.00n l=130.00n
MNMB MB MC VSS VSS sg13_lv_nmos w=300.00n l=130.00n
MXMB MB CLK_N D_N VSS sg13_lv_nmos w=500.00n l=130.00n
MPMC MC MB VDD VDD sg13_lv_pmos w=300.00n l=130.00n
MNMC MC MD VSS VSS sg13_lv_nmos w=300.00n l=130.00n
MXMC MC CLK_N D_P VSS sg13_lv_nmos w=500.00n l=130.00n
MPMD MD MC VDD VDD sg13_lv_pmos w=300.00n l=130.00n
MNMD MD MA VSS VSS sg13_lv_nmos w=300.00n l=130.00n
MXMD MD CLK_N D_N VSS sg13_lv_nmos w=500.00n l=130.00n
* slave write inverters
MP11 MB_N MB VDD VDD sg13_lv_pmos w=420.00n l=130.00n
MN11 MB_N MB VSS VSS sg13_lv_nmos w=550.00n l=130.00n
MP12 MC_N MC VDD VDD sg13_lv_pmos w=420.00n l=130.00n
MN12 MC_N MC VSS VSS sg13_lv_nmos w=550.00n l=130.00n
MP13 MD_N MD VDD VDD sg13_lv_pmos w=420.00n l=130.00n
MN13 MD_N MD VSS VSS sg13_lv_nmos w=550.00n l=130.00n
MP14 MA_N MA VDD VDD sg13_lv_pmos w=420.00n l=130.00n
MN14 MA_N MA VSS VSS sg13_lv_nmos w=550.00n l=130.00n
* slave storage cell
MPSA SA SD VDD VDD sg13_lv_pmos w=300.00n l=130.00n
MNSA SA SB VSS VSS sg13_lv_nmos w=300.00n l=130.00n
MXSA SA CLK_P MB_N VSS sg13_lv_nmos w=500.00n l=130.00n
MPSB SB SA VDD VDD sg13_lv_pmos w=300.00n l=130.00n
MNSB SB SC VSS VSS sg13_lv_nmos w=300.00n l=130.00n
MXSB SB CLK_P MC_N VSS sg13_lv_nmos w=500.00n l=130.00n
MPSC SC SB VDD VDD sg13_lv_pmos w=300.00n l=130.00n
MNSC SC SD VSS VSS sg13_lv_nmos w=300.00n l=130.00n
MXSC SC CLK_P MD_N VSS sg13_lv_nmos w=500.00n l=130.00n
MPSD SD SC VDD VDD sg13_lv_pmos w=300.00n l=130.00n
MNSD SD SA VSS VSS sg13_lv_nmos w=300.00n l=130.00n
MXSD SD CLK_P MA_N VSS sg13_lv_nmos w=500.00n l=130.00n
* reset inverters, one for each reset pull-down, each beside its node
* A hit on one output pulls down one node of one storage cell.
MP15 RST_A RESET_B VDD VDD sg13_lv_pmos w=300.00n l=130.00n
MN15 RST_A RESET_B VSS VSS sg13_lv_nmos w=300.00n l=130.00n
MP16 RST_C RESET_B VDD VDD sg13_lv_pmos w=300.00n l=130.00n
MN16 RST_C RESET_B VSS VSS sg13_lv_nmos w=300.00n l=130.00n
MP17 RST_SA RESET_B VDD VDD sg13_lv_pmos w=300.00n l=130.00n
MN17 RST_SA RESET_B VSS VSS sg13_lv_nmos w=300.00n l=130.00n
MP18 RST_SC RESET_B VDD VDD sg13_lv_pmos w=300.00n l=130.00n
MN18 RST_SC RESET_B VSS VSS sg13_lv_nmos w=300.00n l=130.00n
* reset pull-downs
MRMA MA RST_A VSS VSS sg13_lv_nmos w=300.00n l=130.00n
MRMC MC RST_C VSS VSS sg13_lv_nmos w=300.00n l=130.00n
MRSA SA RST_SA VSS VSS sg13_lv_nmos w=300.00n l=130.00n
MRSC SC RST_SC VSS VSS sg13_lv_nmos w=300.00n l=130.00n
* output
MP19 Q SB VDD VDD sg13_lv_pmos w=740.00n l=130.00n
MN19 Q SB VSS VSS sg13_lv_nmos w=740.00n l=130.00n
.ENDS
