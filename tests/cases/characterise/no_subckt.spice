* =============================================================================
* no_subckt.spice          comments only, no .subckt
* =============================================================================

* rh_dlhq_1, extracted by Magic
