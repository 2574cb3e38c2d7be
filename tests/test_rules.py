# =============================================================================
# test_rules.py          enclosure, endcap, area and contact checks
# =============================================================================

import pytest

from iterchain.kit import default_kit
from iterchain.layout.canvas import Canvas
from iterchain.layout.rules import LayoutRuleError, check_layout

PITCH = 480
X     = 960
STEP  = 5


@pytest.fixture(scope="module")
def kit():
    return default_kit()


def check(kit, canvas, cell):
    check_layout(kit, canvas, cell, PITCH)


def refused(kit, canvas, cell, pattern):
    with pytest.raises(LayoutRuleError, match=pattern):
        check(kit, canvas, cell)


# -----------------------------------------------------------------------------
# Via enclosure and endcap
# -----------------------------------------------------------------------------

CUTS = {"Via1": ("V1_a", "Metal1", "Metal2"), "Via2": ("Vn_a", "Metal2", "Metal3")}

ENCLOSURES = [
    ("Via1", "Metal1", "V1_c", "V1_c1"),
    ("Via1", "Metal2", "Mn_c", "Vn_c1"),
    ("Via2", "Metal2", "Vn_c", "Vn_c1"),
    ("Via2", "Metal3", "Mn_c", "Vn_c1"),
]

# Metal reaching this far past the via on its far end keeps every piece above
# the M1_d and Mn_d areas, so only the side under test is near a limit. The
# metal on the via's other side gets a wide margin all round.
FAR_END = 500
MARGIN  = 100


def via_in_metal(kit, cut, metal, left, right, bottom, top):
    canvas = Canvas(kit)
    size_rule, below, above = CUTS[cut]
    size = kit.nm(size_rule)
    x0, y0 = X - size // 2, 0
    canvas.add(cut, x0, y0, x0 + size, y0 + size, "A")
    canvas.add(metal, x0 - left, y0 - bottom, x0 + size + right, y0 + size + top, "A")
    other = above if metal == below else below
    canvas.add(other, x0 - MARGIN, y0 - MARGIN, x0 + size + MARGIN, y0 + size + FAR_END, "A")
    return canvas


def upright(kit, enclosure_rule, endcap_rule, bottom=None, side=None):
    side = kit.nm(enclosure_rule) if side is None else side
    bottom = kit.nm(endcap_rule) if bottom is None else bottom
    return dict(left=side, right=side, bottom=bottom, top=FAR_END)


def sideways(kit, enclosure_rule, endcap_rule):
    side, endcap = kit.nm(enclosure_rule), kit.nm(endcap_rule)
    return dict(left=endcap, right=FAR_END, bottom=side, top=side)


@pytest.mark.parametrize("cut, metal, enclosure_rule, endcap_rule", ENCLOSURES)
def test_via_at_both_limits_passes(kit, cut, metal, enclosure_rule, endcap_rule):
    for sides in (upright(kit, enclosure_rule, endcap_rule), sideways(kit, enclosure_rule, endcap_rule)):
        check(kit, via_in_metal(kit, cut, metal, **sides), "via")


@pytest.mark.parametrize("cut, metal, enclosure_rule, endcap_rule", ENCLOSURES)
def test_enclosure_a_step_short_names_the_rule(kit, cut, metal, enclosure_rule, endcap_rule):
    sides = upright(kit, enclosure_rule, endcap_rule, side=kit.nm(enclosure_rule) - STEP)
    refused(kit, via_in_metal(kit, cut, metal, **sides), "via",
            rf"via: column 2: {cut} not enclosed by {metal} \({enclosure_rule},")


@pytest.mark.parametrize("cut, metal, enclosure_rule, endcap_rule", ENCLOSURES)
def test_endcap_a_step_short_names_the_rule(kit, cut, metal, enclosure_rule, endcap_rule):
    sides = upright(kit, enclosure_rule, endcap_rule, bottom=kit.nm(endcap_rule) - STEP)
    canvas = via_in_metal(kit, cut, metal, **sides)
    refused(kit, canvas, "endcap", rf"endcap: column 2: {metal} short of the {endcap_rule} endcap over {cut}")
    with pytest.raises(LayoutRuleError) as error:
        check(kit, canvas, "endcap")
    assert f"({enclosure_rule}," not in str(error.value)


@pytest.mark.parametrize("cut, metal, enclosure_rule, endcap_rule", ENCLOSURES)
def test_endcaps_on_adjacent_sides_are_refused(kit, cut, metal, enclosure_rule, endcap_rule):
    side, endcap = kit.nm(enclosure_rule), kit.nm(endcap_rule)
    canvas = via_in_metal(kit, cut, metal, left=endcap, right=side, bottom=side, top=FAR_END)
    refused(kit, canvas, "corner", rf"corner: column 2: {metal} short of the {endcap_rule} endcap over {cut}")


# -----------------------------------------------------------------------------
# Metal area
# -----------------------------------------------------------------------------

