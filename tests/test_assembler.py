# =============================================================================
# test_assembler.py          placement, tracks, pins and own rule checks
# =============================================================================

from pathlib import Path

import pytest

from iterchain.kit import default_kit
from iterchain.layout import row
from iterchain.layout.assembler import PlanError, apply_tracks, assemble, read_plan
from iterchain.layout.canvas import Canvas
from iterchain.layout.devices import Strap, straps
from iterchain.layout.pins import find_access, placement_offsets, run_length
from iterchain.layout.placement import place
from iterchain.layout.plan import PinRun
from iterchain.layout.routing import (Net, Pad, Wiring, collect, crowded_sites, metal1_blocks, metal3_blocks, pad_sites,
                                      preferred_tracks, requests, riser_boxes, spare_sites, tap_x)
from iterchain.layout.rules import LayoutRuleError, check_layout, check_rail_band
from iterchain.layout.tracks import Request, assign_tracks, channel, count_crossings, rail_band
from iterchain.schematic import SchematicError, read_schematic

CASES = Path(__file__).parent / "cases" / "assembler"


@pytest.fixture(scope="module")
def kit():
    return default_kit()


def placed(kit, name):
    plan = read_plan(CASES / f"{name}.py")
    return place(kit, plan, read_schematic(CASES / f"{name}.spice", plan.cell))


def gate_x(placement, device):
    return next(item.x for item in placement.gates() if item.device.name == device)


# -----------------------------------------------------------------------------
# Placement at the kit's pitches
# -----------------------------------------------------------------------------

def test_gates_at_the_contacted_pitch_are_drawn(kit):
    layout = assemble(kit, CASES / "pitch_contacted.py")
    gates = sorted(box.x0 for box in layout.canvas.on("GatPoly") if box.y0 < row.N_BOTTOM)
    assert gates[1] - gates[0] == kit.nm("Gat_a") + 2 * kit.nm("Cnt_f") + kit.nm("Cnt_a") == 510


def test_gates_under_the_contacted_pitch_are_refused(kit):
    message = r"pitch_contacted_near: x = 1.020 um: MN2 is 505 nm .* contacted pitch, Gat_a \+ 2 Cnt_f \+ Cnt_a"
    with pytest.raises(PlanError, match=message):
        assemble(kit, CASES / "pitch_contacted_near.py")


def test_series_gates_at_the_uncontacted_pitch_are_placed(kit):
    placement = placed(kit, "pitch_series")
    assert gate_x(placement, "MN2") - gate_x(placement, "MN1") == kit.nm("Gat_a") + kit.nm("Gat_b") == 310


def test_series_gates_under_the_uncontacted_pitch_are_refused(kit):
    message = r"pitch_series_near: x = 0.820 um: MN2 is 305 nm .* uncontacted pitch, Gat_a \+ Gat_b"
    with pytest.raises(PlanError, match=message):
        placed(kit, "pitch_series_near")


def test_strips_at_the_activ_space_are_drawn(kit):
    layout = assemble(kit, CASES / "strips_apart.py")
    boxes = sorted((box.x0, box.x1) for box in layout.canvas.on("Activ") if box.y0 == row.N_BOTTOM)
    assert boxes[1][0] - boxes[0][1] == kit.nm("Act_b")


def test_strips_under_the_activ_space_are_refused(kit):
    with pytest.raises(PlanError, match=r"strips_near: x = 1.125 um: n strips 205 nm apart, under Act_b"):
        placed(kit, "strips_near")


def test_strip_inside_the_edge_margin_is_refused(kit):
    with pytest.raises(PlanError, match=r"edge_near: x = 0.105 um: n strip closer to the cell edge .*\(110 nm\)"):
        placed(kit, "edge_near")


def test_wider_gate_keeps_its_activ_extension_past_a_shared_contact(kit):
    placement = placed(kit, "uneven")
    extension = kit.nm("Gat_a") // 2 + kit.nm("Act_c")
    wide = gate_x(placement, "MN2")
    assert any(box[0] == "n" and box[1] == wide - extension and box[4] - box[2] == 840 for box in placement.activ)


