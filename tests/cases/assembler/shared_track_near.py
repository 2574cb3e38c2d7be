# =============================================================================
# shared_track_near.py          X and Y share track 1, one column apart
# =============================================================================

SITES = 13
N_ROW = [(1, "X MN1 VSS MN2 Y"), (7, "Z MN3 VSS MN4 W")]
P_ROW = [(1, "X MP1 VDD MP2 Y"), (7, "Z MP3 VDD MP4 W")]
ROUTES = {"X": 1, "Y": 1, "Z": 2}
PINS = ["A", "W"]
