# =============================================================================
# geometry.py          storage-node spacing and device width of a cell
# =============================================================================

import argparse
import itertools
import json
import math
import os
import re
import sys
from pathlib import Path

import klayout.db as db

from iterchain.kit import KitError, layer_table_path, read_layers


class GeometryError(Exception):
    pass


# Storage nodes are named PREFIX + A..D, one storage cell for each prefix
# (L for a latch, M and S for the master and slave of a flip-flop).
NODE_PREFIXES = ("L", "M", "S")
NODE_LETTERS  = ("A", "B", "C", "D")

METALS = (
    ("Metal1", "Via1"),
    ("Metal2", "Via2"),
    ("Metal3", "Via3"),
    ("Metal4", None),
)

SUFFIXES = {
    "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
    "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18,
}

NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)


# -----------------------------------------------------------------------------
# Spacing of node diffusions
# -----------------------------------------------------------------------------

def point_to_segment(point, start, end):
    dx, dy = end.x - start.x, end.y - start.y
    length = dx * dx + dy * dy
    if length == 0:
        return math.hypot(point.x - start.x, point.y - start.y)
    t = max(0.0, min(1.0, ((point.x - start.x) * dx + (point.y - start.y) * dy) / length))
    return math.hypot(point.x - (start.x + t * dx), point.y - (start.y + t * dy))


def edge_distance(first, second):
    ends_a = (first.p1, first.p2)
    ends_b = (second.p1, second.p2)
    return min(
        min(point_to_segment(point, second.p1, second.p2) for point in ends_a),
        min(point_to_segment(point, first.p1, first.p2) for point in ends_b),
    )


def region_distance(first, second):
    """Least edge-to-edge distance of two regions, in database units."""
    if first.is_empty() or second.is_empty():
        raise GeometryError("a node has no diffusion to measure")
    if not first.interacting(second).is_empty():
        return 0.0
    best = math.inf
    for polygon_a in first.each_merged():
        edges_a = list(polygon_a.each_edge())
        for polygon_b in second.each_merged():
            box_a, box_b = polygon_a.bbox(), polygon_b.bbox()
            gap_x = max(0, box_b.left - box_a.right, box_a.left - box_b.right)
            gap_y = max(0, box_b.bottom - box_a.top, box_a.bottom - box_b.top)
            if math.hypot(gap_x, gap_y) >= best:
                continue
            for edge_a in edges_a:
                for edge_b in polygon_b.each_edge():
                    best = min(best, edge_distance(edge_a, edge_b))
    return best


def pair_spacings(diffusions, groups, dbu):
    """Distance in um of every node pair within each storage cell, least first."""
    pairs = []
    for group in groups:
        for first, second in itertools.combinations(group, 2):
            distance = region_distance(diffusions[first], diffusions[second]) * dbu
            pairs.append((first, second, round(distance, 6)))
    if not pairs:
        raise GeometryError("no pair of storage nodes to measure")
    return sorted(pairs, key=lambda pair: pair[2])


# -----------------------------------------------------------------------------
# Schematic
# -----------------------------------------------------------------------------

def read_schematic(path, cell):
    path = Path(path)
    if not path.is_file():
        raise GeometryError(f"{path}: schematic is missing")
    netlist = db.Netlist()
    try:
        netlist.read(str(path), db.NetlistSpiceReader())
    except RuntimeError as error:
        raise GeometryError(f"{path}: cannot read the schematic ({str(error).splitlines()[0]})")
    circuit = netlist.circuit_by_name(cell)
    if circuit is None:
        raise GeometryError(f"{path}: no .SUBCKT {cell}")

    # drop the rest of a library netlist
    keep = {circuit.name}
    pending = [circuit]
    while pending:
        for child in pending.pop().each_child():
            if child.name not in keep:
                keep.add(child.name)
                pending.append(child)
    for other in [other for other in netlist.each_circuit() if other.name not in keep]:
        netlist.remove(other)
    return netlist


def storage_groups(netlist, cell, path):
    circuit = netlist.circuit_by_name(cell)
    ports = {pin.name().upper() for pin in circuit.each_pin()}
    names = {net.name.upper() for net in circuit.each_net() if net.name} - ports

    groups = []
    for prefix in NODE_PREFIXES:
        wanted = [prefix + letter for letter in NODE_LETTERS]
        present = [name for name in wanted if name in names]
        if not present:
            continue
        if len(present) != len(wanted):
            missing = " ".join(name for name in wanted if name not in names)
            raise GeometryError(f"{path}: storage cell {prefix} lacks node {missing}")
        groups.append(wanted)
    if not groups:
        raise GeometryError(f"{path}: no storage nodes ({'/'.join(p + 'A' for p in NODE_PREFIXES)} ...) in {cell}")
    return groups


# -----------------------------------------------------------------------------
# Layout against schematic
# -----------------------------------------------------------------------------