def test_last_contact_may_sit_past_the_contacted_pitch(kit):
    placement = placed(kit, "end_contact")
    contacts = {(item.row, item.net): item.x for item in placement.contacts()}
    assert contacts[("n", "Y")] == contacts[("p", "Y")] == 1080
    assert gate_x(placement, "MN1") == 670
    assert any(box[0] == "n" and box[3] == 1080 + kit.nm("Cnt_a") // 2 + kit.nm("Cnt_c") for box in placement.activ)


def test_last_contact_inside_the_gate_reach_is_refused(kit):
    message = r"end_contact_near: x = 0.760 um: contact Y is 245 nm from MN1, under Gat_a / 2 \+ Cnt_f"
    with pytest.raises(PlanError, match=message):
        placed(kit, "end_contact_near")


def test_gates_need_not_sit_on_the_site_grid(kit):
    placement = placed(kit, "pitch_contacted")
    assert gate_x(placement, "MN1") % row.SITE_WIDTH and placement.width % row.SITE_WIDTH == 0


def test_shared_contacts_take_the_narrower_device_in_both_orders(kit):
    placement = placed(kit, "uneven")
    heights = {(item.row, item.net): item.height for item in placement.contacts() if item.net in ("Y", "Z")}
    assert heights == {("n", "Y"): 300, ("p", "Y"): 300, ("n", "Z"): 300, ("p", "Z"): 300}


# -----------------------------------------------------------------------------
# Devices against the row
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["row_nmos", "row_pmos"])
def test_device_filling_its_row_is_drawn(kit, name):
    limits = row.row_limits(kit)
    layout = assemble(kit, CASES / f"{name}.py")
    spans = {(box.y0, box.y1) for box in layout.canvas.on("Activ")}
    assert (limits.n_bottom, limits.n_top_max) in spans or (limits.p_bottom_min, limits.p_top) in spans


@pytest.mark.parametrize("name, message", [
    ("wide_nmos", r"MN1 W 855 nm does not fit the n row \(NW_d, pSD_j\)"),
    ("wide_pmos", r"MP1 W 1245 nm does not fit the p row \(NW_c, pSD_i\)"),
    ("narrow_nmos", r"MN1 W 145 nm is under Act_a"),
    ("short_gate", r"MN1 L 125 nm is under Gat_a"),
    ("long_gate", r"MN1 L 135 nm is longer than the drawn gate \(Gat_a\)"),
])
def test_device_the_row_cannot_take_names_x_and_rule(kit, name, message):
    with pytest.raises(PlanError, match=rf"{name}: x = 0.515 um: {message}"):
        assemble(kit, CASES / f"{name}.py")


def test_wide_device_contacts_stop_short_of_the_highest_track(kit):
    layout = assemble(kit, CASES / "row_pmos.py")
    chan = channel(kit)
    bottom = min(box.y0 for box in layout.canvas.on("Cont") if 2000 < box.y0 < row.ROW_HEIGHT - 500)
    assert bottom >= chan.metal1[-1] + chan.landing_half + kit.nm("M1_b")


def test_wide_gate_pad_is_kept_off_a_track_beside_its_activ(kit):
    # MN1 reaches 1.44 um, so its pad contact cannot sit on the lowest track
    plan = read_plan(CASES / "row_nmos.py")
    placement = placed(kit, "row_nmos")
    chan, limits = channel(kit), row.row_limits(kit)
    nets = collect(kit, limits, chan, placement, straps(kit, limits, chan, placement))
    request = next(item for item in requests(kit, chan, nets, plan.pins, run_length(kit)) if item.net == "A")
    wiring = Wiring(kit, chan, nets)
    assert not wiring.place(request, "Metal1", 1)
    assert wiring.place(request, "Metal1", 3)


