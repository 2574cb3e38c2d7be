# =============================================================================
# latch.py          decks and measurements of a DICE latch
# =============================================================================

from dataclasses import dataclass

from iterchain.characterise import CharacteriseError
from iterchain.characterise.grid import (CONSTRAINTS, DELAY_LEVEL, LOADS, PUSH_OUT, SETTLED,
                                         SIDE_SLEW, SLEW_HIGH, SLEW_LOW, SLEWS, ramp)
from iterchain.characterise.ngspice import header
from iterchain.characterise.search import grid_guesses, search_block, search_result

NS = 1e-9
PF = 1e-12

# Settling time after an output edge, long enough for 300 fF at the slow corner
SETTLE = 8 * NS
STEP = "10p"
SEARCH_MAX_STEP = "40p"

# The default charge tolerance of 10 fC is large against a node of a few fF,
# so the step control would pass over Q's glitch in a hold trial and misplace
# its crossing in a setup trial. The searches judge Q at 1 fF and tighten it.
SEARCH_OPTIONS = ".option chgtol=1e-17 trtol=1"


@dataclass(frozen=True)
class Job:
    """One ngspice run: its deck, the names it must print and how to read them."""

    key: tuple
    deck: str
    expected: tuple
    context: str


def seconds(value):
    return f"{value:.6e}"


def pwl(points):
    return "pwl(" + " ".join(f"{seconds(time)} {level}" for time, level in points) + ")"


def edge(points, centre, level, slew):
    """Append a straight ramp from the last level to level, centred on centre."""
    half = ramp(slew) / 2
    previous = points[-1][1]
    points += [(centre - half, previous), (centre + half, level)]
    return points


def instance(cell, netlist, index, nets):
    ports = " ".join(nets[port] for port in netlist.ports)
    return f"X{index} {ports} {cell.name}"


def levels(corner):
    vdd = corner.vdd
    return {"mid": DELAY_LEVEL * vdd, "low": SLEW_LOW * vdd, "high": SLEW_HIGH * vdd,
            "near0": SETTLED * vdd, "near1": (1 - SETTLED) * vdd}


def supply(index):
    return f"VDD{index} vdd{index} 0 {{vdd}}"


def single_instance(cell, netlist):
    """One instance on nets d, gate and q with its own supply and 1 fF on Q."""
    nets = {cell.data: "d", cell.enable: "gate", cell.output: "q", "VDD": "vdd0", "VSS": "vss"}
    return [supply(0), instance(cell, netlist, 0, nets), "CL0 q 0 1f"]


def captured(level, rising, stop):
    """Trial lines that set ok when Q is past 50 % at tchk and settled at stop."""
    compare = ">=" if rising else "<="
    settled = f"qe >= {level['near1']}" if rising else f"qe <= {level['near0']}"
    return ["meas tran qa find v(q) at=$&tchk",
            f"meas tran qe find v(q) at={seconds(stop - 0.02 * NS)}",
            "let ok = 0",
            f"if qa {compare} {level['mid']}",
            f"  if {settled}",
            "    let ok = 1",
            "  end",
            "end"]


def keep(name):
    """Move a measured vector into the const plot before the next analysis drops it."""
    return [f"set skept = $&{name}", "destroy all", f"let {name} = $skept"]


# -----------------------------------------------------------------------------
# Delay, slew and output energy: one deck for each arc and input slew
# -----------------------------------------------------------------------------

