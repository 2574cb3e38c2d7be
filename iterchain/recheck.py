# =============================================================================
# recheck.py          Liberty constraints simulated again at a fine step
# =============================================================================

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from iterchain.characterise import CharacteriseError, ngspice
from iterchain.characterise.cells import Latch, cell_function
from iterchain.characterise.netlist import read_netlist
from iterchain.libertyfile import LibertyError, read_liberty, table, timing
from iterchain.seu.bench import settings
from iterchain.seu.spice import read_waves

NS = 1e-9

# Criteria of the characterisation method. These are own copies of the
# characteriser's figures, so a fault in those is not shared by this check.
PUSH_OUT = 1.10
SETTLED  = 0.10
SPAN     = 0.6

# Every trial steps at most 2 ps, small against Q's edge at 1 fF
MAX_STEP = "2p"
LOAD     = "1f"
LEAD     = 0.5
TAIL     = 2.0
CLOSE    = 0.2
SIDE     = 0.0186
OPENING  = 1.5

# Allowed distance of a Liberty value from the simulation
SHARE    = 0.05
FLOOR    = 0.002

# Grid points (D slew index, GATE slew index) of every setup and hold table
POINTS   = ((0, 0), (0, 2), (1, 1), (2, 0))


@dataclass(frozen=True)
class Point:
    kind: str
    rising: int
    liberty: float
    slews: tuple

    @property
    def name(self):
        slews = " by ".join(f"{slew:g}" for slew in self.slews)
        if self.kind == "pulse":
            return f"pulse {slews} ns"
        return f"{self.kind} {'rise' if self.rising else 'fall'} {slews} ns"


# -----------------------------------------------------------------------------
# Liberty points
# -----------------------------------------------------------------------------

def liberty_points(path, cell):
    """Setup, hold and pulse points of the cell, in a fixed order."""
    try:
        library = read_liberty(path)
        group = library.one("cell", cell.name)
        data = group.one("pin", cell.data)
        enable = group.one("pin", cell.enable)
        points = []
        for kind in ("setup", "hold"):
            arc = timing(data, cell.enable, f"{kind}_falling")
            for rising, name in ((1, "rise_constraint"), (0, "fall_constraint")):
                grid = table(arc.one(name))
                for first, second in POINTS:
                    points.append(Point(kind, rising, grid.values[first][second],
                                        (grid.first[first], grid.second[second])))
        grid = table(timing(enable, cell.enable, "min_pulse_width").one("rise_constraint"))
        for index, slew in enumerate(grid.first):
            points.append(Point("pulse", 1, grid.values[0][index], (slew,)))
    except (LibertyError, IndexError, KeyError) as error:
        raise CharacteriseError(f"{path}: no constraint tables of {cell.name} ({error})")
    return points


def tolerance(value):
    return max(SHARE * abs(value), FLOOR)


# -----------------------------------------------------------------------------
# Sources of one run, times in ns
# -----------------------------------------------------------------------------

def ramp(slew):
    return slew / SPAN


def constraint_sources(point, offset, vdd):
    """GATE and D waveforms with the D edge offset ns ahead of (setup) or
    behind (hold) the closing GATE edge, its centre and the stop time."""
    data_ramp, gate_ramp = ramp(point.slews[0]), ramp(point.slews[1])
    closing = LEAD + data_ramp + gate_ramp / 2 + abs(offset)
    centre = closing - offset if point.kind == "setup" else closing + offset
    old, new = (0, vdd) if point.rising else (vdd, 0)
    gate = [(0, vdd), (closing - gate_ramp / 2, vdd), (closing + gate_ramp / 2, 0)]
    data = [(0, old), (centre - data_ramp / 2, old), (centre + data_ramp / 2, new)]
    stop = max(centre + data_ramp / 2, closing + gate_ramp / 2) + TAIL
    return gate, data, centre, stop