def column_wiring(kit):
    placement = placed(kit, "gate_column")
    chan, limits = channel(kit), row.row_limits(kit)
    nets = collect(kit, limits, chan, placement, straps(kit, limits, chan, placement))
    return Wiring(kit, chan, nets), Request("A", 300, 1200), Request("B", 300, 1200)


def test_n_and_p_gates_in_one_column_keep_gat_b_on_adjacent_tracks(kit):
    # track pitch 0.39 um leaves 0.09 um between the two poly stubs
    wiring, low, high = column_wiring(kit)
    assert wiring.place(low, "Metal1", 1)
    assert not wiring.place(high, "Metal1", 2)


def test_n_and_p_gates_in_one_column_pass_two_tracks_apart(kit):
    wiring, low, high = column_wiring(kit)
    assert wiring.place(low, "Metal1", 1)
    assert wiring.place(high, "Metal1", 3)


def test_device_at_the_least_width_passes_placement(kit):
    # A contact needs Cnt_a plus twice Cnt_c of diffusion, so only placement runs
    assert read_schematic(CASES / "least_nmos.spice").devices["MN1"].w == kit.nm("Act_a")
    placed(kit, "least_nmos")


# -----------------------------------------------------------------------------
# Plan and schematic faults
# -----------------------------------------------------------------------------

def test_device_left_out_of_the_plan_is_named(kit):
    with pytest.raises(PlanError, match=r"unplaced\.py: devices not placed: MP2$"):
        assemble(kit, CASES / "unplaced.py")


def test_garbled_plan_names_the_file(kit):
    with pytest.raises(PlanError, match=r"garbled\.py: N_ROW must be a list of \(x, strip\) pairs"):
        assemble(kit, CASES / "garbled.py")


def test_storage_node_missing_from_the_schematic_names_the_file(kit):
    with pytest.raises(PlanError, match=r"pairs_missing\.py: storage node W is not a net of pairs_missing"):
        assemble(kit, CASES / "pairs_missing.py")


def test_garbled_storage_names_the_file(kit):
    with pytest.raises(PlanError, match=r"pairs_garbled\.py: STORAGE must be a list of node-name groups"):
        assemble(kit, CASES / "pairs_garbled.py")


def test_garbled_schematic_names_the_line(kit):
    with pytest.raises(SchematicError, match=r"garbled_schematic\.spice:6: cannot read"):
        assemble(kit, CASES / "garbled_schematic.py")


def test_missing_schematic_names_the_file(kit):
    with pytest.raises(SchematicError, match=r"no_schematic\.spice: schematic not found"):
        assemble(kit, CASES / "no_schematic.py")


def test_missing_plan_names_the_file(kit, tmp_path):
    with pytest.raises(PlanError, match="cell plan not found"):
        assemble(kit, tmp_path / "absent.py")


def test_pin_that_is_not_a_port_is_refused(kit):
    with pytest.raises(PlanError, match=r"pin_not_port\.py: pin X is not a port of pin_not_port"):
        assemble(kit, CASES / "pin_not_port.py")


def test_pin_run_at_the_cell_edge_drops_towards_its_gates(kit):
    # A long pin net takes Metal3 first. A run at x = 0 lies left of every
    # gate of its net, so its tap is right of the run, inside the cell, and
    # the net's Metal3 keeps Mn_b from the run's access stacks.
    layout = assemble(kit, CASES / "pin_edge.py")
    assert layout.tracks["A"][0] == "Metal3"
    run_end = run_length(kit)
    metal3 = [box for box in layout.canvas.on("Metal3") if box.net == "A"]
    assert min(box.x0 for box in metal3) >= run_end + kit.nm("Mn_b")
    assert min(box.x0 for box in layout.canvas.on("Metal2")) >= 0


def test_pin_run_over_its_own_riser_is_refused(kit):
    with pytest.raises(PlanError, match=r"pin_blocked: x = [0-9.]+ um: pin Y cannot have Metal1 track 2"):
        assemble(kit, CASES / "pin_blocked.py")


