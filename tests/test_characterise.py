# =============================================================================
# test_characterise.py          NLDM characteriser, without the cell runs
# =============================================================================

import math
import re
from pathlib import Path

import pytest

from iterchain.characterise import CharacteriseError, latch, liberty, ngspice
from iterchain.characterise.__main__ import assemble
from iterchain.characterise.cells import cell_function
from iterchain.characterise.grid import (CONSTRAINTS, LOADS, SEARCH_RESOLUTION, SEARCH_TRIALS, SLEWS,
                                         Corner, read_corners)
from iterchain.characterise.latch import read_leakage, read_pulse, worst
from iterchain.characterise.netlist import Netlist, read_netlist
from iterchain.characterise.search import search_block, search_result

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "characterise"
LIMITS = ROOT / "signoff" / "rhcells.limits.toml"

LATCH = cell_function("rh_dlhq_1")
TYPICAL = Corner("typ_1p20V_25C", "tt", 1.2, 25.0)
NS = 1e-9

# Two equal resistors, so v(b) is half the source
DIVIDER = Netlist(Path("divider.spice"), "divider", ("A", "B", "VSS"),
                  ".subckt divider A B VSS\nR1 A B 1k\nR2 B VSS 1k\n.ends\n", 0)


# -----------------------------------------------------------------------------
# Bisection in ngspice
# -----------------------------------------------------------------------------

def divider_deck(searches):
    """Deck whose v(b) in volts equals param tw in ns, with one search per entry."""
    lines = ["divider search", ".include cell.spice", ".param tw=1e-10",
             "VA a 0 {2e9 * tw}", "X1 a b 0 divider", ".control"]
    for tag, guess, width, trial, floor in searches:
        lines += search_block(tag, "tw", guess, width, trial, floor)
    return "\n".join(lines + [".endc", ".end", ""])


def passes_at(volts):
    return ["op", "let ok = 0", f"if v(b) >= {volts}", "  let ok = 1", "end"]


# v(b) never goes negative, so no trial passes
NEVER = ["op", "let ok = 0", "if v(b) < 0", "  let ok = 1", "end"]


@pytest.fixture
def short_hang(monkeypatch):
    # A search whose trial limit is lost never stops, so cut the wait from 900 s
    monkeypatch.setattr(ngspice, "HANG_SECONDS", 30)


def test_search_finds_the_passing_side(tmp_path, short_hang):
    deck = divider_deck([
        ("inside", "3e-10", "1e-10", passes_at(0.33), None),
        ("above", "1e-10", "0.5e-10", passes_at(0.33), None),
        ("below", "5e-10", "0.5e-10", passes_at(0.33), None),
    ])
    expected = [f"{name}_{tag}" for tag in ("inside", "above", "below")
                for name in ("found", "value", "trials")]
    values = ngspice.run(tmp_path, deck, DIVIDER, expected, "divider search")

    for tag in ("inside", "above", "below"):
        value = search_result(values, tag, f"divider {tag}")
        assert 3.3e-10 <= value <= 3.3e-10 + SEARCH_RESOLUTION, tag
        assert values[f"trials_{tag}"] <= SEARCH_TRIALS


def test_search_stops_at_its_floor(tmp_path, short_hang):
    # every trial passes, so the bracket walks down to the floor
    deck = divider_deck([("floor", "1e-10", "0.5e-10", passes_at(-1), 0.01e-9)])
    values = ngspice.run(tmp_path, deck, DIVIDER, ["found_floor"], "divider floor")
    assert search_result(values, "floor", "divider floor") == pytest.approx(0.01e-9)


def test_search_without_a_transition_names_its_point(tmp_path, short_hang):
    deck = divider_deck([("00", "3e-10", "1e-10", NEVER, None)])
    values = ngspice.run(tmp_path, deck, DIVIDER, ["found_00"], "divider search")
    assert values["found_00"] == 0
    assert values["trials_00"] == SEARCH_TRIALS

    point = "rh_dlhq_1/typ_1p20V_25C: setup_rise of D against GATE, point 0.0186 ns by 0.51636 ns"
    with pytest.raises(CharacteriseError) as error:
        search_result(values, "00", point)
    message = str(error.value)
    assert message.startswith(point)
    assert f"no bracket with a passing and a failing end in {SEARCH_TRIALS} trials" in message


