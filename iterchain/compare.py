# =============================================================================
# compare.py          a cell beside its kit counterpart, from Liberty
# =============================================================================

import argparse
import os
import sys
from pathlib import Path

from iterchain.libertyfile import LibertyError, read_liberty, table, timing

SLEW = 0.0966
LOAD = 0.0234

PAIRS = {"rh_dlhq_1": "sg13g2_dlhq_1"}


def kit_liberty(corner):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LibertyError("PDK_ROOT is not set")
    return Path(root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib" / f"sg13g2_stdcell_{corner}.lib"


def latch_figures(cell, data="D", enable="GATE", output="Q"):
    """Area (um2), delays, setup and hold (ps), leakage (pW) and capacitance (fF)."""
    pin = cell.one("pin", output)

    def delay(related, kind, group):
        return 1000 * table(timing(pin, related, kind).one(group)).at(SLEW, LOAD)

    def limit(kind, group):
        return 1000 * table(timing(cell.one("pin", data), enable, kind).one(group)).at(SLEW, SLEW)

    return {
        "area (um2)": float(cell.attributes["area"]),
        f"{data} to {output} rise (ps)": delay(data, "combinational", "cell_rise"),
        f"{data} to {output} fall (ps)": delay(data, "combinational", "cell_fall"),
        f"{enable} to {output} rise (ps)": delay(enable, "rising_edge", "cell_rise"),
        f"{enable} to {output} fall (ps)": delay(enable, "rising_edge", "cell_fall"),
        f"setup, {data} rising (ps)": limit("setup_falling", "rise_constraint"),
        f"setup, {data} falling (ps)": limit("setup_falling", "fall_constraint"),
        f"hold, {data} rising (ps)": limit("hold_falling", "rise_constraint"),
        f"hold, {data} falling (ps)": limit("hold_falling", "fall_constraint"),
        "leakage, mean of states (pW)": float(cell.attributes["cell_leakage_power"]),
        f"{data} capacitance (fF)": 1000 * float(cell.one("pin", data).attributes["capacitance"]),
        f"{enable} capacitance (fF)": 1000 * float(cell.one("pin", enable).attributes["capacitance"]),
    }


def comparison(ours, kit, name, counterpart):
    mine = latch_figures(ours.one("cell", name))
    theirs = latch_figures(kit.one("cell", counterpart))
    width = max(len(label) for label in mine)
    rule = f"{'=' * width}  {'=' * 14}  {'=' * 14}  {'=' * 6}"
    lines = [rule, f"{'figure':<{width}}  {name:<14}  {counterpart:<14}  {'ratio':<6}", rule]
    for label, value in mine.items():
        other = theirs[label]
        ratio = f"{value / other:.2f}" if other and value * other > 0 else "n/a"
        lines.append(f"{label:<{width}}  {value:<14.1f}  {other:<14.1f}  {ratio:<6}")
    lines.append(rule)
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m iterchain.compare")
    parser.add_argument("--corner", default="typ_1p20V_25C")
    parser.add_argument("--lib", type=Path, default=Path("lib"))
    args = parser.parse_args(argv)
    try:
        ours = read_liberty(args.lib / f"rhcells_{args.corner}.lib")
        kit = read_liberty(kit_liberty(args.corner))
        for name, counterpart in PAIRS.items():
            print("\n".join(comparison(ours, kit, name, counterpart)))
    except LibertyError as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
