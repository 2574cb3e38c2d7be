# =============================================================================
# test_geometry.py          node spacing bench against hand figures and traps
# =============================================================================

import json
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from iterchain import geometry
from iterchain.geometry import GeometryError, measure, pair_spacings
from iterchain.kit import default_kit, pdk_root
from iterchain.layout.placement import place
from iterchain.layout.plan import read_plan
from iterchain.schematic import read_schematic

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "geometry"
CELL = "rh_dlhq_1"
GDS = ROOT / "build" / "gds" / f"{CELL}.gds"
SCHEMATIC = ROOT / "cells" / CELL / f"{CELL}.spice"
PLAN = ROOT / "cells" / CELL / f"{CELL}.py"

# -----------------------------------------------------------------------------
# Plan figures
# -----------------------------------------------------------------------------

NODES   = ("LA", "LB", "LC", "LD")
MATCH   = 0.005

# -----------------------------------------------------------------------------
# Two-device layout, in nm: LA and LB drains 0.83 um apart, the VSS
# diffusion of MN1 0.30 um from LB
# -----------------------------------------------------------------------------

TRAP_SHAPES = {
    (1, 0):  [(0, 0, 930, 300), (1230, 0, 2160, 500), (600, -1000, 2100, -700)],
    (14, 0): [(500, -1100, 2200, -600)],
    (5, 0):  [(400, -180, 530, 480), (1630, -180, 1760, 680)],
    (6, 0):  [(120, 70, 280, 230), (650, 70, 810, 230), (1350, 170, 1510, 330),
              (1880, 170, 2040, 330), (1000, -930, 1160, -770)],
    (8, 0):  [(80, 30, 320, 270), (610, -1000, 850, 270), (610, -1000, 2080, -700),
              (1840, -1000, 2080, 370), (1310, 130, 1550, 370)],
}
TRAP_LABELS = [("LA", 200, 150), ("LB", 1430, 250), ("VSS", 1000, -850)]
TRAP_DRAINS = 0.830


def draw(path, shapes, labels):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("trap")
    for (number, datatype), boxes in shapes.items():
        layer = layout.layer(number, datatype)
        for box in boxes:
            cell.shapes(layer).insert(db.Box(*box))
    text = layout.layer(8, 25)
    for name, x, y in labels:
        cell.shapes(text).insert(db.Text(name, x, y))
    layout.write(str(path))
    return path


def built_cell():
    if not GDS.is_file():
        pytest.fail(f"{GDS} is missing; run `python -m iterchain build` first")
    return GDS


def node_drains():
    kit = default_kit()
    plan = read_plan(PLAN)
    placement = place(kit, plan, read_schematic(SCHEMATIC, CELL))
    end = kit.nm("Cnt_a") // 2 + kit.nm("Cnt_c")
    half = kit.nm("Gat_a") // 2
    drains = {}
    elements = placement.elements
    for index, item in enumerate(elements):
        if item.kind != "contact" or item.net not in NODES:
            continue
        left = elements[index - 1] if index and elements[index - 1].kind == "gate" else None
        right = elements[index + 1] if index + 1 < len(elements) and elements[index + 1].kind == "gate" else None
        low = left.x + half if left else item.x - end
        high = right.x - half if right else item.x + end
        drains[(item.row, item.net)] = (low / 1000, high / 1000)
    return drains


def hand_spacing(first, second):
    drains = node_drains()
    gaps = []
    for row in "np":
        (low_a, high_a), (low_b, high_b) = drains[(row, first)], drains[(row, second)]
        gaps.append(max(low_b - high_a, low_a - high_b))
    return min(gaps)


# -----------------------------------------------------------------------------
# Spacing function
# -----------------------------------------------------------------------------

def boxes(*shapes):
    region = db.Region()
    for shape in shapes:
        region.insert(db.Box(*shape))
    return region