def test_search_without_a_result_names_its_point():
    with pytest.raises(CharacteriseError, match="^rh_dlhq_1 pulse: the search printed no result"):
        search_result({"found_10": 1}, "10", "rh_dlhq_1 pulse")


# -----------------------------------------------------------------------------
# ngspice runs that fail
# -----------------------------------------------------------------------------

def test_run_with_nonzero_exit_fails(tmp_path):
    deck = "missing include\n.include absent.spice\n.control\nop\n.endc\n.end\n"
    with pytest.raises(CharacteriseError, match=r"^divider exit: ngspice exit [1-9]"):
        ngspice.run(tmp_path, deck, DIVIDER, ["out"], "divider exit")


def test_run_without_the_expected_names_fails(tmp_path):
    deck = ("no names\n.include cell.spice\nVA a 0 1\nX1 a b 0 divider\n"
            ".control\nop\necho other = 1\n.endc\n.end\n")
    with pytest.raises(CharacteriseError, match="^divider names: ngspice printed no leak, out"):
        ngspice.run(tmp_path, deck, DIVIDER, ["leak", "out"], "divider names")


def test_run_without_pdk_root_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    deck = "no kit\n.include cell.spice\n.control\nop\n.endc\n.end\n"
    with pytest.raises(CharacteriseError, match="PDK_ROOT is not set"):
        ngspice.run(tmp_path, deck, DIVIDER, ["out"], "divider kit")


# -----------------------------------------------------------------------------
# Liberty tables
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("values, fragment", [
    ([[1.0, 2.0, 3.0], [4.0, None, 6.0]], "table has a missing point"),
    ([[1.0, 2.0, 3.0], [4.0, math.nan, 6.0]], "table has a missing point"),
    ([[1.0, 2.0, 3.0], [4.0, -math.inf, 6.0]], "table has a missing point"),
    ([[1.0, 2.0, 3.0], [4.0, 5.0]], "table is not 2 by 3"),
    ([[1.0, 2.0, 3.0]], "table is not 2 by 3"),
], ids=["none", "nan", "infinite", "short_row", "missing_row"])
def test_check_table_refuses_a_missing_point(values, fragment):
    with pytest.raises(CharacteriseError, match=f"^rh_dlhq_1 D cell_rise: {fragment}"):
        liberty.check_table("rh_dlhq_1 D cell_rise", values, 2, 3)


def test_check_table_accepts_a_full_table():
    liberty.check_table("full", [[1.0, 2.0, 3.0], [4.0, 5.0, -6.0]], 2, 3)


def test_table_refuses_a_missing_point():
    with pytest.raises(CharacteriseError, match="^rh_dlhq_1 GATE rise power: table has a missing point"):
        liberty.table("rise_power", "passive_5", SLEWS, None, [0.1, 0.2, math.nan, 0.4, 0.5],
                      "rh_dlhq_1 GATE rise power", 8)
    rows = [[0.1] * len(LOADS) for _ in SLEWS]
    rows[2] = rows[2][:-1]
    with pytest.raises(CharacteriseError, match="^rh_dlhq_1 D cell_fall: table is not 5 by 5"):
        liberty.table("cell_fall", "delay_5x5", SLEWS, LOADS, rows, "rh_dlhq_1 D cell_fall", 8)
    with pytest.raises(CharacteriseError, match="^rh_dlhq_1 D cell_fall: table is not 5 by 5"):
        liberty.table("cell_fall", "delay_5x5", SLEWS, LOADS, rows[:4], "rh_dlhq_1 D cell_fall", 8)


# -----------------------------------------------------------------------------
# Worst case over states and written levels
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("values, expected", [
    ([0.2, 0.7], 0.7), ([0.7, 0.2], 0.7), ([-0.3, -0.1], -0.1), ([-0.1, -0.3], -0.1),
])
def test_worst_is_the_greatest(values, expected):
    assert worst(values) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(CharacteriseError):
        worst([])


@pytest.mark.parametrize("order", [1, -1], ids=["forward", "reversed"])
def test_assemble_takes_the_worst_capacitance(order):
    entries = [((None, 0, 0), SLEWS[1], 0.0021, 0.0034),
               ((None, 0, 1), SLEWS[1], 0.0025, 0.0030),
               ((None, 1, None), SLEWS[1], 0.0019, 0.0029)][::order]
    result = assemble(LATCH, [(("capacitance", "D"), entries)])
    assert result["capacitance"]["D"] == (0.0025, 0.0034)


