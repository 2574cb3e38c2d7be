# =============================================================================
# placement.py          gates and contacts at the kit's pitches
# =============================================================================

import math
from dataclasses import dataclass, field

from iterchain.layout import row
from iterchain.layout.plan import PlanError

RAILS = {"n": "VSS", "p": "VDD"}


@dataclass
class Element:
    row: str
    kind: str
    x: int
    net: str
    device: object = None
    end: bool = False
    height: int = 0


@dataclass
class Placement:
    cell: str
    width: int
    elements: list = field(default_factory=list)
    activ: list = field(default_factory=list)

    def gates(self, row=None):
        return [item for item in self.elements if item.kind == "gate" and row in (None, item.row)]

    def contacts(self, row=None):
        return [item for item in self.elements if item.kind == "contact" and row in (None, item.row)]


@dataclass(frozen=True)
class Pitches:
    half: int
    contacted: int
    uncontacted: int
    end: int


def pitches(kit):
    half = kit.nm("Gat_a") // 2 + kit.nm("Cnt_f") + kit.nm("Cnt_a") // 2
    return Pitches(half=half,
                   contacted=kit.nm("Gat_a") + 2 * kit.nm("Cnt_f") + kit.nm("Cnt_a"),
                   uncontacted=kit.nm("Gat_a") + kit.nm("Gat_b"),
                   end=kit.nm("Cnt_a") // 2 + kit.nm("Cnt_c"))


def um(value):
    return f"{value / 1000:.3f}"


def diffusion_span(limits, kind, width):
    if kind == "n":
        return limits.n_bottom, limits.n_bottom + width
    return limits.p_top - width, limits.p_top


# -----------------------------------------------------------------------------
# Devices
# -----------------------------------------------------------------------------

def check_device(kit, cell, limits, device, kind, x):
    where = f"{cell}: x = {um(x)} um: {device.name}"
    length = kit.nm("Gat_a")
    if device.kind != kind:
        raise PlanError(f"{where} is a {device.kind}MOS in the {kind} row")
    if device.l < length:
        raise PlanError(f"{where} L {device.l} nm is under Gat_a")
    if device.l > length:
        raise PlanError(f"{where} L {device.l} nm is longer than the drawn gate (Gat_a)")
    if device.w < kit.nm("Act_a"):
        raise PlanError(f"{where} W {device.w} nm is under Act_a")
    if kind == "n" and limits.n_bottom + device.w > limits.n_top_max:
        raise PlanError(f"{where} W {device.w} nm does not fit the n row (NW_d, pSD_j)")
    if kind == "p" and limits.p_top - device.w < limits.p_bottom_min:
        raise PlanError(f"{where} W {device.w} nm does not fit the p row (NW_c, pSD_i)")


def parse_gate(cell, token):
    name, _, position = token.partition("@")
    if not position:
        return name, None
    try:
        x = round(float(position) * 1000)
    except ValueError:
        raise PlanError(f"{cell}: gate position {token!r} is not a number of um")
    return name, x


# -----------------------------------------------------------------------------
# One strip
# -----------------------------------------------------------------------------

def place_strip(kit, cell, strip, schematic, limits, used):
    steps = pitches(kit)
    tokens = list(strip.tokens)
    tokens[-1], end_x = parse_gate(cell, tokens[-1])
    nets = tokens[0::2]
    if nets[0].startswith("~") or nets[-1].startswith("~"):
        raise PlanError(f"{cell}: x = {um(strip.x)} um: a strip must end on contacted nets")
    if strip.x % kit.grid:
        raise PlanError(f"{cell}: strip at x = {um(strip.x)} um is off the {kit.grid} nm grid")

    # gate positions
    gates = []
    previous = None
    for index in range(1, len(tokens), 2):
        name, explicit = parse_gate(cell, tokens[index])
        device = schematic.devices.get(name)
        if device is None:
            raise PlanError(f"{cell}: {name} is not a device of {schematic.name}")
        if name in used:
            raise PlanError(f"{cell}: {name} is placed twice")
        used.add(name)
        left, right = tokens[index - 1].lstrip("~"), tokens[index + 1].lstrip("~")
        if {left, right} != device.diffusion_nets():
            raise PlanError(f"{cell}: {name} joins {device.drain} and {device.source}, not {left} and {right}")

        between = tokens[index - 1]
        if previous is None:
            x = strip.x + steps.half if explicit is None else explicit
            least, rule = steps.half, "Gat_a / 2 + Cnt_f + Cnt_a / 2"
            gap = x - strip.x
        elif between.startswith("~"):
            x = previous.x + steps.uncontacted if explicit is None else explicit
            least, rule = steps.uncontacted, "uncontacted pitch, Gat_a + Gat_b"
            gap = x - previous.x
        else:
            x = previous.x + steps.contacted if explicit is None else explicit
            least, rule = steps.contacted, "contacted pitch, Gat_a + 2 Cnt_f + Cnt_a"
            gap = x - previous.x
        if x % kit.grid:
            raise PlanError(f"{cell}: x = {um(x)} um: {name} is off the {kit.grid} nm grid")
        if gap < least:
            neighbour = f"{previous.device.name} across {between.lstrip('~')}" if previous else f"contact {between}"
            raise PlanError(f"{cell}: x = {um(x)} um: {name} is {gap} nm from {neighbour}, "
                            f"under the {rule} ({least} nm)")
        check_device(kit, cell, limits, device, strip.row, x)
        previous = Element(strip.row, "gate", x, device.gate, device)
        gates.append(previous)

    # nets between and beyond the gates
    elements = []
    for position, token in enumerate(nets):
        kind = "bare" if token.startswith("~") else "contact"
        if position == 0:
            x = strip.x
        elif position == len(gates):
            x = gates[-1].x + steps.half if end_x is None else end_x
            if x - gates[-1].x < steps.half:
                raise PlanError(f"{cell}: x = {um(x)} um: contact {token} is {x - gates[-1].x} nm from "
                                f"{gates[-1].device.name}, under Gat_a / 2 + Cnt_f + Cnt_a / 2 ({steps.half} nm)")
            if x % kit.grid:
                raise PlanError(f"{cell}: x = {um(x)} um: contact {token} is off the {kit.grid} nm grid")
        else:
            middle = (gates[position - 1].x + gates[position].x) // 2
            x = middle - middle % kit.grid
        widths = [gate.device.w for gate in gates[max(0, position - 1):position + 1]]
        end = position in (0, len(gates))
        elements.append(Element(strip.row, kind, x, token.lstrip("~"), end=end, height=min(widths)))
        if position < len(gates):
            elements.append(gates[position])

    # one Activ box per gate
    boxes = []
    for index in range(1, len(elements), 2):
        left, gate, right = elements[index - 1], elements[index], elements[index + 1]
        low, high = diffusion_span(limits, strip.row, gate.device.w)
        # a wider gate beside a narrower one keeps its own Act_c extension
        reach = kit.nm("Gat_a") // 2 + kit.nm("Act_c")
        x0 = left.x - steps.end if left.end else min(left.x, gate.x - reach)
        x1 = right.x + steps.end if right.end else max(right.x, gate.x + reach)
        boxes.append((strip.row, x0, low, x1, high))
    return elements, boxes


# -----------------------------------------------------------------------------
# Rows
# -----------------------------------------------------------------------------

def place(kit, plan, schematic):
    limits = row.row_limits(kit)
    steps = pitches(kit)
    used = set()
    placement = Placement(plan.cell, 0)
    extents = {"n": [], "p": []}
    for strip in plan.strips:
        elements, boxes = place_strip(kit, plan.cell, strip, schematic, limits, used)
        placement.elements += elements
        placement.activ += boxes
        extents[strip.row].append((elements[0].x - steps.end, elements[-1].x + steps.end))

    missing = sorted(set(schematic.devices) - used)
    if missing:
        raise PlanError(f"{plan.path}: devices not placed: {' '.join(missing)}")

    # strips apart and clear of the cell edges
    spacing = kit.nm("Act_b")
    margin = max(spacing // 2, kit.nm("pSD_c") - row.PSD_OVERHANG)
    for kind, spans in extents.items():
        spans.sort()
        for (_, first_end), (second_start, _) in zip(spans, spans[1:]):
            if second_start - first_end < spacing:
                raise PlanError(f"{plan.cell}: x = {um(second_start)} um: {kind} strips "
                                f"{second_start - first_end} nm apart, under Act_b ({spacing} nm)")
        if spans and spans[0][0] < margin:
            raise PlanError(f"{plan.cell}: x = {um(spans[0][0])} um: {kind} strip closer to the cell "
                            f"edge than Act_b / 2 and pSD_c allow ({margin} nm)")

    right = max(end for spans in extents.values() for _, end in spans) + margin
    sites = math.ceil(right / row.SITE_WIDTH)
    if plan.sites and plan.sites < sites:
        raise PlanError(f"{plan.path}: SITES is {plan.sites}, the rows need {sites}")
    placement.width = max(sites, plan.sites) * row.SITE_WIDTH
    return placement