def test_least_of_unequal_pairs_in_either_order():
    diffusions = {
        "A": boxes((0, 0, 100, 100)),
        "B": boxes((1100, 0, 1200, 100)),
        "C": boxes((1600, 0, 1700, 100)),
    }
    for group in (["A", "B", "C"], ["C", "B", "A"]):
        pairs = pair_spacings(diffusions, [group], 0.001)
        assert pairs[0][2] == pytest.approx(0.4)
        assert {frozenset(pair[:2]): pair[2] for pair in pairs} == {
            frozenset("AB"): pytest.approx(1.0),
            frozenset("BC"): pytest.approx(0.4),
            frozenset("AC"): pytest.approx(1.5),
        }


def test_corner_to_corner_and_storage_cells_apart():
    diffusions = {
        "A": boxes((0, 0, 100, 100)),
        "B": boxes((400, 500, 500, 600)),
        "X": boxes((150, 0, 250, 100)),
    }
    assert pair_spacings(diffusions, [["A", "B"]], 0.001)[0][2] == pytest.approx(0.5)
    pairs = pair_spacings(diffusions, [["A", "B"], ["X"]], 0.001)
    assert [pair[:2] for pair in pairs] == [("A", "B")]


# -----------------------------------------------------------------------------
# Built latch against the plan
# -----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def latch(tmp_path_factory):
    output = tmp_path_factory.mktemp("geometry") / f"{CELL}.json"
    status = geometry.main([CELL, "--gds", str(built_cell()), "--schematic", str(SCHEMATIC),
                            "--netlist", str(SCHEMATIC), "--json", str(output)])
    assert status == 0
    result = json.loads(output.read_text())
    result["by_pair"] = {frozenset(pair["nodes"]): pair["distance_um"] for pair in result["pairs"]}
    return result


def test_least_pair_matches_hand_figure(latch):
    hand = min(hand_spacing(first, second) for first, second in
               [("LA", "LB"), ("LA", "LC"), ("LA", "LD"), ("LB", "LC"), ("LB", "LD"), ("LC", "LD")])
    assert hand == pytest.approx(2.50, abs=1e-9)
    assert latch["node_spacing_um"] == pytest.approx(hand, abs=MATCH)


@pytest.mark.parametrize("first, second", [("LA", "LB"), ("LA", "LC"), ("LA", "LD"),
                                           ("LB", "LC"), ("LB", "LD"), ("LC", "LD")])
def test_every_pair_matches_plan(latch, first, second):
    assert latch["by_pair"][frozenset((first, second))] == pytest.approx(hand_spacing(first, second), abs=MATCH)


def test_figures_are_the_least(latch):
    assert len(latch["pairs"]) == 6
    assert latch["node_spacing_um"] == min(latch["by_pair"].values())
    assert latch["device_width_um"] == pytest.approx(0.30)


# -----------------------------------------------------------------------------
# Other-terminal trap
# -----------------------------------------------------------------------------

def test_other_terminal_diffusion_is_not_the_node(tmp_path):
    layout = draw(tmp_path / "trap.gds", TRAP_SHAPES, TRAP_LABELS)
    schematic = CASES / "trap.spice"
    result = measure("trap", layout, schematic, schematic, [["LA", "LB"]])
    assert result["node_spacing_um"] == pytest.approx(TRAP_DRAINS, abs=0.001)


# -----------------------------------------------------------------------------
# Refusals
# -----------------------------------------------------------------------------

def test_garbled_schematic_fails():
    with pytest.raises(GeometryError, match="layout does not match .*garbled.spice"):
        measure(CELL, built_cell(), CASES / "garbled.spice", SCHEMATIC)