def extract(gds, cell, layers):
    gds = Path(gds)
    if not gds.is_file():
        raise GeometryError(f"{gds}: layout is missing")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise GeometryError(f"{gds}: cannot read the layout ({str(error).splitlines()[0]})")
    if not layout.has_cell(cell):
        raise GeometryError(f"{gds}: no cell {cell}")
    top = layout.cell(cell)

    lvs = db.LayoutVsSchematic(db.RecursiveShapeIterator(layout, top, []))

    def polygons(name):
        number, datatype = layers[f"{name}.drawing"]
        return lvs.make_polygon_layer(layout.layer(number, datatype), name)

    def texts(name):
        number, datatype = layers[f"{name}.text"]
        return lvs.make_text_layer(layout.layer(number, datatype), f"{name}.text")

    activ   = polygons("Activ")
    gatpoly = polygons("GatPoly")
    psd     = polygons("pSD")
    nwell   = polygons("NWell")
    cont    = polygons("Cont")

    # derived layers, after the kit's LVS deck
    chip    = db.Region(top.bbox())
    pwell   = chip - nwell
    nactiv  = activ - psd
    pactiv  = activ & psd
    gate    = gatpoly & activ
    ngate   = nactiv & gate
    pgate   = pactiv & gate
    nsd     = (nactiv - nwell).interacting(ngate) - ngate
    psd_fet = (pactiv & nwell).interacting(pgate) - pgate
    ntap    = (nactiv & nwell) - gatpoly
    ptap    = (pactiv & pwell) - gatpoly
    nsd_abutt = (nsd.edges() & ptap.edges()).extended(1, 1, 1, 1, False)
    psd_abutt = (psd_fet.edges() & ntap.edges()).extended(1, 1, 1, 1, False)
    for name, region in (("pwell", pwell), ("ngate", ngate), ("pgate", pgate), ("nsd", nsd),
                         ("psd", psd_fet), ("ntap", ntap), ("ptap", ptap),
                         ("nsd_abutt", nsd_abutt), ("psd_abutt", psd_abutt)):
        lvs.register(region, name)

    lvs.extract_devices(db.DeviceExtractorMOS4Transistor("sg13_lv_nmos"),
                        {"SD": nsd, "G": ngate, "P": gatpoly, "W": pwell})
    lvs.extract_devices(db.DeviceExtractorMOS4Transistor("sg13_lv_pmos"),
                        {"SD": psd_fet, "G": pgate, "P": gatpoly, "W": nwell})

    # connectivity
    for region in (pwell, nwell, ntap, ptap, nsd, psd_fet, nsd_abutt, psd_abutt, gatpoly, cont):
        lvs.connect(region)
    lvs.connect(pwell, ptap)
    lvs.connect(nwell, ntap)
    lvs.connect(nsd, nsd_abutt)
    lvs.connect(nsd_abutt, ptap)
    lvs.connect(psd_fet, psd_abutt)
    lvs.connect(psd_abutt, ntap)
    for region in (ntap, ptap, gatpoly, nsd, psd_fet):
        lvs.connect(region, cont)
    below = cont
    for metal, via in METALS:
        metal_region = polygons(metal)
        lvs.connect(metal_region)
        lvs.connect(below, metal_region)
        if f"{metal}.text" in layers:
            lvs.connect(metal_region, texts(metal))
        if via is None:
            break
        below = polygons(via)
        lvs.connect(below)
        lvs.connect(metal_region, below)

    lvs.extract_netlist()
    lvs.netlist().make_top_level_pins()
    lvs.netlist().purge()
    lvs.netlist().combine_devices()
    return lvs, layout.dbu, (nsd, psd_fet)


def compare(lvs, reference, cell, gds, schematic):
    reference.combine_devices()
    lvs.reference = reference
    comparer = db.NetlistComparer()
    layout_circuit = lvs.netlist().circuit_by_name(cell)
    reference_circuit = reference.circuit_by_name(cell)
    comparer.same_circuits(layout_circuit, reference_circuit)
    if not lvs.compare(comparer):
        raise GeometryError(f"{gds}: layout does not match {schematic} ({mismatch_summary(lvs.xref())})")


def mismatch_summary(xref):
    bad = []
    for circuit_pair in xref.each_circuit_pair():
        for net_pair in xref.each_net_pair(circuit_pair):
            if net_pair.status() not in (db.NetlistCrossReference.Match, db.NetlistCrossReference.MatchWithWarning):
                first, second = net_pair.first(), net_pair.second()
                bad.append(f"net {second.name if second else '-'} / {first.expanded_name() if first else '-'}")
        for device_pair in xref.each_device_pair(circuit_pair):
            if device_pair.status() not in (db.NetlistCrossReference.Match, db.NetlistCrossReference.MatchWithWarning):
                first, second = device_pair.first(), device_pair.second()
                bad.append(f"device {second.expanded_name() if second else '-'} / {first.expanded_name() if first else '-'}")
    if not bad:
        return "no matching pair"
    shown = ", ".join(bad[:6])
    return f"{len(bad)} unmatched: {shown}" + (" ..." if len(bad) > 6 else "")


