# =============================================================================
# test_recheck.py          fine-step re-simulation of the Liberty constraints
# =============================================================================

import re
from pathlib import Path

import pytest

from iterchain import recheck
from iterchain.characterise import CharacteriseError
from iterchain.characterise.cells import cell_function
from iterchain.characterise.netlist import Netlist
from iterchain.recheck import (Point, Run, captured, constraint_sources, crossing, deck,
                               liberty_points, misses, pulse_sources, tolerance, undisturbed)

CASES = Path(__file__).parent / "cases" / "recheck"
LATCH = cell_function("rh_dlhq_1")
VDD = 1.2
NS = 1e-9
PS = 1e-3


def half_points(points, level):
    """Times (ns) at which a piecewise-linear waveform crosses level."""
    times = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 - level) * (v1 - level) < 0:
            times.append(t0 + (level - v0) / (v1 - v0) * (t1 - t0))
    return times


# -----------------------------------------------------------------------------
# Liberty points
# -----------------------------------------------------------------------------

def test_points_follow_the_tables():
    points = liberty_points(CASES / "constraints.lib", LATCH)
    assert len(points) == 19
    named = {point.name: point for point in points}

    # rows are the D slew, columns the GATE slew
    assert named["setup rise 0.0186 by 2.5074 ns"].liberty == 0.103
    assert named["setup rise 2.5074 by 0.0186 ns"].liberty == 0.121
    assert named["setup fall 0.51636 by 0.51636 ns"].liberty == 0.212
    assert named["hold rise 0.0186 by 0.0186 ns"].liberty == -0.301
    assert named["hold fall 2.5074 by 0.0186 ns"].liberty == -0.421
    assert [point.liberty for point in points if point.kind == "pulse"] == [0.501, 0.502, 0.503]


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="not found"):
        liberty_points(tmp_path / "absent.lib", LATCH)


def test_liberty_without_hold_fails():
    with pytest.raises(CharacteriseError, match="no constraint tables of rh_dlhq_1"):
        liberty_points(CASES / "no_hold.lib", LATCH)


# -----------------------------------------------------------------------------
# Tolerance and sources
# -----------------------------------------------------------------------------

def test_tolerance_is_five_percent_or_two_ps():
    assert tolerance(0.1) == pytest.approx(0.005)
    assert tolerance(-0.1) == pytest.approx(0.005)
    assert tolerance(0.041) == pytest.approx(0.00205)
    assert tolerance(0.039) == pytest.approx(0.002)
    assert tolerance(0.0) == pytest.approx(0.002)


@pytest.mark.parametrize("kind, sign", [("setup", -1), ("hold", 1)])
def test_data_edge_stands_off_the_closing_edge(kind, sign):
    point = Point(kind, 1, 0.0, (0.0186, 2.5074))
    gate, data, centre, _ = constraint_sources(point, 0.25, VDD)
    closing = half_points(gate, VDD / 2)[0]
    assert half_points(data, VDD / 2) == pytest.approx([centre])
    assert centre - closing == pytest.approx(sign * 0.25)


@pytest.mark.parametrize("slew", [0.0186, 0.51636, 2.5074])
@pytest.mark.parametrize("width", [0.05, 0.7, 6.0])
def test_pulse_is_width_wide_at_half_swing(slew, width):
    point = Point("pulse", 1, 0.0, (slew,))
    gate, data, since, _ = pulse_sources(point, width, 1, VDD)
    times = [time for time, _ in gate]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    closing, opening, ending = half_points(gate, VDD / 2)
    assert opening == pytest.approx(since)
    assert ending - opening == pytest.approx(width)
    assert half_points(data, VDD / 2)[0] < opening


def test_deck_holds_its_last_levels_past_the_stop():
    netlist = Netlist(Path("cell.spice"), "rh_dlhq_1", ("D", "GATE", "Q", "VDD", "VSS"), "", 29)
    point = Point("hold", 0, 0.0, (0.0186, 0.0186))
    gate, data, _, stop = constraint_sources(point, -0.05, VDD)
    text = deck(LATCH, netlist, Path("header.spice"), "case", gate, data, stop)
    assert re.search(r"^X0 d gate q vdd vss rh_dlhq_1$", text, re.MULTILINE)
    assert re.search(rf"^tran \S+ {stop:.4f}n 0 2p$", text, re.MULTILINE)
    for source in ("BG", "BD"):
        line = next(line for line in text.splitlines() if line.startswith(source))
        times = [float(time) for time in re.findall(r"([-0-9.]+)n,", line)]
        assert times[-1] > stop


# -----------------------------------------------------------------------------
# Judgement of one waveform
# -----------------------------------------------------------------------------

def test_crossing_interpolates_in_its_sense():
    times = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 0.4, 1.2, 0.0]
    assert crossing(times, values, 0.6, True) == pytest.approx(1.25)
    assert crossing(times, values, 0.6, False) == pytest.approx(2.5)
    assert crossing(times, values, 1.5, True) is None


def edge(at, rising, stop=10 * NS):
    old, new = (0.0, VDD) if rising else (VDD, 0.0)
    return [0.0, at - 1e-12, at + 1e-12, stop], [old, old, new, new]


@pytest.mark.parametrize("rising", [1, 0])
def test_capture_limit_is_exact(rising):
    times, values = edge(2 * NS, rising)
    assert captured(times, values, rising, VDD, 1 * NS, 1.001 * NS)
    assert not captured(times, values, rising, VDD, 1 * NS, 0.999 * NS)


