# garbled.py: N_ROW is not a list of (column, stack) pairs

SITES = 5
N_ROW = "VSS MN1 Y"
P_ROW = [(1, "VDD MP1 Y")]
ROUTES = {}
PINS = []
