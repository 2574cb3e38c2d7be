# =============================================================================
# rh_dlhq_1.py          cell plan of the DICE latch
# =============================================================================

# Storage nodes in the order LA LC LD LB. Each node drain sits between its
# pull gate and its access gate in both rows. Every access gate stands
# 0.455 um from the contacts on either side, so its pad drops to Metal3
# through its own Metal2 riser and the clock nets may also use the outer
# Metal3 tracks. The VDD contact beside each pull-up gate stands 0.41 um off
# it, so the pull-up pad drops there clear of the pull-down pad riser.

# -----------------------------------------------------------------------------
# Rows: (x of the first contact in um, strip)
# -----------------------------------------------------------------------------

N_ROW = [
    (0.415,  "VSS MNA LA MXA@1.58 D_P MN4A@2.49 VSS MN4B@3.04 D_P MXC@3.95 LC MNC@4.86 VSS"),
    (5.78,   "VSS MN6 D_X"),
    (6.975,  "VSS MND LD MXD@8.14 D_N MN3@9.05 VSS"),
    (10.055, "D_N MXB@10.51 LB MNB@11.42 VSS"),
    (12.34,  "VSS MN5 Q"),
    (13.36,  "CLK_P MN2@13.815 VSS MN1 CLK_N"),
]

P_ROW = [
    (0.26,   "VDD MPA@0.67 LA MYA@1.58 D_P MP4@2.49 VDD"),
    (3.495,  "D_P MYC@3.95 LC MPC@4.86 VDD@5.27"),
    (5.78,   "VDD MP6 D_X"),
    (6.82,   "VDD MPD@7.23 LD MYD@8.14 D_N MP3@9.05 VDD"),
    (10.055, "D_N MYB@10.51 LB MPB@11.42 VDD@11.83"),
    (12.34,  "VDD MP5 Q"),
    (13.36,  "CLK_P MP2@13.815 VDD MP1 CLK_N"),
]

# -----------------------------------------------------------------------------
# Pins: (start of the Metal1 run in um, Metal1 track)
# -----------------------------------------------------------------------------

PINS = {
    "D":    (15.35, 1),
    "GATE": (15.35, 2),
    "Q":    (15.35, 3),
}

STORAGE = [("LA", "LB", "LC", "LD")]
