# =============================================================================
# test_dfrbpq_schematic.py     schematic benches of rh_dfrbpq_1 in ngspice
# =============================================================================

import re
import shutil
from pathlib import Path

import pytest

from iterchain.schematic import read_schematic
from test_dlhq_schematic import CORNERS, HIT_CHARGE, SPICEINIT, TOLERANCE
from test_dlhq_schematic import simulate as simulate_cell

ROOT = Path(__file__).resolve().parents[1]
CELL = ROOT / "cells" / "rh_dfrbpq_1" / "rh_dfrbpq_1.spice"
CASES = ROOT / "tests" / "cases" / "dfrbpq_schematic"

# -----------------------------------------------------------------------------
# Bench settings
# -----------------------------------------------------------------------------

MASTER      = ("ma", "mb", "mc", "md")
SLAVE       = ("sa", "sb", "sc", "sd")
RESET_NETS  = ("rst_a", "rst_c", "rst_sa", "rst_sc")
PAIRS       = (("ma", "mc"), ("mb", "md"), ("sa", "sc"), ("sb", "sd"))
CYCLES      = 16
MAX_DELAY   = 1.0e-9
SETUP_STEPS = tuple(range(0, 350, 50))
SUPPLY      = re.compile(r"^\.param\s+vsupply\s*=\s*(\S+)", re.MULTILINE | re.IGNORECASE)


def supply(corner):
    match = SUPPLY.search((CASES / f"corner_{corner}.inc").read_text())
    assert match, f"corner_{corner}.inc sets no vsupply"
    return float(match.group(1))


# -----------------------------------------------------------------------------
# Simulation
# -----------------------------------------------------------------------------

def simulate(deck, folder, corner, scenario=None):
    assert CELL.is_file(), f"missing {CELL}"
    return simulate_cell(deck, folder, CELL.read_text(), corner, scenario, cases=CASES)


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    cache = {}

    def run(deck, corner, scenario=None):
        if (deck, corner) not in cache:
            folder = tmp_path_factory.mktemp(f"{Path(deck).stem}_{corner}")
            cache[deck, corner] = simulate(deck, folder, corner, scenario)
        return cache[deck, corner]

    return run


# -----------------------------------------------------------------------------
# Storage states
# -----------------------------------------------------------------------------

def pattern(nodes, stored):
    return dict(zip(nodes, (stored, 1 - stored, stored, 1 - stored)))


def expected_state(clock, stored):
    # With CLK low the master is transparent and follows D, which the bench
    # inverts after the capturing edge.
    master = stored if clock == "high" else 1 - stored
    return {**pattern(MASTER, master), **pattern(SLAVE, stored), "q": stored}


def deviation(measured, prefix, expected, nodes, vsupply):
    missing = [node for node in nodes if f"{prefix}_{node}" not in measured]
    assert not missing, f"no {prefix} value for {missing}"
    return max(
        abs(measured[f"{prefix}_{node}"] - expected[node] * vsupply) / vsupply
        for node in nodes
    )


# -----------------------------------------------------------------------------
# Hit cases
# -----------------------------------------------------------------------------

def hit_cases():
    cases = {}
    for stored in (1, 0):
        for node in MASTER:
            cases[f"{node}{stored}"] = ("high", stored, (node,), MASTER)
        for node in SLAVE:
            cases[f"{node}{stored}"] = ("low", stored, (node,), SLAVE)
        # Each reset net pulls down one node of one storage cell. It is hit
        # with either cell holding and both cells are checked.
        for net in RESET_NETS:
            for clock in ("high", "low"):
                cases[f"{net}_{clock}{stored}"] = (clock, stored, (net,), MASTER + SLAVE)

    # The pairs are hit in one state only, to keep the deck short.
    for pair in PAIRS:
        clock = "high" if pair[0] in MASTER else "low"
        cell = MASTER if clock == "high" else SLAVE
        cases[f"{pair[0]}_{pair[1]}1"] = (clock, 1, pair, cell)
    return cases