def delay_job(cell, netlist, corner, arc, slew_index):
    slew = SLEWS[slew_index]
    vdd = corner.vdd
    level = levels(corner)
    side = ramp(SIDE_SLEW * NS)
    rise = ramp(slew * NS)

    if arc == cell.data:
        first = 0.2 * NS + rise / 2
        second = first + rise + SETTLE
        stop = second + rise / 2 + SETTLE
        gate = [(0, "{vdd}")]
        data = edge(edge([(0, 0)], first, "{vdd}", slew * NS), second, 0, slew * NS)
        windows = ((first - rise / 2 - 0.05 * NS, second - rise / 2 - 0.05 * NS),
                   (second - rise / 2 - 0.05 * NS, stop - 0.05 * NS))
        trigger = ("v(d)", "rise=1", "v(d)", "fall=1")
    else:
        close = 0.2 * NS
        first = close + 0.6 * NS + rise / 2
        reclose = first + rise / 2 + SETTLE + side / 2
        second = reclose + 0.6 * NS + rise / 2
        stop = second + rise / 2 + SETTLE
        gate = edge([(0, "{vdd}")], close, 0, SIDE_SLEW * NS)
        gate = edge(gate, first, "{vdd}", slew * NS)
        gate = edge(gate, reclose, 0, SIDE_SLEW * NS)
        gate = edge(gate, second, "{vdd}", slew * NS)
        data = edge([(0, 0)], close + 0.3 * NS, "{vdd}", SIDE_SLEW * NS)
        data = edge(data, reclose + 0.3 * NS, 0, SIDE_SLEW * NS)
        windows = ((first - rise / 2 - 0.05 * NS, reclose - side / 2 - 0.05 * NS),
                   (second - rise / 2 - 0.05 * NS, stop - 0.05 * NS))
        trigger = ("v(gate)", "rise=1", "v(gate)", "rise=2")

    lines = [header(corner, f"{cell.name} {arc} to {cell.output}, slew {slew} ns"),
             f"VG gate 0 {pwl(gate)}", f"VD d 0 {pwl(data)}"]
    for index, load in enumerate(LOADS):
        nets = {cell.data: "d", cell.enable: "gate", cell.output: f"q{index}",
                "VDD": f"vdd{index}", "VSS": "vss"}
        lines += [supply(index), instance(cell, netlist, index, nets), f"CL{index} q{index} 0 {load}p"]

    (rise_start, rise_stop), (fall_start, fall_stop) = windows
    control = [".control", "set num_threads=1", f"tran {STEP} {seconds(stop)}"]
    expected = []
    for index in range(len(LOADS)):
        out = f"v(q{index})"
        control += [
            f"meas tran cr{index} trig {trigger[0]} val={level['mid']} {trigger[1]} "
            f"targ {out} val={level['mid']} rise=1",
            f"meas tran tr{index} trig {out} val={level['low']} rise=1 targ {out} val={level['high']} rise=1",
            f"meas tran cf{index} trig {trigger[2]} val={level['mid']} {trigger[3]} "
            f"targ {out} val={level['mid']} fall=1",
            f"meas tran tf{index} trig {out} val={level['high']} fall=1 targ {out} val={level['low']} fall=1",
            f"meas tran qr{index} integ i(vdd{index}) from={seconds(rise_start)} to={seconds(rise_stop)}",
            f"meas tran qf{index} integ i(vdd{index}) from={seconds(fall_start)} to={seconds(fall_stop)}",
            f"meas tran ia{index} find i(vdd{index}) at={seconds(rise_start)}",
            f"meas tran ib{index} find i(vdd{index}) at={seconds(rise_stop)}",
            f"meas tran ic{index} find i(vdd{index}) at={seconds(fall_stop)}",
        ]
        expected += [f"{name}{index}" for name in ("cr", "tr", "cf", "tf", "qr", "qf", "ia", "ib", "ic")]
    control += [".endc", ".end", ""]

    context = f"{cell.name}/{corner.name}: arc {arc} to {cell.output}, slew {slew} ns"
    job = Job(("delay", arc, slew_index), "\n".join(lines + control), tuple(expected), context)
    return job, windows