def test_ambiguous_node_fails(tmp_path):
    shapes = {layer: list(shapes) for layer, shapes in TRAP_SHAPES.items()}
    shapes[(1, 0)][1] = (1230, 0, 2160, 300)
    shapes[(5, 0)][1] = (1630, -180, 1760, 480)
    shapes[(6, 0)][2:4] = [(1350, 70, 1510, 230), (1880, 70, 2040, 230)]
    layout = draw(tmp_path / "twins.gds", shapes, [("VSS", 1000, -850)])
    schematic = CASES / "twins.spice"
    with pytest.raises(GeometryError, match="undecided"):
        measure("trap", layout, schematic, schematic, [["LA", "LB"]])


def test_node_without_layout_net_fails():
    with pytest.raises(GeometryError, match="node LX .* has no layout net"):
        measure(CELL, built_cell(), SCHEMATIC, SCHEMATIC, [["LA", "LB", "LX"]])


def test_node_without_diffusion_fails():
    with pytest.raises(GeometryError, match="node GATE .* has no diffusion"):
        measure(CELL, built_cell(), SCHEMATIC, SCHEMATIC, [["LA", "GATE"]])


def test_missing_gds_fails(tmp_path, capsys):
    missing = tmp_path / f"{CELL}.gds"
    status = geometry.main([CELL, "--gds", str(missing), "--schematic", str(SCHEMATIC),
                            "--netlist", str(SCHEMATIC), "--json", str(tmp_path / "out.json")])
    assert status != 0
    assert f"{missing}: layout is missing" in capsys.readouterr().err
    assert not (tmp_path / "out.json").exists()


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(GeometryError, match="schematic is missing"):
        measure(CELL, built_cell(), tmp_path / "none.spice", SCHEMATIC)


def test_netlist_without_transistors_fails(tmp_path):
    netlist = tmp_path / "empty.spice"
    netlist.write_text(f".subckt {CELL} D GATE Q VDD VSS\n.ends\n")
    with pytest.raises(GeometryError, match="no transistors"):
        measure(CELL, built_cell(), SCHEMATIC, netlist)


def test_width_comes_from_the_netlist(tmp_path):
    netlist = tmp_path / "narrow.spice"
    shutil.copy(SCHEMATIC, netlist)
    text = netlist.read_text().replace("MNA LA LB VSS VSS sg13_lv_nmos w=300.00n", "MNA LA LB VSS VSS sg13_lv_nmos w=220.00n")
    netlist.write_text(text)
    assert measure(CELL, built_cell(), SCHEMATIC, netlist)["device_width_um"] == pytest.approx(0.22)


def test_empty_region_is_refused():
    with pytest.raises(GeometryError, match="no diffusion"):
        pair_spacings({"A": boxes((0, 0, 100, 100)), "B": db.Region()}, [["A", "B"]], 0.001)


def test_width_mismatch_fails(tmp_path):
    layout = draw(tmp_path / "trap.gds", TRAP_SHAPES, TRAP_LABELS)
    schematic = tmp_path / "trap.spice"
    schematic.write_text((CASES / "trap.spice").read_text().replace("w=500.00n", "w=400.00n"))
    with pytest.raises(GeometryError, match="layout does not match"):
        measure("trap", layout, schematic, schematic, [["LA", "LB"]])


def test_ports_are_not_storage_nodes():
    with pytest.raises(GeometryError, match="no storage nodes"):
        measure("trap", built_cell(), CASES / "trap.spice", CASES / "trap.spice")


def test_incomplete_storage_cell_fails():
    with pytest.raises(GeometryError, match="storage cell L lacks node LC LD"):
        measure("trap", built_cell(), CASES / "twins.spice", CASES / "twins.spice")


def test_kit_flip_flop_from_library_files():
    library = pdk_root() / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
    cdl = library / "cdl" / "sg13g2_stdcell.cdl"
    result = measure("sg13g2_dfrbp_1", library / "gds" / "sg13g2_stdcell.gds", cdl, cdl,
                     [["NET6", "NET4"], ["NET5", "NET2"]])
    assert len(result["pairs"]) == 2
    assert result["device_width_um"] == pytest.approx(0.42)
