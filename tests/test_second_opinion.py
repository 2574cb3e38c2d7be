# =============================================================================
# test_second_opinion.py       hand-written decks against the typical Liberty
# =============================================================================

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "extracted" / "rh_dlhq_1.spice"
LIBRARY = ROOT / "lib" / "rhcells_typ_1p20V_25C.lib"
CASES = ROOT / "tests" / "cases" / "characterise"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
SPICEINIT = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"

# -----------------------------------------------------------------------------
# Settings
# -----------------------------------------------------------------------------

CELL              = "rh_dlhq_1"
VSUPPLY           = 1.2
LEAKAGE_TOLERANCE = 0.10
DELAY_TOLERANCE   = 0.03
SLEW              = 0.0966
LOAD              = 0.0234
NEXT_LOAD         = 0.0648
STORED            = "D&!GATE&!Q"
OTHER_STORED      = "D&!GATE&Q"
NS                = 1e-9
PF                = 1e-12
PW                = 1e-12

# Rabaey's equivalent resistance of a switching transistor, 3/4 VDD / Idsat
EQUIVALENT        = 0.75

# The RC estimate only has to land within this factor of the Liberty slope
ESTIMATE_FACTOR   = 2.0

MEASUREMENT = re.compile(r"^([a-z_][a-z0-9_]*)\s+=\s+(\S+)", re.MULTILINE)
FAILURE     = re.compile(r"error|timestep too small|singular matrix|no convergence", re.IGNORECASE)

RUNS = {}


# -----------------------------------------------------------------------------
# Simulation
# -----------------------------------------------------------------------------

def simulate(deck, folder):
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing; run `signoff extract signoff/rhcells.toml` first")
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    assert SPICEINIT.is_file(), f"missing {SPICEINIT}"

    shutil.copy(SPICEINIT, folder / ".spiceinit")
    shutil.copy(NETLIST, folder / NETLIST.name)
    shutil.copy(CASES / deck, folder / deck)

    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT), OMP_NUM_THREADS="1")
    run = subprocess.run([ngspice, "-b", deck], cwd=folder, env=environment,
                         capture_output=True, text=True, timeout=300)
    output = run.stdout + run.stderr
    (folder / "run.out").write_text(output)

    assert run.returncode == 0, f"ngspice exit {run.returncode} on {deck}:\n{output[-2000:]}"
    failures = [line.strip() for line in output.splitlines() if FAILURE.search(line)]
    assert not failures, f"ngspice complained on {deck}: {failures[:4]}"
    return {name: float(value) for name, value in MEASUREMENT.findall(output)}


def measured(deck, factory, names):
    """Measurements of deck, run once per session in a folder of its own."""
    if deck not in RUNS:
        RUNS[deck] = simulate(deck, factory.mktemp(Path(deck).stem))
    values = RUNS[deck]
    missing = [name for name in names if name not in values]
    assert not missing, f"{deck} printed no {', '.join(missing)}"
    return values


# -----------------------------------------------------------------------------
# Liberty reader
# -----------------------------------------------------------------------------

def groups(text, head):
    """Bodies of every group whose header matches head, braces balanced."""
    bodies = []
    for match in re.finditer(head + r"\s*\{", text):
        depth, position = 1, match.end()
        while depth:
            assert position < len(text), f"{LIBRARY}: unbalanced braces after {match.group(0)!r}"
            depth += {"{": 1, "}": -1}.get(text[position], 0)
            position += 1
        bodies.append(text[match.end():position - 1])
    return bodies


def library_cell():
    assert LIBRARY.is_file(), f"{LIBRARY} is missing"
    cells = groups(LIBRARY.read_text(), rf"\bcell\s*\(\s*{CELL}\s*\)")
    assert len(cells) == 1, f"{LIBRARY}: {len(cells)} cell groups for {CELL}"
    return cells[0]


