# =============================================================================
# rh_dlhq_1.py          cell plan of the DICE latch
# =============================================================================

# Each storage node sits 8 columns from the next, with the gate buffer,
# data inverters and output inverter between, so every pair of node
# diffusions is more than 2.5 um apart.

SITES = 36

# -----------------------------------------------------------------------------
# Rows: (first column, net device net ...)
# -----------------------------------------------------------------------------

N_ROW = [
    (1,  "CLK_N MN1 VSS MN2 CLK_P"),
    (7,  "D_P MXA LA MNA VSS MN3 D_N"),
    (15, "D_N MXB LB MNB VSS MN4 D_P"),
    (23, "D_P MXC LC MNC VSS MN5 Q"),
    (31, "D_N MXD LD MND VSS"),
]

P_ROW = [
    (1,  "CLK_N MP1 VDD MP2 CLK_P"),
    (9,  "LA MPA VDD MP3 D_N"),
    (17, "LB MPB VDD MP4 D_P"),
    (25, "LC MPC VDD MP5 Q"),
    (33, "LD MPD VDD"),
]

# -----------------------------------------------------------------------------
# Metal3 tracks, y = 0.48 um times the number
# -----------------------------------------------------------------------------

ROUTES = {
    "CLK_P": 1,
    "CLK_N": 2,
    "D_P":   2,
    "D_N":   3,
    "LA":    4,
    "LB":    5,
    "LC":    6,
    "LD":    7,
}

PINS = ["D", "GATE", "Q"]
