# =============================================================================
# pins.py          pin shapes and access on the block's tracks
# =============================================================================

import klayout.db as db

from iterchain.layout import row
from iterchain.layout.plan import PlanError
from iterchain.layout.routing import BLOCK_PITCH, run_length

PLACEMENTS = 7


def placement_offsets():
    return [index * row.SITE_WIDTH % BLOCK_PITCH for index in range(PLACEMENTS)]


def draw_pins(layout, nets):
    canvas = layout.canvas
    for net in nets:
        pieces = [(box.x0, box.y0, box.x1, box.y1) for box in canvas.on("Metal1") if box.net == net]
        if not pieces:
            raise PlanError(f"{layout.cell}: pin {net} has no Metal1")
        for piece in pieces:
            canvas.add("Metal1", *piece, net, purpose="pin")
        run = max(pieces, key=lambda piece: (piece[3] - piece[1] >= 2 * layout.landing_half, piece[2] - piece[0]))
        canvas.label("Metal1", (run[0] + run[2]) // 2, (run[1] + run[3]) // 2, net)
        layout.pins[net] = pieces

    for net, y in (("VSS", 0), ("VDD", row.ROW_HEIGHT)):
        canvas.add("Metal1", 0, y - row.RAIL_HALF, layout.width, y + row.RAIL_HALF, net, purpose="pin")
        canvas.label("Metal1", layout.width // 2, y, net)
        layout.pins[net] = [(0, y - row.RAIL_HALF, layout.width, y + row.RAIL_HALF)]


def find_access(kit, layout, net, offset):
    spacing = kit.nm("Mn_b")
    half = kit.nm("Mn_a") // 2
    cap = kit.nm("V1_a") // 2 + kit.nm("V1_c1")
    landing = kit.nm("V1_a") // 2 + kit.nm("V1_c")
    metal2 = layout.canvas.region("Metal2").sized(spacing)
    metal3 = layout.canvas.region("Metal3").sized(spacing)

    for x0, y0, x1, y1 in sorted(layout.pins[net]):
        if y1 - y0 < 2 * landing:
            continue
        y = (y0 + y1) // 2
        y -= y % kit.grid
        x = x0 + cap
        x += (-(x + offset)) % BLOCK_PITCH
        while x <= x1 - cap:
            stack2 = db.Region(db.Box(x - half, y - cap, x + half, y + cap))
            stack3 = db.Region(db.Box(x - cap, y - half, x + cap, y + half))
            if (stack2 & metal2).is_empty() and (stack3 & metal3).is_empty():
                return x, y
            x += BLOCK_PITCH
    return None


def check_access(kit, layout, nets):
    for net in nets:
        for index, offset in enumerate(placement_offsets()):
            point = find_access(kit, layout, net, offset)
            if point is None:
                raise PlanError(f"{layout.cell}: pin {net} has no Via1 to Via3 access point on a "
                                f"{BLOCK_PITCH / 1000:.2f} um track with the cell at site {index} "
                                f"(clear of Metal2 and Metal3 by Mn_b)")
            layout.access.setdefault(net, point)