def leakage(when):
    found = []
    for body in groups(library_cell(), r"\bleakage_power\s*\(\s*\)"):
        condition = re.search(r'\bwhen\s*:\s*"([^"]*)"', body)
        value = re.search(r"\bvalue\s*:\s*([-+0-9.eE]+)", body)
        if condition and condition.group(1).replace(" ", "") == when:
            assert value, f"{LIBRARY}: leakage_power of {when} has no value"
            found.append(float(value.group(1)))
    assert len(found) == 1, f"{LIBRARY}: {len(found)} leakage_power groups for {when}"
    return found[0]


def numbers(text):
    return [float(word) for word in text.replace(",", " ").split()]


def table_point(related, table, slew, load):
    """One grid point of a timing table of Q, found by exact index."""
    pins = groups(library_cell(), r"\bpin\s*\(\s*Q\s*\)")
    assert len(pins) == 1, f"{LIBRARY}: {len(pins)} pin (Q) groups"
    timings = [body for body in groups(pins[0], r"\btiming\s*\(\s*\)")
               if re.search(rf'\brelated_pin\s*:\s*"{related}"', body)]
    assert len(timings) == 1, f"{LIBRARY}: {len(timings)} timing groups of Q from {related}"
    tables = groups(timings[0], rf"\b{table}\s*\(\s*\w+\s*\)")
    assert len(tables) == 1, f"{LIBRARY}: {len(tables)} {table} tables of Q from {related}"

    body = tables[0]
    first = re.search(r'index_1\s*\(\s*"([^"]*)"', body)
    second = re.search(r'index_2\s*\(\s*"([^"]*)"', body)
    values = re.search(r"values\s*\((.*?)\)\s*;", body, re.DOTALL)
    assert first and second and values, f"{LIBRARY}: cannot read {table} of Q from {related}"
    slews, loads = numbers(first.group(1)), numbers(second.group(1))
    rows = [numbers(row) for row in re.findall(r'"([^"]*)"', values.group(1))]
    assert slew in slews and load in loads, f"{LIBRARY}: {slew} ns by {load} pF is not a grid point"
    assert len(rows) == len(slews) and all(len(row) == len(loads) for row in rows), \
        f"{LIBRARY}: {table} of Q from {related} is not {len(slews)} by {len(loads)}"
    return rows[slews.index(slew)][loads.index(load)]


# -----------------------------------------------------------------------------
# Leakage from a 5 us hold
# -----------------------------------------------------------------------------

LEAKAGE_NAMES = ("i_q0", "i_q1") + tuple(f"{node}_q{stored}" for stored in (0, 1)
                                         for node in ("q", "la", "lb", "lc", "ld"))


def held_leakage(values, stored):
    """Leakage power (pW) of the instance that stores Q = stored."""
    levels = {"q": stored, "la": stored, "lb": 1 - stored, "lc": stored, "ld": 1 - stored}
    for node, level in levels.items():
        voltage = values[f"{node}_q{stored}"]
        assert abs(voltage - level * VSUPPLY) < 0.1 * VSUPPLY, \
            f"Q={stored} instance ends with {node} at {voltage:.3f} V"
    return -values[f"i_q{stored}"] * VSUPPLY / PW


def test_leakage_of_held_state(tmp_path_factory):
    values = measured("check_leakage_hold.cir", tmp_path_factory, LEAKAGE_NAMES)
    power = held_leakage(values, 0)
    reference = leakage(STORED)
    print(f"leakage {STORED}: {power:.3f} pW against {reference:.3f} pW, "
          f"ratio {power / reference:.4f}")
    assert abs(power / reference - 1) <= LEAKAGE_TOLERANCE, \
        f"leakage {STORED}: {power:.3f} pW measured, {reference:.3f} pW in Liberty"


def test_leakage_state_not_swapped(tmp_path_factory):
    values = measured("check_leakage_hold.cir", tmp_path_factory, LEAKAGE_NAMES)
    other = held_leakage(values, 1)
    reference, other_reference = leakage(STORED), leakage(OTHER_STORED)
    print(f"leakage {OTHER_STORED}: {other:.3f} pW against {other_reference:.3f} pW, "
          f"ratio {other / other_reference:.4f}")

    # The check tells the two states apart only while their Liberty figures differ.
    assert abs(other_reference / reference - 1) > LEAKAGE_TOLERANCE, \
        f"Liberty leakage of {STORED} and {OTHER_STORED} are within {LEAKAGE_TOLERANCE:.0%}"
    assert abs(other / reference - 1) > LEAKAGE_TOLERANCE, \
        f"Q=1 hold gives {other:.3f} pW, within {LEAKAGE_TOLERANCE:.0%} of {STORED} ({reference:.3f} pW)"
    assert abs(other / other_reference - 1) <= LEAKAGE_TOLERANCE, \
        f"leakage {OTHER_STORED}: {other:.3f} pW measured, {other_reference:.3f} pW in Liberty"


