* =============================================================================
* crossing_8.spice          eight-net crossing cell, written by make_crossing.py
* =============================================================================
.SUBCKT crossing_8 A1 A2 A3 A4 A5 A6 A7 A8 VDD VSS
*.PININFO A1:I A2:I A3:I A4:I A5:I A6:I A7:I A8:I VDD:B VSS:B
MNL1 N1 A1 VSS VSS sg13_lv_nmos w=420.00n l=130.00n
MPL1 N1 A1 VDD VDD sg13_lv_pmos w=420.00n l=130.00n
MNR1 Y1 N1 VSS VSS sg13_lv_nmos w=420.00n l=130.00n
MPR1 Y1 N1 VDD VDD sg13_lv_pmos w=420.00n l=130.00n
MNL2 N2 A2 VSS VSS sg13_lv_nmos w=420.00n l=130.00n
MPL2 N2 A2 VDD VDD sg13_lv_pmos w=420.00n l=130.00n
MNR2 Y2 N2 VSS VSS sg13_lv_nmos w=420.00n l=130.00n
MPR2 Y2 N2 VDD VDD sg13_lv_pmos w=420.00n l=130.00n
MNL3 N3 A3 VSS VSS sg13_lv_nmos w=420.00n l=130.00n
MPL3 N3 A3 VDD VDD sg13_lv_pmos w=420.00n l=130.00n
MNR3 Y3 N3 VSS VSS sg13_lv_nmos w=420.00n l=130.00n
MPR3 Y3 N3 VDD VDD sg13_lv_pmos w=420.00n l=130.00n
MNL4 N4 A4 VSS VSS sg13_lv_nmos w=420.00n l=130.00n
MPL4 N4 A4 VDD VDD sg13_lv_pmos w=420.00n l=130.00n
MNR4 Y4 N4 VSS VSS sg13_lv_nmos w=420.00n l=130.00n
MPR4 Y4 N4 VDD VDD sg13_lv_pmos w=420.00n l=130.00n
MNL5 N5 A5 VSS VSS sg13_lv_nmos w=420.00n l=130.00n
MPL5 N5 A5 VDD VDD sg13_lv_pmos w=420.00n l=130.00n
MNR5 Y5 N5 VSS VSS sg13_lv_nmos w=420.00n l=130.00n
MPR5 Y5 N5 VDD VDD sg13_lv_pmos w=420.00n l=130.00n
MNL6 N6 A6 VSS VSS sg13_lv_nmos w=420.00n l=130.00n
MPL6 N6 A6 VDD VDD sg13_lv_pmos w=420.00n l=130.00n
MNR6 Y6 N6 VSS VSS sg13_lv_nmos w=420.00n l=130.00n
MPR6 Y6 N6 VDD VDD sg13_lv_pmos w=420.00n l=130.00n
MNL7 N7 A7 VSS VSS sg13_lv_nmos w=420.00n l=130.00n
MPL7 N7 A7 VDD VDD sg13_lv_pmos w=420.00n l=130.00n
MNR7 Y7 N7 VSS VSS sg13_lv_nmos w=420.00n l=130.00n
MPR7 Y7 N7 VDD VDD sg13_lv_pmos w=420.00n l=130.00n
MNL8 N8 A8 VSS VSS sg13_lv_nmos w=420.00n l=130.00n
MPL8 N8 A8 VDD VDD sg13_lv_pmos w=420.00n l=130.00n
MNR8 Y8 N8 VSS VSS sg13_lv_nmos w=420.00n l=130.00n
MPR8 Y8 N8 VDD VDD sg13_lv_pmos w=420.00n l=130.00n
.ENDS
