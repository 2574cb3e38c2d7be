# =============================================================================
# test_assembler.py          plan reading, crossing count and own rule checks
# =============================================================================

from pathlib import Path

import pytest

from iterchain.kit import default_kit
from iterchain.layout.assembler import Assembler, Layout, PlanError, assemble, read_plan
from iterchain.layout.canvas import Canvas
from iterchain.layout.row import row_limits
from iterchain.layout.rules import LayoutRuleError, check_layout
from iterchain.schematic import SchematicError, read_schematic

CASES = Path(__file__).parent / "cases" / "assembler"


@pytest.fixture(scope="module")
def kit():
    return default_kit()


def assembler_for(kit, name):
    plan = read_plan(CASES / f"{name}.py")
    return Assembler(kit, plan, read_schematic(CASES / f"{name}.spice", plan.cell))


def device_width(name, device):
    return read_schematic(CASES / f"{name}.spice").devices[device].w


def boxes_in_column(layout, layer, column, pitch=480):
    return [box for box in layout.canvas.on(layer) if box.x0 < column * pitch < box.x1]


# -----------------------------------------------------------------------------
# Crossing count
# -----------------------------------------------------------------------------

def test_plan_at_the_crossing_limit_is_drawn(kit):
    layout = assemble(kit, CASES / "crossing_7.py")
    assert layout.canvas.region("Metal3").count() == 7


def test_plan_past_the_crossing_limit_is_refused(kit):
    with pytest.raises(PlanError, match=r"crossing_8: column \d+: 8 nets cross .* Metal3 offers 7 tracks"):
        assemble(kit, CASES / "crossing_8.py")


def test_nets_sharing_a_track_two_columns_apart_are_drawn(kit):
    layout = assemble(kit, CASES / "shared_track_apart.py")
    first, second = (layout.canvas.region("Metal3", net=net).bbox() for net in ("X", "Z"))
    assert first.center().y == second.center().y == 480
    assert second.left - first.right >= kit.nm("Mn_b")


def test_nets_sharing_a_track_one_column_apart_are_refused(kit):
    with pytest.raises(PlanError, match=r"shared_track_near: column 5: X and Y share Metal3 track 1 .*Mn_b"):
        assemble(kit, CASES / "shared_track_near.py")


@pytest.mark.parametrize("track", [0, 8])
def test_track_outside_the_row_is_refused(kit, track):
    message = rf"track_{track}\.py: Metal3 track {track} is not in the row \(tracks 1 to 7\)"
    with pytest.raises(PlanError, match=message):
        assemble(kit, CASES / f"track_{track}.py")


# -----------------------------------------------------------------------------
# Illegal and garbled plans
# -----------------------------------------------------------------------------

def test_device_too_wide_for_the_row_names_column_and_rule(kit):
    with pytest.raises(PlanError, match=r"wide_nmos: column 2: MN1 W 855 nm .*NW_d"):
        assemble(kit, CASES / "wide_nmos.py")


def test_gate_under_the_least_length_names_column_and_rule(kit):
    with pytest.raises(PlanError, match=r"short_gate: column 2: MN1 L 125 nm is under Gat_a"):
        assemble(kit, CASES / "short_gate.py")


def test_gate_over_the_drawn_length_names_column_and_rule(kit):
    with pytest.raises(PlanError, match=r"long_gate: column 2: MN1 L 135 nm is longer than the drawn gate \(Gat_a\)"):
        assemble(kit, CASES / "long_gate.py")


def test_device_at_the_least_width_passes_placement(kit):
    # Only placement is run. A contact column needs Cnt_a plus twice Cnt_c of
    # diffusion, so the drawn device fails Cnt_c in the layout check.
    assert device_width("least_nmos", "MN1") == kit.nm("Act_a")
    assembler_for(kit, "least_nmos").place()


def test_device_under_the_least_width_names_column_and_rule(kit):
    with pytest.raises(PlanError, match=r"narrow_nmos: column 2: MN1 W 145 nm is under Act_a"):
        assemble(kit, CASES / "narrow_nmos.py")