# -----------------------------------------------------------------------------
# D to Q delay from a PULSE source with gear integration
# -----------------------------------------------------------------------------

DELAY_NAMES = ("d_rise", "q_rise", "d_fall", "q_fall", "q_start", "q_high", "q_end", "d_slew")


def pulse_delays(tmp_path_factory):
    values = measured("second_delay_d_to_q.cir", tmp_path_factory, DELAY_NAMES)
    assert values["q_start"] < 0.1 * VSUPPLY and values["q_end"] < 0.1 * VSUPPLY, \
        "Q is not low before and after the D pulse"
    assert values["q_high"] > 0.9 * VSUPPLY, "Q is not high during the D pulse"
    assert abs(values["d_slew"] / NS - SLEW) < 0.01 * SLEW, \
        f"D ramp has a 20-80 % time of {values['d_slew'] / NS:.4f} ns"
    return {"rise": (values["q_rise"] - values["d_rise"]) / NS,
            "fall": (values["q_fall"] - values["d_fall"]) / NS}


@pytest.mark.parametrize("edge", ("rise", "fall"))
def test_delay_at_grid_point(tmp_path_factory, edge):
    delay = pulse_delays(tmp_path_factory)[edge]
    reference = table_point("D", f"cell_{edge}", SLEW, LOAD)
    print(f"cell_{edge} {SLEW} ns by {LOAD} pF: {delay:.5f} ns against {reference:.5f} ns, "
          f"ratio {delay / reference:.4f}")
    assert abs(delay / reference - 1) <= DELAY_TOLERANCE, \
        f"cell_{edge}: {delay:.5f} ns measured, {reference:.5f} ns in Liberty"


def test_delay_edges_not_swapped(tmp_path_factory):
    delays = pulse_delays(tmp_path_factory)
    rise = table_point("D", "cell_rise", SLEW, LOAD)
    fall = table_point("D", "cell_fall", SLEW, LOAD)
    assert abs(delays["fall"] / rise - 1) > DELAY_TOLERANCE, \
        f"cell_rise {rise:.5f} ns also matches the falling Q edge ({delays['fall']:.5f} ns)"
    assert abs(delays["rise"] / fall - 1) > DELAY_TOLERANCE, \
        f"cell_fall {fall:.5f} ns also matches the rising Q edge ({delays['rise']:.5f} ns)"


# -----------------------------------------------------------------------------
# RC estimate of the load slope
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("edge, current", (("rise", "i_up"), ("fall", "i_down")))
def test_load_slope_estimate(tmp_path_factory, edge, current):
    values = measured("check_output_drive.cir", tmp_path_factory, ("i_up", "i_down"))
    assert values[current] > 0, f"{current} is {values[current]:.3e} A, the driver does not drive"
    resistance = EQUIVALENT * VSUPPLY / values[current]
    estimate = math.log(2) * resistance * PF / NS

    near = table_point("D", f"cell_{edge}", SLEW, LOAD)
    far = table_point("D", f"cell_{edge}", SLEW, NEXT_LOAD)
    slope = (far - near) / (NEXT_LOAD - LOAD)
    print(f"cell_{edge} load slope: RC estimate {estimate:.3f} ns/pF ({resistance / 1e3:.2f} kohm) "
          f"against {slope:.3f} ns/pF, ratio {estimate / slope:.3f}")
    assert 1 / ESTIMATE_FACTOR <= estimate / slope <= ESTIMATE_FACTOR, \
        f"cell_{edge} rises {slope:.3f} ns/pF with load, the RC estimate is {estimate:.3f} ns/pF"
