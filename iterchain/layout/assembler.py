# =============================================================================
# assembler.py          cell plan to row-cell layout
# =============================================================================

import runpy
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from iterchain.layout import row
from iterchain.layout.canvas import Canvas
from iterchain.layout.primitives import (contact_column, gate_pad, horizontal_wire, least_length,
                                         metal2_jump, pad_size, straight_gate, vertical_wire)
from iterchain.layout.rules import check_layout
from iterchain.schematic import read_schematic

RAILS = {"n": "VSS", "p": "VDD"}
PLAN_KEYS = {"N_ROW", "P_ROW", "ROUTES", "PINS", "SITES"}


class PlanError(Exception):
    pass


# -----------------------------------------------------------------------------
# Plan reading
# -----------------------------------------------------------------------------

@dataclass
class Plan:
    path: Path
    cell: str
    n_row: list
    p_row: list
    routes: dict
    pins: list
    sites: int


def read_plan(path):
    path = Path(path)
    if not path.is_file():
        raise PlanError(f"{path}: cell plan not found")
    try:
        values = runpy.run_path(str(path))
    except Exception as error:
        raise PlanError(f"{path}: cannot read the plan ({type(error).__name__}: {error})")
    values = {key: value for key, value in values.items() if key.isupper()}

    unknown = set(values) - PLAN_KEYS
    if unknown:
        raise PlanError(f"{path}: unknown plan keys {sorted(unknown)}")
    for key in ("N_ROW", "P_ROW", "ROUTES", "PINS", "SITES"):
        if key not in values:
            raise PlanError(f"{path}: plan has no {key}")

    rows = {}
    for key in ("N_ROW", "P_ROW"):
        stacks = values[key]
        if not isinstance(stacks, (list, tuple)):
            raise PlanError(f"{path}: {key} must be a list of (slot, stack) pairs")
        for item in stacks:
            if (not isinstance(item, (list, tuple)) or len(item) != 2
                    or not isinstance(item[0], int) or not isinstance(item[1], str)):
                raise PlanError(f"{path}: {key} entry {item!r} is not a (slot, stack) pair")
        rows[key] = [(slot, text.split()) for slot, text in stacks]

    routes = values["ROUTES"]
    if not isinstance(routes, dict) or not all(isinstance(track, int) for track in routes.values()):
        raise PlanError(f"{path}: ROUTES must map nets to Metal3 track numbers")
    pins = values["PINS"]
    if not isinstance(pins, (list, tuple)) or not all(isinstance(pin, str) for pin in pins):
        raise PlanError(f"{path}: PINS must be a list of net names")
    sites = values["SITES"]
    if not isinstance(sites, int) or sites < 2:
        raise PlanError(f"{path}: SITES must be a whole number of sites")

    return Plan(path, path.stem, rows["N_ROW"], rows["P_ROW"], dict(routes), list(pins), sites)


# -----------------------------------------------------------------------------
# Placement
# -----------------------------------------------------------------------------

@dataclass
class Slot:
    kind: str
    net: str = ""
    device: object = None
    end: bool = False
    height: int = 0
    shift: int = 0


@dataclass
class Terminal:
    net: str
    column: int
    low: int
    high: int
    device: str = ""
    pad: bool = False


@dataclass
class Layout:
    cell: str
    width: int
    canvas: Canvas
    pins: dict = field(default_factory=dict)
    access: dict = field(default_factory=dict)
    directions: dict = field(default_factory=dict)