def read_delay(values, windows, vdd):
    """Delay, slew (ns) and internal energy (pJ) for each load of one row."""
    (rise_start, rise_stop), (fall_start, fall_stop) = windows
    row = []
    for index, load in enumerate(LOADS):
        leak_rise = (values[f"ia{index}"] + values[f"ib{index}"]) / 2 * (rise_stop - rise_start)
        leak_fall = (values[f"ib{index}"] + values[f"ic{index}"]) / 2 * (fall_stop - fall_start)
        rise_energy = -vdd * (values[f"qr{index}"] - leak_rise) - load * PF * vdd * vdd
        fall_energy = -vdd * (values[f"qf{index}"] - leak_fall)
        row.append({
            "cell_rise": values[f"cr{index}"] / NS,
            "rise_transition": values[f"tr{index}"] / NS,
            "cell_fall": values[f"cf{index}"] / NS,
            "fall_transition": values[f"tf{index}"] / NS,
            "rise_power": rise_energy / PF,
            "fall_power": fall_energy / PF,
        })
    return row


# -----------------------------------------------------------------------------
# Setup and hold against the closing edge of the enable
# -----------------------------------------------------------------------------

def constraint_job(cell, netlist, corner, kind, data_edge):
    """Setup or hold of a rising (data_edge 1) or falling (0) data edge, 3 by 3 points."""
    level = levels(corner)
    vdd = corner.vdd
    start, final = (0, vdd) if data_edge else (vdd, 0)

    # The sources are placeholders that every point and trial alters, because
    # an alter needs no reset of the circuit, which costs as much as a trial.
    lines = [header(corner, f"{cell.name} {kind} of {cell.data} {'rising' if data_edge else 'falling'}"),
             SEARCH_OPTIONS,
             f"VG gate 0 pwl(0 {vdd} 1e-9 {vdd} 1.1e-9 0)",
             f"VD d 0 pwl(0 {start} 1e-9 {start} 1.1e-9 {final})",
             *single_instance(cell, netlist)]

    control = [".control", "set num_threads=1"]
    expected = []
    ramps = [ramp(slew * NS) for slew in CONSTRAINTS]
    sign = "-" if kind == "setup" else "+"
    for (constrained_index, related_index), guess, width in grid_guesses(ramps, ramps):
        tag = f"{constrained_index}{related_index}"
        data_ramp, gate_ramp = ramps[constrained_index], ramps[related_index]

        # The closing edge leaves room for the reference D edge ahead of it,
        # and the run ends once Q has settled after it.
        closing = data_ramp + gate_ramp / 2 + 2.5 * NS
        stop = closing + gate_ramp / 2 + 4 * NS
        data_edge_lines = [f"let sd0 = {seconds(closing)} {sign} st - {seconds(data_ramp / 2)}",
                           f"let sd1 = {seconds(closing)} {sign} st + {seconds(data_ramp / 2)}",
                           f"alter @vd[pwl] = [ 0 {start} $&sd0 {start} $&sd1 {final} ]"]
        control.append(f"alter @vg[pwl] = [ 0 {vdd} {seconds(closing - gate_ramp / 2)} {vdd} "
                       f"{seconds(closing + gate_ramp / 2)} 0 ]")
        run = f"tran {STEP} {seconds(stop)} 0 {SEARCH_MAX_STEP}"
        if kind == "setup":
            edge_word = "rise=1" if data_edge else "fall=1"
            control += [f"let st = {seconds(data_ramp / 2 + gate_ramp / 2 + 1.5 * NS)}",
                        *data_edge_lines, run,
                        f"meas tran ref{tag} trig v(d) val={level['mid']} {edge_word} "
                        f"targ v(q) val={level['mid']} {edge_word}",
                        *keep(f"ref{tag}")]
            trial = [run,
                     f"let tchk = {seconds(closing)} - st + {PUSH_OUT} * ref{tag}",
                     f"if tchk > {seconds(stop - 0.02 * NS)}",
                     f"  let tchk = {seconds(stop - 0.02 * NS)}",
                     "end",
                     *captured(level, data_edge, stop)]
        else:
            extreme = "max" if data_edge else "min"
            bound = f"qx <= {level['near0']}" if data_edge else f"qx >= {level['near1']}"
            trial = [run,
                     f"meas tran qx {extreme} v(q) from={seconds(0.5 * NS)} to={seconds(stop - 0.02 * NS)}",
                     "let ok = 0",
                     f"if {bound}",
                     "  let ok = 1",
                     "end"]
        control += search_block(tag, data_edge_lines, guess, width, trial)
        expected.append(f"found_{tag}")
    control += [".endc", ".end", ""]

    name = f"{kind}_{'rise' if data_edge else 'fall'}"
    context = f"{cell.name}/{corner.name}: {name} of {cell.data} against {cell.enable}"
    return Job(("constraint", kind, data_edge), "\n".join(lines + control), tuple(expected), context)


