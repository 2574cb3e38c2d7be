# =============================================================================
# study.py          critical charges of the storage and buffer nodes
# =============================================================================

import argparse
import itertools
import json
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from iterchain.characterise import CharacteriseError, ngspice
from iterchain.characterise.grid import Corner
from iterchain.characterise.netlist import read_netlist
from iterchain.seu import SeuError
from iterchain.seu.cells import cell_description
from iterchain.seu.deck import Case, deck, expected, judge
from iterchain.seu.rules import Q_SPEC, time_past_middle
from iterchain.seu.spice import read_waves, simulate

COMMAND = "python -m iterchain.seu.study"
CORNER  = Corner("typ_1p20V_25C", "tt", 1.2, 25.0)

# Search range and resolution
LOW     = 1e-15
HIGH    = 1e-12
STEPS   = 6

# Figures kept in the JSON, so that reruns agree
DIGITS  = 3


@dataclass(frozen=True)
class Plan:
    cell: str
    pairs: bool
    buffers: bool


PLANS = (Plan("rh_dlhq_1", pairs=True, buffers=True),
         Plan("rh_dfrbpq_1", pairs=True, buffers=True),
         Plan("sg13g2_dfrbp_1", pairs=False, buffers=False))


# -----------------------------------------------------------------------------
# Search
# -----------------------------------------------------------------------------

def critical_charge(trial, low=LOW, high=HIGH, steps=STEPS):
    """Least charge that flips, bisected on a log scale, as (low, high) bounds.

    trial(charge) runs one hit and returns True when the cell flips. A cell
    that holds at high gives (high, None). The search makes steps + 1 trials.
    """
    if not trial(high):
        return high, None
    lower, upper = math.log(low), math.log(high)
    for _ in range(steps):
        middle = (lower + upper) / 2
        if trial(math.exp(middle)):
            upper = middle
        else:
            lower = middle
    return math.exp(lower), math.exp(upper)


def rounded(value):
    if value is None:
        return None
    return float(f"{value:.{DIGITS}g}")


def state_name(case):
    return "".join(str(level) for level in case.levels)


# -----------------------------------------------------------------------------
# Jobs
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Job:
    kind: str
    case: Case
    folder: Path

    @property
    def context(self):
        cell_nodes = "+".join(self.case.hits) or "no hit"
        data = "D equal to Q" if self.case.data_equal else "D opposite"
        return (f"{self.folder.parent.name}: {self.kind} {cell_nodes}, {self.case.storage.name} "
                f"state {state_name(self.case)}, {data}")


def cell_jobs(cell, plan, runs):
    jobs = []

    def add(kind, case, *parts):
        jobs.append(Job(kind, case, runs / cell.name / "_".join([kind, *parts])))

    for storage in cell.storage:
        for value in (1, 0):
            state = "".join(str(level) for level in storage.levels[value])
            add("hold", Case("hold", storage, value), storage.name, state)
            for node in storage.nodes:
                add("single", Case("single", storage, value, (node,)), storage.name, state, node)
            if plan.pairs:
                for pair in itertools.combinations(storage.nodes, 2):
                    add("pair", Case("pair", storage, value, pair), storage.name, state, *pair)
            if plan.buffers:
                for node in cell.buffers:
                    for equal in (True, False):
                        add("buffer", Case("buffer", storage, value, (node,), data_equal=equal),
                            storage.name, state, node, "equal" if equal else "opposite")
    return jobs


