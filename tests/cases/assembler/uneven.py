# =============================================================================
# uneven.py          shared contact column takes the narrower height
# =============================================================================

SITES = 13
N_ROW = [(1, "VSS MN1 Y MN2 VSS"), (7, "VSS MN3 Z MN4 VSS")]
P_ROW = [(1, "VDD MP1 Y MP2 VDD"), (7, "VDD MP3 Z MP4 VDD")]
ROUTES = {"A": 1, "B": 7}
PINS = ["Y", "Z"]
