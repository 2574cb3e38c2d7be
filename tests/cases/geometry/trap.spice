************************************************************************
* trap.spice          two nodes, a VSS diffusion close to the other
************************************************************************

.SUBCKT trap LA LB VSS
MN1 LA GA VSS VSS sg13_lv_nmos w=300.00n l=130.00n
MN2 LB GB VSS VSS sg13_lv_nmos w=500.00n l=130.00n
.ENDS
