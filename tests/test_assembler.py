# =============================================================================
# test_assembler.py          plan reading, crossing count and own rule checks
# =============================================================================

from pathlib import Path

import pytest

from iterchain.kit import default_kit
from iterchain.layout.assembler import PlanError, assemble
from iterchain.layout.canvas import Canvas
from iterchain.layout.rules import LayoutRuleError, check_layout
from iterchain.schematic import SchematicError

CASES = Path(__file__).parent / "cases" / "assembler"


@pytest.fixture(scope="module")
def kit():
    return default_kit()


# -----------------------------------------------------------------------------
# Crossing count
# -----------------------------------------------------------------------------

def test_plan_at_the_crossing_limit_is_drawn(kit):
    layout = assemble(kit, CASES / "crossing_7.py")
    assert layout.canvas.region("Metal3").count() == 7


def test_plan_past_the_crossing_limit_is_refused(kit):
    with pytest.raises(PlanError, match=r"crossing_8: column \d+: 8 nets cross .* Metal3 offers 7 tracks"):
        assemble(kit, CASES / "crossing_8.py")


# -----------------------------------------------------------------------------
# Illegal and garbled plans
# -----------------------------------------------------------------------------

def test_device_too_wide_for_the_row_names_column_and_rule(kit):
    with pytest.raises(PlanError, match=r"wide_nmos: column 2: MN1 W 845 nm .*NW_d"):
        assemble(kit, CASES / "wide_nmos.py")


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

def test_device_filling_the_row_is_drawn(kit):
    assemble(kit, CASES / "row_nmos.py")


def test_shared_contacts_take_the_narrower_device_in_both_orders(kit):
    layout = assemble(kit, CASES / "uneven.py")
    narrow_top = 590 + 300 - kit.nm("Cnt_c")
    for column in (3, 9):
        tops = [box.y1 for box in layout.canvas.on("Cont")
                if box.x0 < column * 480 < box.x1 and 590 < box.y0 < 1500]
        assert tops and max(tops) <= narrow_top


def test_garbled_schematic_names_the_line(kit):
    with pytest.raises(SchematicError, match=r"garbled_schematic\.spice:3: cannot read parameter"):
        assemble(kit, CASES / "garbled_schematic.py")


def test_pin_under_every_track_is_refused(kit):
    with pytest.raises(PlanError, match=r"pin_blocked: column 20: pin A7 has no Via1 to Via3 access point"):
        assemble(kit, CASES / "pin_blocked.py")
