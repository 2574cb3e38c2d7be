# wide_nmos.py: the n row holds nMOS up to 0.84 um

SITES = 5
N_ROW = [(1, "VSS MN1 Y")]
P_ROW = [(1, "VDD MP1 Y")]
ROUTES = {}
PINS = ["A", "Y"]
