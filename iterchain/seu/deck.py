# =============================================================================
# deck.py          transient deck of storage-cell hit cases
# =============================================================================

from dataclasses import dataclass

from iterchain.seu import SeuError
from iterchain.seu.rules import HOLD_TIME, SETTLE, TAU_FALL, TAU_RISE, amplitude, flipped

PHASE    = 1e-9
EDGE     = 50e-12
TOGGLE   = 0.5e-9
HIT      = 1.5e-9
STEP_HIT = 10e-12
WAVES    = "waves.txt"


@dataclass(frozen=True)
class Case:
    key: str
    storage: object
    value: int
    hits: tuple = ()
    charge: float = 0.0
    data_equal: bool = False
    wave: bool = False

    @property
    def levels(self):
        return self.storage.levels[self.value]

    @property
    def closed(self):
        return (len(self.storage.clock) - 1) * PHASE

    @property
    def hit_time(self):
        return self.closed + HIT

    @property
    def check_time(self):
        if not self.hits:
            return self.closed + HOLD_TIME
        return self.hit_time + SETTLE


def pin_level(cell, case, pin):
    if pin == cell.clock:
        return case.storage.clock[-1]
    if pin == cell.data:
        return case.value if case.data_equal else 1 - case.value
    if pin in cell.ties:
        return cell.ties[pin]
    raise SeuError(f"{cell.name}: pin {pin} drives no buffer node that a case can hit")


def node_level(cell, case, node):
    """Level of a node at the time of the hit, which sets the strike type."""
    for storage in cell.storage:
        if node in storage.nodes and storage is case.storage:
            return case.levels[storage.nodes.index(node)]
    if node in cell.buffers:
        pin, inverted = cell.buffers[node]
        return pin_level(cell, case, pin) ^ int(inverted)
    raise SeuError(f"{cell.name}: no level known for node {node} while {case.storage.name} holds")


def pwl(points):
    text = " ".join(f"{time:.6g} {'{vdd}' if level else '0'}" for time, level in points)
    return f"PWL({text})"


def clock_wave(case):
    points = [(0, case.storage.clock[0])]
    for index in range(1, len(case.storage.clock)):
        start = index * PHASE
        points += [(start, case.storage.clock[index - 1]), (start + EDGE, case.storage.clock[index])]
    return pwl(points)


def data_wave(case):
    if case.data_equal:
        return pwl([(0, case.value)])
    toggle = case.closed + TOGGLE
    return pwl([(0, case.value), (toggle, case.value), (toggle + EDGE, 1 - case.value)])


def net(pin, index):
    if pin == "VDD":
        return "vdd"
    if pin == "VSS":
        return "vss"
    return f"{pin.lower()}{index}"


def measure_name(index, node):
    return f"c{index}_{node.lower()}"


def instance(cell, ports, case, index):
    lines = [f"* {case.key}"]
    lines.append(f"Vclk{index} {net(cell.clock, index)} 0 {clock_wave(case)}")
    lines.append(f"Vdata{index} {net(cell.data, index)} 0 {data_wave(case)}")
    for pin, level in cell.ties.items():
        lines.append(f"Vtie{index}_{pin.lower()} {net(pin, index)} 0 {'{vdd}' if level else '0'}")
    lines.append(f"X{index} {' '.join(net(pin, index) for pin in ports)} {cell.name}")

    peak = amplitude(case.charge)
    for number, node in enumerate(case.hits):
        inner = f"x{index}.{node}"
        ends = f"{inner} vss" if node_level(cell, case, node) else f"vdd {inner}"
        lines.append(f"Ihit{index}_{number} {ends} EXP(0 {peak:.6e} {case.hit_time:.6g} "
                     f"{TAU_RISE:.6g} {case.hit_time:.6g} {TAU_FALL:.6g})")
    return lines


def measures(cell, case, index):
    lines = [f"meas tran {measure_name(index, node)} find v(x{index}.{node}) at={case.check_time:.6g}"
             for node in case.storage.nodes]
    lines.append(f"meas tran {measure_name(index, cell.output)} find v({net(cell.output, index)}) "
                 f"at={case.check_time:.6g}")
    return lines


def expected(cell, cases):
    names = []
    for index, case in enumerate(cases):
        names += [measure_name(index, node) for node in case.storage.nodes]
        names.append(measure_name(index, cell.output))
    return names


def deck(cell, ports, cases, header, max_step=STEP_HIT):
    """Deck text for cases, one instance each, after header (models, supply)."""
    missing = [pin for pin in ports if pin not in ("VDD", "VSS")
               and pin not in (cell.clock, cell.data) and pin not in cell.ties
               and pin not in cell.pins]
    if missing:
        raise SeuError(f"{cell.name}: the netlist has pins {' '.join(missing)} that the description lacks")

    stop = max(case.check_time for case in cases) + 0.1e-9
    lines = [header.rstrip("\n"), ""]
    for index, case in enumerate(cases):
        lines += instance(cell, ports, case, index)
    lines += ["", ".control", "set num_threads=1", f"tran {STEP_HIT:.6g} {stop:.6g} 0 {max_step:.6g}"]
    for index, case in enumerate(cases):
        lines += measures(cell, case, index)
    waves = [f"v({net(cell.output, index)})" for index, case in enumerate(cases) if case.wave]
    if waves:
        lines += ["set wr_singlescale", "set wr_vecnames", f"wrdata {WAVES} {' '.join(waves)}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def judge(cell, case, index, values, vdd):
    """Whether case flipped, from the printed measurements."""
    nodes = [values[measure_name(index, node)] for node in case.storage.nodes]
    return flipped(nodes, case.levels, values[measure_name(index, cell.output)], case.value, vdd)