def test_gate_hugging_one_side_moves_to_the_contact_space(kit):
    layout = assemble(kit, CASES / "hug_one.py")
    gate = max(boxes_in_column(layout, "GatPoly", 2), key=lambda box: box.height)
    contact = min(box.x0 for box in boxes_in_column(layout, "Cont", 3))
    assert contact - gate.x1 == kit.nm("Cnt_f")


def test_gate_hugging_both_sides_names_the_rule(kit):
    with pytest.raises(PlanError, match=r"hug_both: column 2: MN1 cannot hug both \*VSS and \*Y \(Cnt_f\)"):
        assemble(kit, CASES / "hug_both.py")


def test_split_gate_pads_at_the_metal1_space_are_drawn(kit):
    layout = assemble(kit, CASES / "split_pads.py")
    pads = sorted(boxes_in_column(layout, "Metal1", 2), key=lambda box: box.y0)
    low = next(box for box in pads if box.net == "A" and box.y0 > 590)
    high = next(box for box in pads if box.net == "B" and box.y1 < 3300)
    assert high.y0 - low.y1 == kit.nm("M1_b")


@pytest.mark.parametrize("name, rule", [("split_pads_metal", "M1_b"), ("split_pads_poly", "Gat_b")])
def test_split_gate_pads_a_step_closer_name_the_rule(kit, name, rule):
    message = rf"{name}: column 2: split gate pads of MN1 and MP1 closer than {rule}"
    with pytest.raises(PlanError, match=message):
        assemble(kit, CASES / f"{name}.py")


def test_pin_on_a_split_gate_column_is_refused(kit):
    with pytest.raises(PlanError, match=r"pin_split: column 2: pin A shares its gate column"):
        assemble(kit, CASES / "pin_split.py")


def test_device_left_out_of_the_plan_is_named(kit):
    with pytest.raises(PlanError, match=r"unplaced\.py: devices not placed: MP2$"):
        assemble(kit, CASES / "unplaced.py")


def test_stacks_in_adjacent_columns_name_the_rule(kit):
    with pytest.raises(PlanError, match=r"close_stacks: column \d+: .*Act_b"):
        assemble(kit, CASES / "close_stacks.py")


def test_garbled_plan_names_the_file(kit):
    with pytest.raises(PlanError, match=r"garbled\.py: N_ROW"):
        assemble(kit, CASES / "garbled.py")


def test_missing_schematic_names_the_file(kit):
    with pytest.raises(SchematicError, match=r"no_schematic\.spice: schematic not found"):
        assemble(kit, CASES / "no_schematic.py")


def test_missing_plan_names_the_file(kit, tmp_path):
    with pytest.raises(PlanError, match="cell plan not found"):
        assemble(kit, tmp_path / "absent.py")


# -----------------------------------------------------------------------------
# Own rule checks, one case each side of the limit
# -----------------------------------------------------------------------------

def two_wires(kit, gap):
    canvas = Canvas(kit)
    canvas.add("Metal1", 0, 0, 160, 1000, "A")
    canvas.add("Metal1", 160 + gap, 0, 320 + gap, 1000, "B")
    return canvas


def test_metal1_space_at_the_rule_passes(kit):
    check_layout(kit, two_wires(kit, kit.nm("M1_b")), "space", 480)


def test_metal1_space_under_the_rule_names_it(kit):
    with pytest.raises(LayoutRuleError, match=r"space: column 1: Metal1 closer than M1_b"):
        check_layout(kit, two_wires(kit, kit.nm("M1_b") - kit.grid), "space", 480)


def test_metal1_width_under_the_rule_names_it(kit):
    canvas = Canvas(kit)
    canvas.add("Metal1", 960, 0, 960 + kit.nm("M1_a") - kit.grid, 1000, "A")
    with pytest.raises(LayoutRuleError, match=r"width: column 2: Metal1 narrower than M1_a"):
        check_layout(kit, canvas, "width", 480)


def test_touching_nets_are_a_short(kit):
    with pytest.raises(LayoutRuleError, match="Metal1 joins A and B"):
        check_layout(kit, two_wires(kit, 0), "short", 480)