def pulse_sources(point, width, rising, vdd):
    """GATE closed, D changed, then a GATE pulse from OPENING that is width ns
    wide at its 50 % points; a pulse narrower than its ramp is a triangle of
    the same slopes."""
    gate_ramp, side = ramp(point.slews[0]), ramp(SIDE)
    old, new = (0, vdd) if rising else (vdd, 0)
    peak = min(vdd, vdd * (1 + width / gate_ramp) / 2)
    top = peak / vdd * gate_ramp
    end = OPENING + width + gate_ramp
    gate = [(0, vdd), (CLOSE - side / 2, vdd), (CLOSE + side / 2, 0), (OPENING, 0), (OPENING + top, peak)]
    if end - top > OPENING + top:
        gate.append((end - top, peak))
    gate.append((end, 0))
    data = [(0, old), (CLOSE + 0.3 - side / 2, old), (CLOSE + 0.3 + side / 2, new)]
    return gate, data, OPENING + gate_ramp / 2, end + TAIL


def pwl(points, stop):
    # pwl() of a behavioural source extrapolates its last segment, so the
    # last level is held to past the stop time
    points = points + [(stop + 1, points[-1][1])]
    return "V = pwl(time, " + ", ".join(f"{time:.4f}n, {level:g}" for time, level in points) + ")"


def deck(cell, netlist, header, title, gate, data, stop):
    # The ramps are behavioural sources, which set no breakpoints. With PWL
    # sources ngspice stopped with "timestep too small" where a 2 ps step
    # reached a ramp corner within rounding.
    nets = {cell.data: "d", cell.enable: "gate", cell.output: "q", "VDD": "vdd", "VSS": "vss"}
    return "\n".join([
        f"* {title}",
        f".include {header}",
        f".include {netlist.path.resolve()}",
        "VDD vdd 0 {vdd}",
        "VSS vss 0 0",
        f"BG gate 0 {pwl(gate, stop)}",
        f"BD d 0 {pwl(data, stop)}",
        f"X0 {' '.join(nets[port] for port in netlist.ports)} {cell.name}",
        f"CQ q 0 {LOAD}",
        ".control",
        "set num_threads=1",
        f"tran 1p {stop:.4f}n 0 {MAX_STEP}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata waves.txt v(q)",
        ".endc",
        ".end",
        "",
    ])


# -----------------------------------------------------------------------------
# Judgement of one waveform
# -----------------------------------------------------------------------------

def crossing(times, values, level, rising):
    """First time (s) that values cross level in the given sense, or None."""
    for index in range(1, len(values)):
        before, after = values[index - 1], values[index]
        if (before < level <= after) if rising else (before > level >= after):
            share = (level - before) / (after - before)
            return times[index - 1] + share * (times[index] - times[index - 1])
    return None


def settled(values, rising, vdd):
    return values[-1] >= (1 - SETTLED) * vdd if rising else values[-1] <= SETTLED * vdd


def captured(times, values, rising, vdd, since, limit):
    """Whether Q takes the new level within limit s of since and stays there."""
    when = crossing(times, values, vdd / 2, rising)
    return when is not None and when - since <= limit and settled(values, rising, vdd)


def undisturbed(values, rising, vdd):
    """Whether Q stays within SETTLED of the level it held before D moved."""
    if rising:
        return max(values) < SETTLED * vdd
    return min(values) > (1 - SETTLED) * vdd


def delay(times, values, rising, vdd, since, context):
    when = crossing(times, values, vdd / 2, rising)
    if when is None or not settled(values, rising, vdd):
        raise CharacteriseError(f"{context}: Q does not take D even with a long margin")
    return when - since


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Run:
    key: tuple
    point: Point
    value: float
    rising: int
    since: float
    text: str
    context: str


class Bench:
    def __init__(self, cell, netlist, header, vdd, folder, workers):
        self.cell, self.netlist, self.header = cell, netlist, header
        self.vdd, self.folder, self.workers = vdd, Path(folder), workers

    def make(self, point, purpose, value, rising):
        if point.kind == "pulse":
            gate, data, since, stop = pulse_sources(point, value, rising, self.vdd)
        else:
            gate, data, since, stop = constraint_sources(point, value, self.vdd)
        key = (point.name, purpose, rising)
        context = f"{self.cell.name}: {point.name}, {purpose} at {value * 1000:.1f} ps"
        if point.kind == "pulse":
            context += f", writing {rising}"
        text = deck(self.cell, self.netlist, self.header, context, gate, data, stop)
        return Run(key, point, value, rising, since * NS, text, context)

    def simulate(self, runs):
        """Time and v(q) of every run, in the order of runs."""
        def one(run):
            folder = self.folder / "_".join(str(part) for part in run.key).replace(" ", "_")
            ngspice.run(folder, run.text, self.netlist, (), run.context)
            return read_waves(folder, run.context)[:2]
        with ThreadPoolExecutor(max_workers=self.workers) as pool:
            return list(pool.map(one, runs))