class Assembler:
    def __init__(self, kit, plan, schematic):
        self.kit = kit
        self.plan = plan
        self.schematic = schematic
        self.limits = row.row_limits(kit)
        self.pitch = row.SITE_WIDTH
        self.width = plan.sites * row.SITE_WIDTH
        self.canvas = Canvas(kit)
        self.slots = {"n": {}, "p": {}}
        self.terminals = {}
        self.stubs = {}

        least_pitch = kit.nm("Gat_a") // 2 + kit.nm("Cnt_f") + kit.nm("Cnt_a") // 2
        if self.pitch < least_pitch:
            raise PlanError(f"{plan.path}: column pitch {self.pitch} nm is under the Cnt_f pitch {least_pitch} nm")

    def fail(self, column, message):
        raise PlanError(f"{self.plan.cell}: column {column}: {message}")

    def x(self, column):
        return column * self.pitch

    # ---- stacks --------------------------------------------------------------

    def place(self):
        used = set()
        for kind, stacks in (("n", self.plan.n_row), ("p", self.plan.p_row)):
            for first, tokens in stacks:
                self.place_stack(kind, first, tokens, used)

        missing = sorted(set(self.schematic.devices) - used)
        if missing:
            raise PlanError(f"{self.plan.path}: devices not placed: {' '.join(missing)}")

    def place_stack(self, kind, first, tokens, used):
        if len(tokens) < 3 or len(tokens) % 2 == 0:
            raise PlanError(f"{self.plan.path}: stack at column {first} must alternate net, device, net")
        slots = self.slots[kind]
        last = first + len(tokens) - 1
        if first < 1 or last > self.plan.sites - 1:
            self.fail(first, f"stack runs past the cell edge (columns 1 to {self.plan.sites - 1})")

        for offset, token in enumerate(tokens):
            column = first + offset
            if column in slots:
                self.fail(column, f"{kind} row column is used twice")
            if offset % 2 == 0:
                slots[column] = Slot("net", net=token.lstrip("*"), end=offset in (0, len(tokens) - 1))
                continue

            device = self.schematic.devices.get(token)
            if device is None:
                raise PlanError(f"{self.plan.path}: {token} is not a device of {self.schematic.name}")
            if token in used:
                self.fail(column, f"{token} is placed twice")
            if device.kind != kind:
                self.fail(column, f"{token} is a {device.kind}MOS in the {kind} row")
            left, right = tokens[offset - 1], tokens[offset + 1]
            if {left.lstrip("*"), right.lstrip("*")} != device.diffusion_nets():
                self.fail(column, f"{token} joins {device.drain} and {device.source}, not {left} and {right}")
            if left.startswith("*") and right.startswith("*"):
                self.fail(column, f"{token} cannot hug both {left} and {right} (Cnt_f)")
            self.check_width(column, device)
            used.add(token)
            shift = -self.hug() if left.startswith("*") else self.hug() if right.startswith("*") else 0
            slots[column] = Slot("gate", net=device.gate, device=device, shift=shift)

        for column in (first - 1, last + 1):
            neighbour = slots.get(column)
            if neighbour and neighbour.kind == "net":
                self.fail(column, f"{kind} diffusions of two stacks closer than Act_b")

        for column in range(first, last + 1, 2):
            heights = [slots[side].device.w for side in (column - 1, column + 1)
                       if side in slots and slots[side].kind == "gate" and first <= side <= last]
            slots[column].height = min(heights)

    def hug(self):
        # a gate beside a starred net moves to the Cnt_f distance from its contact,
        # which keeps that net's diffusion as narrow as the rules allow
        least = self.kit.nm("Gat_a") // 2 + self.kit.nm("Cnt_f") + self.kit.nm("Cnt_a") // 2
        return self.pitch - least

    def check_width(self, column, device):
        gate_length = self.kit.nm("Gat_a")
        if device.l < gate_length:
            self.fail(column, f"{device.name} L {device.l} nm is under Gat_a")
        if device.l > gate_length:
            self.fail(column, f"{device.name} L {device.l} nm is longer than the drawn gate (Gat_a)")
        if device.w < self.kit.nm("Act_a"):
            self.fail(column, f"{device.name} W {device.w} nm is under Act_a")
        if device.kind == "n" and self.limits.n_bottom + device.w > self.limits.n_top_max:
            self.fail(column, f"{device.name} W {device.w} nm does not fit the n row (NW_d, pSD_j)")
        if device.kind == "p" and self.limits.p_top - device.w < self.limits.p_bottom_min:
            self.fail(column, f"{device.name} W {device.w} nm does not fit the p row (NW_c, pSD_i)")

    def diffusion_span(self, kind, column):
        height = self.slots[kind][column].height if column in self.slots[kind] else 0
        if kind == "n":
            return self.limits.n_bottom, self.limits.n_bottom + height
        return self.limits.p_top - height, self.limits.p_top

    def activ_boxes(self, kind):
        end = self.kit.nm("Cnt_a") // 2 + self.kit.nm("Cnt_c")
        slots = self.slots[kind]
        boxes = []
        for column, slot in sorted(slots.items()):
            if slot.kind != "gate":
                continue
            left, right = self.x(column - 1), self.x(column + 1)
            if slots[column - 1].end:
                left -= end
            if slots[column + 1].end:
                right += end
            low, high = self.span_of(kind, slot.device.w)
            boxes.append((left, low, right, high))
        return boxes

    def near_activ(self, kind, column):
        reach = self.kit.nm("Cnt_a") // 2 + self.kit.nm("Cnt_e")
        x = self.x(column)
        return [box for box in self.activ_boxes(kind) if box[0] < x + reach and x - reach < box[2]]

    def local_top(self, column):
        return max((box[3] for box in self.near_activ("n", column)), default=self.limits.n_bottom)

    def local_bottom(self, column):
        return min((box[1] for box in self.near_activ("p", column)), default=self.limits.p_top)

    # ---- crossing count ------------------------------------------------------

    def tracks(self):
        metal3_width = self.kit.nm("Mn_a")
        return [index for index in range(1, row.ROW_HEIGHT // row.SITE_WIDTH + 1)
                if index * row.SITE_WIDTH + metal3_width // 2 <= row.ROW_HEIGHT]

    def count_crossings(self):
        # Metal1 holds the straps and gate pads, so every net that crosses a
        # column boundary needs a Metal3 track of its own there
        spans = self.route_spans()
        capacity = len(self.tracks())
        for column in range(1, self.plan.sites - 1):
            crossing = sorted(net for net, (low, high) in spans.items() if low <= column < high)
            if len(crossing) > capacity:
                self.fail(column, f"{len(crossing)} nets cross to column {column + 1} "
                                  f"({' '.join(crossing)}), Metal3 offers {capacity} tracks")

        for track in set(self.plan.routes.values()):
            if track not in self.tracks():
                raise PlanError(f"{self.plan.path}: Metal3 track {track} is not in the row "
                                f"(tracks {self.tracks()[0]} to {self.tracks()[-1]})")
            sharing = sorted((spans[net], net) for net, used in self.plan.routes.items()
                             if used == track and net in spans)
            for (first, first_net), (second, second_net) in zip(sharing, sharing[1:]):
                if second[0] <= first[1] + 1:
                    self.fail(second[0], f"{first_net} and {second_net} share Metal3 track {track} "
                                         f"closer than Mn_b")

    def route_spans(self):
        spans = {}
        for net in self.plan.routes:
            columns = [column for kind in "np" for column, slot in self.slots[kind].items() if slot.net == net]
            if not columns:
                raise PlanError(f"{self.plan.path}: routed net {net} has no terminal")
            spans[net] = (min(columns), max(columns))
        return spans

    # ---- drawing -------------------------------------------------------------

    def draw(self):
        self.count_crossings()
        row.draw_row(self.canvas, self.width)
        self.compute_straps()
        for kind in "np":
            self.draw_diffusion(kind)
        self.draw_gates()
        self.draw_straps()
        self.check_routes()
        self.draw_routes()
        layout = Layout(self.plan.cell, self.width, self.canvas,
                        directions=self.schematic.pin_directions)
        self.draw_pins(layout)
        check_layout(self.kit, self.canvas, self.plan.cell, self.pitch)
        self.find_access(layout)
        return layout

    def draw_diffusion(self, kind):
        for box in self.activ_boxes(kind):
            self.canvas.add("Activ", *box)

    def span_of(self, kind, width):
        if kind == "n":
            return self.limits.n_bottom, self.limits.n_bottom + width
        return self.limits.p_top - width, self.limits.p_top

    # ---- gates and pads ------------------------------------------------------

    def draw_gates(self):
        columns = sorted(set(self.slots["n"]) | set(self.slots["p"]))
        for column in columns:
            n_slot = self.slots["n"].get(column)
            p_slot = self.slots["p"].get(column)
            n_gate = n_slot if n_slot and n_slot.kind == "gate" else None
            p_gate = p_slot if p_slot and p_slot.kind == "gate" else None
            if not n_gate and not p_gate:
                continue
            self.draw_gate_column(column, n_gate, p_gate)

    def pad_rows(self, column):
        half = self.kit.nm("Cnt_a") // 2
        spacing = self.kit.nm("Cnt_e")
        low = self.local_top(column) + spacing + half
        high = self.local_bottom(column) - spacing - half

        # keep a sideways Metal1 bridge from the pad clear of the neighbouring straps
        clearance = self.kit.nm("M1_b") + self.strap_width() // 2
        for side in (column - 1, column, column + 1):
            if ("n", side) in self.strap_spans:
                low = max(low, self.strap_spans[("n", side)][1] + clearance)
            if ("p", side) in self.strap_spans:
                high = min(high, self.strap_spans[("p", side)][0] - clearance)
        return self.snap_up(low), self.snap(high)

    def draw_gate_column(self, column, n_gate, p_gate):
        canvas = self.canvas
        x = self.x(column)
        endcap = self.kit.nm("Gat_c")
        n_bottom = self.limits.n_bottom - endcap
        p_top = self.limits.p_top + endcap
        low, high = self.pad_rows(column)

        if n_gate and p_gate and n_gate.net == p_gate.net:
            if n_gate.shift != p_gate.shift:
                self.fail(column, f"{n_gate.device.name} and {p_gate.device.name} share a straight gate "
                                  f"but hug different nets")
            gate = x + n_gate.shift
            centre = self.snap((low + high) // 2)
            straight_gate(canvas, gate, n_bottom, p_top, n_gate.net)
            self.draw_pad(column, centre, n_gate.net, n_gate.device.name, gate)
            return

        if n_gate:
            gate = x + n_gate.shift
            straight_gate(canvas, gate, n_bottom, low, n_gate.net)
            self.draw_pad(column, low, n_gate.net, n_gate.device.name, gate)
        if p_gate:
            gate = x + p_gate.shift
            straight_gate(canvas, gate, high, p_top, p_gate.net)
            self.draw_pad(column, high, p_gate.net, p_gate.device.name, gate)
        if n_gate and p_gate:
            poly, _, metal = pad_size(self.kit)
            if high - low - poly < self.kit.nm("Gat_b"):
                self.fail(column, f"split gate pads of {n_gate.device.name} and {p_gate.device.name} "
                                  f"closer than Gat_b")
            if high - low - metal < self.kit.nm("M1_b"):
                self.fail(column, f"split gate pads of {n_gate.device.name} and {p_gate.device.name} "
                                  f"closer than M1_b")

    def draw_pad(self, column, y, net, device, gate):
        gate_pad(self.canvas, self.x(column), y, gate, net)
        self.terminals.setdefault(net, []).append(Terminal(net, column, y, y, device=device, pad=True))

    def snap(self, value):
        return value - value % self.kit.grid

    def snap_up(self, value):
        return -(-value // self.kit.grid) * self.kit.grid

    # ---- diffusion straps ----------------------------------------------------

    def compute_straps(self):
        strap = self.strap_width()
        endcap = self.kit.nm("M1_c1")
        spacing = self.kit.nm("M1_b")
        least = least_length(self.kit, "M1_d", strap)
        floor = row.RAIL_HALF + spacing
        ceiling = row.ROW_HEIGHT - row.RAIL_HALF - spacing

        self.strap_spans = {}
        for kind in "np":
            for column, slot in sorted(self.slots[kind].items()):
                if slot.kind != "net":
                    continue
                low, high = self.diffusion_span(kind, column)
                first, last = contact_column(self.canvas, self.x(column), low, high, slot.net)
                bottom, top = first - endcap, last + endcap
                if slot.net == RAILS[kind]:
                    bottom, top = (0, top) if kind == "n" else (bottom, row.ROW_HEIGHT)
                elif top - bottom < least:
                    # grow towards the rail first to keep the pad rows free
                    if kind == "n":
                        bottom = max(floor, top - least)
                        top = bottom + least
                    else:
                        top = min(ceiling, bottom + least)
                        bottom = top - least
                self.strap_spans[(kind, column)] = (bottom, top, slot.net)

    def draw_straps(self):
        strap = self.strap_width()
        spans = self.strap_spans
        for (kind, column), (bottom, top, net) in sorted(spans.items()):
            if kind == "p" and ("n", column) in spans and spans[("n", column)][2] == net:
                continue
            if kind == "n" and ("p", column) in spans and spans[("p", column)][2] == net \
                    and net not in RAILS.values():
                top = spans[("p", column)][1]
            vertical_wire(self.canvas, "Metal1", self.x(column), bottom, top, strap, net)
            if net not in RAILS.values():
                self.terminals.setdefault(net, []).append(Terminal(net, column, bottom, top))

    def strap_width(self):
        return max(self.kit.nm("Cnt_a") + 2 * self.kit.nm("M1_c"),
                   self.kit.nm("V1_a") + 2 * self.kit.nm("V1_c"))

    # ---- routes --------------------------------------------------------------

    def check_routes(self):
        pins = set(self.plan.pins)
        for net, terminals in sorted(self.terminals.items()):
            if net in self.plan.routes:
                continue
            columns = {terminal.column for terminal in terminals}
            if len(terminals) > 1 or (net not in pins and len(columns) > 1):
                raise PlanError(f"{self.plan.path}: net {net} joins columns "
                                f"{sorted(columns)} and has no Metal3 track in ROUTES")
        for net in self.plan.routes:
            if net in RAILS.values():
                raise PlanError(f"{self.plan.path}: {net} is a rail and takes no track")

    def via_reach(self):
        return self.kit.nm("V1_a") // 2 + self.kit.nm("V1_c1")

    def draw_routes(self):
        for net, track in sorted(self.plan.routes.items(), key=lambda item: (item[1], item[0])):
            y = track * row.SITE_WIDTH
            columns = []
            for terminal in sorted(self.terminals.get(net, []), key=lambda item: (item.column, item.low)):
                columns.append(self.draw_stub(terminal, y))
            self.draw_track(net, y, columns)

    def draw_stub(self, terminal, y):
        reach = self.via_reach()
        if terminal.pad:
            via = terminal.low
        else:
            via = min(max(y, terminal.low + reach), terminal.high - reach)

        order = [0, 1, -1] if terminal.pad else [0]

        for offset in order:
            column = terminal.column + offset
            interval = self.stub_interval(via, y)
            if not self.stub_fits(column, interval, terminal.net):
                continue
            if offset and not self.bridge_fits(terminal, column, via):
                continue
            if offset:
                self.draw_bridge(terminal, column, via)
            self.place_stub(column, interval, via, y, terminal.net)
            return column

        self.fail(terminal.column, f"no room for the Metal2 jump of {terminal.net} "
                                   f"({terminal.device or 'strap'}) to its track (Mn_b)")

    def grow_to_area(self, low, high):
        least = least_length(self.kit, "Mn_d", self.kit.nm("Mn_a"))
        if high - low < least:
            grow = self.snap_up((least - (high - low) + 1) // 2)
            low, high = low - grow, high + grow
        return low, high

    def stub_interval(self, via, y):
        reach = self.via_reach()
        low, high = min(via, y) - reach, max(via, y) + reach
        return self.grow_to_area(low, high)

    def stub_fits(self, column, interval, net):
        spacing = self.kit.nm("Mn_b")
        for other_net, low, high in self.stubs.get(column, []):
            if other_net != net and low < interval[1] + spacing and interval[0] < high + spacing:
                return False
        if not 0 < column < self.plan.sites:
            return False
        return True

    def bridge_box(self, terminal, column, via):
        half = self.strap_width() // 2
        reach = self.via_reach()
        start, stop = self.x(terminal.column), self.x(column)
        return (min(start, stop) - reach, via - half, max(start, stop) + reach, via + half)

    def bridge_fits(self, terminal, column, via):
        x0, y0, x1, y1 = self.bridge_box(terminal, column, via)
        spacing = self.kit.nm("M1_b")
        probe = db.Region(db.Box(x0 - spacing, y0 - spacing, x1 + spacing, y1 + spacing))
        others = db.Region()
        for box in self.canvas.on("Metal1"):
            if box.net != terminal.net:
                others.insert(db.Box(box.x0, box.y0, box.x1, box.y1))
        return (probe & others).is_empty()

    def draw_bridge(self, terminal, column, via):
        x0, y0, x1, y1 = self.bridge_box(terminal, column, via)
        self.canvas.add("Metal1", x0, y0, x1, y1, terminal.net)

    def place_stub(self, column, interval, via, y, net):
        metal2_jump(self.canvas, self.x(column), interval[0], interval[1], via, y, net)
        self.stubs.setdefault(column, []).append((net, interval[0], interval[1]))

    def draw_track(self, net, y, columns):
        reach = self.kit.nm("Vn_a") // 2 + self.kit.nm("Vn_c1")
        half = self.kit.nm("Mn_a") // 2
        low, high = self.grow_to_area(self.x(min(columns)) - reach, self.x(max(columns)) + reach)
        horizontal_wire(self.canvas, "Metal3", low, high, y, 2 * half, net)

    # ---- pins ----------------------------------------------------------------

    def draw_pins(self, layout):
        add = self.canvas.add
        ports = set(self.schematic.ports)
        for net in self.plan.pins:
            if net not in ports:
                raise PlanError(f"{self.plan.path}: pin {net} is not a port of {self.schematic.name}")
            terminals = self.terminals.get(net, [])
            if not terminals:
                raise PlanError(f"{self.plan.path}: pin {net} has no terminal in the rows")
            terminal = terminals[0]
            x = self.x(terminal.column)
            half = self.strap_width() // 2
            if terminal.pad:
                if any(other.pad and other.column == terminal.column and other.net != net
                       for others in self.terminals.values() for other in others):
                    self.fail(terminal.column, f"pin {net} shares its gate column with another gate")
                low = self.limits.n_bottom
                high = self.limits.p_top
                add("Metal1", x - half, low, x + half, high, net)
            else:
                low, high = terminal.low, terminal.high
            pieces = []
            for box in self.canvas.on("Metal1"):
                if box.net == net:
                    pieces.append((box.x0, box.y0, box.x1, box.y1))
            for piece in pieces:
                add("Metal1", *piece, net, purpose="pin")
            self.canvas.label("Metal1", x, (low + high) // 2, net)
            layout.pins[net] = pieces

        for net, y in (("VSS", 0), ("VDD", row.ROW_HEIGHT)):
            add("Metal1", 0, y - row.RAIL_HALF, self.width, y + row.RAIL_HALF, net, purpose="pin")
            self.canvas.label("Metal1", self.width // 2, y, net)
            layout.pins[net] = [(0, y - row.RAIL_HALF, self.width, y + row.RAIL_HALF)]

    def find_access(self, layout):
        spacing = self.kit.nm("Mn_b")
        half_width = self.kit.nm("Mn_a") // 2
        reach = max(self.via_reach(), self.kit.nm("Vn_a") // 2 + self.kit.nm("Vn_c1"))
        blocked = {layer: self.canvas.region(layer).sized(spacing) for layer in ("Metal2", "Metal3")}

        for net in self.plan.pins:
            candidates = []
            for x0, low, x1, high in layout.pins[net]:
                x = (x0 + x1) // 2
                if x % self.pitch or x1 - x0 < self.strap_width():
                    continue
                middle = (low + high) // 2
                candidates += [(abs(y - middle), x, y) for y in range(low + reach, high - reach + 1, self.kit.grid)]
            for _, x, y in sorted(candidates):
                metal2 = db.Region(db.Box(x - half_width, y - reach, x + half_width, y + reach))
                metal3 = db.Region(db.Box(x - reach, y - half_width, x + reach, y + half_width))
                if not (metal2 & blocked["Metal2"]).is_empty() or not (metal3 & blocked["Metal3"]).is_empty():
                    continue
                layout.access[net] = (x, y)
                break
            else:
                column = layout.pins[net][0][0] // self.pitch + 1
                self.fail(column, f"pin {net} has no Via1 to Via3 access point clear of "
                                           f"Metal2 and Metal3 (Mn_b)")


# -----------------------------------------------------------------------------
# Entry points
# -----------------------------------------------------------------------------

def assemble(kit, plan_path, schematic_path=None):
    plan = read_plan(plan_path)
    schematic_path = schematic_path or Path(plan_path).with_suffix(".spice")
    schematic = read_schematic(schematic_path, plan.cell)
    assembler = Assembler(kit, plan, schematic)
    assembler.place()
    return assembler.draw()
