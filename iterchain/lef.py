# =============================================================================
# lef.py          LEF abstract from the drawn cell
# =============================================================================

import klayout.db as db

from iterchain.layout import row

DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}
OBSTRUCTED = ("Metal1", "Metal2", "Metal3")


class LefError(Exception):
    pass


def um(value):
    return f"{value / 1000:.3f}"


def shapes(region):
    lines = []
    for polygon in region.merged().each():
        if polygon.is_box():
            box = polygon.bbox()
            lines.append(f"RECT {um(box.left)} {um(box.bottom)} {um(box.right)} {um(box.top)} ;")
        else:
            points = " ".join(f"{um(point.x)} {um(point.y)}" for point in polygon.each_point_hull())
            lines.append(f"POLYGON {points} ;")
    return sorted(lines)


def direction(layout, net):
    if net not in layout.directions:
        raise LefError(f"{layout.cell}: pin {net} has no direction in the schematic's *.PININFO")
    code = layout.directions[net]
    if code not in DIRECTIONS:
        raise LefError(f"{layout.cell}: pin {net} has unknown direction {code!r}")
    return DIRECTIONS[code]


def antenna_areas(layout, net):
    canvas = layout.canvas
    activ, poly = canvas.region("Activ"), canvas.region("GatPoly")
    gates = canvas.region("GatPoly", net=net) & activ
    drains = (activ - poly).interacting(canvas.region("Cont", net=net))
    return gates.area() / 1e6, drains.area() / 1e6


def antenna_lines(layout, net, pin_direction):
    gate_area, drain_area = antenna_areas(layout, net)
    lines = []
    if pin_direction in ("INPUT", "INOUT") and gate_area:
        lines += ["    ANTENNAMODEL OXIDE1 ;", f"      ANTENNAGATEAREA {gate_area:.4f} LAYER Metal1 ;"]
    if pin_direction in ("OUTPUT", "INOUT") and drain_area:
        lines.append(f"    ANTENNADIFFAREA {drain_area:.4f} LAYER Metal1 ;")
    return lines


def write_lef(layout):
    width = layout.width
    out = [
        f"# {layout.cell}.lef: written by iterchain.lef from the drawn cell",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {layout.cell}",
        "  CLASS CORE ;",
        f"  ORIGIN 0 0 ;",
        f"  FOREIGN {layout.cell} 0 0 ;",
        f"  SIZE {um(width)} BY {um(row.ROW_HEIGHT)} ;",
        "  SYMMETRY X Y ;",
        "  SITE CoreSite ;",
    ]

    pin_region = db.Region()
    for net in sorted(layout.pins):
        region = db.Region()
        for box in layout.pins[net]:
            region.insert(db.Box(*box))
        pin_region += region
        out.append(f"  PIN {net}")
        if net == "VDD":
            out += ["    DIRECTION INOUT ;", "    USE POWER ;", "    SHAPE ABUTMENT ;"]
        elif net == "VSS":
            out += ["    DIRECTION INOUT ;", "    USE GROUND ;", "    SHAPE ABUTMENT ;"]
        else:
            pin_direction = direction(layout, net)
            out += [f"    DIRECTION {pin_direction} ;", "    USE SIGNAL ;"]
            out += antenna_lines(layout, net, pin_direction)
        out += ["    PORT", "      LAYER Metal1 ;"]
        out += [f"        {line}" for line in shapes(region)]
        out += ["    END", f"  END {net}"]

    out.append("  OBS")
    for layer in OBSTRUCTED:
        region = layout.canvas.region(layer)
        if layer == "Metal1":
            region -= pin_region
        lines = shapes(region)
        if lines:
            out.append(f"    LAYER {layer} ;")
            out += [f"      {line}" for line in lines]
    out += ["  END", f"END {layout.cell}", "", "END LIBRARY", ""]
    return "\n".join(out)