HITS = hit_cases()
SINGLE_HITS = sorted(name for name, case in HITS.items() if len(case[2]) == 1)
PAIR_HITS = sorted(name for name, case in HITS.items() if len(case[2]) == 2)


def hit_scenario():
    lines = []
    for name, (clock, stored, nodes, _) in HITS.items():
        data = "d_one" if stored else "d_zero"
        expected = expected_state(clock, stored)
        lines += [
            f"X{name} clk_{clock} {data} reset_b q_{name} vdd 0 rh_dfrbpq_1",
            f"C{name} q_{name} 0 5f",
        ]

        # Reset and clock-gating nets sit at 0 while RESET_B is high.
        for node in nodes:
            pulse = f"exp(0 {{{HIT_CHARGE}*i_scale}} {{t_hit}} {{t_rise}} {{t_hit}} {{t_fall}})"
            if expected.get(node, 0):
                lines.append(f"I{name}_{node} x{name}.{node} 0 {pulse}")
            else:
                lines.append(f"I{name}_{node} vdd x{name}.{node} {pulse}")

        probes = {node: f"v(x{name}.{node})" for node in MASTER + SLAVE}
        probes["q"] = f"v(q_{name})"
        for node, probe in probes.items():
            lines.append(f".meas tran {name}_before_{node} find {probe} at={{t_hit-0.1n}}")
            lines.append(f".meas tran {name}_after_{node} find {probe} at={{t_check}}")
        lines.append("")
    return "\n".join(lines) + "\n"


def judge_hit(results, corner, name):
    clock, stored, nodes, cell = HITS[name]
    vsupply = supply(corner)
    measured = results("hit.cir", corner, hit_scenario())
    expected = expected_state(clock, stored)
    checked = cell + ("q",)
    before = deviation(measured, f"{name}_before", expected, checked, vsupply)
    after = deviation(measured, f"{name}_after", expected, checked, vsupply)
    return before, after


# -----------------------------------------------------------------------------
# Setup search
# -----------------------------------------------------------------------------

def setup_scenario():
    # Each instance sees D move a different time ahead of the edge at 2 ns,
    # after the edge at 0.5 ns has stored the opposite value.
    lines = []
    for offset in SETUP_STEPS:
        for stored in (1, 0):
            name = f"s{stored}_{offset}"
            start, end = ("0", "{vsupply}") if stored else ("{vsupply}", "0")
            move = f"{{t_edge-{offset}p-t_ramp/2}}"
            lines += [
                f"V{name} d_{name} 0 pwl(0 {start} {move} {start} {{t_edge-{offset}p+t_ramp/2}} {end})",
                f"X{name} clk d_{name} reset_b q_{name} vdd 0 rh_dfrbpq_1",
                f"C{name} q_{name} 0 23.4f",
                f".meas tran {name}_q find v(q_{name}) at={{t_edge+0.9n}}",
                f".meas tran {name}_delay trig v(clk) val={{vsupply/2}} rise=2 "
                f"targ v(q_{name}) val={{vsupply/2}} {'rise' if stored else 'fall'}=1",
                "",
            ]
    return "\n".join(lines) + "\n"


def setup_time(measured, stored, vsupply):
    # The setup time is the least offset at which Q is captured with a
    # clock-to-Q delay no more than 10 % above the delay at the largest offset.
    settled = measured[f"s{stored}_{SETUP_STEPS[-1]}_delay"]
    captured = []
    for offset in SETUP_STEPS:
        level = measured.get(f"s{stored}_{offset}_q")
        delay = measured.get(f"s{stored}_{offset}_delay")
        good = level is not None and abs(level - stored * vsupply) <= TOLERANCE * vsupply
        if good and delay is not None and delay <= 1.1 * settled:
            captured.append(offset)
    return min(captured) * 1e-12 if captured else None


# -----------------------------------------------------------------------------
# Structure
# -----------------------------------------------------------------------------

def test_tools_present():
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert SPICEINIT.is_file(), f"missing {SPICEINIT}"
    assert CELL.is_file(), f"missing {CELL}"


