# =============================================================================
# test_dlhq_schematic.py       schematic benches of rh_dlhq_1 in ngspice
# =============================================================================

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CELL = ROOT / "cells" / "rh_dlhq_1" / "rh_dlhq_1.spice"
CASES = ROOT / "tests" / "cases" / "dlhq_schematic"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
SPICEINIT = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"

# -----------------------------------------------------------------------------
# Bench settings
# -----------------------------------------------------------------------------

CORNER      = "tt"
VSUPPLY     = 1.2
TOLERANCE   = 0.10
HIT_CHARGE  = "100f"
MAX_DELAY   = 0.5e-9
NODES       = ("la", "lb", "lc", "ld")
MEASUREMENT = re.compile(r"^([a-z_][a-z0-9_]*)\s+=\s+(\S+)", re.MULTILINE)


# -----------------------------------------------------------------------------
# Simulation
# -----------------------------------------------------------------------------

def simulation_netlist(schematic):
    # The kit's sg13_lv_nmos and sg13_lv_pmos are subcircuits, so ngspice
    # rejects M lines that name them. The schematic keeps M lines for LVS,
    # and only the simulated copy calls them as X instances.
    lines = []
    for line in schematic.splitlines():
        if line[:1] in ("M", "m"):
            line = "X" + line
        lines.append(line)
    return "\n".join(lines) + "\n"


def simulate(deck, folder, schematic, scenario=None):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    assert SPICEINIT.is_file(), f"missing {SPICEINIT}"

    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    shutil.copy(CASES / f"corner_{CORNER}.inc", folder / "corner.inc")
    shutil.copy(CASES / deck, folder / deck)
    (folder / "cell.spice").write_text(simulation_netlist(schematic))
    if scenario is not None:
        (folder / "scenario.inc").write_text(scenario)

    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT))
    run = subprocess.run(
        [ngspice, "-b", deck],
        cwd=folder,
        env=environment,
        capture_output=True,
        text=True,
        timeout=300,
    )
    measured = {name: float(value) for name, value in MEASUREMENT.findall(run.stdout)}
    assert run.returncode == 0 and measured, (
        f"ngspice failed on {deck}:\n{run.stdout[-2000:]}\n{run.stderr[-2000:]}"
    )
    return measured


def hit(folder, stored, nodes, schematic=None):
    if schematic is None:
        schematic = CELL.read_text()
    charges = " ".join(
        f"q_{node}={HIT_CHARGE if node in nodes else 0}" for node in NODES
    )
    scenario = f".param stored={stored} {charges}\n"
    return simulate("hit.cir", folder, schematic, scenario)


# -----------------------------------------------------------------------------
# State checks
# -----------------------------------------------------------------------------

def rails(stored):
    high = VSUPPLY * stored
    low = VSUPPLY * (1 - stored)
    return {"la": high, "lb": low, "lc": high, "ld": low, "q": high}


def deviation(measured, stored, when):
    expected = rails(stored)
    missing = [name for name in expected if f"{name}_{when}" not in measured]
    assert not missing, f"no {when} value for {missing}"
    return max(
        abs(measured[f"{name}_{when}"] - level) / VSUPPLY
        for name, level in expected.items()
    )


def holds(measured, stored, when="after"):
    return deviation(measured, stored, when) <= TOLERANCE


# -----------------------------------------------------------------------------
# Tests
# -----------------------------------------------------------------------------

def test_tools_present():
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert SPICEINIT.is_file(), f"missing {SPICEINIT}"


def test_write_and_hold(tmp_path):
    measured = simulate("write.cir", tmp_path, CELL.read_text())

    assert measured["q_write1"] > (1 - TOLERANCE) * VSUPPLY
    assert measured["q_hold1"] > (1 - TOLERANCE) * VSUPPLY
    assert measured["q_write0"] < TOLERANCE * VSUPPLY
    assert measured["q_hold0"] < TOLERANCE * VSUPPLY

    for stored in (1, 0):
        expected = rails(stored)
        for node in NODES:
            level = measured[f"{node}_hold{stored}"]
            assert abs(level - expected[node]) <= TOLERANCE * VSUPPLY, (node, stored, level)

    for delay in ("tdq_rise", "tdq_fall", "tgq_rise", "tgq_fall"):
        assert 0 < measured[delay] < MAX_DELAY, (delay, measured.get(delay))


@pytest.mark.parametrize("stored", (1, 0))
@pytest.mark.parametrize("node", NODES)
def test_single_hit_recovers(tmp_path, stored, node):
    measured = hit(tmp_path, stored, (node,))

    assert holds(measured, stored, "before")
    assert holds(measured, stored), (
        f"hit on {node} left a deviation of {deviation(measured, stored, 'after'):.3f} VDD"
    )


@pytest.mark.parametrize("stored", (1, 0))
@pytest.mark.parametrize("pair", (("la", "lc"), ("lb", "ld")))
def test_pair_hit_flips(tmp_path, stored, pair):
    measured = hit(tmp_path, stored, pair)

    assert holds(measured, stored, "before")
    assert holds(measured, 1 - stored), (
        f"pair hit on {pair} did not flip the cell, "
        f"deviation {deviation(measured, 1 - stored, 'after'):.3f} VDD"
    )


def test_hit_check_catches_missing_pullup(tmp_path):
    schematic = CELL.read_text()
    garbled = "".join(
        line for line in schematic.splitlines(keepends=True)
        if not line.startswith("MPA ")
    )
    assert garbled != schematic

    measured = hit(tmp_path, 1, ("la",), garbled)

    # Without MPA the write leaves LA a threshold below VDD, so the hit is
    # judged by LA crossing mid-rail rather than by the state before it.
    assert measured["la_before"] > VSUPPLY / 2
    assert measured["la_after"] < VSUPPLY / 2
    assert not holds(measured, 1)
