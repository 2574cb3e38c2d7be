# =============================================================================
# routing.py          gate pads, risers and channel wires
# =============================================================================

from dataclasses import dataclass, field

from iterchain.layout import row
from iterchain.layout.placement import RAILS, pitches
from iterchain.layout.plan import PlanError
from iterchain.layout.primitives import cut, gate_pad, least_length
from iterchain.layout.tracks import Request, rail_band

# Metal2 tracks of the routed block, x = 0.42 um times k
BLOCK_PITCH = 420
TAP_TRIES   = 6


def um(value):
    return f"{value / 1000:.3f}"


def run_length(kit):
    # a pin's Metal1 run: one block track pitch plus a Via1 with its endcaps
    return 2 * (kit.nm("V1_a") // 2 + kit.nm("V1_c1")) + BLOCK_PITCH


def tap_x(kit, run, length=0, right=False):
    # a pin routed on Metal3 drops to its run just outside the run's Mn_b
    # keep-out, where the end of its own Metal3 leaves the run clear
    reach = kit.nm("Vn_a") // 2 + kit.nm("Vn_c1") + kit.nm("Mn_b")
    return run.start + length + reach if right else run.start - reach


def taps_right(net, run, length):
    # a run left of every terminal of its net drops from the right, towards
    # them, so a run at the cell's left end keeps its tap inside the cell
    return run.start + length < min(net.xs() + [x for pad in net.pads for _, x in pad.rails])


def segment(channel, run, length, tap, track):
    # the Metal1 from a tap to its pin run
    low, high = (run.start + length, tap + channel.strap_half) if tap > run.start else (tap - channel.strap_half,
                                                                                     run.start)
    return (low, track - channel.landing_half, high, track + channel.landing_half)


@dataclass
class Pad:
    net: str
    x: int
    row: str
    devices: list
    y: int = 0
    kind: str = ""
    via_x: int = 0
    rails: list = field(default_factory=list)
    y_p: int = 0
    poly_low: int = 0
    poly_high: int = 0
    spare: list = field(default_factory=list)
    crowded: set = field(default_factory=set)


@dataclass
class Net:
    name: str
    straps: list = field(default_factory=list)
    pads: list = field(default_factory=list)

    def xs(self):
        return sorted({strap.x for strap in self.straps} | {pad.x for pad in self.pads})


# -----------------------------------------------------------------------------
# Terminals
# -----------------------------------------------------------------------------

def poly_bounds(kit, activ, x):
    # a gate pad's poly keeps Gat_d from every Activ box within its reach
    half = (kit.nm("Cnt_a") + 2 * kit.nm("Cnt_d")) // 2
    reach = half + kit.nm("Gat_d")
    near = [box for box in activ if box[1] < x + reach and x - reach < box[3]]
    low = max([box[4] for box in near if box[0] == "n"], default=0) + reach
    high = min([box[2] for box in near if box[0] == "p"], default=row.ROW_HEIGHT) - reach
    return low, high


def split_pad_y(kit, limits, channel, gate, straps, activ=()):
    reach = channel.strap_half + kit.nm("M1_b") + 2 * channel.strap_half
    near = [strap for strap in straps if strap.row == gate.row and abs(strap.x - gate.x) < reach]
    clearance = kit.nm("M1_b") + channel.landing_half
    contact = kit.nm("Cnt_e") + kit.nm("Cnt_a") // 2
    low, high = poly_bounds(kit, activ, gate.x)
    if gate.row == "n":
        tops = [strap.top for strap in near if strap.net != RAILS["n"] or strap.top < row.ROW_HEIGHT // 2]
        return max([channel.n_pad, limits.n_bottom + gate.device.w + contact, low]
                   + [top + clearance for top in tops])
    bottoms = [strap.bottom for strap in near]
    return min([channel.p_pad, limits.p_top - gate.device.w - contact, high]
               + [bottom - clearance for bottom in bottoms])


def collect(kit, limits, channel, placement, straps):
    nets = {}
    for strap in straps:
        if strap.net not in RAILS.values():
            nets.setdefault(strap.net, Net(strap.net)).straps.append(strap)

    neighbours = {}
    ordered = sorted(placement.elements, key=lambda item: (item.row, item.x))
    for index, element in enumerate(ordered):
        if element.kind != "gate":
            continue
        sides = [ordered[index - 1], ordered[index + 1]]
        neighbours[(element.row, element.x)] = [side.x for side in sides
                                                if side.kind == "contact" and side.net == RAILS[element.row]]

    p_gates = {(gate.net, gate.x): gate for gate in placement.gates("p")}
    shared = set()
    for gate in placement.gates("n"):
        partner = p_gates.get((gate.net, gate.x))
        net = nets.setdefault(gate.net, Net(gate.net))
        if partner:
            shared.add((gate.net, gate.x))
            rails = [("n", x) for x in neighbours[("n", gate.x)]] + [("p", x) for x in neighbours[("p", gate.x)]]
            net.pads.append(Pad(gate.net, gate.x, "both", [gate.device.name, partner.device.name],
                                y=split_pad_y(kit, limits, channel, gate, straps, placement.activ), rails=rails,
                                y_p=split_pad_y(kit, limits, channel, partner, straps, placement.activ)))
        else:
            net.pads.append(Pad(gate.net, gate.x, "n", [gate.device.name],
                                y=split_pad_y(kit, limits, channel, gate, straps, placement.activ),
                                rails=[("n", x) for x in neighbours[("n", gate.x)]]))
    for gate in placement.gates("p"):
        if (gate.net, gate.x) in shared:
            continue
        nets.setdefault(gate.net, Net(gate.net)).pads.append(
            Pad(gate.net, gate.x, "p", [gate.device.name], y=split_pad_y(kit, limits, channel, gate, straps, placement.activ),
                rails=[("p", x) for x in neighbours[("p", gate.x)]]))
    risers = {side: [item.x for item in placement.contacts(side) if item.net != RAILS[side]] for side in RAILS}
    gates = {side: [item.x for item in placement.gates(side)] for side in RAILS}
    for net in nets.values():
        for pad in net.pads:
            pad.poly_low, pad.poly_high = poly_bounds(kit, placement.activ, pad.x)
            pad.spare = spare_sites(kit, pad, risers, gates)
            pad.crowded = crowded_sites(kit, pad, placement)
    return nets


def crowded_sites(kit, pad, placement):
    # A site with another net's contact column within a Metal2 pitch is tried
    # last: that contact's riser will cross the pad's riser unless their
    # tracks keep them apart in y.
    pitch = kit.nm("Mn_a") + kit.nm("Mn_b")
    columns = [(item.x, item.net) for side in RAILS for item in placement.contacts(side)
               if item.net not in RAILS.values()]
    return {x for _, x in pad_sites(pad)
            if any(abs(x - other) < pitch and not (other == x and net == pad.net) for other, net in columns)}


def spare_sites(kit, pad, risers, gates):
    # A pad boxed in by risers on both sides may run its Metal1 up to three
    # columns along to a column that no contact of its row rises through. It
    # never passes another gate of its row, whose pad would then have no way
    # out, and only columns inside the net's span are used.
    pitch = kit.nm("Mn_a") + kit.nm("Mn_b")
    step = pitches(kit).half
    taken = {x for _, x in pad.rails} | {pad.x}
    sites = []
    for side in (["n", "p"] if pad.row == "both" else [pad.row]):
        for offset in (step, -step, 2 * step, -2 * step, 3 * step, -3 * step):
            x = pad.x + offset
            if x in taken or x < 0:
                continue
            if any(abs(x - other) < pitch for other in risers[side]):
                continue
            if any(min(pad.x, x) < gate < max(pad.x, x) for gate in gates[side]):
                continue
            sites.append((side, x))
    return sites


# -----------------------------------------------------------------------------
# Track requests and fixed obstacles
# -----------------------------------------------------------------------------

def pad_sites(pad):
    # Besides its own gate, a pad that drops to Metal3 may take its Via1 over a
    # rail contact beside the gate, because the contacts on either side of a
    # gate mostly carry Metal2 risers.
    rows = ["n", "p"] if pad.row == "both" else [pad.row]
    sites = pad.rails + [(side, pad.x) for side in rows] + pad.spare
    return sorted(sites, key=lambda site: site[1] in pad.crowded)


def requests(kit, channel, nets, runs, run_length):
    items = []
    for net in sorted(nets.values(), key=lambda item: item.name):
        xs = net.xs() + [x for pad in net.pads for _, x in pad.rails]
        run = runs.get(net.name)
        if len(set(net.xs())) < 2 and not run:
            continue
        low, high = min(xs) - channel.strap_half, max(xs) + channel.strap_half
        if run:
            low, high = min(low, run.start), max(high, run.start + run_length)
        tap = 0
        if run and not taps_right(net, run, run_length):
            tap = tap_x(kit, run) - (TAP_TRIES - 1) * (kit.nm("Mn_a") + kit.nm("Mn_b")) - channel.strap_half
        items.append(Request(net.name, low, high, track=run.track if run else 0,
                             urgent=sum(not pad.rails for pad in net.pads), tap=tap))
    return items


def metal1_blocks(kit, channel, straps, runs, run_length):
    spacing = kit.nm("M1_b")
    blocks = [(run.track, run.start, run.start + run_length, run.net) for run in runs.values()]
    for index, y in enumerate(channel.metal1, start=1):
        low, high = y - channel.landing_half - spacing, y + channel.landing_half + spacing
        for strap in straps:
            if strap.bottom < high and low < strap.top:
                blocks.append((index, strap.x - channel.strap_half, strap.x + channel.strap_half, strap.net))
    return blocks


def metal3_blocks(kit, channel, runs, run_length):
    reach = 2 * channel.metal3_half + kit.nm("Mn_b")
    blocks = []
    for run in runs.values():
        y = channel.metal1[run.track - 1]
        for index, track in enumerate(channel.metal3, start=1):
            if abs(track - y) < reach:
                blocks.append((index, run.start, run.start + run_length, run.net))
    return blocks


def preferred_tracks(channel, nets):
    def order(request):
        net = nets[request.net]
        heights = [strap.via for strap in net.straps] + [pad.y for pad in net.pads]
        centre = sum(heights) / len(heights)
        return [index for _, index in sorted((abs(y - centre), index)
                                             for index, y in enumerate(channel.metal3, start=1))]
    return order


# -----------------------------------------------------------------------------
# Metal2 risers and pad shapes, checked as each net takes a track
# -----------------------------------------------------------------------------

def riser_boxes(kit, x, points):
    half = kit.nm("Mn_a") // 2
    cap = kit.nm("V1_a") // 2 + kit.nm("Vn_c1")
    floor, ceiling = rail_band(kit)
    low, high = min(points) - cap, max(points) + cap

    # short risers grow towards the nearer rail to reach Mn_d
    least = least_length(kit, "Mn_d", 2 * half)
    if high - low < least:
        if (low + high) // 2 < row.ROW_HEIGHT // 2:
            low = max(floor, high - least)
            high = max(high, low + least)
        else:
            high = min(ceiling, low + least)
            low = min(low, high - least)
    low, high = max(low, floor), min(high, ceiling)
    boxes = [(x - half, low, x + half, high)]

    # inside the rail band the endcap of an end via turns sideways
    for y in points:
        if y - cap < low or y + cap > high:
            boxes.append((x - cap, y - half, x + cap, y + half))
    return boxes


def pad_box(kit, channel, pad, site_x, y):
    cap = kit.nm("Cnt_a") // 2 + kit.nm("M1_c1")
    half = channel.landing_half
    left = min(pad.x - cap, site_x - channel.strap_half)
    right = max(pad.x + cap, site_x + channel.strap_half)
    least = least_length(kit, "M1_d", 2 * half)
    if right - left < least:
        grow = least - (right - left)
        left, right = left - grow // 2, right + grow - grow // 2
    return (left, y - half, right, y + half)


def apart(first, second, spacing):
    gap_x = max(second[0] - first[2], first[0] - second[2])
    gap_y = max(second[1] - first[3], first[1] - second[3])
    if gap_x < 0 and gap_y < 0:
        return False
    return max(gap_x, 0) ** 2 + max(gap_y, 0) ** 2 >= spacing ** 2


class Wiring:
    def __init__(self, kit, channel, nets, runs=None, straps=()):
        self.kit = kit
        self.channel = channel
        self.nets = nets
        self.runs = runs or {}
        self.length = run_length(kit)
        self.metal2 = []
        self.metal1 = [(strap.net, (strap.x - channel.strap_half, strap.bottom, strap.x + channel.strap_half,
                                    strap.top)) for strap in straps]
        self.sites = {}

        # gates reach their pad rows until a net takes a Metal1 track and
        # stretches them to it
        half = (kit.nm("Cnt_a") + 2 * kit.nm("Cnt_d")) // 2
        self.poly_half = half
        self.reach = {}
        for net in nets.values():
            for pad in net.pads:
                if pad.row == "n":
                    self.reach[("n", pad.x)] = pad.y + half
                elif pad.row == "p":
                    self.reach[("p", pad.x)] = pad.y - half

    def mark(self):
        return len(self.metal2), len(self.metal1), dict(self.sites), dict(self.reach)

    def undo(self, mark):
        metal2, metal1, sites, reach = mark
        del self.metal2[metal2:]
        del self.metal1[metal1:]
        self.sites, self.reach = sites, reach

    def keep_clear(self, runs, length):
        # the block's Via1 to Via3 stack on a pin run must find no cell Metal2
        # within Mn_b, whichever net it belongs to
        half = self.kit.nm("Mn_a") // 2
        cap = self.kit.nm("V1_a") // 2 + self.kit.nm("V1_c1")
        for run in runs.values():
            y = self.channel.metal1[run.track - 1]
            self.metal2.append(("", (run.start + cap - half, y - cap, run.start + length - cap + half, y + cap)))

    def clear(self, boxes, placed, net, spacing):
        if not boxes:
            return True
        low = min(box[0] for box in boxes) - spacing
        high = max(box[2] for box in boxes) + spacing
        near = [(other_net, other) for other_net, other in placed
                if other[0] < high and low < other[2] and other_net != net]
        for box in boxes:
            for other_net, other in near:
                if other[0] >= box[2] + spacing or box[0] >= other[2] + spacing:
                    continue
                if other[1] >= box[3] + spacing or box[1] >= other[3] + spacing:
                    continue
                if not apart(box, other, spacing):
                    self.conflict = (net, box, other_net, other)
                    return False
        return True

    def find_tap(self, name, run, y, metal2, skip=0):
        # the first Metal2 slot beside the run, on the side of the net's
        # terminals, that clears the cell's Metal2, away from every contact
        # column, whose riser may come later
        step = self.kit.nm("Mn_a") + self.kit.nm("Mn_b")
        track = self.channel.metal1[run.track - 1]
        contacts = {strap.x for net in self.nets.values() for strap in net.straps}
        half = self.kit.nm("Mn_a") // 2
        right = taps_right(self.nets[name], run, self.length)
        for index in range(TAP_TRIES):
            x = tap_x(self.kit, run, self.length, right) + (index * step if right else -index * step)
            if x - half < 0 or (right and x + half > min(self.nets[name].xs())):
                break
            if any(abs(x - other) < step for other in contacts):
                continue
            risers = riser_boxes(self.kit, x, [track, y])
            if (self.clear(risers, self.metal2 + [(name, box) for box in metal2], name, self.kit.nm("Mn_b"))
                    and self.clear([segment(self.channel, run, self.length, x, track)], self.metal1, name,
                                   self.kit.nm("M1_b"))):
                if not skip:
                    return x
                skip -= 1
        return None

    def over_run(self, run, layer, y):
        # A pin's own Metal3 must also keep Mn_b from the access stacks on its
        # run, so no Via2 of the net lands over the run on a track near it.
        if not run or layer != "Metal3":
            return lambda x: False
        kit = self.kit
        cap, spacing = kit.nm("V1_a") // 2 + kit.nm("V1_c1"), kit.nm("Mn_b")
        if abs(y - self.channel.metal1[run.track - 1]) >= 2 * self.channel.metal3_half + spacing:
            return lambda x: False
        return lambda x: run.start - spacing - cap < x < run.start + self.length + spacing + cap

    def variants(self, name):
        # pad site orders worth trying: rails first, p row first, rails last,
        # then one pad at a time moved to each of its other sites, since a
        # site clear now may be the one that a later net's riser needs
        pads = self.nets[name].pads
        moves = [(index, choice) for index, pad in enumerate(pads) for choice in range(1, len(pad_sites(pad)))]
        # a pin net may also drop to its run at a later clear slot
        taps = [("tap", skip) for skip in range(1, TAP_TRIES)] if name in self.runs else []
        return [0] + [1] * any(pad.row == "both" for pad in pads) + [2] * any(pad.rails for pad in pads) + moves + taps

    def place(self, request, layer, track, variant=0):
        kit, channel = self.kit, self.channel
        name = request.net
        net = self.nets[name]
        y = (channel.metal1 if layer == "Metal1" else channel.metal3)[track - 1]
        metal2, metal1, sites = [], [], {}
        if layer == "Metal1":
            metal1.append((request.low, y - channel.landing_half, request.high, y + channel.landing_half))

        groups = {}
        for strap in net.straps:
            groups.setdefault(strap.x, []).append(strap.via)
        for x, vias in groups.items():
            metal2 += riser_boxes(kit, x, vias + [y])
        run = self.runs.get(name)
        blocked = self.over_run(run, layer, y)
        if any(blocked(x) for x in groups):
            return False
        if run and layer == "Metal3":
            tap = self.find_tap(name, run, y, metal2, variant[1] if isinstance(variant, tuple) and variant[0] == "tap"
                                else 0)
            if tap is None:
                return False
            metal2 += riser_boxes(kit, tap, [channel.metal1[run.track - 1], y])
            metal1.append(segment(channel, run, self.length, tap, channel.metal1[run.track - 1]))
            sites[("tap", name)] = tap

        reach = {}
        spacing = kit.nm("Gat_b")
        for index, pad in enumerate(net.pads):
            if layer == "Metal1":
                # Gat_d from every Activ nearby also keeps the contact Cnt_e from its own
                if not pad.poly_low <= y <= pad.poly_high:
                    return False
                if pad.row == "n":
                    if self.reach.get(("p", pad.x), row.ROW_HEIGHT) - (y + self.poly_half) < spacing:
                        return False
                    reach[("n", pad.x)] = y + self.poly_half
                elif pad.row == "p":
                    if (y - self.poly_half) - self.reach.get(("n", pad.x), 0) < spacing:
                        return False
                    reach[("p", pad.x)] = y - self.poly_half
                continue
            order = pad_sites(pad)
            if variant == 1:
                order = [site for site in order if site[0] == "p"] + [site for site in order if site[0] == "n"]
            elif variant == 2:
                order = order[len(pad.rails):] + order[:len(pad.rails)]
            elif isinstance(variant, tuple) and variant[0] == index:
                order = [order[variant[1]]] + order[:variant[1]] + order[variant[1] + 1:]
            for side, x in order:
                # a spare column outside the net's span would stretch its track
                if not request.low + channel.strap_half <= x <= request.high - channel.strap_half or blocked(x):
                    continue
                # own risers merge only in one column
                if ("tap", name) in sites and 0 < abs(x - sites[("tap", name)]) < kit.nm("Mn_a") + kit.nm("Mn_b"):
                    continue
                pad_y = pad.y_p if pad.row == "both" and side == "p" else pad.y
                box = pad_box(kit, channel, pad, x, pad_y)
                risers = riser_boxes(kit, x, [pad_y, y])
                if (self.clear([box], self.metal1 + [(name, item) for item in metal1], name, kit.nm("M1_b"))
                        and self.clear(risers, self.metal2 + [(name, item) for item in metal2], name,
                                       kit.nm("Mn_b"))):
                    sites[id(pad)] = (side, x, pad_y)
                    metal1.append(box)
                    metal2 += risers
                    break
            else:
                return False

        if not self.clear(metal2, self.metal2, name, kit.nm("Mn_b")):
            return False
        if not self.clear(metal1, self.metal1, name, kit.nm("M1_b")):
            return False
        self.metal2 += [(name, box) for box in metal2]
        self.metal1 += [(name, box) for box in metal1]
        self.sites.update(sites)
        self.reach.update(reach)
        return True


# -----------------------------------------------------------------------------
# Drawing
# -----------------------------------------------------------------------------

class Router:
    def __init__(self, kit, canvas, channel, nets, tracks, runs, run_length, sites):
        self.sites = sites
        self.kit = kit
        self.canvas = canvas
        self.channel = channel
        self.nets = nets
        self.tracks = tracks
        self.runs = runs
        self.run_length = run_length
        self.metal3_vias = {}
        self.metal1_vias = {}

    def track_y(self, net):
        layer, index = self.tracks[net]
        return (self.channel.metal1 if layer == "Metal1" else self.channel.metal3)[index - 1]

    def cut(self, layer, x, y, net):
        cut(self.canvas, layer, x, y, self.kit.nm("V1_a" if layer == "Via1" else "Vn_a"), net)

    # ---- pads ----------------------------------------------------------------

    def finish_pads(self):
        for net in self.nets.values():
            layer = self.tracks.get(net.name, ("", 0))[0]
            for pad in net.pads:
                if layer == "Metal1":
                    pad.kind, pad.y = "track", self.track_y(net.name)
                elif layer == "Metal3":
                    _, pad.via_x, pad.y = self.sites[id(pad)]
                    pad.kind = "via"
                else:
                    raise PlanError(f"{net.name}: gate pad at x = {um(pad.x)} um has no track to join")

    def gate_spans(self, limits):
        extension = self.kit.nm("Gat_c")
        spans = []
        for net in self.nets.values():
            for pad in net.pads:
                if pad.row == "both":
                    spans.append((net.name, pad.x, limits.n_bottom - extension, limits.p_top + extension))
                elif pad.row == "n":
                    spans.append((net.name, pad.x, limits.n_bottom - extension, pad.y))
                else:
                    spans.append((net.name, pad.x, pad.y, limits.p_top + extension))
        return spans

    def draw_pad(self, pad):
        kit, add = self.kit, self.canvas.add
        contact = kit.nm("Cnt_a")
        gate_pad(self.canvas, pad.x, pad.y, pad.net)

        cap = contact // 2 + kit.nm("M1_c1")
        if pad.kind == "track":
            add("Metal1", pad.x - cap, pad.y - contact // 2, pad.x + cap, pad.y + contact // 2, pad.net)
        else:
            add("Metal1", *pad_box(kit, self.channel, pad, pad.via_x, pad.y), pad.net)
            self.cut("Via1", pad.via_x, pad.y, pad.net)
            self.riser(pad.net, pad.via_x, [pad.y], self.track_y(pad.net))
            self.cut("Via2", pad.via_x, self.track_y(pad.net), pad.net)
            self.metal3_vias.setdefault(pad.net, []).append(pad.via_x)

    # ---- Metal2 risers -------------------------------------------------------

    def riser(self, net, x, vias, track):
        points = vias + ([track] if track is not None else [])
        for box in riser_boxes(self.kit, x, points):
            self.canvas.add("Metal2", *box, net)

    def draw_contacts(self):
        for net in self.nets.values():
            groups = {}
            for strap in net.straps:
                groups.setdefault(strap.x, []).append(strap.via)
            layer, _ = self.tracks.get(net.name, ("", 0))
            for x, vias in sorted(groups.items()):
                track = self.track_y(net.name) if layer else None
                if track is None and len(vias) < 2:
                    raise PlanError(f"{net.name}: contact at x = {um(x)} um joins nothing")
                self.riser(net.name, x, vias, track)
                if layer == "Metal1":
                    self.cut("Via1", x, track, net.name)
                    self.metal1_vias.setdefault(net.name, []).append(x)
                elif layer == "Metal3":
                    self.cut("Via2", x, track, net.name)
                    self.metal3_vias.setdefault(net.name, []).append(x)

    # ---- channel wires -------------------------------------------------------

    def draw_wires(self):
        kit, add = self.kit, self.canvas.add
        cap = kit.nm("V1_a") // 2 + kit.nm("V1_c1")
        for net, (layer, _) in sorted(self.tracks.items()):
            y = self.track_y(net)
            terminal = self.nets[net]
            run = self.runs.get(net)
            if layer == "Metal1":
                xs = [pad.x for pad in terminal.pads] + self.metal1_vias.get(net, [])
                low, high = min(xs) - cap, max(xs) + cap
                if run:
                    low, high = min(low, run.start), max(high, run.start + self.run_length)
                add("Metal1", low, y - self.channel.landing_half, high, y + self.channel.landing_half, net)
                for x in self.metal1_vias.get(net, []):
                    add("Metal1", x - cap, y - self.channel.landing_half, x + cap,
                        y + self.channel.landing_half, net)
            if run:
                self.draw_run(net, run, layer, y)
            if layer == "Metal3":
                xs = self.metal3_vias[net]
                low, high = min(xs) - cap, max(xs) + cap
                least = least_length(kit, "Mn_d", 2 * self.channel.metal3_half)
                if high - low < least:
                    grow = least - (high - low)
                    low, high = low - grow // 2, high + grow - grow // 2
                add("Metal3", low, y - self.channel.metal3_half, high, y + self.channel.metal3_half, net)

    def draw_run(self, net, run, layer, y):
        add = self.canvas.add
        cap = self.kit.nm("V1_a") // 2 + self.kit.nm("V1_c1")
        track = self.channel.metal1[run.track - 1]
        half = self.channel.landing_half
        add("Metal1", run.start, track - half, run.start + self.run_length, track + half, net)
        if layer == "Metal3":
            x = self.sites[("tap", net)]
            add("Metal1", *segment(self.channel, run, self.run_length, x, track), net)
            self.riser(net, x, [track], y)
            self.cut("Via1", x, track, net)
            self.cut("Via2", x, y, net)
            self.metal3_vias.setdefault(net, []).append(x)

    def draw(self):
        for net in self.nets.values():
            for pad in net.pads:
                self.draw_pad(pad)
        self.draw_contacts()
        self.draw_wires()
