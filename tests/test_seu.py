# =============================================================================
# test_seu.py          SEU testbench, study and report
# =============================================================================

import os
import re
import stat
import subprocess
import sys
from pathlib import Path

import pytest

from iterchain.characterise import ngspice
from iterchain.characterise.netlist import read_netlist
from iterchain.seu import SeuError
from iterchain.seu.cells import cell_description
from iterchain.seu.bench import bench_cases, check_nodes
from iterchain.seu.deck import Case, deck, expected, judge, node_level
from iterchain.seu.report import clock_hit, least as report_least
from iterchain.seu.rules import flipped, pair_misses
from iterchain.seu.spice import simulate
from iterchain.seu.study import CORNER, HIGH, LOW, STEPS, Plan, critical_charge, study

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "seu"
EXTRACTED = ROOT / "build" / "extracted"
VDD = 1.2
LATCH = cell_description("rh_dlhq_1")


# -----------------------------------------------------------------------------
# Flip rule
# -----------------------------------------------------------------------------

def test_node_at_nine_percent_from_rail_holds():
    assert not flipped([0.91 * VDD, 0.09 * VDD, VDD, 0.0], (1, 0, 1, 0), VDD, 1, VDD)
    assert not flipped([VDD, 0.09 * VDD, VDD, 0.0], (1, 0, 1, 0), VDD, 1, VDD)


def test_node_at_eleven_percent_from_rail_flips():
    assert flipped([0.89 * VDD, 0.0, VDD, 0.0], (1, 0, 1, 0), VDD, 1, VDD)
    assert flipped([VDD, 0.11 * VDD, VDD, 0.0], (1, 0, 1, 0), VDD, 1, VDD)


def test_changed_output_flips():
    assert flipped([VDD, 0.0, VDD, 0.0], (1, 0, 1, 0), 0.4 * VDD, 1, VDD)
    assert flipped([0.0, VDD, 0.0, VDD], (0, 1, 0, 1), 0.6 * VDD, 0, VDD)


# -----------------------------------------------------------------------------
# Pair misses
# -----------------------------------------------------------------------------

def test_pair_misses_count_unflipped_pairs_in_either_order():
    assert pair_misses([True, False]) == 1
    assert pair_misses([False, True]) == 1
    assert pair_misses([True, True, True, True]) == 0
    assert pair_misses([False, True, False, True]) == 2


# -----------------------------------------------------------------------------
# Bench failures
# -----------------------------------------------------------------------------

def bench(tmp_path, netlist, path=None, extra=None):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run"), SIGNOFF_NETLIST=str(netlist),
               SIGNOFF_HEADER=str(CASES / "header_tt.spice"), SIGNOFF_VDD="1.2",
               SIGNOFF_CORNER="typ_1p20V_25C", **(extra or {}))
    if path:
        env["PATH"] = f"{path}{os.pathsep}{env['PATH']}"
    return subprocess.run([sys.executable, "-m", "iterchain.seu.bench", "rh_dlhq_1"], cwd=ROOT,
                          env=env, capture_output=True, text=True, timeout=600)


def fake_ngspice(tmp_path):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\nexec {sys.executable} {CASES / 'fake_ngspice.py'} \"$@\"\n")
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    return folder


def test_bench_fails_on_garbled_netlist(tmp_path):
    result = bench(tmp_path, CASES / "garbled.spice")
    assert result.returncode != 0
    assert "ngspice exit" in result.stderr
    assert "states_held" not in result.stdout


@pytest.mark.parametrize("mode, message", [("exit", "ngspice exit 1"),
                                           ("error_line", "unknown subckt"),
                                           ("silent", "printed no")])
def test_bench_fails_when_ngspice_fails(tmp_path, mode, message):
    result = bench(tmp_path, EXTRACTED / "rh_dlhq_1.spice", fake_ngspice(tmp_path),
                   {"FAKE_NGSPICE": mode})
    assert result.returncode != 0
    assert message in result.stderr
    assert "states_held" not in result.stdout


def test_bench_names_missing_netlist(tmp_path):
    missing = tmp_path / "absent.spice"
    result = bench(tmp_path, missing)
    assert result.returncode != 0
    assert str(missing) in result.stderr


def test_flip_flop_cases_hit_each_reset_output_with_its_cell_holding():
    flop = cell_description("rh_dfrbpq_1")
    holds, singles, pairs = bench_cases(flop)
    assert len(holds) == 4 and len(singles) == 24 and len(pairs) == 8
    hit = {(case.storage.name, case.hits[0]) for case in singles}
    assert {("master", "rst_a"), ("master", "rst_c"), ("slave", "rst_sa"), ("slave", "rst_sc")} <= hit
    for case in singles:
        if case.hits[0].startswith("rst"):
            assert node_level(flop, case, case.hits[0]) == 0


