# =============================================================================
# test_dfrbpq_extracted.py     capture and reset of the extracted rh_dfrbpq_1
# =============================================================================

from pathlib import Path

import pytest

from test_dfrbpq_schematic import CASES, check_capture, check_reset, supply
from test_dlhq_schematic import CORNERS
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
    check_capture(results("capture.cir", corner), supply(corner))


@pytest.mark.parametrize("clock", ("low", "high", "run"))
@pytest.mark.parametrize("corner", CORNERS)
def test_extracted_reset_clears(results, corner, clock):
    check_reset(results("reset.cir", corner), supply(corner), clock)
