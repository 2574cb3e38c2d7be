# =============================================================================
# tracks.py          channel tracks, crossing count and track assignment
# =============================================================================

import random
from dataclasses import dataclass

from iterchain.layout import row
from iterchain.layout.plan import PlanError

# The platform's power grid drops via stacks on both rails, and their Metal2
# pads reach this far from the rail centre. Cell Metal2 and Metal3 stay Mn_b
# beyond them.
GRID_PAD_REACH = 145


def um(value):
    return f"{value / 1000:.3f}"


# -----------------------------------------------------------------------------
# Channel geometry
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Channel:
    strap_half: int
    via_half: int
    landing_half: int
    n_pad: int
    p_pad: int
    metal1: tuple
    metal3: tuple
    wire_half: int
    metal3_half: int


def rail_band(kit):
    reach = GRID_PAD_REACH + kit.nm("Mn_b")
    return reach, row.ROW_HEIGHT - reach


def metal3_tracks(kit):
    low, high = rail_band(kit)
    width, pitch = kit.nm("Mn_a"), kit.nm("Mn_a") + kit.nm("Mn_b")
    tracks = []
    y = low + width // 2
    while y + width // 2 <= high:
        tracks.append(y)
        y += pitch
    return tracks


def channel(kit):
    limits = row.row_limits(kit)
    contact, enclosure = kit.nm("Cnt_a"), kit.nm("Cnt_c")
    via_half = kit.nm("V1_a") // 2
    landing_half = via_half + kit.nm("V1_c")
    strap_half = max(contact // 2 + kit.nm("M1_c1"), via_half + kit.nm("V1_c1"))
    wire_half = kit.nm("M1_a") // 2
    spacing = kit.nm("M1_b")
    least = contact + 2 * enclosure

    # gate pads of the least device, Cnt_e from its Activ and M1_b from its strap
    n_top = limits.n_bottom + least
    n_strap = limits.n_bottom + enclosure + contact
    n_pad = max(n_top + kit.nm("Cnt_e") + contact // 2, n_strap + spacing + landing_half)
    p_bottom = limits.p_top - least
    p_strap = limits.p_top - enclosure - contact
    p_pad = min(p_bottom - kit.nm("Cnt_e") - contact // 2, p_strap - spacing - landing_half)

    # Metal1 tracks between the pad rows, each able to take a Via1 landing
    low = n_pad + landing_half + spacing + landing_half
    high = p_pad - landing_half - spacing - landing_half
    pitch = 2 * landing_half + spacing
    count = (high - low) // pitch + 1
    slack = high - low - (count - 1) * pitch
    first = low + slack // 2
    first -= first % kit.grid
    metal1 = tuple(first + index * pitch for index in range(count))
    return Channel(strap_half, via_half, landing_half, n_pad, p_pad, metal1,
                   tuple(metal3_tracks(kit)), wire_half, kit.nm("Mn_a") // 2)


# -----------------------------------------------------------------------------
# Crossing count
# -----------------------------------------------------------------------------

def crossings(spans):
    for x in sorted({low for low, _ in spans.values()}):
        yield x, sorted(net for net, (low, high) in spans.items() if low <= x <= high)


def free_tracks(blocks, count, x):
    return count - len({track for track, low, high, _ in blocks if low <= x <= high})


def count_crossings(cell, spans, metal1_count, metal3_count, metal1_blocks=(), metal3_blocks=()):
    for x, nets in crossings(spans):
        metal1 = free_tracks([block for block in metal1_blocks if block[3] not in nets], metal1_count, x)
        metal3 = free_tracks([block for block in metal3_blocks if block[3] not in nets], metal3_count, x)
        if len(nets) > metal1 + metal3:
            raise PlanError(f"{cell}: x = {um(x)} um: {len(nets)} nets need a track ({' '.join(nets)}), "
                            f"{metal1} on Metal1 and {metal3} on Metal3 are free there (Metal3 full)")


# -----------------------------------------------------------------------------
# Track assignment
# -----------------------------------------------------------------------------

LONG_PIN = 3000


@dataclass(eq=False)
class Request:
    net: str
    low: int
    high: int
    track: int = 0
    urgent: int = 0
    tap: int = 0
    fixed: tuple = ()
    rank: int = 0


def overlaps(low, high, other_low, other_high, spacing):
    return low < other_high + spacing and other_low < high + spacing


def metal1_fits(request, track, placed, blocks, spacing):
    for block_track, low, high, net in blocks:
        if block_track == track and net != request.net and overlaps(request.low, request.high, low, high, spacing):
            return False
    return not any(other_track == track and overlaps(request.low, request.high, other.low, other.high, spacing)
                   for other, other_track in placed.items())


def metal3_fits(request, track, placed, blocks, spacing):
    low = min(request.low, request.tap or request.low)
    for block_track, block_low, block_high, net in blocks:
        if block_track == track and net != request.net and overlaps(low, request.high, block_low, block_high, spacing):
            return False
    return not any(other_track == track
                   and overlaps(low, request.high, min(other.low, other.tap or other.low), other.high, spacing)
                   for other, other_track in placed.items())


def assign_tracks(cell, requests, metal1_count, metal3_count, metal1_spacing, metal3_spacing,
                  metal1_blocks=(), metal3_blocks=(), metal3_order=None, wiring=None, budget=20000):
    metal1, metal3 = {}, {}
    # nets whose track the plan names go first, in the plan's order
    order = sorted(requests, key=lambda item: (not item.fixed, item.rank, not item.track, -item.urgent, item.low,
                                               -item.high, item.net))
    deepest = [-1, None]
    tries = [0]

    def choices(request):
        if request.fixed:
            yield request.fixed
            return
        if request.track:
            # a long pin net takes Metal3 first and drops to its run at the end
            metal3 = [("Metal3", track) for track in (metal3_order(request) if metal3_order
                                                       else range(1, metal3_count + 1))]
            pinned = [("Metal1", request.track)]
            yield from (metal3 + pinned if request.high - request.low > LONG_PIN else pinned + metal3)
            return
        for track in range(1, metal1_count + 1):
            yield "Metal1", track
        for track in (metal3_order(request) if metal3_order else range(1, metal3_count + 1)):
            yield "Metal3", track

    def fits(request, layer, track, placed=None):
        if layer == "Metal1":
            return metal1_fits(request, track, metal1 if placed is None else placed, metal1_blocks, metal1_spacing)
        return metal3_fits(request, track, metal3 if placed is None else placed, metal3_blocks, metal3_spacing)

    # A net on Metal3 may also try its pad sites in other orders, so a riser
    # can stop short of another net's contacts or leave a rail column free.
    def varied(request):
        variants = wiring.variants(request.net) if wiring else [0]
        for layer, track in choices(request):
            yield layer, track, 0
            if layer == "Metal3" and 1 in variants:
                yield layer, track, 1
        if 2 in variants:
            for layer, track in choices(request):
                if layer == "Metal3":
                    yield layer, track, 2

    def plain(request):
        for layer, track in choices(request):
            yield layer, track, 0

    # Where one site each is not enough, the fewest-first search also moves
    # one pad, or the tap of a pin net, to each of its other sites. The
    # depth-first search leaves these out, since they would fill its budget
    # below an early mistake.
    def moved(request):
        yield from varied(request)
        moves = [variant for variant in (wiring.variants(request.net) if wiring else [])
                 if isinstance(variant, tuple)]
        for layer, track in choices(request):
            if layer == "Metal3":
                for variant in moves:
                    yield layer, track, variant

    # depth-first over the nets, each trying Metal1 before Metal3, with the
    # wiring checked at every step
    def search(index):
        if index == len(order):
            return True
        request = order[index]
        if index > deepest[0]:
            deepest[:] = [index, request]
        for layer, track, variant in varied(request):
            tries[0] += 1
            if tries[0] > budget:
                return False
            if not fits(request, layer, track):
                continue
            mark = wiring.mark() if wiring else None
            if wiring and not wiring.place(request, layer, track, variant):
                wiring.undo(mark)
                continue
            (metal1 if layer == "Metal1" else metal3)[request] = track
            if search(index + 1):
                return True
            del (metal1 if layer == "Metal1" else metal3)[request]
            if wiring:
                wiring.undo(mark)
        return False

    if not search(0):
        request = deepest[1]
        if tries[0] > budget and wiring:
            # one pad site each first, then with pads and taps moved
            try:
                return assign_fewest_first(cell, requests, plain, fits, wiring, budget)
            except PlanError:
                return assign_fewest_first(cell, requests, moved, fits, wiring, budget)
        if tries[0] > budget:
            raise PlanError(f"{cell}: track search stopped after {budget} tries, deepest at {request.net}")
        if request.track:
            raise PlanError(f"{cell}: x = {um(request.low)} um: pin {request.net} cannot have Metal1 track "
                            f"{request.track} (M1_b or Mn_b)")
        raise PlanError(f"{cell}: x = {um(request.low)} um: no Metal1 or Metal3 track takes {request.net} "
                        f"with room for its pads and risers (M1_b, Mn_b, Gat_b, Gat_d)")

    tracks = {request.net: ("Metal1", track) for request, track in metal1.items()}
    tracks.update({request.net: ("Metal3", track) for request, track in metal3.items()})
    return tracks


# -----------------------------------------------------------------------------
# Fewest choices first
# -----------------------------------------------------------------------------

# Nets further apart than this never meet in the wiring, so placing one leaves
# the choices of the other as they were.
REACH    = 1000
RESTARTS = 40


def assign_fewest_first(cell, requests, choices, fits, wiring, budget, restarts=RESTARTS):
    # The plain search takes the nets in a fixed order and can spend its whole
    # budget below an early mistake. Here every step takes the net with the
    # fewest choices left, and a net left with none ends the branch at once.
    # Each restart breaks ties in another seeded order and has a share of the
    # budget, because a failed start rarely recovers deep in the tree.
    placed = {"Metal1": {}, "Metal3": {}}

    def extent(request):
        return min(request.low, request.tap or request.low) - REACH, request.high + REACH

    def options(request):
        # variants that give the same pad sites are one option
        found, seen = [], set()
        for layer, track, variant in choices(request):
            if not fits(request, layer, track, placed[layer]):
                continue
            mark = wiring.mark()
            if wiring.place(request, layer, track, variant):
                sites = (layer, track, tuple(sorted(map(str, wiring.sites.items()))))
                if sites not in seen:
                    seen.add(sites)
                    found.append((layer, track, variant))
            wiring.undo(mark)
        return found

    def search(left, known, draw, tries, share):
        if not left:
            return True
        tries[0] += 1
        if tries[0] > share:
            return False
        request = min(left, key=lambda item: (len(known[item]), draw[item], item.net))
        low, high = extent(request)
        for layer, track, variant in known[request]:
            mark = wiring.mark()
            wiring.place(request, layer, track, variant)
            placed[layer][request] = track
            rest = [item for item in left if item is not request]
            updated = dict(known)
            for item in rest:
                item_low, item_high = extent(item)
                if item_low < high and low < item_high:
                    updated[item] = options(item)
            if all(updated[item] for item in rest) and search(rest, updated, draw, tries, share):
                return True
            del placed[layer][request]
            wiring.undo(mark)
        return False

    known = {request: options(request) for request in requests}
    stuck = sorted(request.net for request in requests if not known[request])
    if stuck:
        raise PlanError(f"{cell}: no Metal1 or Metal3 track leaves room for the pads and risers of "
                        f"{' '.join(stuck)} (M1_b, Mn_b, Gat_b, Gat_d)")

    share = max(1, budget // restarts)
    for seed in range(restarts):
        shuffle = random.Random(seed)
        if seed:
            draw = {request: shuffle.random() for request in requests}
        else:
            draw = {request: request.low - request.high for request in requests}
        if search(list(requests), known, draw, [0], share):
            tracks = {request.net: ("Metal1", track) for request, track in placed["Metal1"].items()}
            tracks.update({request.net: ("Metal3", track) for request, track in placed["Metal3"].items()})
            return tracks
    raise PlanError(f"{cell}: no Metal1 or Metal3 track assignment found in {restarts} starts of "
                    f"{share} tries (M1_b, Mn_b, Gat_b, Gat_d)")
