* =============================================================================
* foreign_device.spice          thick-oxide transistor in rh_dlhq_1
* =============================================================================

.subckt rh_dlhq_1 D GATE Q VDD VSS
X0 Q lb VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X1 Q lb VSS VSS sg13_hv_nmos w=0.74u l=0.45u
.ends
