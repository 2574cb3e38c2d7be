* =============================================================================
* outside.spice          transistor after .ends
* =============================================================================

.subckt rh_dlhq_1 D GATE Q VDD VSS
X0 Q lb VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends
X1 Q lb VSS VSS sg13_lv_nmos w=0.74u l=0.13u
