# =============================================================================
# shared_track_apart.py          X and Z share track 1, two columns apart
# =============================================================================

SITES = 13
N_ROW = [(1, "Y MN2 VSS MN1 X"), (7, "Z MN3 VSS MN4 W")]
P_ROW = [(1, "Y MP2 VDD MP1 X"), (7, "Z MP3 VDD MP4 W")]
ROUTES = {"X": 1, "Z": 1, "Y": 2}
PINS = ["A", "W"]