def test_off_grid_corner_is_refused(kit):
    with pytest.raises(ValueError, match="off the 5 nm grid"):
        Canvas(kit).add("Metal1", 0, 0, 162, 1000, "A")


# -----------------------------------------------------------------------------
# Row limits and uneven stacks
# -----------------------------------------------------------------------------

def test_device_filling_the_n_row_is_drawn(kit):
    limits = row_limits(kit)
    assert device_width("row_nmos", "MN1") == limits.n_top_max - limits.n_bottom
    layout = assemble(kit, CASES / "row_nmos.py")
    spans = [(box.y0, box.y1) for box in boxes_in_column(layout, "Activ", 2)]
    assert (limits.n_bottom, limits.n_top_max) in spans


def test_device_filling_the_p_row_is_drawn(kit):
    limits = row_limits(kit)
    assert device_width("row_pmos", "MP1") == limits.p_top - limits.p_bottom_min
    layout = assemble(kit, CASES / "row_pmos.py")
    spans = [(box.y0, box.y1) for box in boxes_in_column(layout, "Activ", 2)]
    assert (limits.p_bottom_min, limits.p_top) in spans


def test_device_a_step_too_wide_for_the_p_row_names_column_and_rule(kit):
    limits = row_limits(kit)
    assert device_width("wide_pmos", "MP1") == limits.p_top - limits.p_bottom_min + kit.grid
    message = r"wide_pmos: column 2: MP1 W 1245 nm does not fit the p row \(NW_c, pSD_i\)"
    with pytest.raises(PlanError, match=message):
        assemble(kit, CASES / "wide_pmos.py")


def test_shared_contacts_take_the_narrower_device_in_both_orders(kit):
    layout = assemble(kit, CASES / "uneven.py")
    narrow_top = 590 + 300 - kit.nm("Cnt_c")
    for column in (3, 9):
        tops = [box.y1 for box in layout.canvas.on("Cont")
                if box.x0 < column * 480 < box.x1 and 590 < box.y0 < 1500]
        assert tops and max(tops) <= narrow_top


def test_garbled_schematic_names_the_line(kit):
    with pytest.raises(SchematicError, match=r"garbled_schematic\.spice:5: cannot read parameter"):
        assemble(kit, CASES / "garbled_schematic.py")


def test_pin_under_every_track_is_refused(kit):
    with pytest.raises(PlanError, match=r"pin_blocked: column 20: pin A7 has no Via1 to Via3 access point"):
        assemble(kit, CASES / "pin_blocked.py")


# -----------------------------------------------------------------------------
# Pin access
# -----------------------------------------------------------------------------

PIN_LOW, PIN_HIGH = 590, 3300


def access_beside(kit, blocker_bottom, blocker_top):
    assembler = assembler_for(kit, "pin_access")
    layout = Layout("pin_access", assembler.width, assembler.canvas)
    x, half = 3 * assembler.pitch, assembler.strap_width() // 2
    layout.pins["Y"] = [(x - half, PIN_LOW, x + half, PIN_HIGH)]
    wire = kit.nm("Mn_a") // 2
    assembler.canvas.add("Metal2", x - wire, blocker_bottom, x + wire, blocker_top, "B")
    assembler.find_access(layout)
    return layout.access["Y"]


def access_clearance(kit):
    return kit.nm("Mn_b") + kit.nm("V1_a") // 2 + kit.nm("V1_c1")


def test_metal2_above_the_pin_middle_moves_access_below_it(kit):
    middle = (PIN_LOW + PIN_HIGH) // 2
    bottom, top = middle - 100, middle + 300
    assert access_beside(kit, bottom, top) == (1440, bottom - access_clearance(kit))


def test_metal2_below_the_pin_middle_moves_access_above_it(kit):
    middle = (PIN_LOW + PIN_HIGH) // 2
    bottom, top = middle - 300, middle + 100
    assert access_beside(kit, bottom, top) == (1440, top + access_clearance(kit))