# -----------------------------------------------------------------------------
# Track assignment and crossing count
# -----------------------------------------------------------------------------

def spans(count, low=0, high=5000):
    return [Request(f"N{index}", low, high) for index in range(1, count + 1)]


def assigned(kit, items):
    chan = channel(kit)
    return assign_tracks("spans", items, len(chan.metal1), len(chan.metal3), kit.nm("M1_b"), kit.nm("Mn_b"))


def test_channel_holds_three_metal1_and_eight_metal3_tracks(kit):
    chan = channel(kit)
    assert len(chan.metal1) == 3 and len(chan.metal3) == 8


def test_nets_filling_the_metal1_tracks_take_no_metal3(kit):
    tracks = assigned(kit, spans(3))
    assert sorted(tracks.values()) == [("Metal1", 1), ("Metal1", 2), ("Metal1", 3)]


def test_one_net_more_overflows_to_metal3(kit):
    layers = [layer for layer, _ in assigned(kit, spans(4)).values()]
    assert layers.count("Metal1") == 3 and layers.count("Metal3") == 1


def test_one_net_past_both_layers_is_refused_naming_x_and_layer(kit):
    wanted = {item.net: (item.low, item.high) for item in spans(11, 1000)}
    count_crossings("spans", wanted, 3, 8)
    wanted["N12"] = (1000, 5000)
    message = r"spans: x = 1.000 um: 12 nets need a track \(N1 .*\), 3 on Metal1 and 8 on Metal3 .*\(Metal3 full\)"
    with pytest.raises(PlanError, match=message):
        count_crossings("spans", wanted, 3, 8)


def test_nets_whose_spans_touch_never_share_a_track(kit):
    tracks = assigned(kit, [Request("A", 0, 1000), Request("B", 1000 + kit.nm("M1_b") - kit.grid, 2000)])
    assert tracks["A"] != tracks["B"]


def test_nets_a_track_space_apart_may_share_a_track(kit):
    tracks = assigned(kit, [Request("A", 0, 1000), Request("B", 1000 + kit.nm("M1_b"), 2000)])
    assert tracks["A"] == tracks["B"]


def test_rows_past_the_fixed_order_search_take_the_fewest_choices_first(kit):
    # The fixed order spends a budget of 1000 tries without a result on these
    # rows, and the search by fewest choices finishes within the same budget
    plan = read_plan(CASES / "crowded.py")
    placement = place(kit, plan, read_schematic(CASES / "crowded.spice", plan.cell))
    chan, limits = channel(kit), row.row_limits(kit)
    strap_list = straps(kit, limits, chan, placement)
    nets = collect(kit, limits, chan, placement, strap_list)
    wanted = requests(kit, chan, nets, plan.pins, run_length(kit))
    wiring = Wiring(kit, chan, nets, plan.pins)
    tracks = assign_tracks(plan.cell, wanted, len(chan.metal1), len(chan.metal3), kit.nm("M1_b"), kit.nm("Mn_b"),
                           metal1_blocks(kit, chan, strap_list, plan.pins, run_length(kit)),
                           metal3_blocks(kit, chan, plan.pins, run_length(kit)), preferred_tracks(chan, nets),
                           wiring, budget=1000)
    assert sorted(tracks) == sorted(request.net for request in wanted)


# -----------------------------------------------------------------------------
# Tracks named by the plan
# -----------------------------------------------------------------------------

def test_net_takes_the_track_the_plan_names(kit):
    assert assemble(kit, CASES / "chain.py").tracks["Y"] == ("Metal1", 2)
    assert assemble(kit, CASES / "tracks_pinned.py").tracks["Y"] == ("Metal3", 5)


@pytest.mark.parametrize("name, message", [
    ("tracks_unknown", r"tracks_unknown.py: TRACKS names VDD, which needs no track"),
    ("tracks_garbled", r"tracks_garbled.py: track of 'Y' must be .*not \('Metal2', 1\)"),
    ("tracks_range", r"tracks_range.py: Y asks for Metal3 track 9, which the channel lacks"),
])
def test_track_the_plan_cannot_have_names_the_file(kit, name, message):
    with pytest.raises(PlanError, match=message):
        assemble(kit, CASES / f"{name}.py")


