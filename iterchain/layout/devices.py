# =============================================================================
# devices.py          diffusion, gates, contacts and straps
# =============================================================================

from dataclasses import dataclass

from iterchain.layout import row
from iterchain.layout.placement import RAILS, diffusion_span
from iterchain.layout.primitives import contact_column, contact_rows, least_length, straight_gate


@dataclass
class Strap:
    row: str
    x: int
    net: str
    bottom: int
    top: int
    via: int = 0


def contact_span(kit, limits, channel, element):
    # contacts of a wide device stop M1_b short of the outer channel tracks'
    # landings, so its strap never blocks a track
    low, high = diffusion_span(limits, element.row, element.height)
    enclosure = kit.nm("Cnt_c")
    if element.row == "n":
        return low, min(high, channel.metal1[0] - channel.landing_half - kit.nm("M1_b") + enclosure)
    return max(low, channel.metal1[-1] + channel.landing_half + kit.nm("M1_b") - enclosure), high


def strap_for(kit, limits, channel, element):
    contact = kit.nm("Cnt_a")
    low, high = contact_span(kit, limits, channel, element)
    rows = contact_rows(kit, low, high)
    first, last = rows[0], rows[-1] + contact
    enclosure = kit.nm("V1_c")
    height = least_length(kit, "M1_d", 2 * channel.strap_half)
    floor = row.RAIL_HALF + kit.nm("M1_b")
    ceiling = row.ROW_HEIGHT - floor
    if element.net == RAILS[element.row]:
        if element.row == "n":
            return Strap("n", element.x, element.net, 0, last)
        return Strap("p", element.x, element.net, first, row.ROW_HEIGHT)

    # the Via1 sits at the rail end of the strap, and the strap grows towards
    # the rail to reach M1_d, so the pad row stays clear
    if element.row == "n":
        via = first + contact - enclosure - channel.via_half
        bottom = min(via - channel.via_half - enclosure, last - height)
        bottom = max(bottom, floor)
        return Strap("n", element.x, element.net, bottom, max(last, bottom + height), via)
    via = last - contact + enclosure + channel.via_half
    top = min(max(via + channel.via_half + enclosure, first + height), ceiling)
    bottom = min(first, top - height)
    return Strap("p", element.x, element.net, bottom, top, via)


def straps(kit, limits, channel, placement):
    return [strap_for(kit, limits, channel, element) for element in placement.contacts()]


def draw_devices(canvas, limits, channel, placement, gate_spans, strap_list):
    kit = canvas.kit
    row.draw_row(canvas, placement.width)

    for _, x0, y0, x1, y1 in placement.activ:
        canvas.add("Activ", x0, y0, x1, y1)

    for net, x, bottom, top in gate_spans:
        straight_gate(canvas, x, bottom, top, net)

    for element in placement.contacts():
        low, high = contact_span(kit, limits, channel, element)
        contact_column(canvas, element.x, low, high, element.net)

    for strap in strap_list:
        canvas.add("Metal1", strap.x - channel.strap_half, strap.bottom,
                   strap.x + channel.strap_half, strap.top, strap.net)
        if strap.via:
            half = channel.via_half
            canvas.add("Via1", strap.x - half, strap.via - half, strap.x + half, strap.via + half, strap.net)