def node_nets(lvs, cell, nodes, gds, schematic):
    """Layout net of each schematic node, from the cross-reference."""
    xref = lvs.xref()
    reference_circuit = lvs.reference.circuit_by_name(cell)
    circuit_pair = None
    for candidate in xref.each_circuit_pair():
        if candidate.second() is not None and candidate.second().name == reference_circuit.name:
            circuit_pair = candidate
    if circuit_pair is None:
        raise GeometryError(f"{gds}: the cross-reference has no circuit for {cell}")

    pairs = {}
    for net_pair in xref.each_net_pair(circuit_pair):
        if net_pair.second() is not None:
            pairs[net_pair.second().name.upper()] = net_pair

    nets = {}
    for node in nodes:
        net_pair = pairs.get(node.upper())
        if net_pair is None or net_pair.first() is None:
            raise GeometryError(f"{gds}: node {node} of {schematic} has no layout net")
        if net_pair.status() != db.NetlistCrossReference.Match:
            # An ambiguous match leaves the layout net a guess, so the node
            # cannot be measured.
            raise GeometryError(f"{gds}: node {node} of {schematic} is matched with a warning "
                                "(an ambiguous match), so its layout net is undecided")
        nets[node] = net_pair.first()
    return nets


# -----------------------------------------------------------------------------
# Extracted netlist
# -----------------------------------------------------------------------------

def spice_number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise ValueError(text)
    scale = SUFFIXES.get((match.group(2) or "").lower(), 1.0)
    return float(match.group(1)) * scale


def device_width(path, cell):
    """Narrowest transistor width (um) in the .subckt of the cell."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise GeometryError(f"{path}: cannot read the extracted netlist ({error.strerror})")

    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    widths = []
    inside = False
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = len(fields) > 1 and fields[1].lower() == cell.lower()
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or keyword[0] not in "xm":
            continue
        if not any(re.fullmatch(r"sg13_\w*mos\w*", field, re.IGNORECASE) for field in fields):
            continue
        values = dict(field.lower().split("=", 1) for field in fields if "=" in field)
        if "w" not in values:
            raise GeometryError(f"{path}: transistor {fields[0]} has no w=")
        try:
            widths.append(spice_number(values["w"]) * 1e6)
        except ValueError:
            raise GeometryError(f"{path}: transistor {fields[0]} has a garbled width w={values['w']}")
    if not widths:
        raise GeometryError(f"{path}: no transistors in .subckt {cell}")
    return min(widths)


# -----------------------------------------------------------------------------
# Measurement
# -----------------------------------------------------------------------------

def measure(cell, gds, schematic, netlist, groups=None):
    try:
        layers = read_layers(layer_table_path())
    except KitError as error:
        raise GeometryError(str(error))

    reference = read_schematic(schematic, cell)
    if groups is None:
        groups = storage_groups(reference, cell, schematic)
    width = device_width(netlist, cell)

    lvs, dbu, diffusion_layers = extract(gds, cell, layers)
    compare(lvs, reference, cell, gds, schematic)
    nodes = [node for group in groups for node in group]
    nets = node_nets(lvs, cell, nodes, gds, schematic)

    diffusions = {}
    for node, net in nets.items():
        region = db.Region()
        for layer in diffusion_layers:
            region += lvs.shapes_of_net(net, layer, True)
        if region.is_empty():
            raise GeometryError(f"{gds}: node {node} (layout net {net.expanded_name()}) has no diffusion")
        diffusions[node] = region

    pairs = pair_spacings(diffusions, groups, dbu)
    return {
        "cell":            cell,
        "layout":          str(gds),
        "schematic":       str(schematic),
        "netlist":         str(netlist),
        "node_spacing_um": round(pairs[0][2], 3),
        "device_width_um": round(width, 3),
        "pairs":           [{"nodes": [first, second], "distance_um": round(distance, 3)}
                            for first, second, distance in pairs],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m iterchain.geometry")
    parser.add_argument("cell")
    parser.add_argument("--gds", type=Path)
    parser.add_argument("--schematic", type=Path)
    parser.add_argument("--netlist", type=Path)
    parser.add_argument("--nodes", action="append", metavar="NET,NET,...",
                        help="one storage cell, in place of the names from the schematic; may be repeated")
    parser.add_argument("--json", type=Path)
    args = parser.parse_args(argv)

    cell = args.cell
    gds = args.gds or Path("build") / "gds" / f"{cell}.gds"
    schematic = args.schematic or Path("cells") / cell / f"{cell}.spice"
    netlist = args.netlist or os.environ.get("SIGNOFF_NETLIST") or Path("build") / "extracted" / f"{cell}.spice"
    output = args.json or Path("build") / "geometry" / f"{cell}.json"
    groups = None
    if args.nodes:
        groups = [[name.strip().upper() for name in group.split(",") if name.strip()] for group in args.nodes]

    try:
        result = measure(cell, gds, schematic, netlist, groups)
    except GeometryError as error:
        print(f"geometry: {error}", file=sys.stderr)
        return 1

    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(json.dumps(result, indent=2) + "\n")
    for pair in result["pairs"]:
        print(f"pair {pair['nodes'][0]:<6} {pair['nodes'][1]:<6} {pair['distance_um']:8.3f} um")
    print(f"node_spacing_um = {result['node_spacing_um']:.3f}")
    print(f"device_width_um = {result['device_width_um']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
