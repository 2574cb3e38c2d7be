# =============================================================================
# cells.py          function and pin list of each characterised cell
# =============================================================================

from dataclasses import dataclass

from iterchain.characterise import CharacteriseError


@dataclass(frozen=True)
class Latch:
    """Latch that is transparent while its enable is high and stores Q in a DICE cell."""

    name: str
    data: str
    enable: str
    output: str
    nodes: tuple
    footprint: str

    @property
    def inputs(self):
        return (self.data, self.enable)

    @property
    def pins(self):
        return (self.data, self.enable, self.output)

    def storage(self, q):
        """Storage node levels (0 or 1) that hold Q = q; node A equals Q."""
        return {node: (q + index) % 2 for index, node in enumerate(self.nodes)}

    def states(self):
        """Every reachable (data, enable, q) state, in a fixed order."""
        return [(data, enable, q) for data in (0, 1) for enable in (0, 1) for q in (0, 1)
                if not (enable and q != data)]

    def when(self, data, enable, q):
        terms = [(self.data, data), (self.enable, enable), (self.output, q)]
        return "&".join(name if level else f"!{name}" for name, level in terms)


@dataclass(frozen=True)
class Flop:
    """Rising-edge flip-flop with an active-low asynchronous reset."""

    name: str
    clock: str
    data: str
    reset: str
    output: str

    @property
    def inputs(self):
        return (self.clock, self.data, self.reset)

    @property
    def pins(self):
        return (self.clock, self.data, self.reset, self.output)


CELLS = {
    "rh_dlhq_1": Latch("rh_dlhq_1", data="D", enable="GATE", output="Q",
                       nodes=("la", "lb", "lc", "ld"), footprint="rh_dlhq"),
    "rh_dfrbpq_1": Flop("rh_dfrbpq_1", clock="CLK", data="D", reset="RESET_B", output="Q"),
}


def cell_function(name):
    if name not in CELLS:
        raise CharacteriseError(f"{name}: no function is described for this cell")
    return CELLS[name]
