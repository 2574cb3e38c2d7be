# =============================================================================
# test_plan.py          every cell's schematic and plan
# =============================================================================

import tomllib
from pathlib import Path

import pytest

from iterchain.kit import default_kit
from iterchain.layout.assembler import assemble
from iterchain.layout.pins import find_access, placement_offsets
from iterchain.layout.routing import BLOCK_PITCH
from iterchain.schematic import read_schematic

ROOT = Path(__file__).parent.parent
PLANS = sorted(path for path in (ROOT / "cells").glob("*/*.py") if path.stem == path.parent.name)
LATCH_NODES = {"LA", "LB", "LC", "LD"}
REGISTER_NODES = {f"{stage}{node}" for stage in "MS" for node in "ABCD"}


def test_cells_exist():
    with open(ROOT / "signoff" / "rhcells.toml", "rb") as config:
        signed_off = tomllib.load(config)["library"]["cells"]
    assert signed_off
    assert sorted(plan.stem for plan in PLANS) == sorted(signed_off)


@pytest.mark.parametrize("plan", PLANS, ids=lambda path: path.stem)
def test_storage_nodes_are_not_ports(plan):
    schematic = read_schematic(plan.with_suffix(".spice"), plan.stem)
    nets = {net for device in schematic.devices.values()
            for net in (device.drain, device.gate, device.source)}
    storage = LATCH_NODES if LATCH_NODES <= nets else REGISTER_NODES
    assert storage <= nets
    assert not {net.upper() for net in storage} & {port.upper() for port in schematic.ports}


@pytest.mark.parametrize("plan", PLANS, ids=lambda path: path.stem)
def test_devices_are_linear_and_tid_wide(plan):
    schematic = read_schematic(plan.with_suffix(".spice"), plan.stem)
    for device in schematic.devices.values():
        assert device.w >= 300 and device.w % 5 == 0, device.name
        assert device.l == 130, device.name


@pytest.mark.parametrize("plan", PLANS, ids=lambda path: path.stem)
def test_every_pin_meets_a_block_track_in_all_seven_placements(plan):
    kit = default_kit()
    layout = assemble(kit, plan)
    schematic = read_schematic(plan.with_suffix(".spice"), plan.stem)
    signals = [port for port in schematic.ports if port not in ("VDD", "VSS")]
    assert sorted(layout.access) == sorted(signals)
    for net in signals:
        for offset in placement_offsets():
            x, _ = find_access(kit, layout, net, offset)
            assert (x + offset) % BLOCK_PITCH == 0, (net, offset)


@pytest.mark.parametrize("plan", PLANS, ids=lambda path: path.stem)
def test_storage_nodes_are_printed_as_drawn(plan, capsys):
    layout = assemble(default_kit(), plan)
    assert layout.pairs and f"{plan.stem}: node pairs" in capsys.readouterr().out