AREAS = [("Metal1", "M1_d"), ("Metal2", "Mn_d"), ("Metal3", "Mn_d")]
WIDTH = 200


def metal_piece(kit, layer, length):
    canvas = Canvas(kit)
    canvas.add(layer, X - WIDTH // 2, 0, X + WIDTH // 2, length, "A")
    return canvas


def least_length(kit, area_rule):
    area = round(kit.rule(area_rule) * 1e6)
    assert area % WIDTH == 0 and (area // WIDTH) % STEP == 0
    return area // WIDTH


@pytest.mark.parametrize("layer, area_rule", AREAS)
def test_metal_piece_at_the_area_passes(kit, layer, area_rule):
    check(kit, metal_piece(kit, layer, least_length(kit, area_rule)), "area")


@pytest.mark.parametrize("layer, area_rule", AREAS)
def test_metal_piece_a_step_short_names_the_rule(kit, layer, area_rule):
    canvas = metal_piece(kit, layer, least_length(kit, area_rule) - STEP)
    refused(kit, canvas, "area", rf"area: column 2: {layer} piece under {area_rule} \({area_rule},")


# -----------------------------------------------------------------------------
# Contacts against Activ and GatPoly
# -----------------------------------------------------------------------------

def contact(kit, canvas, covered=True):
    size = kit.nm("Cnt_a")
    x0 = X - size // 2
    canvas.add("Cont", x0, 0, x0 + size, size, "A")
    if covered:
        metal_length = -(-round(kit.rule("M1_d") * 1e6) // size // STEP) * STEP
        canvas.add("Metal1", x0, 0, x0 + size, metal_length, "A")
    return x0, x0 + size


def contact_in_activ(kit, left_enclosure, covered=True):
    canvas = Canvas(kit)
    x0, x1 = contact(kit, canvas, covered)
    enclosure, size = kit.nm("Cnt_c"), kit.nm("Cnt_a")
    canvas.add("Activ", x0 - left_enclosure, -enclosure, x1 + enclosure, size + enclosure, "A")
    return canvas


def contact_beside_gate(kit, space):
    canvas = Canvas(kit)
    x0, x1 = contact(kit, canvas)
    enclosure, size = kit.nm("Cnt_c"), kit.nm("Cnt_a")
    canvas.add("Activ", x0 - enclosure, -3 * enclosure, x1 + 3 * size, size + 3 * enclosure, "A")
    gate = x1 + space
    canvas.add("GatPoly", gate, -6 * enclosure, gate + kit.nm("Gat_a"), size + 6 * enclosure, "G")
    return canvas


def contact_on_pad(kit, space, left_enclosure=None):
    canvas = Canvas(kit)
    x0, x1 = contact(kit, canvas)
    enclosure, size = kit.nm("Cnt_d"), kit.nm("Cnt_a")
    left = enclosure if left_enclosure is None else left_enclosure
    canvas.add("GatPoly", x0 - left, -enclosure, x1 + enclosure, size + enclosure, "A")
    activ = x1 + space
    canvas.add("Activ", activ, -enclosure, activ + 2 * size, size + enclosure, "B")
    return canvas


def test_contact_enclosed_by_activ_at_the_rule_passes(kit):
    check(kit, contact_in_activ(kit, kit.nm("Cnt_c")), "cnt_c")


def test_contact_a_step_out_of_activ_names_the_rule(kit):
    refused(kit, contact_in_activ(kit, kit.nm("Cnt_c") - STEP), "cnt_c",
            r"cnt_c: column 2: Cont not enclosed by Activ \(Cnt_c,")


def test_contact_on_activ_at_the_gate_space_passes(kit):
    check(kit, contact_beside_gate(kit, kit.nm("Cnt_f")), "cnt_f")


def test_contact_on_activ_a_step_near_the_gate_names_the_rule(kit):
    refused(kit, contact_beside_gate(kit, kit.nm("Cnt_f") - STEP), "cnt_f",
            r"cnt_f: column 2: Cont on Activ near GatPoly \(Cnt_f,")


def test_contact_on_gatpoly_at_the_activ_space_passes(kit):
    check(kit, contact_on_pad(kit, kit.nm("Cnt_e")), "cnt_e")


def test_contact_on_gatpoly_a_step_near_activ_names_the_rule(kit):
    refused(kit, contact_on_pad(kit, kit.nm("Cnt_e") - STEP), "cnt_e",
            r"cnt_e: column 2: Cont on GatPoly near Activ \(Cnt_e,")


def test_contact_a_step_out_of_gatpoly_names_the_rule(kit):
    refused(kit, contact_on_pad(kit, kit.nm("Cnt_e"), kit.nm("Cnt_d") - STEP), "cnt_d",
            r"cnt_d: column 2: Cont not enclosed by GatPoly \(Cnt_d,")


def test_contact_without_metal1_is_refused(kit):
    refused(kit, contact_in_activ(kit, kit.nm("Cnt_c"), covered=False), "cnt_h",
            r"cnt_h: column 2: Cont not covered by Metal1 \(Cnt_h,")
