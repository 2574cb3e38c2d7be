# =============================================================================
# assembler.py          cell plan to row-cell layout
# =============================================================================

from dataclasses import dataclass, field
from pathlib import Path

from iterchain.layout import row
from iterchain.layout.canvas import Canvas
from iterchain.layout.devices import draw_devices, straps
from iterchain.layout.nodes import node_pairs, pair_report
from iterchain.layout.pins import check_access, draw_pins, run_length
from iterchain.layout.placement import place
from iterchain.layout.plan import Plan, PlanError, read_plan
from iterchain.layout.routing import (Router, Wiring, collect, metal1_blocks, metal3_blocks, preferred_tracks,
                                      requests)
from iterchain.layout.rules import check_layout, check_rail_band
from iterchain.layout.tracks import assign_tracks, channel, count_crossings
from iterchain.schematic import read_schematic

__all__ = ["Layout", "Plan", "PlanError", "assemble", "read_plan"]


@dataclass
class Layout:
    cell: str
    width: int
    canvas: Canvas
    landing_half: int = 0
    pins: dict = field(default_factory=dict)
    access: dict = field(default_factory=dict)
    directions: dict = field(default_factory=dict)
    pairs: list = field(default_factory=list)
    tracks: dict = field(default_factory=dict)


# -----------------------------------------------------------------------------
# Plan against schematic
# -----------------------------------------------------------------------------

def check_names(plan, schematic, chan, width, length):
    nets = {net for device in schematic.devices.values() for net in (device.drain, device.gate, device.source)}
    for group in plan.storage:
        missing = [node for node in group if node not in nets]
        if missing:
            raise PlanError(f"{plan.path}: storage node {' '.join(missing)} is not a net of {schematic.name}")
    for net, run in plan.pins.items():
        if net not in schematic.ports:
            raise PlanError(f"{plan.path}: pin {net} is not a port of {schematic.name}")
        if not 1 <= run.track <= len(chan.metal1):
            raise PlanError(f"{plan.path}: pin {net} asks for Metal1 track {run.track} "
                            f"(tracks 1 to {len(chan.metal1)})")
        if run.start < 0 or run.start + length > width:
            raise PlanError(f"{plan.path}: pin {net} runs past the cell edge")


def apply_tracks(plan, chan, wanted):
    ranks = {net: index for index, net in enumerate(plan.tracks)}
    for request in wanted:
        request.fixed = plan.tracks.get(request.net, ())
        request.rank = ranks.get(request.net, 0)
    known = {request.net for request in wanted}
    for net, (layer, index) in plan.tracks.items():
        if net not in known:
            raise PlanError(f"{plan.path}: TRACKS names {net}, which needs no track")
        if not 1 <= index <= len(chan.metal1 if layer == "Metal1" else chan.metal3):
            raise PlanError(f"{plan.path}: {net} asks for {layer} track {index}, which the channel lacks")


# -----------------------------------------------------------------------------
# Steps in order
# -----------------------------------------------------------------------------

def assemble(kit, plan_path, schematic_path=None):
    plan = read_plan(plan_path)
    schematic_path = schematic_path or Path(plan_path).with_suffix(".spice")
    schematic = read_schematic(schematic_path, plan.cell)
    limits, chan, length = row.row_limits(kit), channel(kit), run_length(kit)

    # placement
    placement = place(kit, plan, schematic)
    ends = [run.start + length + kit.nm("M1_b") // 2 for run in plan.pins.values()]
    placement.width = max([placement.width] + [-(-end // row.SITE_WIDTH) * row.SITE_WIDTH for end in ends])
    check_names(plan, schematic, chan, placement.width, length)
    strap_list = straps(kit, limits, chan, placement)
    nets = collect(kit, limits, chan, placement, strap_list)
    for net in plan.pins:
        if net not in nets:
            raise PlanError(f"{plan.path}: pin {net} has no terminal in the rows")

    # track assignment
    wanted = requests(kit, chan, nets, plan.pins, length)
    apply_tracks(plan, chan, wanted)
    blocks1 = metal1_blocks(kit, chan, strap_list, plan.pins, length)
    blocks3 = metal3_blocks(kit, chan, plan.pins, length)
    spans = {request.net: (request.low, request.high) for request in wanted}
    count_crossings(plan.cell, spans, len(chan.metal1), len(chan.metal3), blocks1, blocks3)
    wiring = Wiring(kit, chan, nets, plan.pins, strap_list)
    wiring.keep_clear(plan.pins, length)
    tracks = assign_tracks(plan.cell, wanted, len(chan.metal1), len(chan.metal3), kit.nm("M1_b"),
                           kit.nm("Mn_b"), blocks1, blocks3, preferred_tracks(chan, nets), wiring)

    # devices, routing and pins
    router = Router(kit, Canvas(kit), chan, nets, tracks, plan.pins, length, wiring.sites)
    router.finish_pads()
    draw_devices(router.canvas, limits, chan, placement, router.gate_spans(limits), strap_list)
    router.draw()

    layout = Layout(plan.cell, placement.width, router.canvas, chan.landing_half,
                    directions=schematic.pin_directions, tracks=tracks)
    draw_pins(layout, plan.pins)

    # own checks
    check_layout(kit, layout.canvas, plan.cell, row.SITE_WIDTH)
    check_rail_band(kit, layout.canvas, plan.cell, row.SITE_WIDTH)
    check_access(kit, layout, plan.pins)

    if plan.storage:
        layout.pairs = node_pairs(plan.cell, layout.canvas, plan.storage)
        print(pair_report(plan.cell, layout.pairs))
    return layout