class PlaceOrder:
    def __init__(self):
        self.nets = []

    def variants(self, name):
        return [0]

    def mark(self):
        return None

    def undo(self, mark):
        pass

    def place(self, request, layer, track, variant=0):
        self.nets.append(request.net)
        return True


def test_nets_with_plan_tracks_are_placed_first_in_plan_order(kit):
    requests = [Request("C", 0, 1000), Request("A", 2000, 3000, fixed=("Metal3", 2), rank=1),
                Request("B", 4000, 5000, fixed=("Metal3", 4), rank=0)]
    wiring = PlaceOrder()
    tracks = assign_tracks("order", requests, 3, 8, kit.nm("M1_b"), kit.nm("Mn_b"), wiring=wiring)
    assert wiring.nets == ["B", "A", "C"]
    assert tracks == {"B": ("Metal3", 4), "A": ("Metal3", 2), "C": ("Metal1", 1)}


# -----------------------------------------------------------------------------
# Pad sites
# -----------------------------------------------------------------------------

def boxed_pad(kit):
    # gate at 1.000 um between two risers one contact pitch away
    step = kit.nm("Gat_a") // 2 + kit.nm("Cnt_f") + kit.nm("Cnt_a") // 2
    return Pad("N", 1000, "n", ["MN1"], y=1110), {"n": [1000 - step, 1000 + step], "p": []}, step


def test_boxed_pad_takes_a_column_clear_of_risers(kit):
    pad, risers, step = boxed_pad(kit)
    assert spare_sites(kit, pad, risers, {"n": [1000], "p": []}) == [("n", 1000 + 3 * step), ("n", 1000 - 3 * step)]


def test_boxed_pad_never_passes_another_gate_of_its_row(kit):
    pad, risers, step = boxed_pad(kit)
    gates = {"n": [1000, 1000 + 2 * step], "p": []}
    assert spare_sites(kit, pad, risers, gates) == [("n", 1000 - 3 * step)]


def test_spare_column_a_step_inside_the_riser_space_is_not_offered(kit):
    pad, _, step = boxed_pad(kit)
    pitch = kit.nm("Mn_a") + kit.nm("Mn_b")
    risers = {"n": [1000 - step, 1000 + step, 1000 + 3 * step + pitch - kit.grid], "p": []}
    assert spare_sites(kit, pad, risers, {"n": [1000], "p": []}) == [("n", 1000 - 3 * step)]


def wiring_with_pad(kit, spare_x):
    chan = channel(kit)
    pad = Pad("N", 1000, "n", ["MN1"], y=1110, spare=[("n", spare_x)])
    wiring = Wiring(kit, chan, {"N": Net("N", pads=[pad])}, {})
    wiring.metal2.append(("X", (900, 0, 1100, row.ROW_HEIGHT)))
    return wiring, pad


def test_spare_column_inside_the_span_is_used(kit):
    wiring, pad = wiring_with_pad(kit, 1765)
    assert wiring.place(Request("N", 800, 2000), "Metal3", 5)
    assert wiring.sites[id(pad)][:2] == ("n", 1765)


def test_spare_column_outside_the_span_is_not_used(kit):
    wiring, _ = wiring_with_pad(kit, 1765)
    assert not wiring.place(Request("N", 800, 1765), "Metal3", 5)


def test_pad_keeps_m1_b_from_the_straps_of_other_nets(kit):
    chan = channel(kit)
    box = (900, 1005, 1100, 1215)
    for top, expected in ((box[1] - kit.nm("M1_b") + kit.grid, False), (box[1] - kit.nm("M1_b"), True)):
        wiring = Wiring(kit, chan, {}, {}, [Strap("n", 1000, "X", 300, top)])
        assert wiring.clear([box], wiring.metal1, "N", kit.nm("M1_b")) is expected