def read_constraint(values, context):
    table = []
    for constrained_index, constrained in enumerate(CONSTRAINTS):
        row = []
        for related_index, related in enumerate(CONSTRAINTS):
            tag = f"{constrained_index}{related_index}"
            point = f"{context}, point {constrained} ns by {related} ns"
            row.append(search_result(values, tag, point) / NS)
        table.append(row)
    return table


# -----------------------------------------------------------------------------
# Least high pulse of the enable that still writes the latch
# -----------------------------------------------------------------------------

def pulse_job(cell, netlist, corner):
    level = levels(corner)
    vdd = corner.vdd
    close = 0.2 * NS
    opening = 2 * NS
    stop = opening + 9 * NS
    side = ramp(SIDE_SLEW * NS)
    first = f"0 {vdd} {seconds(close - side / 2)} {vdd} {seconds(close + side / 2)} 0"

    lines = [header(corner, f"{cell.name} least {cell.enable} pulse"),
             SEARCH_OPTIONS,
             f"VG gate 0 pwl({first})",
             f"VD d 0 pwl(0 0 1e-9 0 1.1e-9 {vdd})",
             *single_instance(cell, netlist)]

    control = [".control", "set num_threads=1"]
    expected = []
    ramps = [ramp(slew * NS) for slew in CONSTRAINTS]
    for written in (1, 0):
        old, new = (0, vdd) if written else (vdd, 0)
        control.append(f"alter @vd[pwl] = [ 0 {old} {seconds(close + 0.3 * NS - side / 2)} {old} "
                       f"{seconds(close + 0.3 * NS + side / 2)} {new} ]")
        for (index, _), guess, width in grid_guesses(ramps, [0], start=0.15e-9):
            tag = f"{written}{index}"
            edge_word = "rise=1" if written else "fall=1"
            gate_ramp = ramps[index]

            # A pulse narrower than its ramps becomes a triangle of the same
            # slopes, whose 50 % points are still tw apart.
            pulse = ["let ph = st / 2",
                     f"if st > {seconds(gate_ramp)}",
                     f"  let ph = {seconds(gate_ramp / 2)}",
                     "end",
                     f"let pt = {vdd} * (1 + st / {seconds(gate_ramp)}) / 2",
                     f"if pt > {vdd}",
                     f"  let pt = {vdd}",
                     "end",
                     f"let g3 = {seconds(opening - gate_ramp / 2)}",
                     f"let g4 = {seconds(opening)} + ph",
                     f"let g5 = {seconds(opening)} + st - ph + 1e-13",
                     f"let g6 = {seconds(opening + gate_ramp / 2)} + st",
                     f"alter @vg[pwl] = [ {first} $&g3 0 $&g4 $&pt $&g5 $&pt $&g6 0 ]"]
            run = f"tran {STEP} {seconds(stop)} 0 {SEARCH_MAX_STEP}"
            control += [f"let st = {seconds(gate_ramp + 2 * NS)}", *pulse, run,
                        f"meas tran ref{tag} trig v(gate) val={level['mid']} rise=1 "
                        f"targ v(q) val={level['mid']} {edge_word}",
                        *keep(f"ref{tag}")]
            trial = [run,
                     f"let tchk = {seconds(opening)} + {PUSH_OUT} * ref{tag}",
                     *captured(level, written, stop)]
            control += search_block(tag, pulse, fix_tags(guess, written), width, trial, floor=0.01e-9)
            expected.append(f"found_{tag}")
    control += [".endc", ".end", ""]
    context = f"{cell.name}/{corner.name}: least {cell.enable} pulse"
    return Job(("pulse",), "\n".join(lines + control), tuple(expected), context)


