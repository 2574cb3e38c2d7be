# =============================================================================
# test_faults.py          planted faults build as plans the assembler accepts
# =============================================================================

import shutil
import subprocess
from pathlib import Path

import pytest

from iterchain.kit import default_kit
from iterchain.layout import row
from iterchain.layout.devices import straps
from iterchain.layout.pins import run_length
from iterchain.layout.placement import place
from iterchain.layout.plan import read_plan
from iterchain.layout.routing import collect, metal1_blocks, metal3_blocks, requests
from iterchain.layout.tracks import channel, count_crossings
from iterchain.schematic import read_schematic

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"
CELL = ROOT / "cells" / "rh_dfrbpq_1"


@pytest.fixture(scope="module")
def kit():
    return default_kit()


def patched(tmp_path, name):
    shutil.copytree(CELL, tmp_path / "cells" / "rh_dfrbpq_1")
    patch = FAULTS / f"{name}.patch"
    assert patch.is_file(), f"missing {patch}"
    result = subprocess.run(["patch", "-p1", "-s", "-d", str(tmp_path), "-i", str(patch)],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    return tmp_path / "cells" / "rh_dfrbpq_1"


@pytest.mark.parametrize("name", ["interlock_removed", "nodes_adjacent"])
def test_patch_says_it_is_a_test_bug(name):
    assert "deliberate test bug" in (FAULTS / f"{name}.patch").read_text().splitlines()[0].lower()


@pytest.mark.parametrize("name", ["interlock_removed", "nodes_adjacent"])
def test_patched_plan_passes_the_crossing_count(kit, tmp_path, name):
    folder = patched(tmp_path, name)
    plan = read_plan(folder / "rh_dfrbpq_1.py")
    placement = place(kit, plan, read_schematic(folder / "rh_dfrbpq_1.spice", plan.cell))
    chan, limits, length = channel(kit), row.row_limits(kit), run_length(kit)
    strap_list = straps(kit, limits, chan, placement)
    nets = collect(kit, limits, chan, placement, strap_list)
    spans = {request.net: (request.low, request.high) for request in requests(kit, chan, nets, plan.pins, length)}
    count_crossings(plan.cell, spans, len(chan.metal1), len(chan.metal3),
                    metal1_blocks(kit, chan, strap_list, plan.pins, length), metal3_blocks(kit, chan, plan.pins, length))


def test_interlock_patch_removes_the_pull_up_of_ma(tmp_path):
    folder = patched(tmp_path, "interlock_removed")
    schematic = read_schematic(folder / "rh_dfrbpq_1.spice", "rh_dfrbpq_1")
    assert "MPMA" not in schematic.devices
    assert "MPMA" not in (folder / "rh_dfrbpq_1.py").read_text()
    assert "MPMA" in read_schematic(CELL / "rh_dfrbpq_1.spice", "rh_dfrbpq_1").devices
