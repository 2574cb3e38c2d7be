# wide_nmos.py: MN1 is one grid step wider than the n row holds (0.84 um)

SITES = 5
N_ROW = [(1, "VSS MN1 Y")]
P_ROW = [(1, "VDD MP1 Y")]
ROUTES = {}
PINS = ["A", "Y"]
