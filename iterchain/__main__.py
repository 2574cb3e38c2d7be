# =============================================================================
# __main__.py          build every cell and its drawn views
# =============================================================================

import argparse
import sys
from pathlib import Path

import gdstk

from iterchain.kit import KitError, default_kit
from iterchain.layout.assembler import PlanError, assemble
from iterchain.layout.rules import LayoutRuleError
from iterchain.lef import LefError, write_lef
from iterchain.schematic import SchematicError


def cell_plans(root):
    return sorted(path for path in (root / "cells").glob("*/*.py") if path.stem == path.parent.name)


def build(root, out, names):
    plans = cell_plans(root)
    if names:
        known = {plan.stem for plan in plans}
        unknown = sorted(set(names) - known)
        if unknown:
            raise PlanError(f"no cell plan for {' '.join(unknown)}")
        plans = [plan for plan in plans if plan.stem in names]
    if not plans:
        raise PlanError(f"{root / 'cells'}: no cell plans")

    (out / "gds").mkdir(parents=True, exist_ok=True)
    (out / "lef").mkdir(parents=True, exist_ok=True)
    kit = default_kit()
    for plan in plans:
        layout = assemble(kit, plan)
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(layout.canvas.to_gdstk(layout.cell))
        library.write_gds(out / "gds" / f"{layout.cell}.gds")
        (out / "lef" / f"{layout.cell}.lef").write_text(write_lef(layout))
        access = ", ".join(f"{net} ({x / 1000:.2f}, {y / 1000:.2f})" for net, (x, y) in sorted(layout.access.items()))
        print(f"{layout.cell}: {layout.width / 1000:.2f} um wide, pin access {access}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m iterchain")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("build", help="draw every cell and write GDS and LEF")
    command.add_argument("cells", nargs="*")
    command.add_argument("--root", type=Path, default=Path("."))
    command.add_argument("--out", type=Path, default=Path("build"))
    args = parser.parse_args(argv)

    try:
        build(args.root, args.out, args.cells)
    except (KitError, PlanError, SchematicError, LayoutRuleError, LefError) as error:
        print(f"iterchain: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
