* =============================================================================
* no_transistors.spice          parasitics of rh_dlhq_1 only
* =============================================================================

.subckt rh_dlhq_1 D GATE Q VDD VSS
Cw0 D VSS 1.7124e-16
Rw0 GATE clk_n 12.5
.ends