def run_job(job, cell, netlist):
    header = ngspice.header(CORNER, f"* SEU study of {cell.name}: {job.context}")
    log = []

    def trial(charge, wave=False):
        case = Case(job.case.key, job.case.storage, job.case.value, job.case.hits, charge,
                    job.case.data_equal, wave)
        long = job.kind == "hold"
        text = deck(cell, netlist.ports, [case], header, max_step=100e-12 if long else 10e-12)
        values = simulate(job.folder, text, netlist, expected(cell, [case]), job.context)
        flip = judge(cell, case, 0, values, CORNER.vdd)
        log.append(f"{charge:.6e} {'flipped' if flip else 'held'}")
        return flip, case

    result = {"storage": job.case.storage.name, "state": state_name(job.case),
              "value": job.case.value}
    if job.kind == "hold":
        flip, _ = trial(0.0)
        result["held"] = not flip
    else:
        result["nodes"] = list(job.case.hits)
        if job.kind == "buffer":
            result["data"] = "equal" if job.case.data_equal else "opposite"
        if job.kind == "single":
            flip, case = trial(Q_SPEC, wave=True)
            times, output = read_waves(job.folder, job.context)
            window = [(time, voltage) for time, voltage in zip(times, output)
                      if time >= case.hit_time]
            spent = time_past_middle([point[0] for point in window], [point[1] for point in window],
                                     case.value, CORNER.vdd)
            result["flips_at_q_spec"] = flip
            result["output_ps"] = round(spent * 1e12, 1)
        lower, upper = critical_charge(lambda charge: trial(charge)[0])
        result["critical_fc"] = rounded(upper * 1e15) if upper else None
        result["held_fc"] = rounded(lower * 1e15)
    (job.folder / "trials.txt").write_text("\n".join(log) + "\n")
    return job.kind, result


# -----------------------------------------------------------------------------
# Entry point
# -----------------------------------------------------------------------------

def study(plans, extracted, out, runs, workers):
    work = []
    for plan in plans:
        cell = cell_description(plan.cell)
        path = extracted / f"{cell.name}.spice"
        if not path.is_file():
            raise SeuError(f"{path}: no extracted netlist of {cell.name} "
                           f"(signoff extract signoff/rhcells.toml {cell.name})")
        netlist = read_netlist(path, cell.name, cell.pins)
        for job in cell_jobs(cell, plan, runs):
            work.append((cell, netlist, job))

    outputs = []
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run_job, job, cell, netlist) for cell, netlist, job in work]
        try:
            for future in futures:
                outputs.append(future.result())
        except BaseException:
            pool.shutdown(wait=True, cancel_futures=True)
            raise

    out.mkdir(parents=True, exist_ok=True)
    for plan in plans:
        sections = {"hold": [], "single": [], "pair": [], "buffer": []}
        for (cell, _, job), (kind, result) in zip(work, outputs):
            if cell.name == plan.cell:
                sections[kind].append(result)
        document = {
            "cell": plan.cell,
            "command": COMMAND,
            "corner": {"name": CORNER.name, "process": CORNER.process,
                       "vdd": CORNER.vdd, "temp": CORNER.temp},
            "q_spec_fc": round(Q_SPEC * 1e15),
            "search": {"low_fc": round(LOW * 1e15), "high_fc": round(HIGH * 1e15), "steps": STEPS},
            "holds": sections["hold"],
            "singles": sections["single"],
            "pairs": sections["pair"],
            "buffers": sections["buffer"],
        }
        path = out / f"{plan.cell}.json"
        path.write_text(json.dumps(document, indent=1, sort_keys=True) + "\n")
        print(f"seu study: {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("cells", nargs="*", help="default: rh_dlhq_1 and sg13g2_dfrbp_1")
    parser.add_argument("--extracted", type=Path, default=Path("build/extracted"))
    parser.add_argument("--out", type=Path, default=Path("build/seu"))
    parser.add_argument("--runs", type=Path, default=Path("build/seu/runs"))
    args = parser.parse_args(argv)

    plans = [plan for plan in PLANS if not args.cells or plan.cell in args.cells]
    unknown = sorted(set(args.cells) - {plan.cell for plan in PLANS})
    try:
        if unknown:
            raise SeuError(f"no study plan for {' '.join(unknown)}")
        study(plans, args.extracted, args.out, args.runs, len(os.sched_getaffinity(0)))
    except CharacteriseError as error:
        print(f"seu study: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
