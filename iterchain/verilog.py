# =============================================================================
# verilog.py          Verilog views with specify delays from Liberty
# =============================================================================

import argparse
import sys
from pathlib import Path

from iterchain.characterise import CharacteriseError
from iterchain.characterise.cells import Flop, Latch, cell_function
from iterchain.characterise.__main__ import library_cells
from iterchain.libertyfile import LibertyError, read_liberty, table, timing

# Datasheet point: input slew 96.6 ps, load 23.4 fF
SLEW = 0.0966
LOAD = 0.0234


def ns(value):
    return f"{value:.3f}"


def latch_model(cell, library, source):
    entry = library.one("cell", cell.name, where=str(source))
    output = entry.one("pin", cell.output)
    data = entry.one("pin", cell.data)
    enable = entry.one("pin", cell.enable)

    def delay(related, kind):
        arc = timing(output, related, kind)
        return (table(arc.one("cell_rise")).at(SLEW, LOAD), table(arc.one("cell_fall")).at(SLEW, LOAD))

    def limit(kind, group):
        return table(timing(data, cell.enable, kind).one(group)).at(SLEW, SLEW)

    through = delay(cell.data, "combinational")
    opening = delay(cell.enable, "rising_edge")
    width = table(timing(enable, cell.enable, "min_pulse_width").one("rise_constraint")).at(SLEW)
    d, g, q = cell.data, cell.enable, cell.output
    return [
        "// " + "=" * 77,
        f"// {cell.name}.v          model of the DICE latch, written by iterchain.verilog",
        "// " + "=" * 77,
        "",
        f"// Delays, setup, hold and pulse width are read from {source.name} at an",
        "// input slew of 96.6 ps and a load of 23.4 fF.",
        "",
        "`timescale 1ns/1ps",
        "",
        f"module {cell.name} ({d}, {g}, {q});",
        "",
        f"    input  {d};",
        f"    input  {g};",
        f"    output {q};",
        "",
        "    reg state;",
        "    reg notifier;",
        "",
        "    always @*",
        f"        if ({g})",
        f"            state = {d};",
        "",
        f"    assign {q} = state;",
        "",
        "    specify",
        f"        ({d} => {q}) = ({ns(through[0])}, {ns(through[1])});",
        f"        (posedge {g} => ({q} +: {d})) = ({ns(opening[0])}, {ns(opening[1])});",
        f"        $setuphold(negedge {g}, posedge {d}, {ns(limit('setup_falling', 'rise_constraint'))}, "
        f"{ns(limit('hold_falling', 'rise_constraint'))}, notifier);",
        f"        $setuphold(negedge {g}, negedge {d}, {ns(limit('setup_falling', 'fall_constraint'))}, "
        f"{ns(limit('hold_falling', 'fall_constraint'))}, notifier);",
        f"        $width(posedge {g}, {ns(width)}, 0, notifier);",
        "    endspecify",
        "",
        "endmodule",
        "",
    ]


def flop_model(cell):
    """Function of a flip-flop that has no Liberty yet, so no specify block."""
    c, d, r, q = cell.clock, cell.data, cell.reset, cell.output
    return [
        "// " + "=" * 77,
        f"// {cell.name}.v          model of the DICE flip-flop, written by iterchain.verilog",
        "// " + "=" * 77,
        "",
        "// The cell is not characterised yet, so the model has no specify block.",
        "",
        "`timescale 1ns/1ps",
        "",
        f"module {cell.name} ({c}, {d}, {r}, {q});",
        "",
        f"    input  {c};",
        f"    input  {d};",
        f"    input  {r};",
        f"    output {q};",
        "",
        "    reg state;",
        "",
        f"    always @(posedge {c} or negedge {r})",
        f"        if (!{r})",
        "            state <= 1'b0;",
        "        else",
        f"            state <= {d};",
        "",
        f"    assign {q} = state;",
        "",
        "endmodule",
        "",
    ]


def write_models(cells, liberty, out):
    library = read_liberty(liberty)
    out.mkdir(parents=True, exist_ok=True)
    for name in cells:
        cell = cell_function(name)
        if isinstance(cell, Latch):
            lines = latch_model(cell, library, Path(liberty))
        elif isinstance(cell, Flop):
            if library.find("cell", name):
                raise CharacteriseError(f"{name}: Liberty has the cell, but no specify block is written for it")
            lines = flop_model(cell)
        else:
            raise CharacteriseError(f"{name}: no Verilog model is written for this kind of cell")
        (out / f"{name}.v").write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m iterchain.verilog")
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--config", type=Path, default=Path("signoff/rhcells.toml"))
    parser.add_argument("--liberty", type=Path, default=Path("build/lib/rhcells_typ_1p20V_25C.lib"))
    parser.add_argument("--out", type=Path, default=Path("build/verilog"))
    args = parser.parse_args(argv)
    try:
        write_models(args.cells or library_cells(args.config), args.liberty, args.out)
    except (CharacteriseError, LibertyError) as error:
        print(f"verilog: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
