* =============================================================================
* header_tt.spice          typical corner, as signoff writes it
* =============================================================================
.lib cornerMOSlv.lib mos_tt
.temp 25
.param vdd=1.2
