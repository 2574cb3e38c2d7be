# =============================================================================
# pairs_missing.py          storage node W absent from the schematic
# =============================================================================

N_ROW = [(0.26, "X MN1 VSS MN2 Y"), (3.83, "VSS MN3 Z")]
P_ROW = [(0.26, "X MP1 VDD MP2 Y"), (3.83, "VDD MP3 Z")]
PINS = {}
STORAGE = [("X", "W")]
