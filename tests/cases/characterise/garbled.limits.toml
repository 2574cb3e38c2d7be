# =============================================================================
# garbled.limits.toml          corner with a unit in a number
# =============================================================================

[[corner]]
name    = "typ_1p20V_25C"
process = "tt"
vdd     = 1.2 V
temp    = 25