@pytest.mark.parametrize("order", [1, -1], ids=["forward", "reversed"])
def test_assemble_takes_the_worst_energy_per_slew(order):
    # the state with the greater energy alternates with the slew
    entries = []
    for index, slew in enumerate(SLEWS):
        shift = 0.002 if index % 2 else -0.002
        base = 0.01 * (index + 1)
        entries += [((0, None, 0), slew, base + shift, base - shift),
                    ((1, None, 1), slew, base, base)]
    result = assemble(LATCH, [(("energy", "GATE"), entries[::order])])
    rise, fall = result["input_energy"]["GATE"]
    for index in range(len(SLEWS)):
        base = 0.01 * (index + 1)
        assert rise[index] == (base + 0.002 if index % 2 else base)
        assert fall[index] == (base if index % 2 else base + 0.002)


@pytest.mark.parametrize("wider", [1, 0])
def test_read_pulse_takes_the_wider_level(wider):
    values = {}
    for index in range(len(CONSTRAINTS)):
        for written in (1, 0):
            values[f"found_{written}{index}"] = 1
            values[f"value_{written}{index}"] = (0.30 + 0.1 * index + (0.05 if written == wider else 0)) * NS
    widths = read_pulse(values, "rh_dlhq_1/typ_1p20V_25C: least GATE pulse")
    assert widths == pytest.approx([0.35, 0.45, 0.55])


def test_read_pulse_names_the_failed_level():
    values = {f"{name}_{written}{index}": 1 for name in ("found", "value")
              for written in (1, 0) for index in range(len(CONSTRAINTS))}
    values["found_01"] = 0
    with pytest.raises(CharacteriseError, match="least GATE pulse, slew 0.51636 ns, writing 0: no bracket"):
        read_pulse(values, "rh_dlhq_1/typ_1p20V_25C: least GATE pulse")


# -----------------------------------------------------------------------------
# Extracted netlist reader
# -----------------------------------------------------------------------------

def test_netlist_reads_a_latch():
    netlist = read_netlist(CASES / "latch_ports.spice", "rh_dlhq_1", LATCH.pins)
    assert netlist.ports == ("D", "GATE", "Q", "VDD", "VSS")
    assert netlist.devices == 2


@pytest.mark.parametrize("name, fragment", [
    ("absent.spice", "extracted netlist not found"),
    ("no_subckt.spice", "no complete .subckt rh_dlhq_1"),
    ("unended.spice", "no complete .subckt rh_dlhq_1"),
    ("double_subckt.spice", ":9: a second .subckt"),
    ("other_cell.spice", ":5: .subckt is not rh_dlhq_1"),
    ("outside.spice", ":8: line outside the .subckt of rh_dlhq_1"),
    ("inductor.spice", ":8: cannot read 'L0 D Q 1n'"),
    ("short_capacitor.spice", ":8: cannot read 'Cw0 D 1.7124e-16'"),
    ("foreign_device.spice", ":7: X1 is not an sg13_lv device"),
    ("wrong_ports.spice", "rh_dlhq_1 has ports D GATE QN VDD VSS"),
    ("no_transistors.spice", "rh_dlhq_1 has no transistors"),
])
def test_netlist_fault_names_the_file(name, fragment):
    path = CASES / name
    with pytest.raises(CharacteriseError) as error:
        read_netlist(path, "rh_dlhq_1", LATCH.pins)
    message = str(error.value)
    assert message.startswith(str(path))
    assert fragment in message


# -----------------------------------------------------------------------------
# Corners
# -----------------------------------------------------------------------------

def test_corners_of_the_limits_file():
    corners = read_corners(LIMITS)
    assert corners == [Corner("typ_1p20V_25C", "tt", 1.2, 25.0),
                       Corner("slow_1p08V_125C", "ss", 1.08, 125.0)]


@pytest.mark.parametrize("name, fragment", [
    ("absent.limits.toml", "cannot read the corners"),
    ("garbled.limits.toml", "garbled limits file"),
    ("no_process.limits.toml", "corner typ_1p20V_25C is incomplete"),
    ("unknown_process.limits.toml", "corner slow_1p08V_125C has no MOS process 'typ'"),
    ("no_corner.limits.toml", "no [[corner]]"),
])
def test_corner_fault_names_the_file(name, fragment):
    path = CASES / name
    with pytest.raises(CharacteriseError) as error:
        read_corners(path)
    message = str(error.value)
    assert message.startswith(f"{path}: ")
    assert fragment in message