@pytest.mark.parametrize("rising", [1, 0])
def test_capture_needs_a_settled_end(rising):
    times, values = edge(2 * NS, rising)
    values[-1] = 0.85 * VDD if rising else 0.15 * VDD
    assert not captured(times, values, rising, VDD, 1 * NS, 2 * NS)
    values[-1] = 0.91 * VDD if rising else 0.09 * VDD
    assert captured(times, values, rising, VDD, 1 * NS, 2 * NS)


@pytest.mark.parametrize("rising", [1, 0])
def test_disturbance_limit_is_ten_percent(rising):
    held = 0.0 if rising else VDD
    toward = 1 if rising else -1
    assert undisturbed([held, held + toward * 0.099 * VDD, held], rising, VDD)
    assert not undisturbed([held, held + toward * 0.101 * VDD, held], rising, VDD)


# -----------------------------------------------------------------------------
# Verdicts against a model cell
# -----------------------------------------------------------------------------

class ModelBench:
    """Passes a trial when its value is at least the cell's true constraint.

    A passing setup or pulse trial takes D just inside the push-out of
    REFERENCE, a failing one just past it, and a failing hold trial moves Q
    to the other rail.
    """

    REFERENCE = 0.3 * NS
    vdd = VDD

    def __init__(self, truth, never=()):
        self.truth, self.never = truth, never

    def make(self, point, purpose, value, rising):
        return Run((point.name, purpose, rising), point, value, rising, 1 * NS, "", point.name)

    def threshold(self, run):
        true = self.truth.get(run.point.name, run.point.liberty)
        return true[run.rising] if isinstance(true, dict) else true

    def simulate(self, runs):
        waves = []
        for run in runs:
            passes = run.key[1] == "reference" or run.value >= self.threshold(run)
            if run.point.kind == "hold":
                waves.append(edge(9 * NS, run.rising) if not passes else ([0.0, 10 * NS], [0.0, 0.0]
                             if run.rising else [VDD, VDD]))
            elif run.key[1] == "reference" and run.point.name in self.never:
                waves.append(edge(9 * NS, not run.rising))
            else:
                late = self.REFERENCE
                if run.key[1] != "reference":
                    late *= 1.09 if passes else 1.11
                waves.append(edge(run.since + late, run.rising))
        return waves


def points():
    return liberty_points(CASES / "constraints.lib", LATCH)


def verdicts(truth, never=()):
    return {point.name: result for point, result in recheck.recheck(ModelBench(truth, never), points())}


def test_true_liberty_has_no_miss():
    results = recheck.recheck(ModelBench({}), points())
    assert {result for _, result in results} == {"within"}
    assert misses(results) == 0


@pytest.mark.parametrize("name", ["hold rise 0.0186 by 0.0186 ns", "setup fall 0.0186 by 2.5074 ns"])
def test_optimistic_point_just_past_the_tolerance(name):
    value = next(point.liberty for point in points() if point.name == name)
    margin = tolerance(value)
    inside = verdicts({name: value + margin - 0.5 * PS})
    outside = verdicts({name: value + margin + 0.5 * PS})
    assert inside[name] == "within"
    assert outside[name] == "optimistic"
    assert [other for other, result in outside.items() if result != "within"] == [name]


@pytest.mark.parametrize("name", ["setup rise 0.0186 by 2.5074 ns", "hold fall 0.51636 by 0.51636 ns"])
def test_pessimistic_point_just_past_the_tolerance(name):
    value = next(point.liberty for point in points() if point.name == name)
    margin = tolerance(value)
    assert verdicts({name: value - margin + 0.5 * PS})[name] == "within"
    assert verdicts({name: value - margin - 0.5 * PS})[name] == "pessimistic"


@pytest.mark.parametrize("late", [1, 0])
def test_pulse_needs_both_writes(late):
    name = "pulse 0.51636 ns"
    truth = {late: 0.502 + tolerance(0.502) + 0.5 * PS, 1 - late: 0.4}
    results = recheck.recheck(ModelBench({name: truth}), points())
    assert dict((point.name, result) for point, result in results)[name] == "optimistic"
    assert misses(results) == 1


def test_point_that_fails_late_and_passes_early_is_a_miss():
    class Reversed(ModelBench):
        def threshold(self, run):
            if run.point.name == "hold rise 0.51636 by 0.51636 ns":
                return -1.0 if run.key[1] == "strict" else 1.0
            return super().threshold(run)

    results = recheck.recheck(Reversed({}), points())
    assert dict((point.name, result) for point, result in results)[
        "hold rise 0.51636 by 0.51636 ns"] == "not monotonic"
    assert misses(results) == 1


def test_reference_that_never_takes_d_fails():
    with pytest.raises(CharacteriseError, match="setup fall 2.5074 by 0.0186 ns.*long margin"):
        recheck.recheck(ModelBench({}, never=("setup fall 2.5074 by 0.0186 ns",)), points())


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def signoff_settings(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")


def test_command_without_signoff_settings_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    assert recheck.main(["rh_dlhq_1"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_command_without_corner_fails(monkeypatch, tmp_path, capsys):
    signoff_settings(monkeypatch, tmp_path)
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert recheck.main(["rh_dlhq_1"]) == 1
    assert "SIGNOFF_CORNER not set" in capsys.readouterr().err


def test_command_without_netlist_fails(monkeypatch, tmp_path, capsys):
    signoff_settings(monkeypatch, tmp_path)
    assert recheck.main(["rh_dlhq_1", "--liberty", str(CASES / "constraints.lib")]) == 1
    assert "extracted netlist not found" in capsys.readouterr().err


def test_command_for_a_flip_flop_fails(monkeypatch, tmp_path, capsys):
    signoff_settings(monkeypatch, tmp_path)
    assert recheck.main(["rh_dfrbpq_1", "--liberty", str(CASES / "constraints.lib")]) == 1
    assert "only latches" in capsys.readouterr().err