def test_metal2_beside_another_nets_riser_keeps_mn_b(kit):
    chan = channel(kit)
    riser = (900, 500, 1100, 2000)
    for gap, expected in ((kit.nm("Mn_b") - kit.grid, False), (kit.nm("Mn_b"), True)):
        box = (1100 + gap, 500, 1300 + gap, 2000)
        for first, second in ((riser, box), (box, riser)):
            wiring = Wiring(kit, chan, {}, {})
            wiring.metal2.append(("X", first))
            assert wiring.clear([second], wiring.metal2, "N", kit.nm("Mn_b")) is expected


def shared_pad_wiring(kit):
    chan = channel(kit)
    pad = Pad("N", 1000, "both", ["MN1", "MP1"], y=1110, y_p=2780, rails=[("n", 745), ("p", 745)])
    return Wiring(kit, chan, {"N": Net("N", pads=[pad])}, {}), pad


@pytest.mark.parametrize("variant, site", [(0, ("n", 745)), (1, ("p", 745)), (2, ("n", 1000)), ((0, 3), ("p", 1000))])
def test_site_orders_of_a_shared_pad(kit, variant, site):
    wiring, pad = shared_pad_wiring(kit)
    assert wiring.variants("N") == [0, 1, 2, (0, 1), (0, 2), (0, 3)]
    assert wiring.place(Request("N", 500, 1500), "Metal3", 5, variant)
    assert wiring.sites[id(pad)][:2] == site


class Contacts:
    # placement stand-in that has only the contacts of each row
    def __init__(self, items):
        self.items = items

    def contacts(self, side):
        return [item for item in self.items if item.row == side]


def test_site_beside_another_nets_riser_is_tried_last(kit):
    # Two columns away from the gate, not one, a riser of X leaves the rail
    # site clear and crowds the gate's own column.
    pitch = kit.nm("Mn_a") + kit.nm("Mn_b")
    pad = Pad("N", 1000, "n", ["MN1"], y=1110, rails=[("n", 745)])
    for x, crowded in ((1000 + pitch - kit.grid, {1000}), (1000 + pitch, set())):
        item = Strap("p", x, "X", 0, 0)
        pad.crowded = crowded_sites(kit, pad, Contacts([item]))
        assert pad.crowded == crowded
    pad.crowded = {745}
    assert pad_sites(pad) == [("n", 1000), ("n", 745)]


def test_rail_contacts_do_not_crowd_a_site(kit):
    pad = Pad("N", 1000, "n", ["MN1"], y=1110, rails=[("n", 745)])
    item = Strap("n", 745, "VSS", 0, 0)
    assert crowded_sites(kit, pad, Contacts([item])) == set()


def pin_net_wiring(kit):
    # pin A runs at the left end and its gate is far to the right
    chan = channel(kit)
    pad = Pad("A", 5000, "n", ["MN1"], y=1110, rails=[("n", 4745)])
    runs = {"A": PinRun("A", 90, 2)}
    return Wiring(kit, chan, {"A": Net("A", pads=[pad])}, runs), runs["A"]


def test_run_left_of_its_gates_taps_from_the_right(kit):
    wiring, run = pin_net_wiring(kit)
    step = kit.nm("Mn_a") + kit.nm("Mn_b")
    first = tap_x(kit, run, run_length(kit), right=True)
    assert first > run.start + run_length(kit)
    assert wiring.find_tap("A", run, channel(kit).metal3[0], []) == first
    assert wiring.find_tap("A", run, channel(kit).metal3[0], [], skip=1) == first + step
    assert ("tap", 1) in wiring.variants("A")


