# =============================================================================
# make_crossing.py          writes the crossing-count test cells
# =============================================================================

# Two banks of inverters; every net from the left bank crosses the empty gap
# to the right bank, so the gap is crossed by exactly COUNT routed nets.

from pathlib import Path

HERE = Path(__file__).parent
RULE = "=" * 77
COUNTS = {7: "seven", 8: "eight"}


def banner(mark, filename, note):
    return [f"{mark} {RULE}", f"{mark} {filename}          {note}", f"{mark} {RULE}"]


def crossing(count, name=None, pins=(), note=None):
    name = name or f"crossing_{count}"
    note = note or f"{COUNTS[count]}-net crossing cell, written by make_crossing.py"
    inputs = " ".join(f"A{index}" for index in range(1, count + 1))
    lines = [*banner("*", f"{name}.spice", note),
             f".SUBCKT {name} {inputs} VDD VSS",
             "*.PININFO " + " ".join(f"A{index}:I" for index in range(1, count + 1)) + " VDD:B VSS:B"]
    for index in range(1, count + 1):
        lines += [f"MNL{index} N{index} A{index} VSS VSS sg13_lv_nmos w=420.00n l=130.00n",
                  f"MPL{index} N{index} A{index} VDD VDD sg13_lv_pmos w=420.00n l=130.00n",
                  f"MNR{index} Y{index} N{index} VSS VSS sg13_lv_nmos w=420.00n l=130.00n",
                  f"MPR{index} Y{index} N{index} VDD VDD sg13_lv_pmos w=420.00n l=130.00n"]
    lines.append(".ENDS")
    (HERE / f"{name}.spice").write_text("\n".join(lines) + "\n")

    n_row, p_row = [], []
    column = 1
    for side, out in (("L", "N"), ("R", "Y")):
        for first in range(1, count + 1, 2):
            second = first + 1
            if second <= count:
                n_row.append((column, f"{out}{first} MN{side}{first} VSS MN{side}{second} {out}{second}"))
                p_row.append((column, f"{out}{first} MP{side}{first} VDD MP{side}{second} {out}{second}"))
                column += 6
            else:
                n_row.append((column, f"{out}{first} MN{side}{first} VSS"))
                p_row.append((column, f"{out}{first} MP{side}{first} VDD"))
                column += 4
        column += 4

    text = [*banner("#", f"{name}.py", note), "",
            f"SITES = {column}", "",
            "N_ROW = [", *[f"    ({first}, \"{stack}\")," for first, stack in n_row], "]", "",
            "P_ROW = [", *[f"    ({first}, \"{stack}\")," for first, stack in p_row], "]", "",
            "ROUTES = {", *[f"    \"N{index}\": {(index - 1) % 7 + 1}," for index in range(1, count + 1)], "}", "",
            f"PINS = {list(pins)!r}".replace("'", '"'), ""]
    (HERE / f"{name}.py").write_text("\n".join(text))


if __name__ == "__main__":
    crossing(7)
    crossing(8)
    crossing(7, "pin_blocked", ["A7"], "pin A7 under all seven tracks, by make_crossing.py")
