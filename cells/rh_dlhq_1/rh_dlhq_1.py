# =============================================================================
# rh_dlhq_1.py          cell plan of the DICE latch
# =============================================================================

# The storage nodes sit 6 columns apart, with the data inverters and the
# output inverter between them. A starred net pulls its two gates in to the
# contact, so each node diffusion is 0.38 um wide and the next node's is
# 2.5 um away.

SITES = 32

# -----------------------------------------------------------------------------
# Rows: (first column, net device net ...)
# -----------------------------------------------------------------------------

N_ROW = [
    (1,  "CLK_N MN1 VSS MN2 CLK_P"),
    (7,  "D_P MXA *LA MNA VSS MN3 D_N MXB *LB MNB VSS MN4 D_P MXC *LC MNC VSS MN5 Q"),
    (27, "D_N MXD *LD MND VSS"),
]

P_ROW = [
    (1,  "CLK_N MP1 VDD MP2 CLK_P"),
    (9,  "*LA MPA VDD MP3 D_N"),
    (15, "*LB MPB VDD MP4 D_P"),
    (21, "*LC MPC VDD MP5 Q"),
    (29, "*LD MPD VDD"),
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
