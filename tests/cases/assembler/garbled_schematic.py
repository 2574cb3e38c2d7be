# garbled_schematic.py: a plan whose schematic is garbled

SITES = 5
N_ROW = [(1, "VSS MN1 Y")]
P_ROW = [(1, "VDD MP1 Y")]
ROUTES = {}
PINS = ["A", "Y"]
