# =============================================================================
# rh_dlhq_1.py          cell plan of the DICE latch
# =============================================================================

# Storage nodes in the order LA LC LB LD, with the buffers between them. Each
# strip is (x of its first contact in um, net device net ...). A device may
# carry its gate position as DEVICE@x.

# -----------------------------------------------------------------------------
# Rows
# -----------------------------------------------------------------------------

N_ROW = [
    (0.26,  "VSS MNA LA MXA D_P MN4@1.58 VSS"),
    (3.14,  "D_P MXC LC MNC VSS"),
    (4.67,  "VSS MN5 Q"),
    (6.02,  "D_N MXB LB MNB VSS"),
    (7.55,  "VSS MN2 CLK_P"),
    (8.90,  "VSS MND LD MXD D_N MN3 VSS"),
    (11.45, "CLK_N MN1 VSS"),
]

P_ROW = [
    (0.26,  "VDD MPA LA"),
    (1.30,  "D_P MP4@1.58 VDD"),
    (3.65,  "LC MPC VDD"),
    (4.67,  "VDD MP5 Q"),
    (6.53,  "LB MPB VDD"),
    (7.55,  "VDD MP2 CLK_P"),
    (9.41,  "LD MPD VDD"),
    (10.43, "D_N MP3 VDD"),
    (11.45, "CLK_N MP1 VDD"),
]

# -----------------------------------------------------------------------------
# Pins: (start of the Metal1 run in um, Metal1 track)
# -----------------------------------------------------------------------------

PINS = {
    "D":    (11.76, 1),
    "GATE": (11.76, 2),
    "Q":    (11.76, 3),
}

STORAGE = [("LA", "LB", "LC", "LD")]