def fix_tags(guess, written):
    """Point the guesses of a one-index search at this search's own results."""
    return guess.replace("result_00", f"result_{written}0").replace(
        "result_10", f"result_{written}1").replace("result_20", f"result_{written}2")


def read_pulse(values, context):
    """Least pulse for each slew, the wider of the two written levels."""
    widths = []
    for index, slew in enumerate(CONSTRAINTS):
        both = [search_result(values, f"{written}{index}", f"{context}, slew {slew} ns, writing {written}")
                for written in (1, 0)]
        widths.append(worst(both) / NS)
    return widths


def worst(values):
    """The greatest of several figures, the one that binds a constraint or a capacitance."""
    if not values:
        raise CharacteriseError("no figure to pick the worst of")
    return max(values)


# -----------------------------------------------------------------------------
# Input capacitance and input energy, one instance for each side state
# -----------------------------------------------------------------------------

def input_states(cell, pin):
    """Side states (data, enable, stored q) in which pin toggles."""
    if pin == cell.data:
        return [(None, 0, 0), (None, 0, 1), (None, 1, None)]
    return [(0, None, 0), (1, None, 1), (0, None, 1), (1, None, 0)]


def quiet_states(cell, pin):
    """Side states in which a toggling pin leaves the output alone."""
    if pin == cell.data:
        return [(None, 0, 0), (None, 0, 1)]
    return [(0, None, 0), (1, None, 1)]


def input_sources(cell, index, state, pin, toggle, slew):
    """Sources that write q, set the side inputs and then toggle pin twice."""
    data, enable, stored = state
    side = ramp(SIDE_SLEW * NS)
    close, settle = 0.3 * NS, 0.6 * NS
    vdd = "{vdd}"
    written = stored if stored is not None else 0
    gate = [(0, vdd)]
    lines = []
    if pin == cell.data:
        data_points = [(0, vdd if written else 0)]
        if enable == 0:
            gate = edge(gate, close, 0, SIDE_SLEW * NS)
        if written:
            data_points = edge(data_points, settle, 0, SIDE_SLEW * NS)
        data_points = edge(data_points, toggle[0], vdd, slew)
        data_points = edge(data_points, toggle[1], 0, slew)
    else:
        data_points = [(0, vdd if written else 0)]
        gate = edge(gate, close, 0, SIDE_SLEW * NS)
        if data != written:
            data_points = edge(data_points, settle, vdd if data else 0, SIDE_SLEW * NS)
        gate = edge(gate, toggle[0], vdd, slew)
        gate = edge(gate, toggle[1], 0, slew)
    lines.append(f"VD{index} d{index} 0 {pwl(data_points)}")
    lines.append(f"VG{index} g{index} 0 {pwl(gate)}")
    return lines