def test_pad_site_beside_its_own_tap_is_passed_over(kit):
    # the rail site 0.2 um from the tap would put two risers and two Via2 of
    # one net closer than Mn_b and Vn_b, so the gate's own column is taken
    chan = channel(kit)
    run = PinRun("A", 90, 2)
    first = tap_x(kit, run, run_length(kit), right=True)
    pad = Pad("A", first + 455, "n", ["MN1"], y=1110, rails=[("n", first + 200)])
    wiring = Wiring(kit, chan, {"A": Net("A", pads=[pad])}, {"A": run})
    assert wiring.place(Request("A", 90, first + 700), "Metal3", len(chan.metal3))
    assert wiring.sites[("tap", "A")] == first
    assert wiring.sites[id(pad)][:2] == ("n", first + 455)


def test_pin_net_metal3_stays_off_its_run(kit):
    # a pad site over the run, on a Metal3 track beside the run's track, is
    # not taken; one a step past the run's keep-out is
    wiring, run = pin_net_wiring(kit)
    chan = channel(kit)
    near = min(chan.metal3, key=lambda y: abs(y - chan.metal1[run.track - 1]))
    blocked = wiring.over_run(run, "Metal3", near)
    cap, spacing = kit.nm("V1_a") // 2 + kit.nm("V1_c1"), kit.nm("Mn_b")
    edge = run.start + run_length(kit) + spacing + cap
    assert blocked(edge - kit.grid) and not blocked(edge)
    assert not wiring.over_run(run, "Metal3", chan.metal3[-1])(run.start + 100)
    assert not wiring.over_run(run, "Metal1", near)(run.start + 100)


# -----------------------------------------------------------------------------
# rh_dfrbpq_1 draft
# -----------------------------------------------------------------------------

FLOP = CASES / "dfrbpq_draft.spice"


def draft_requests(kit):
    plan = read_plan(CASES / "dfrbpq_draft.py")
    placement = place(kit, plan, read_schematic(FLOP, "rh_dfrbpq_1"))
    chan, limits, length = channel(kit), row.row_limits(kit), run_length(kit)
    strap_list = straps(kit, limits, chan, placement)
    nets = collect(kit, limits, chan, placement, strap_list)
    wanted = requests(kit, chan, nets, plan.pins, length)
    apply_tracks(plan, chan, wanted)
    blocks = (metal1_blocks(kit, chan, strap_list, plan.pins, length), metal3_blocks(kit, chan, plan.pins, length))
    return plan, placement, chan, nets, wanted, strap_list, blocks


def test_flip_flop_draft_fits_its_area_and_the_crossing_count(kit):
    plan, placement, chan, _, wanted, _, (blocks1, blocks3) = draft_requests(kit)
    assert placement.width <= 67 * row.SITE_WIDTH
    spans = {request.net: (request.low, request.high) for request in wanted}
    count_crossings(plan.cell, spans, len(chan.metal1), len(chan.metal3), blocks1, blocks3)


@pytest.mark.xfail(strict=True, raises=PlanError,
                   reason="listed miss project:assembler:dense_draft, no track assignment found for the draft")
def test_flip_flop_draft_is_routed(kit):
    plan, _, chan, nets, wanted, strap_list, (blocks1, blocks3) = draft_requests(kit)
    wiring = Wiring(kit, chan, nets, plan.pins, strap_list)
    wiring.keep_clear(plan.pins, run_length(kit))
    assign_tracks(plan.cell, wanted, len(chan.metal1), len(chan.metal3), kit.nm("M1_b"), kit.nm("Mn_b"),
                  blocks1, blocks3, preferred_tracks(chan, nets), wiring, budget=200)


# -----------------------------------------------------------------------------
# Rail bands
# -----------------------------------------------------------------------------

def test_metal3_tracks_fill_the_space_between_the_rail_bands(kit):
    floor, ceiling = rail_band(kit)
    tracks = channel(kit).metal3
    assert (floor, ceiling) == (355, 3425)
    assert tracks[0] - kit.nm("Mn_a") // 2 == floor and tracks[-1] + kit.nm("Mn_a") // 2 == ceiling


