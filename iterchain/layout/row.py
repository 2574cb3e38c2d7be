# =============================================================================
# row.py          kit row template and derived row limits
# =============================================================================

from dataclasses import dataclass

from iterchain.layout.primitives import horizontal_wire, tie_strip

# -----------------------------------------------------------------------------
# Row template, nm, measured from sg13g2_stdcell
# -----------------------------------------------------------------------------

SITE_WIDTH       = 480
ROW_HEIGHT       = 3780
RAIL_HALF        = 220
TIE_ACTIV_HALF   = 150
TIE_PSD_HALF     = 180
PSD_OVERHANG     = 70
NWELL_BOTTOM     = 1750
NWELL_ABOVE_TOP  = 390
NWELL_OVERHANG   = 240
PSD_P_BOTTOM     = 1740
PSD_P_TOP        = 3600
N_BOTTOM         = 590


@dataclass(frozen=True)
class RowLimits:
    n_bottom: int
    n_top_max: int
    p_bottom_min: int
    p_top: int


def row_limits(kit):
    return RowLimits(
        n_bottom=N_BOTTOM,
        n_top_max=min(NWELL_BOTTOM - kit.nm("NW_d"), PSD_P_BOTTOM - kit.nm("pSD_j")),
        p_bottom_min=max(NWELL_BOTTOM + kit.nm("NW_c"), PSD_P_BOTTOM + kit.nm("pSD_i")),
        p_top=PSD_P_TOP - kit.nm("pSD_i"),
    )


# -----------------------------------------------------------------------------
# Rails, ties, wells and boundary
# -----------------------------------------------------------------------------

def draw_row(canvas, width):
    for net, y in (("VSS", 0), ("VDD", ROW_HEIGHT)):
        horizontal_wire(canvas, "Metal1", 0, width, y, 2 * RAIL_HALF, net)
        tie_strip(canvas, y, width, TIE_ACTIV_HALF, SITE_WIDTH, net)

    canvas.add("pSD", -PSD_OVERHANG, -TIE_PSD_HALF, width + PSD_OVERHANG, TIE_PSD_HALF)
    canvas.add("pSD", -PSD_OVERHANG, PSD_P_BOTTOM, width + PSD_OVERHANG, PSD_P_TOP)
    canvas.add("NWell", -NWELL_OVERHANG, NWELL_BOTTOM, width + NWELL_OVERHANG,
               ROW_HEIGHT + NWELL_ABOVE_TOP, "VDD")
    canvas.add("prBoundary", 0, 0, width, ROW_HEIGHT, purpose="boundary")
