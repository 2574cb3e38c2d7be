# =============================================================================
# test_dfrbpq_extracted.py     capture and reset of the extracted rh_dfrbpq_1
# =============================================================================

from pathlib import Path

import pytest

from test_dfrbpq_schematic import CASES, CYCLES, MASTER, MAX_DELAY, SLAVE, deviation, pattern, supply
from test_dlhq_schematic import CORNERS, TOLERANCE
from test_dlhq_schematic import simulate as simulate_cell

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "extracted" / "rh_dfrbpq_1.spice"


# The schematic's capture and reset decks, run on the netlist that signoff
# extracted from the drawn cell, with its wiring capacitance
@pytest.fixture(scope="module")
def results(tmp_path_factory):
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing; run `signoff extract signoff/rhcells.toml rh_dfrbpq_1` first")
    netlist = NETLIST.read_text()
    cache = {}

    def run(deck, corner):
        if (deck, corner) not in cache:
            folder = tmp_path_factory.mktemp(f"extracted_{Path(deck).stem}_{corner}")
            cache[deck, corner] = simulate_cell(deck, folder, netlist, corner, cases=CASES)
        return cache[deck, corner]

    return run


def test_netlist_has_wiring_capacitance():
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing")
    lines = NETLIST.read_text().splitlines()
    assert sum(line[:1] in ("C", "c") for line in lines) > 0
    assert sum(line[:1] in ("X", "x", "M", "m") for line in lines) == 64


@pytest.mark.parametrize("corner", CORNERS)
def test_extracted_capture(results, corner):
    vsupply = supply(corner)
    measured = results("capture.cir", corner)

    assert measured["q_reset"] < TOLERANCE * vsupply
    for edge in range(1, CYCLES + 1):
        level = measured[f"q_{edge}"]
        expected = vsupply if edge % 2 else 0.0
        assert abs(level - expected) <= TOLERANCE * vsupply, (edge, level)

    for delay in ("tcq_rise", "tcq_fall"):
        assert 0 < measured[delay] < MAX_DELAY, (delay, measured.get(delay))


@pytest.mark.parametrize("clock", ("low", "high", "run"))
@pytest.mark.parametrize("corner", CORNERS)
def test_extracted_reset_clears(results, corner, clock):
    vsupply = supply(corner)
    measured = results("reset.cir", corner)

    assert measured[f"{clock}_q_before"] > (1 - TOLERANCE) * vsupply
    assert measured[f"{clock}_q_max"] < TOLERANCE * vsupply
    assert 0 < measured[f"{clock}_clear"] < MAX_DELAY
    expected = {**pattern(MASTER, 0), **pattern(SLAVE, 0)}
    assert deviation(measured, clock, expected, MASTER + SLAVE, vsupply) <= TOLERANCE
