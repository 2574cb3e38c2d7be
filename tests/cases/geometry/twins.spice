************************************************************************
* twins.spice         two equal devices that the comparison cannot tell apart
************************************************************************

.SUBCKT trap VSS
MN1 LA GA VSS VSS sg13_lv_nmos w=300.00n l=130.00n
MN2 LB GB VSS VSS sg13_lv_nmos w=300.00n l=130.00n
.ENDS