def test_flip_flop_netlist_without_a_reset_output_is_refused(tmp_path):
    flop = cell_description("rh_dfrbpq_1")
    netlist = read_netlist(EXTRACTED / "rh_dfrbpq_1.spice", flop.name, flop.pins)
    check_nodes(flop, netlist)
    text = re.sub(r"\brst_sc\b", "rst_x", netlist.text)
    garbled = tmp_path / "rh_dfrbpq_1.spice"
    garbled.write_text(text)
    with pytest.raises(SeuError, match="no storage node rst_sc"):
        check_nodes(flop, read_netlist(garbled, flop.name, flop.pins))


# -----------------------------------------------------------------------------
# Study
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("threshold", [2.3e-15, 20e-15, 700e-15])
def test_bisection_brackets_threshold(threshold):
    trials = []

    def trial(charge):
        trials.append(charge)
        return charge >= threshold

    lower, upper = critical_charge(trial)
    assert lower < threshold <= upper
    assert upper / lower == pytest.approx((HIGH / LOW) ** (1 / 2 ** STEPS), rel=1e-9)
    assert len(trials) == STEPS + 1


def test_bisection_reports_cell_that_holds_at_top():
    assert critical_charge(lambda charge: False) == (HIGH, None)


def test_study_names_missing_netlist(tmp_path):
    with pytest.raises(SeuError, match=re.escape(str(tmp_path / "rh_dlhq_1.spice"))):
        study([Plan("rh_dlhq_1", pairs=True, buffers=True)], tmp_path, tmp_path / "out",
              tmp_path / "runs", 1)


# -----------------------------------------------------------------------------
# Second opinion
# -----------------------------------------------------------------------------

# A square current of equal charge over the 50 ps fall time must flip the pair
# LA+LD at a charge close to that of the double-exponential strike. An error
# of 2 in the strike amplitude moves the ratio out of the band.
SQUARE = 50e-12


def pair_critical_charge(tmp_path, square):
    netlist = read_netlist(EXTRACTED / "rh_dlhq_1.spice", LATCH.name, LATCH.pins)
    header = ngspice.header(CORNER, "* second opinion")

    def trial(charge):
        case = Case("second opinion", LATCH.storage[0], 1, ("la", "ld"), charge)
        text = deck(LATCH, netlist.ports, [case], header)
        if square:
            start = case.hit_time
            pulse = (f"PWL(0 0 {start:.6g} 0 {start + 1e-12:.6g} {charge / SQUARE:.6e} "
                     f"{start + SQUARE - 1e-12:.6g} {charge / SQUARE:.6e} {start + SQUARE:.6g} 0)")
            text, count = re.subn(r"EXP\([^)]*\)", pulse, text)
            assert count == 2
        values = simulate(tmp_path / ("square" if square else "exp"), text, netlist,
                          expected(LATCH, [case]), "second opinion")
        return judge(LATCH, case, 0, values, CORNER.vdd)

    return critical_charge(trial)[1]


def test_pair_critical_charge_agrees_with_square_pulse(tmp_path):
    strike = pair_critical_charge(tmp_path, square=False)
    square = pair_critical_charge(tmp_path, square=True)
    assert strike is not None and square is not None
    assert 0.67 < strike / square < 1.5


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------

def test_least_charge_is_found_in_either_order():
    results = [{"critical_fc": 14.9, "nodes": ["ma", "mc"]}, {"critical_fc": 6.98, "nodes": ["sc", "sd"]},
               {"critical_fc": None, "nodes": ["ma", "mb"]}]
    assert report_least(results) == 6.98
    assert report_least(list(reversed(results))) == 6.98
    assert report_least(results, lambda result: result["nodes"] == ["ma", "mc"]) == 14.9
    assert report_least(results[2:]) is None


def test_least_clock_charge_passes_over_other_buffer_nodes():
    results = [{"critical_fc": 54.2, "nodes": ["clk_n"]}, {"critical_fc": 20.0, "nodes": ["d_p"]},
               {"critical_fc": 39.2, "nodes": ["clk_p"]}, {"critical_fc": 12.0, "nodes": ["rst_sa"]}]
    assert report_least(results, clock_hit) == 39.2
    assert report_least(list(reversed(results)), clock_hit) == 39.2
    assert report_least(results[:2], clock_hit) == 54.2


def test_report_names_the_missing_flip_flop_figures(tmp_path):
    study = tmp_path / "seu"
    study.mkdir()
    for name in ("rh_dlhq_1", "sg13g2_dfrbp_1"):
        (study / f"{name}.json").write_text("{}")
    result = subprocess.run([sys.executable, "-m", "iterchain.seu.report", "--study", str(study),
                             "--out", str(tmp_path / "out.rst")], cwd=ROOT, capture_output=True, text=True,
                            timeout=60)
    assert result.returncode != 0
    assert "rh_dfrbpq_1.json: study figures not found" in result.stderr
