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

CORNERS     = ("tt", "ss")
TOLERANCE   = 0.10
HIT_CHARGE  = "100f"
MAX_DELAY   = 0.5e-9
NODES       = ("la", "lb", "lc", "ld")
MEASUREMENT = re.compile(r"^([a-z_][a-z0-9_]*)\s*=\s*(\S+)", re.MULTILINE)
SUPPLY      = re.compile(r"^\.param\s+vsupply\s*=\s*(\S+)", re.MULTILINE | re.IGNORECASE)


def supply(corner):
    match = SUPPLY.search((CASES / f"corner_{corner}.inc").read_text())
    assert match, f"corner_{corner}.inc sets no vsupply"
    return float(match.group(1))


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


def simulate(deck, folder, schematic, corner, scenario=None, cases=CASES):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    assert SPICEINIT.is_file(), f"missing {SPICEINIT}"

    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    shutil.copy(cases / f"corner_{corner}.inc", folder / "corner.inc")
    shutil.copy(cases / deck, folder / deck)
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


def hit(folder, corner, stored, nodes, schematic=None):
    if schematic is None:
        schematic = CELL.read_text()
    charges = " ".join(
        f"q_{node}={HIT_CHARGE if node in nodes else 0}" for node in NODES
    )
    scenario = f".param stored={stored} {charges}\n"
    return simulate("hit.cir", folder, schematic, corner, scenario)


# -----------------------------------------------------------------------------
# State checks
# -----------------------------------------------------------------------------

def rails(stored, vsupply):
    high = vsupply * stored
    low = vsupply * (1 - stored)
    return {"la": high, "lb": low, "lc": high, "ld": low, "q": high}


def deviation(measured, stored, when, vsupply):
    expected = rails(stored, vsupply)
    missing = [name for name in expected if f"{name}_{when}" not in measured]
    assert not missing, f"no {when} value for {missing}"
    return max(
        abs(measured[f"{name}_{when}"] - level) / vsupply
        for name, level in expected.items()
    )


def holds(measured, stored, vsupply, when="after"):
    return deviation(measured, stored, when, vsupply) <= TOLERANCE


# -----------------------------------------------------------------------------
# Tests
# -----------------------------------------------------------------------------

def test_tools_present():
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert SPICEINIT.is_file(), f"missing {SPICEINIT}"


@pytest.mark.parametrize("corner", CORNERS)
def test_write_and_hold(tmp_path, corner):
    vsupply = supply(corner)
    measured = simulate("write.cir", tmp_path, CELL.read_text(), corner)

    assert measured["q_write1"] > (1 - TOLERANCE) * vsupply
    assert measured["q_hold1"] > (1 - TOLERANCE) * vsupply
    assert measured["q_write0"] < TOLERANCE * vsupply
    assert measured["q_hold0"] < TOLERANCE * vsupply

    for stored in (1, 0):
        expected = rails(stored, vsupply)
        for node in NODES:
            level = measured[f"{node}_hold{stored}"]
            assert abs(level - expected[node]) <= TOLERANCE * vsupply, (node, stored, level)

    for delay in ("tdq_rise", "tdq_fall", "tgq_rise", "tgq_fall"):
        assert 0 < measured[delay] < MAX_DELAY, (delay, measured.get(delay))


@pytest.mark.parametrize("stored", (1, 0))
@pytest.mark.parametrize("node", NODES)
@pytest.mark.parametrize("corner", CORNERS)
def test_single_hit_recovers(tmp_path, corner, stored, node):
    vsupply = supply(corner)
    measured = hit(tmp_path, corner, stored, (node,))

    assert holds(measured, stored, vsupply, "before")
    assert holds(measured, stored, vsupply), (
        f"hit on {node} left a deviation of {deviation(measured, stored, 'after', vsupply):.3f} VDD"
    )


@pytest.mark.parametrize("stored", (1, 0))
@pytest.mark.parametrize("pair", (("la", "lc"), ("lb", "ld")))
@pytest.mark.parametrize("corner", CORNERS)
def test_pair_hit_flips(tmp_path, corner, stored, pair):
    vsupply = supply(corner)
    measured = hit(tmp_path, corner, stored, pair)

    assert holds(measured, stored, vsupply, "before")
    assert holds(measured, 1 - stored, vsupply), (
        f"pair hit on {pair} did not flip the cell, "
        f"deviation {deviation(measured, 1 - stored, 'after', vsupply):.3f} VDD"
    )


def test_hit_check_catches_missing_pullup(tmp_path):
    schematic = CELL.read_text()
    garbled = "".join(
        line for line in schematic.splitlines(keepends=True)
        if not line.startswith("MPA ")
    )
    assert garbled != schematic

    vsupply = supply("tt")
    measured = hit(tmp_path, "tt", 1, ("la",), garbled)

    # Without MPA the write leaves LA a threshold below VDD, so the hit is
    # judged by LA crossing mid-rail rather than by the state before it.
    assert measured["la_before"] > vsupply / 2
    assert measured["la_after"] < vsupply / 2
    assert not holds(measured, 1, vsupply)