def long_margin(point):
    if point.kind == "pulse":
        return ramp(point.slews[0]) + 2
    return ramp(point.slews[0]) / 2 + ramp(point.slews[1]) / 2 + 2


def writes(point):
    return (1, 0) if point.kind == "pulse" else (point.rising,)


def verdict(lenient, strict):
    """Within tolerance when the cell works at the lenient end and not at the strict one."""
    if lenient and not strict:
        return "within"
    if not lenient and strict:
        return "not monotonic"
    return "optimistic" if not lenient else "pessimistic"


def works(run, waves, reference, vdd):
    times, values = waves
    if run.point.kind == "hold":
        return undisturbed(values, run.rising, vdd)
    limit = PUSH_OUT * reference[run.point.name, run.rising]
    return captured(times, values, run.rising, vdd, run.since, limit)


def recheck(bench, points):
    """Verdict of every point, in the order given."""
    references = [bench.make(point, "reference", long_margin(point), rising)
                  for point in points if point.kind != "hold" for rising in writes(point)]
    reference = {}
    for run, (times, values) in zip(references, bench.simulate(references)):
        reference[run.point.name, run.rising] = delay(times, values, run.rising, bench.vdd,
                                                       run.since, run.context)

    trials = []
    for point in points:
        margin = tolerance(point.liberty)
        for purpose, value in (("lenient", point.liberty + margin), ("strict", point.liberty - margin)):
            trials += [bench.make(point, purpose, value, rising) for rising in writes(point)]
    passed = {}
    for run, waves in zip(trials, bench.simulate(trials)):
        key = (run.point.name, run.key[1])
        passed[key] = passed.get(key, True) and works(run, waves, reference, bench.vdd)

    return [(point, verdict(passed[point.name, "lenient"], passed[point.name, "strict"]))
            for point in points]


def report(results):
    lines = []
    for point, result in results:
        margin = tolerance(point.liberty)
        lines.append(f"{point.name:32s} liberty {point.liberty * 1000:8.1f} ps  "
                     f"tolerance {margin * 1000:5.1f} ps  {result}")
    return "\n".join(lines) + "\n"


def misses(results):
    return sum(1 for _, result in results if result != "within")


# -----------------------------------------------------------------------------
# Entry point
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m iterchain.recheck")
    parser.add_argument("cell")
    parser.add_argument("--liberty", type=Path, help="default: lib/rhcells_CORNER.lib")
    args = parser.parse_args(argv)
    try:
        cell = cell_function(args.cell)
        if not isinstance(cell, Latch):
            raise CharacteriseError(f"{cell.name}: only latches have constraint tables so far")
        env = settings()
        corner = os.environ.get("SIGNOFF_CORNER")
        if not args.liberty and not corner:
            raise CharacteriseError("SIGNOFF_CORNER not set, so no Liberty is chosen")
        liberty = args.liberty or Path(f"lib/rhcells_{corner}.lib")
        points = liberty_points(liberty, cell)
        netlist = read_netlist(env["SIGNOFF_NETLIST"], cell.name, cell.pins)
        header = Path(env["SIGNOFF_HEADER"]).resolve()
        bench = Bench(cell, netlist, header, env["SIGNOFF_VDD"], env["SIGNOFF_DIR"],
                      len(os.sched_getaffinity(0)))
        results = recheck(bench, points)
    except CharacteriseError as error:
        print(f"recheck: {error}", file=sys.stderr)
        return 1

    text = report(results)
    (Path(env["SIGNOFF_DIR"]) / "points.txt").write_text(text)
    print(text, end="")
    print(f"constraint_misses = {misses(results)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
