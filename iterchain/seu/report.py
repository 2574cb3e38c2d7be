# =============================================================================
# report.py          SEU study document from the study's JSON
# =============================================================================

import argparse
import json
import sys
import textwrap
from pathlib import Path

from iterchain.seu import SeuError
from iterchain.seu.cells import cell_description

HARDENED  = "rh_dlhq_1"
FLOP      = "rh_dfrbpq_1"
REFERENCE = "sg13g2_dfrbp_1"


def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    for row in rows:
        lines.append("  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip())
    lines.append(rule)
    return "\n".join(lines)


def charge(value, high):
    return f">{high:g}" if value is None else f"{value:g}"


def read_json(path, what):
    path = Path(path)
    if not path.is_file():
        raise SeuError(f"{path}: {what} not found")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise SeuError(f"{path}: garbled JSON ({error})")


def geometry_line(path):
    data = read_json(path, "geometry figures of rh_dlhq_1 (written by the geometry testbench)")
    try:
        spacing = float(data["node_spacing_um"])
        width = float(data["device_width_um"])
        pairs = data["pairs"]
    except (KeyError, TypeError, ValueError) as error:
        raise SeuError(f"{path}: node_spacing_um, device_width_um or pairs missing ({error})")
    count = len(pairs) if isinstance(pairs, (list, dict)) else pairs
    return (f"The drawn layout of rh_dlhq_1 spaces the diffusions of two storage nodes at least "
            f"{spacing:.2f} um apart over {count} node pairs, and its narrowest transistor is "
            f"{width:.2f} um wide.")


def paragraph(text):
    return textwrap.fill(text, width=79) + "\n"


def wrap(part):
    if not part.endswith("\n") or part.startswith(("..", "=")) or "\n=" in part:
        return part
    return paragraph(part.rstrip("\n"))


def heading(number, title):
    text = f"{number} {title}"
    return f"{text}\n{'=' * len(text)}\n"


def hits_label(result):
    return "+".join(node.upper() if node[:1] in ("l", "m", "s") and len(node) == 2 else node
                    for node in result["nodes"])


def least(results, select=lambda result: True):
    found = [result["critical_fc"] for result in results if select(result) and result["critical_fc"]]
    return min(found) if found else None


def clock_hit(result):
    return result["nodes"] in (["clk_n"], ["clk_p"])


def flop_section(flop, high):
    parts = [heading(7, "Flip-flop rh_dfrbpq_1")]
    parts.append(
        "rh_dfrbpq_1 keeps its state in two DICE storage cells, the master (MA to MD) and the "
        "slave (SA to SD). The master is struck with CLK stopped high and the slave with CLK "
        "stopped low, so the struck cell holds while the other one is transparent. The table "
        "below lists the states that hold for 100 ns.\n")
    rows = [(result["storage"], result["state"], "yes" if result["held"] else "no")
            for result in flop["holds"]]
    parts.append(table(("storage cell", "node levels", "held"), rows) + "\n")

    parts.append(
        f"The table below gives the critical charge (fC) of every storage node and the time "
        f"(ps) that Q spends beyond half the swing after a strike of {flop['q_spec_fc']:g} fC. "
        "A master strike reaches Q through the open slave as a transient while the state "
        "holds.\n")
    rows = [(result["storage"], result["state"], hits_label(result), charge(result["critical_fc"], high),
             f"{result['output_ps']:.1f}", "yes" if result["flips_at_q_spec"] else "no")
            for result in flop["singles"]]
    parts.append(table(("storage cell", "node levels", "node", "critical charge (fC)", "Q transient (ps)",
                        f"flips at {flop['q_spec_fc']:g} fC"), rows) + "\n")

    parts.append("The table below gives the critical charge (fC) of every pair of nodes of one "
                 "storage cell struck together with equal charge.\n")
    rows = [(result["storage"], result["state"], hits_label(result), charge(result["critical_fc"], high))
            for result in flop["pairs"]]
    parts.append(table(("storage cell", "node levels", "nodes", "critical charge (fC)"), rows) + "\n")

    parts.append(
        "The table below gives the critical charge (fC) of the clock buffer nodes (clk_n, clk_p), "
        "the data buffer nodes (d_n, d_p) and the four reset inverter outputs, with D equal to Q "
        "and with D opposite, for each storage cell holding. A strike on clk_n opens the master "
        "and one on clk_p the slave, which writes D into a holding cell when D differs from "
        "Q.\n")
    rows = [(result["storage"], result["state"], hits_label(result), result["data"],
             charge(result["critical_fc"], high)) for result in flop["buffers"]]
    parts.append(table(("storage cell", "node levels", "node", "D", "critical charge (fC)"), rows) + "\n")
    parts.append("A hit on clk_g, the NAND of CLK and RESET_B, with CLK low and D opposite to Q also "
                 "writes the slave, at a lower charge than a hit on clk_p.\n")
    return parts


def write(hardened, reference, geometry, flop):
    high = hardened["search"]["high_fc"]
    corner = hardened["corner"]
    parts = []
    parts.append(".. " + "=" * 75)
    parts.append(".. seu_study.rst          SEU critical charges of the register cells")
    parts.append(".. " + "=" * 75)
    parts.append(".. Generated by iterchain.seu.report from build/seu/*.json, do not edit.")
    parts.append("")
    parts.append("=" * 9)
    parts.append("SEU study")
    parts.append("=" * 9)
    parts.append("")

    parts.append(heading(1, "Design"))
    parts.append(
        "rh_dlhq_1 keeps its state in a DICE storage cell with four nodes (LA, LB, LC, LD). "
        "A strike on one node is restored by the other three, and only two nodes of the same "
        "value struck together can flip the cell. The kit flip-flop sg13g2_dfrbp_1 is given "
        "beside it as the unhardened reference. Its master (net6, net4) holds while CLK is high "
        "and its slave (net5, net2) while CLK is low.\n")
    parts.append(geometry_line(geometry) + "\n")

    parts.append(heading(2, "Method"))
    parts.append(
        f"The figures were made by ``{hardened['command']}`` on the extracted netlists at the "
        f"{corner['name']} corner ({corner['process']} models, {corner['vdd']:g} V, "
        f"{corner['temp']:g} C). Each cell is written, its clock is stopped so that the struck "
        "storage cell holds, and the data input then takes the opposite value unless a table "
        "says otherwise. A strike is a double-exponential current with time constants of 5 ps "
        "and 50 ps, drawn from a node at 1 and driven into a node at 0. A strike flips the "
        "cell when a storage node of the holding cell is more than 10 % of the supply away "
        "from its rail 2 ns later, or when Q has changed.\n")
    parts.append(
        f"Each case is first struck with {high:g} fC. A case that flips is then bisected "
        f"{hardened['search']['steps']} times on a log scale between "
        f"{hardened['search']['low_fc']:g} fC and {high:g} fC, so a critical charge is the least "
        "charge found to flip the cell and is within 12 % of the true value. "
        f"A case that holds at {high:g} fC is shown as >{high:g}.\n")

    parts.append(heading(3, "States held"))
    parts.append("The table below lists the states that hold for 100 ns with the clock stopped.\n")
    rows = []
    for name, data in ((HARDENED, hardened), (REFERENCE, reference)):
        for result in data["holds"]:
            rows.append((name, result["storage"], result["state"], "yes" if result["held"] else "no"))
    parts.append(table(("cell", "storage cell", "node levels", "held"), rows) + "\n")

    parts.append(heading(4, "Single-node strikes"))
    parts.append(
        f"The table below gives the critical charge (fC) of every storage node of rh_dlhq_1 beside "
        f"those of sg13g2_dfrbp_1, and the time (ps) that Q spends beyond half the swing after a "
        f"strike of {hardened['q_spec_fc']:g} fC.\n")
    rows = []
    for result in hardened["singles"] + reference["singles"]:
        name = HARDENED if result in hardened["singles"] else REFERENCE
        rows.append((name, result["storage"], result["state"], hits_label(result),
                     charge(result["critical_fc"], high), f"{result['output_ps']:.1f}",
                     "yes" if result["flips_at_q_spec"] else "no"))
    parts.append(table(("cell", "storage cell", "node levels", "node", "critical charge (fC)",
                        "Q transient (ps)", f"flips at {hardened['q_spec_fc']:g} fC"), rows) + "\n")
    parts.append(
        "A strike that flips the cell leaves Q beyond half the swing until the end of the "
        "2 ns window, which sets the transient of the flip-flop rows.\n")

    parts.append(heading(5, "Node-pair strikes"))
    parts.append(
        "The table below gives the critical charge (fC) of every pair of storage nodes of "
        "rh_dlhq_1 struck together with equal charge. The flip-flop holds each value on two "
        "nodes of one latch, so its single-node figures already bound it.\n")
    rows = [(result["state"], hits_label(result), charge(result["critical_fc"], high))
            for result in hardened["pairs"]]
    parts.append(table(("node levels", "nodes", "critical charge (fC)"), rows) + "\n")

    parts.append(heading(6, "Buffer-node strikes"))
    parts.append(
        "The table below gives the critical charge (fC) of the clock buffer nodes (clk_n, clk_p) "
        "and the data buffer nodes (d_n, d_p) of rh_dlhq_1 with GATE low, with D equal to Q and "
        "with D opposite.\n")
    rows = [(result["state"], hits_label(result), result["data"], charge(result["critical_fc"], high))
            for result in hardened["buffers"]]
    parts.append(table(("node levels", "node", "D", "critical charge (fC)"), rows) + "\n")

    parts += flop_section(flop, high)

    parts.append(heading(8, "Summary"))
    same_value = {pair for storage in cell_description(FLOP).storage for pair in storage.pairs}
    summary = [
        ("least single-node critical charge, rh_dlhq_1", charge(least(hardened["singles"]), high)),
        ("least node-pair critical charge, rh_dlhq_1", charge(least(hardened["pairs"]), high)),
        ("least buffer-node critical charge, rh_dlhq_1", charge(least(hardened["buffers"]), high)),
        ("least single-node critical charge, rh_dfrbpq_1", charge(least(flop["singles"]), high)),
        ("least AC or BD pair critical charge, rh_dfrbpq_1",
         charge(least(flop["pairs"], lambda result: tuple(result["nodes"]) in same_value), high)),
        ("least node-pair critical charge, rh_dfrbpq_1", charge(least(flop["pairs"]), high)),
        ("least clk_n or clk_p critical charge, rh_dfrbpq_1", charge(least(flop["buffers"], clock_hit), high)),
        ("least single-node critical charge, sg13g2_dfrbp_1", charge(least(reference["singles"]), high)),
    ]
    parts.append("The table below collects the least critical charges (fC).\n")
    parts.append(table(("figure", "value"), summary))
    return "\n".join(wrap(part) for part in parts) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m iterchain.seu.report")
    parser.add_argument("--study", type=Path, default=Path("build/seu"))
    parser.add_argument("--geometry", type=Path, default=Path("build/geometry/rh_dlhq_1.json"))
    parser.add_argument("--out", type=Path, default=Path("build/doc/seu_study.rst"))
    args = parser.parse_args(argv)
    try:
        hardened = read_json(args.study / f"{HARDENED}.json", "study figures")
        reference = read_json(args.study / f"{REFERENCE}.json", "study figures")
        flop = read_json(args.study / f"{FLOP}.json", "study figures")
        text = write(hardened, reference, args.geometry, flop)
    except SeuError as error:
        print(f"seu report: {error}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    print(f"seu report: {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
