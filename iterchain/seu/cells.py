# =============================================================================
# cells.py          storage cells, hold conditions and write sequences
# =============================================================================

from dataclasses import dataclass, field

from iterchain.seu import SeuError


@dataclass(frozen=True)
class Storage:
    name: str
    nodes: tuple
    levels: dict
    clock: tuple
    pairs: tuple = ()
    extra: tuple = ()


@dataclass(frozen=True)
class Cell:
    name: str
    pins: tuple
    clock: str
    data: str
    output: str
    storage: tuple
    ties: dict = field(default_factory=dict)
    buffers: dict = field(default_factory=dict)

    def holding(self, name):
        for storage in self.storage:
            if storage.name == name:
                return storage
        raise SeuError(f"{self.name} has no storage cell {name}")


# -----------------------------------------------------------------------------
# Descriptions
# -----------------------------------------------------------------------------

# levels maps the value of the output to the level of each storage node. clock
# lists the clock levels, 1 ns apart, that write the data and then hold it;
# the last one holds. extra names the nodes outside the ring that are hit like
# a storage node while the cell holds. buffers gives the pin that drives a
# buffer node and whether the node is its complement.

DLHQ = Cell(
    name    = "rh_dlhq_1",
    pins    = ("D", "GATE", "Q"),
    clock   = "GATE",
    data    = "D",
    output  = "Q",
    storage = (
        Storage(name   = "latch",
                nodes  = ("la", "lb", "lc", "ld"),
                levels = {1: (1, 0, 1, 0), 0: (0, 1, 0, 1)},
                clock  = (1, 0),
                pairs  = (("la", "lc"), ("lb", "ld"))),
    ),
    buffers = {"clk_n": ("GATE", True), "clk_p": ("GATE", False),
               "d_n": ("D", True), "d_p": ("D", False)},
)

# The kit flip-flop, a reference for the study. Its master holds while CLK is
# high and its slave while CLK is low; Q follows net5.
DFRBP = Cell(
    name    = "sg13g2_dfrbp_1",
    pins    = ("Q", "Q_N", "CLK", "D", "RESET_B"),
    clock   = "CLK",
    data    = "D",
    output  = "Q",
    ties    = {"RESET_B": 1},
    storage = (
        Storage(name   = "master",
                nodes  = ("net6", "net4"),
                levels = {1: (0, 1), 0: (1, 0)},
                clock  = (0, 1)),
        Storage(name   = "slave",
                nodes  = ("net5", "net2"),
                levels = {1: (1, 0), 0: (0, 1)},
                clock  = (0, 1, 0)),
    ),
    buffers = {"clkneg": ("CLK", True), "clkpos": ("CLK", False)},
)

# Each reset inverter output pulls one node of one storage cell, so it is hit
# with that cell holding (doc/design_review.rst, case 2.1).
DFRBPQ = Cell(
    name    = "rh_dfrbpq_1",
    pins    = ("CLK", "D", "RESET_B", "Q"),
    clock   = "CLK",
    data    = "D",
    output  = "Q",
    ties    = {"RESET_B": 1},
    storage = (
        Storage(name   = "master",
                nodes  = ("ma", "mb", "mc", "md"),
                levels = {1: (1, 0, 1, 0), 0: (0, 1, 0, 1)},
                clock  = (0, 1),
                pairs  = (("ma", "mc"), ("mb", "md")),
                extra  = ("rst_a", "rst_c")),
        Storage(name   = "slave",
                nodes  = ("sa", "sb", "sc", "sd"),
                levels = {1: (1, 0, 1, 0), 0: (0, 1, 0, 1)},
                clock  = (0, 1, 0),
                pairs  = (("sa", "sc"), ("sb", "sd")),
                extra  = ("rst_sa", "rst_sc")),
    ),
    buffers = {"clk_n": ("CLK", True), "clk_p": ("CLK", False), "d_n": ("D", True), "d_p": ("D", False),
               "rst_a": ("RESET_B", True), "rst_c": ("RESET_B", True), "rst_sa": ("RESET_B", True),
               "rst_sc": ("RESET_B", True)},
)

CELLS = {cell.name: cell for cell in (DLHQ, DFRBP, DFRBPQ)}


def cell_description(name):
    if name not in CELLS:
        raise SeuError(f"no SEU description of {name} (known: {' '.join(sorted(CELLS))})")
    return CELLS[name]
