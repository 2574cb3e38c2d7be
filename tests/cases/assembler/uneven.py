# =============================================================================
# uneven.py          shared contacts between narrow and wide gates
# =============================================================================

N_ROW = [(0.26, "VSS MN1 Y MN2 VSS"), (2.30, "VSS MN3 Z MN4 VSS")]
P_ROW = [(0.26, "VDD MP1 Y MP2 VDD"), (2.30, "VDD MP3 Z MP4 VDD")]
PINS = {}