def band_canvas(kit, layer, bottom):
    canvas = Canvas(kit)
    canvas.add(layer, 0, bottom, 200, bottom + 800, "A")
    return canvas


@pytest.mark.parametrize("layer", ["Metal2", "Metal3"])
def test_metal_at_the_band_edge_passes(kit, layer):
    check_rail_band(kit, band_canvas(kit, layer, rail_band(kit)[0]), "band", 480)


@pytest.mark.parametrize("layer", ["Metal2", "Metal3"])
def test_metal_a_step_inside_the_band_is_refused(kit, layer):
    with pytest.raises(LayoutRuleError, match=rf"band: .*{layer} within 0.355 um of a rail centre \(rail band"):
        check_rail_band(kit, band_canvas(kit, layer, rail_band(kit)[0] - kit.grid), "band", 480)


def test_riser_to_the_lowest_track_stops_at_the_band_edge(kit):
    floor, _ = rail_band(kit)
    lowest = channel(kit).metal3[0]
    assert min(box[1] for box in riser_boxes(kit, 1000, [lowest, lowest + 2000])) == floor
    boxes = riser_boxes(kit, 1000, [lowest, lowest + 400])
    assert min(box[1] for box in boxes) == floor
    landing = [box for box in boxes if box[2] - box[0] > kit.nm("Mn_a")]
    assert landing and landing[0][2] - landing[0][0] == kit.nm("Vn_a") + 2 * kit.nm("Vn_c1")


# -----------------------------------------------------------------------------
# Storage nodes
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["pairs_abc", "pairs_cba"])
def test_node_pairs_are_printed_least_first(kit, capsys, name):
    layout = assemble(kit, CASES / f"{name}.py")
    printed = capsys.readouterr().out
    first, second, distance = layout.pairs[0]
    assert {first, second} == {"X", "Y"}
    assert distance < layout.pairs[1][2] < layout.pairs[2][2]
    assert f"least {first}-{second} {distance:.3f} um" in printed


# -----------------------------------------------------------------------------
# Pin access on the block's Metal2 tracks
# -----------------------------------------------------------------------------

def test_every_placement_finds_a_track_on_each_pin(kit):
    layout = assemble(kit, CASES / "inverter.py")
    assert len(placement_offsets()) == 7
    for net in ("A", "Y"):
        for offset in placement_offsets():
            x, _ = find_access(kit, layout, net, offset)
            assert (x + offset) % 420 == 0


def test_metal2_over_the_run_takes_the_access_away(kit):
    layout = assemble(kit, CASES / "inverter.py")
    x0, y0, x1, y1 = max(layout.pins["A"], key=lambda box: box[2] - box[0])
    layout.canvas.add("Metal2", x0, y0 - 200, x1, y1 + 200, "B")
    assert find_access(kit, layout, "A", 0) is None


# -----------------------------------------------------------------------------
# Own rule checks, one case each side of the limit
# -----------------------------------------------------------------------------

def two_wires(kit, gap):
    canvas = Canvas(kit)
    canvas.add("Metal1", 0, 0, 160, 1000, "A")
    canvas.add("Metal1", 160 + gap, 0, 320 + gap, 1000, "B")
    return canvas


def test_metal1_space_at_the_rule_passes(kit):
    check_layout(kit, two_wires(kit, kit.nm("M1_b")), "space", 480)


def test_metal1_space_under_the_rule_names_it(kit):
    with pytest.raises(LayoutRuleError, match=r"space: column 1: Metal1 closer than M1_b"):
        check_layout(kit, two_wires(kit, kit.nm("M1_b") - kit.grid), "space", 480)


def test_touching_nets_are_a_short(kit):
    with pytest.raises(LayoutRuleError, match="Metal1 joins A and B"):
        check_layout(kit, two_wires(kit, 0), "short", 480)


def test_off_grid_corner_is_refused(kit):
    with pytest.raises(ValueError, match="off the 5 nm grid"):
        Canvas(kit).add("Metal1", 0, 0, 162, 1000, "A")