def test_devices_fit_the_rows():
    schematic = read_schematic(CELL, "rh_dfrbpq_1")
    assert schematic.ports == ["CLK", "D", "RESET_B", "Q", "VDD", "VSS"]
    for device in schematic.devices.values():
        assert device.l == 130, device.name
        assert device.w >= 300 and device.w % 5 == 0, device.name
        assert device.w <= (850 if device.kind == "n" else 1240), device.name
    storage = {node.upper() for node in MASTER + SLAVE}
    assert not storage & set(schematic.ports)


def test_reset_pulldowns_have_own_inverters():
    schematic = read_schematic(CELL, "rh_dfrbpq_1")
    devices = schematic.devices.values()
    gates = {}
    for node in ("MA", "MC", "SA", "SC"):
        pulldowns = [
            device for device in devices
            if device.kind == "n" and device.drain == node and device.source == "VSS"
            and device.gate not in {"MB", "MD", "SB", "SD"}
        ]
        assert len(pulldowns) == 1, (node, [device.name for device in pulldowns])
        gates[node] = pulldowns[0].gate

    assert gates["MA"] != gates["MC"], gates
    assert gates["SA"] != gates["SC"], gates
    for net in gates.values():
        drivers = [device for device in devices if net in (device.drain, device.source)]
        assert {device.gate for device in drivers} == {"RESET_B"}, net
        assert sorted(device.kind for device in drivers) == ["n", "p"], net


# -----------------------------------------------------------------------------
# Function
# -----------------------------------------------------------------------------

def check_capture(measured, vsupply):
    assert measured["q_reset"] < TOLERANCE * vsupply
    for edge in range(1, CYCLES + 1):
        level = measured[f"q_{edge}"]
        expected = vsupply if edge % 2 else 0.0
        assert abs(level - expected) <= TOLERANCE * vsupply, (edge, level)

    for delay in ("tcq_rise", "tcq_fall"):
        assert 0 < measured[delay] < MAX_DELAY, (delay, measured.get(delay))


def check_reset(measured, vsupply, clock):
    assert measured[f"{clock}_q_before"] > (1 - TOLERANCE) * vsupply
    assert measured[f"{clock}_q_max"] < TOLERANCE * vsupply
    assert 0 < measured[f"{clock}_clear"] < MAX_DELAY
    expected = {**pattern(MASTER, 0), **pattern(SLAVE, 0)}
    assert deviation(measured, clock, expected, MASTER + SLAVE, vsupply) <= TOLERANCE


@pytest.mark.parametrize("corner", CORNERS)
def test_capture(results, corner):
    check_capture(results("capture.cir", corner), supply(corner))


@pytest.mark.parametrize("clock", ("low", "high", "run"))
@pytest.mark.parametrize("corner", CORNERS)
def test_reset_clears(results, corner, clock):
    check_reset(results("reset.cir", corner), supply(corner), clock)


@pytest.mark.parametrize("name", SINGLE_HITS)
@pytest.mark.parametrize("corner", CORNERS)
def test_single_hit_recovers(results, corner, name):
    before, after = judge_hit(results, corner, name)
    assert before <= TOLERANCE, f"{name} was not in its state before the hit ({before:.3f} VDD)"
    assert after <= TOLERANCE, f"hit {name} left a deviation of {after:.3f} VDD"


@pytest.mark.parametrize("name", PAIR_HITS)
@pytest.mark.parametrize("corner", CORNERS)
def test_pair_hit_flips(results, corner, name):
    before, after = judge_hit(results, corner, name)
    assert before <= TOLERANCE, f"{name} was not in its state before the hit ({before:.3f} VDD)"
    assert after > TOLERANCE, f"pair hit {name} did not flip the cell"


def test_setup(results):
    vsupply = supply("tt")
    measured = results("setup.cir", "tt", setup_scenario())

    for stored in (1, 0):
        assert measured[f"s{stored}_{SETUP_STEPS[-1]}_delay"] < MAX_DELAY
        setup = setup_time(measured, stored, vsupply)
        assert setup is not None and setup < SETUP_STEPS[-1] * 1e-12, (stored, setup)
