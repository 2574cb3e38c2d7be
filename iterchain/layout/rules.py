# =============================================================================
# rules.py          assembler's own legality checks
# =============================================================================

import klayout.db as db

from iterchain.layout import row
from iterchain.layout.tracks import rail_band

WIDTH_SPACE = (
    ("Activ",   "Act_a", "Act_b"),
    ("GatPoly", "Gat_a", "Gat_b"),
    ("Cont",    "Cnt_a", "Cnt_b"),
    ("Metal1",  "M1_a",  "M1_b"),
    ("Via1",    "V1_a",  "V1_b"),
    ("Metal2",  "Mn_a",  "Mn_b"),
    ("Via2",    "Vn_a",  "Vn_b"),
    ("Metal3",  "Mn_a",  "Mn_b"),
)

AREAS = (("Metal1", "M1_d"), ("Metal2", "Mn_d"), ("Metal3", "Mn_d"))

# The kit has no Mn_c1, so the endcap of a metal over the via below it is
# checked with Vn_c1, which has the same value (0.05 um).
ENCLOSURES = (
    # cut      metal     enclosure  endcap
    ("Via1",   "Metal1", "V1_c",    "V1_c1"),
    ("Via1",   "Metal2", "Mn_c",    "Vn_c1"),
    ("Via2",   "Metal2", "Vn_c",    "Vn_c1"),
    ("Via2",   "Metal3", "Mn_c",    "Vn_c1"),
)

SHORTED = ("Metal1", "Metal2", "Metal3")

BANDED = ("Metal2", "Metal3")


class LayoutRuleError(Exception):
    pass


def check_layout(kit, canvas, cell, pitch):
    errors = []

    def report(rule, box, detail):
        column = round((box.left + box.right) / 2 / pitch)
        errors.append(f"{cell}: column {column}: {detail} ({rule}, at x = "
                      f"{box.left / 1000:.3f} um, y = {box.bottom / 1000:.3f} um)")

    def edge_pairs(pairs, rule, detail):
        for pair in pairs.each():
            report(rule, pair.bbox(), detail)

    for layer, width_rule, space_rule in WIDTH_SPACE:
        region = canvas.region(layer)
        edge_pairs(region.width_check(kit.nm(width_rule)), width_rule, f"{layer} narrower than {width_rule}")
        edge_pairs(region.space_check(kit.nm(space_rule)), space_rule, f"{layer} closer than {space_rule}")

    for layer, area_rule in AREAS:
        least = round(kit.rule(area_rule) * 1e6)
        for polygon in canvas.region(layer).each():
            if polygon.area() < least:
                report(area_rule, polygon.bbox(), f"{layer} piece under {area_rule}")

    for cut, metal, enclosure_rule, endcap_rule in ENCLOSURES:
        cuts, cover = canvas.region(cut), canvas.region(metal)
        enclosure, endcap = kit.nm(enclosure_rule), kit.nm(endcap_rule)
        for polygon in (cuts.sized(enclosure) - cover).each():
            report(enclosure_rule, polygon.bbox(), f"{cut} not enclosed by {metal}")

        # the endcap may lie on either pair of opposite sides
        for polygon in cuts.each():
            box = polygon.bbox()
            sideways = db.Region(box.enlarged(endcap, enclosure)) - cover
            upright = db.Region(box.enlarged(enclosure, endcap)) - cover
            if not sideways.is_empty() and not upright.is_empty():
                report(endcap_rule, box, f"{metal} short of the {endcap_rule} endcap over {cut}")

    contacts = canvas.region("Cont")
    activ, poly, metal1 = canvas.region("Activ"), canvas.region("GatPoly"), canvas.region("Metal1")
    on_poly = contacts.interacting(poly) - contacts.interacting(activ)
    on_activ = contacts.interacting(activ)
    edge_pairs(on_poly.separation_check(activ, kit.nm("Cnt_e")), "Cnt_e", "Cont on GatPoly near Activ")
    edge_pairs(on_activ.separation_check(poly, kit.nm("Cnt_f")), "Cnt_f", "Cont on Activ near GatPoly")
    for polygon in (on_activ.sized(kit.nm("Cnt_c")) - activ).each():
        report("Cnt_c", polygon.bbox(), "Cont not enclosed by Activ")
    for polygon in (on_poly.sized(kit.nm("Cnt_d")) - poly).each():
        report("Cnt_d", polygon.bbox(), "Cont not enclosed by GatPoly")
    for polygon in (contacts - metal1).each():
        report("Cnt_h", polygon.bbox(), "Cont not covered by Metal1")

    for layer in SHORTED:
        nets = canvas.nets(layer)
        regions = {net: canvas.region(layer, net=net) for net in nets}
        for index, first in enumerate(nets):
            for second in nets[index + 1:]:
                touching = regions[first].interacting(regions[second])
                for polygon in touching.each():
                    report("short", polygon.bbox(), f"{layer} joins {first} and {second}")

    if errors:
        raise LayoutRuleError("\n".join(errors[:20]))


def check_rail_band(kit, canvas, cell, pitch):
    floor, ceiling = rail_band(kit)
    band = db.Region()
    band.insert(db.Box(-row.ROW_HEIGHT, -row.ROW_HEIGHT, 100 * row.ROW_HEIGHT, floor))
    band.insert(db.Box(-row.ROW_HEIGHT, ceiling, 100 * row.ROW_HEIGHT, 2 * row.ROW_HEIGHT))
    errors = []
    for layer in BANDED:
        for polygon in (canvas.region(layer) & band).each():
            box = polygon.bbox()
            column = round((box.left + box.right) / 2 / pitch)
            errors.append(f"{cell}: column {column}: {layer} within {floor / 1000:.3f} um of a rail centre "
                          f"(rail band, at x = {box.left / 1000:.3f} um, y = {box.bottom / 1000:.3f} um)")
    if errors:
        raise LayoutRuleError("\n".join(errors[:20]))
