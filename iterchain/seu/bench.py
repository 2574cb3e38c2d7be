# =============================================================================
# bench.py          binding SEU testbench, one corner per call
# =============================================================================

import argparse
import os
import re
import sys
from pathlib import Path

from iterchain.characterise import CharacteriseError
from iterchain.characterise.netlist import read_netlist
from iterchain.seu import SeuError
from iterchain.seu.cells import cell_description
from iterchain.seu.deck import Case, deck, expected, judge
from iterchain.seu.rules import Q_SPEC, pair_misses
from iterchain.seu.spice import simulate

LONG_STEP = 100e-12
SETTINGS = ("SIGNOFF_DIR", "SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_VDD")


def bench_cases(cell):
    holds, singles, pairs = [], [], []
    for storage in cell.storage:
        for value in (1, 0):
            state = "".join(str(level) for level in storage.levels[value])
            holds.append(Case(f"{storage.name} {state} held", storage, value))
            for node in storage.nodes + storage.extra:
                singles.append(Case(f"{storage.name} {state} hit on {node}", storage, value,
                                    (node,), Q_SPEC))
            for pair in storage.pairs:
                pairs.append(Case(f"{storage.name} {state} hit on {'+'.join(pair)}", storage, value,
                                  pair, Q_SPEC))
    return holds, singles, pairs


def check_nodes(cell, netlist):
    words = set(re.findall(r"[A-Za-z0-9_#.]+", netlist.text.lower()))
    for storage in cell.storage:
        for node in storage.nodes + storage.extra:
            if node.lower() not in words:
                raise SeuError(f"{netlist.path}: {cell.name} has no storage node {node}")


def settings():
    missing = [name for name in SETTINGS if not os.environ.get(name)]
    if missing:
        raise SeuError(f"{' '.join(missing)} not set (signoff sets them for a [[bench]] command)")
    values = {name: os.environ[name] for name in SETTINGS}
    if not Path(values["SIGNOFF_HEADER"]).is_file():
        raise SeuError(f"{values['SIGNOFF_HEADER']}: SIGNOFF_HEADER names no file")
    try:
        values["SIGNOFF_VDD"] = float(values["SIGNOFF_VDD"])
    except ValueError:
        raise SeuError(f"SIGNOFF_VDD is not a number: {values['SIGNOFF_VDD']!r}")
    return values


def run_bench(name):
    cell = cell_description(name)
    env = settings()
    netlist = read_netlist(env["SIGNOFF_NETLIST"], cell.name, cell.pins)
    check_nodes(cell, netlist)

    holds, singles, pairs = bench_cases(cell)
    cases = holds + singles + pairs
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    header = "\n".join([
        f"* SEU testbench of {cell.name}, corner {corner}",
        f".include {Path(env['SIGNOFF_HEADER']).resolve()}",
        f".include {Path(env['SIGNOFF_NETLIST']).resolve()}",
        "VDD vdd 0 {vdd}",
        "VSS vss 0 0",
    ])
    # The hold cases run for 100 ns, so the step may grow to 100 ps between
    # events. The hits are breakpoints, where ngspice steps finely anyway.
    text = deck(cell, netlist.ports, cases, header, max_step=LONG_STEP)
    values = simulate(env["SIGNOFF_DIR"], text, netlist, expected(cell, cases),
                      f"{cell.name} at {corner}")

    vdd = env["SIGNOFF_VDD"]
    results = {case.key: judge(cell, case, index, values, vdd) for index, case in enumerate(cases)}
    report = Path(env["SIGNOFF_DIR"]) / "cases.txt"
    report.write_text("".join(f"{key:40s} {'flipped' if flip else 'held'}\n"
                              for key, flip in results.items()))

    held = sum(1 for case in holds if not results[case.key])
    flips = sum(1 for case in singles if results[case.key])
    misses = pair_misses([results[case.key] for case in pairs])
    return held, flips, misses


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m iterchain.seu.bench")
    parser.add_argument("cell")
    args = parser.parse_args(argv)
    try:
        held, flips, misses = run_bench(args.cell)
    except CharacteriseError as error:
        print(f"seu bench: {error}", file=sys.stderr)
        return 1
    print(f"states_held = {held}")
    print(f"single_flips = {flips}")
    print(f"pair_misses = {misses}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
