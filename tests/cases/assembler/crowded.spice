************************************************************************
* crowded.spice       DICE flip-flop for the track search
************************************************************************

.SUBCKT crowded CLK D RESET_B Q VDD VSS
*.PININFO CLK:I D:I RESET_B:I Q:O VDD:B VSS:B
* clock, CLK_N = !CLK and RESET_B
* Master and slave share CLK_N, with nMOS access in the master and pMOS
* access in the slave. Reset holds CLK_N low, so the master is closed and the
* slave follows it.
MP1 CLK_B CLK VDD VDD sg13_lv_pmos w=420.00n l=130.00n
MN1 CLK_B CLK VSS VSS sg13_lv_nmos w=300.00n l=130.00n
MP2 CLK_G CLK_B VDD VDD sg13_lv_pmos w=420.00n l=130.00n
MP3 CLK_G RESET_B VDD VDD sg13_lv_pmos w=420.00n l=130.00n
MN2 CLK_G CLK_B CLK_G_X VSS sg13_lv_nmos w=500.00n l=130.00n
MN3 CLK_G_X RESET_B VSS VSS sg13_lv_nmos w=500.00n l=130.00n
MP4 CLK_N CLK_G VDD VDD sg13_lv_pmos w=600.00n l=130.00n
MN4 CLK_N CLK_G VSS VSS sg13_lv_nmos w=420.00n l=130.00n
* data buffer
* D_P has its own inverter of D, so it falls without waiting for D_N,
* which the master slows down.
MP8 D_N D VDD VDD sg13_lv_pmos w=420.00n l=130.00n
MN8 D_N D VSS VSS sg13_lv_nmos w=640.00n l=130.00n
MP9 D_X D VDD VDD sg13_lv_pmos w=420.00n l=130.00n
MN9 D_X D VSS VSS sg13_lv_nmos w=300.00n l=130.00n
MP10 D_P D_X VDD VDD sg13_lv_pmos w=600.00n l=130.00n
MN10 D_P D_X VSS VSS sg13_lv_nmos w=840.00n l=130.00n
* master storage cell
MPMA MA MD VDD VDD sg13_lv_pmos w=300.00n l=130.00n
MNMA MA MB VSS VSS sg13_lv_nmos w=300.00n l=130.00n
MXMA MA CLK_N D_P VSS sg13_lv_nmos w=300.00n l=130.00n
MPMB MB MA VDD VDD sg13_lv_pmos w=300.00n l=130.00n
MNMB MB MC VSS VSS sg13_lv_nmos w=300.00n l=130.00n
MXMB MB CLK_N D_N VSS sg13_lv_nmos w=300.00n l=130.00n
MPMC MC MB VDD VDD sg13_lv_pmos w=300.00n l=130.00n
MNMC MC MD VSS VSS sg13_lv_nmos w=300.00n l=130.00n
MXMC MC CLK_N D_P VSS sg13_lv_nmos w=300.00n l=130.00n
MPMD MD MC VDD VDD sg13_lv_pmos w=300.00n l=130.00n
MNMD MD MA VSS VSS sg13_lv_nmos w=300.00n l=130.00n
MXMD MD CLK_N D_N VSS sg13_lv_nmos w=300.00n l=130.00n
* slave write inverters
MP11 MB_N MB VDD VDD sg13_lv_pmos w=420.00n l=130.00n
MN11 MB_N MB VSS VSS sg13_lv_nmos w=300.00n l=130.00n
MP12 MC_N MC VDD VDD sg13_lv_pmos w=420.00n l=130.00n
MN12 MC_N MC VSS VSS sg13_lv_nmos w=300.00n l=130.00n
MP13 MD_N MD VDD VDD sg13_lv_pmos w=420.00n l=130.00n
MN13 MD_N MD VSS VSS sg13_lv_nmos w=300.00n l=130.00n
MP14 MA_N MA VDD VDD sg13_lv_pmos w=420.00n l=130.00n
MN14 MA_N MA VSS VSS sg13_lv_nmos w=300.00n l=130.00n
* slave storage cell
MPSA SA SD VDD VDD sg13_lv_pmos w=300.00n l=130.00n
MNSA SA SB VSS VSS sg13_lv_nmos w=300.00n l=130.00n
MXSA SA CLK_N MB_N VDD sg13_lv_pmos w=300.00n l=130.00n
MPSB SB SA VDD VDD sg13_lv_pmos w=300.00n l=130.00n
MNSB SB SC VSS VSS sg13_lv_nmos w=300.00n l=130.00n
MXSB SB CLK_N MC_N VDD sg13_lv_pmos w=300.00n l=130.00n
MPSC SC SB VDD VDD sg13_lv_pmos w=300.00n l=130.00n
MNSC SC SD VSS VSS sg13_lv_nmos w=300.00n l=130.00n
MXSC SC CLK_N MD_N VDD sg13_lv_pmos w=300.00n l=130.00n
MPSD SD SC VDD VDD sg13_lv_pmos w=300.00n l=130.00n
MNSD SD SA VSS VSS sg13_lv_nmos w=300.00n l=130.00n
MXSD SD CLK_N MA_N VDD sg13_lv_pmos w=300.00n l=130.00n
* reset inverters, one per pull-down
MP15 RST_MA RESET_B VDD VDD sg13_lv_pmos w=420.00n l=130.00n
MN15 RST_MA RESET_B VSS VSS sg13_lv_nmos w=300.00n l=130.00n
MP16 RST_MC RESET_B VDD VDD sg13_lv_pmos w=420.00n l=130.00n
MN16 RST_MC RESET_B VSS VSS sg13_lv_nmos w=300.00n l=130.00n
MP17 RST_SA RESET_B VDD VDD sg13_lv_pmos w=420.00n l=130.00n
MN17 RST_SA RESET_B VSS VSS sg13_lv_nmos w=300.00n l=130.00n
MP18 RST_SC RESET_B VDD VDD sg13_lv_pmos w=420.00n l=130.00n
MN18 RST_SC RESET_B VSS VSS sg13_lv_nmos w=300.00n l=130.00n
* reset pull-downs
MRMA MA RST_MA VSS VSS sg13_lv_nmos w=300.00n l=130.00n
MRMC MC RST_MC VSS VSS sg13_lv_nmos w=300.00n l=130.00n
MRSA SA RST_SA VSS VSS sg13_lv_nmos w=300.00n l=130.00n
MRSC SC RST_SC VSS VSS sg13_lv_nmos w=300.00n l=130.00n
* output
MP19 Q SB VDD VDD sg13_lv_pmos w=1.12u l=130.00n
MN19 Q SB VSS VSS sg13_lv_nmos w=740.00n l=130.00n
.ENDS