# -----------------------------------------------------------------------------
# Leakage states
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("state", [(1, 1, 1), (0, 0, 0)], ids=["q1", "q0"])
@pytest.mark.parametrize("off, held", [(0.09, True), (0.11, False)], ids=["inside", "past"])
def test_leakage_needs_the_stored_level(state, off, held):
    output = (1 - off) * 1.2 if state[2] else off * 1.2
    values = {"leak": 35e-12, "out": output}
    context = f"rh_dlhq_1/typ_1p20V_25C: leakage, {LATCH.when(*state)}"
    if held:
        assert read_leakage(values, state, 1.2, context) == pytest.approx(35.0)
    else:
        with pytest.raises(CharacteriseError, match=f"^{re.escape(context)}: the state settled"):
            read_leakage(values, state, 1.2, context)


# -----------------------------------------------------------------------------
# Library text
# -----------------------------------------------------------------------------

def fake_result():
    """Constant tables in the shape that latch_cell reads, with long numbers."""
    delay_point = {"cell_rise": 0.123456789, "rise_transition": 0.0456789123,
                   "cell_fall": 0.111111111, "fall_transition": 0.0333333333,
                   "rise_power": 0.00123456789, "fall_power": -0.0}
    rows = [[dict(delay_point) for _ in LOADS] for _ in SLEWS]
    square = [[0.0765432109] * len(CONSTRAINTS) for _ in CONSTRAINTS]
    return {
        "leakage": [(state, 31.4159265) for state in LATCH.states()],
        "capacitance": {"D": (0.00234567891, 0.00198765432), "GATE": (0.00211111111, 0.00222222222)},
        "constraint": {(kind, edge): square for kind in ("setup", "hold") for edge in (1, 0)},
        "pulse": [0.345678912] * len(CONSTRAINTS),
        "input_energy": {pin: ([0.00456789123] * len(SLEWS), [0.00345678912] * len(SLEWS))
                         for pin in LATCH.inputs},
        "delay": {arc: rows for arc in LATCH.inputs},
    }


def library_text():
    return liberty.write_library("rhcells_typ_1p20V_25C", TYPICAL, [(LATCH, 76.5432198, fake_result())])


def test_library_text_is_repeatable():
    assert library_text() == library_text()


def test_library_numbers_have_six_digits():
    text = library_text()
    assert "area : 76.5432;" in text
    assert "cell_leakage_power : 31.4159;" in text
    assert '"0.123457, 0.123457, 0.123457, 0.123457, 0.123457"' in text
    assert '"0.345679, 0.345679, 0.345679"' in text
    assert "capacitance : 0.00234568;" in text

    # every number, apart from the exponent
    for token in re.findall(r"(?<![\w.])-?(\d+\.?\d*)(?:e[-+]\d+)?", text):
        assert len(token.replace(".", "").lstrip("0")) <= 6, token
    assert "-0," not in text and "-0 " not in text


def test_number_formats():
    assert liberty.number(1234567.0) == "1.23457e+06"
    assert liberty.number(-0.0) == "0"
    assert liberty.number(-1.5e-13) == "-1.5e-13"


def test_search_applies_its_own_lines_without_a_reset():
    from iterchain.characterise.search import search_block
    lines = search_block("00", ["alter @vd[pwl] = [ 0 0 $&st 1.2 ]"], "1e-10", "1e-11", ["let ok = 1"])
    assert "  alter @vd[pwl] = [ 0 0 $&st 1.2 ]" in lines
    assert not any("alterparam" in line or line.strip() == "reset" for line in lines)


def test_search_decks_resolve_q_at_one_femtofarad():
    netlist = Netlist(Path("rh_dlhq_1.spice"), "rh_dlhq_1", ("D", "GATE", "Q", "VDD", "VSS"), "", 29)
    jobs = [latch.constraint_job(LATCH, netlist, TYPICAL, kind, edge)
            for kind in ("setup", "hold") for edge in (1, 0)]
    jobs.append(latch.pulse_job(LATCH, netlist, TYPICAL))
    for job in jobs:
        options = [line for line in job.deck.splitlines() if line.startswith(".option")]
        assert options == [".option chgtol=1e-17 trtol=1"], job.context
