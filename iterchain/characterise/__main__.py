# =============================================================================
# __main__.py          characterise every cell at every corner
# =============================================================================

import argparse
import os
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from iterchain.characterise import CharacteriseError, latch, ngspice
from iterchain.characterise.cells import Latch, cell_function
from iterchain.characterise.grid import SLEWS, read_corners
from iterchain.characterise.latch import worst
from iterchain.characterise.liberty import write_library
from iterchain.characterise.netlist import read_netlist

LIBRARY = "rhcells"


def library_cells(config):
    try:
        data = tomllib.loads(Path(config).read_text())
        return list(data["library"]["cells"])
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise CharacteriseError(f"{config}: no [library] cells ({error})")


def cell_area(lef):
    lef = Path(lef)
    if not lef.is_file():
        raise CharacteriseError(f"{lef}: LEF not found, so the cell has no area")
    match = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", lef.read_text(), re.MULTILINE)
    if not match:
        raise CharacteriseError(f"{lef}: no SIZE line")
    return round(float(match.group(1)) * float(match.group(2)), 4)


# -----------------------------------------------------------------------------
# Jobs of one latch at one corner
# -----------------------------------------------------------------------------

def latch_jobs(cell, netlist, corner):
    """Every run of one cell at one corner, each with the reader of its output."""
    jobs = []
    for arc in cell.inputs:
        for slew_index in range(len(SLEWS)):
            job, windows = latch.delay_job(cell, netlist, corner, arc, slew_index)
            jobs.append((job, lambda values, windows=windows: latch.read_delay(values, windows, corner.vdd)))
    for kind in ("setup", "hold"):
        for edge in (1, 0):
            job = latch.constraint_job(cell, netlist, corner, kind, edge)
            jobs.append((job, lambda values, context=job.context: latch.read_constraint(values, context)))
    job = latch.pulse_job(cell, netlist, corner)
    jobs.append((job, lambda values, context=job.context: latch.read_pulse(values, context)))
    for pin in cell.inputs:
        for purpose in ("capacitance", "energy"):
            job, states, windows = latch.input_job(cell, netlist, corner, pin, purpose)
            jobs.append((job, lambda values, states=states, windows=windows, purpose=purpose:
                         latch.read_input(values, states, windows, corner.vdd, purpose)))
    for state in cell.states():
        job = latch.leakage_job(cell, netlist, corner, state)
        jobs.append((job, lambda values, state=state, context=job.context:
                     latch.read_leakage(values, state, corner.vdd, context)))
    return jobs


def assemble(cell, outputs):
    """Liberty figures of one latch from the outputs of its jobs, keyed by job."""
    result = {"delay": {}, "constraint": {}, "capacitance": {}, "input_energy": {}, "leakage": []}
    for key, value in outputs:
        kind = key[0]
        if kind == "delay":
            result["delay"].setdefault(key[1], {})[key[2]] = value
        elif kind == "constraint":
            result["constraint"][(key[1], key[2])] = value
        elif kind == "pulse":
            result["pulse"] = value
        elif kind == "capacitance":
            result["capacitance"][key[1]] = (worst([entry[2] for entry in value]),
                                             worst([entry[3] for entry in value]))
        elif kind == "energy":
            rise = [worst([entry[2] for entry in value if entry[1] == slew]) for slew in SLEWS]
            fall = [worst([entry[3] for entry in value if entry[1] == slew]) for slew in SLEWS]
            result["input_energy"][key[1]] = (rise, fall)
        elif kind == "leakage":
            result["leakage"].append((key[1], value))
    for arc, rows in result["delay"].items():
        result["delay"][arc] = [rows[index] for index in range(len(SLEWS))]
    result["leakage"].sort(key=lambda item: cell.states().index(item[0]))
    return result


# -----------------------------------------------------------------------------
# Entry point
# -----------------------------------------------------------------------------

def characterise(root, cells, corners, extracted, lef, out, runs, workers):
    plans = []
    for name in cells:
        cell = cell_function(name)
        if not isinstance(cell, Latch):
            raise CharacteriseError(f"{name}: only latches are characterised so far")
        netlist = read_netlist(extracted / f"{name}.spice", name, cell.pins)
        area = cell_area(lef / f"{name}.lef")
        for corner in corners:
            for job, reader in latch_jobs(cell, netlist, corner):
                plans.append((corner, cell, area, netlist, job, reader))

    def run_one(plan):
        corner, cell, _, netlist, job, reader = plan
        folder = runs / corner.name / cell.name / "_".join(str(part) for part in job.key).replace(" ", "")
        values = ngspice.run(folder, job.deck, netlist, job.expected, job.context)
        return reader(values)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        outputs = list(pool.map(run_one, plans))

    out.mkdir(parents=True, exist_ok=True)
    for corner in corners:
        entries = []
        for name in cells:
            chosen = [(plan[4].key, output) for plan, output in zip(plans, outputs)
                      if plan[0] == corner and plan[1].name == name]
            cell = cell_function(name)
            area = next(plan[2] for plan in plans if plan[1].name == name)
            entries.append((cell, area, assemble(cell, chosen)))
        library = f"{LIBRARY}_{corner.name}"
        path = out / f"{library}.lib"
        path.write_text(write_library(library, corner, entries))
        print(f"characterise: {path} ({len(cells)} cells)")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m iterchain.characterise")
    parser.add_argument("cells", nargs="*", help="default: the cell list of the sign-off configuration")
    parser.add_argument("--config", type=Path, default=Path("signoff/rhcells.toml"))
    parser.add_argument("--limits", type=Path, default=Path("signoff/rhcells.limits.toml"))
    parser.add_argument("--extracted", type=Path, default=Path("build/extracted"))
    parser.add_argument("--lef", type=Path, default=Path("build/lef"))
    parser.add_argument("--out", type=Path, default=Path("build/lib"))
    parser.add_argument("--runs", type=Path, default=Path("build/characterise"))
    parser.add_argument("--corner", action="append", help="default: every corner of the limits file")
    args = parser.parse_args(argv)

    try:
        cells = args.cells or library_cells(args.config)
        corners = read_corners(args.limits)
        if args.corner:
            unknown = sorted(set(args.corner) - {corner.name for corner in corners})
            if unknown:
                raise CharacteriseError(f"{args.limits}: no corner {' '.join(unknown)}")
            corners = [corner for corner in corners if corner.name in args.corner]
        workers = len(os.sched_getaffinity(0))
        characterise(Path("."), cells, corners, args.extracted, args.lef, args.out, args.runs, workers)
    except CharacteriseError as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
