* =============================================================================
* wrong_ports.spice          rh_dlhq_1 with QN for Q
* =============================================================================

.subckt rh_dlhq_1 D GATE QN VDD VSS
X0 QN lb VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X1 QN lb VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends
