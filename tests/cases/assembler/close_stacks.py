# =============================================================================
# close_stacks.py          two n stacks ending in adjacent columns
# =============================================================================

SITES = 9
N_ROW = [(1, "VSS MN1 Y"), (4, "Z MN2 VSS")]
P_ROW = [(1, "VDD MP1 Y"), (5, "Z MP2 VDD")]
ROUTES = {}
PINS = ["Y", "Z"]