def input_job(cell, netlist, corner, pin, purpose):
    """Charge (purpose capacitance) or supply energy (purpose energy) of a toggling pin."""
    if purpose == "capacitance":
        states = [(state, SLEWS[1]) for state in input_states(cell, pin)]
    else:
        states = [(state, slew) for state in quiet_states(cell, pin) for slew in SLEWS]

    longest = max(ramp(slew * NS) for _, slew in states)
    rise_at = 1.2 * NS + longest / 2
    fall_at = rise_at + longest + 3 * NS
    stop = fall_at + longest / 2 + 3 * NS
    windows = ((rise_at - longest / 2 - 0.05 * NS, fall_at - longest / 2 - 0.05 * NS),
               (fall_at - longest / 2 - 0.05 * NS, stop - 0.05 * NS))
    source = "VD" if pin == cell.data else "VG"

    lines = [header(corner, f"{cell.name} {pin} {purpose}")]
    control = [".control", "set num_threads=1", f"tran {STEP} {seconds(stop)}"]
    expected = []
    for index, (state, slew) in enumerate(states):
        lines += input_sources(cell, index, state, pin, (rise_at, fall_at), slew * NS)
        lines += [supply(index),
                  instance(cell, netlist, index, {cell.data: f"d{index}", cell.enable: f"g{index}",
                                                  cell.output: f"q{index}", "VDD": f"vdd{index}",
                                                  "VSS": "vss"}),
                  f"CL{index} q{index} 0 1f"]
        current = f"i({source}{index})" if purpose == "capacitance" else f"i(vdd{index})"
        (rise_start, rise_stop), (fall_start, fall_stop) = windows
        control += [f"meas tran qr{index} integ {current} from={seconds(rise_start)} to={seconds(rise_stop)}",
                    f"meas tran qf{index} integ {current} from={seconds(fall_start)} to={seconds(fall_stop)}",
                    f"meas tran ia{index} find {current} at={seconds(rise_start)}",
                    f"meas tran ib{index} find {current} at={seconds(rise_stop)}",
                    f"meas tran ic{index} find {current} at={seconds(fall_stop)}"]
        expected += [f"{name}{index}" for name in ("qr", "qf", "ia", "ib", "ic")]
    control += [".endc", ".end", ""]
    context = f"{cell.name}/{corner.name}: {pin} {purpose}"
    return Job((purpose, pin), "\n".join(lines + control), tuple(expected), context), states, windows


def read_input(values, states, windows, vdd, purpose):
    """Capacitance (pF) per state, or rise and fall energy (pJ) per state and slew."""
    (rise_start, rise_stop), (fall_start, fall_stop) = windows
    results = []
    for index, (state, slew) in enumerate(states):
        leak_rise = (values[f"ia{index}"] + values[f"ib{index}"]) / 2 * (rise_stop - rise_start)
        leak_fall = (values[f"ib{index}"] + values[f"ic{index}"]) / 2 * (fall_stop - fall_start)
        rise = values[f"qr{index}"] - leak_rise
        fall = values[f"qf{index}"] - leak_fall
        if purpose == "capacitance":
            results.append((state, slew, abs(rise) / vdd / PF, abs(fall) / vdd / PF))
        else:
            results.append((state, slew, -vdd * rise / PF, -vdd * fall / PF))
    return results


# -----------------------------------------------------------------------------
# Leakage of every state, from one operating point
# -----------------------------------------------------------------------------

def leakage_job(cell, netlist, corner, state):
    """One operating point for one state. With several instances in one deck
    ngspice fell back to gmin stepping, which drops the nodesets, so every
    state gets a deck of its own."""
    data, enable, stored = state
    lines = [header(corner, f"{cell.name} leakage, {cell.when(*state)}"),
             f"VD0 d0 0 {{{'vdd' if data else 0}}}",
             f"VG0 g0 0 {{{'vdd' if enable else 0}}}",
             supply(0),
             instance(cell, netlist, 0, {cell.data: "d0", cell.enable: "g0", cell.output: "q0",
                                         "VDD": "vdd0", "VSS": "vss"})]
    nodesets = [f"v(x0.{node})={corner.vdd if level else 0}" for node, level in cell.storage(stored).items()]
    lines.append(".nodeset " + " ".join(nodesets))
    control = [".control", "set num_threads=1", "op",
               f"let lk = -i(vdd0) * {corner.vdd}", "let qo = v(q0)",
               "echo leak = $&lk", "echo out = $&qo", ".endc", ".end", ""]
    context = f"{cell.name}/{corner.name}: leakage, {cell.when(*state)}"
    return Job(("leakage", state), "\n".join(lines + control), ("leak", "out"), context)


def read_leakage(values, state, vdd, context):
    """Leakage power (pW) of one state; a state that did not hold is an error."""
    output = values["out"]
    stored = state[2]
    if abs(output - (vdd if stored else 0)) > SETTLED * vdd:
        raise CharacteriseError(f"{context}: the state settled with {output:.3f} V on the output")
    return values["leak"] / PF
