# row_nmos.py: MN1 fills the n row exactly (0.84 um)

SITES = 5
N_ROW = [(1, "VSS MN1 Y")]
P_ROW = [(1, "VDD MP1 Y")]
ROUTES = {}
PINS = ["A", "Y"]
