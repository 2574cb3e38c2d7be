# =============================================================================
# plan.py          cell plan reader
# =============================================================================

import runpy
from dataclasses import dataclass, field
from pathlib import Path

PLAN_KEYS = {"N_ROW", "P_ROW", "PINS", "STORAGE", "SITES", "TRACKS"}
REQUIRED  = ("N_ROW", "P_ROW", "PINS")


class PlanError(Exception):
    pass


@dataclass
class Strip:
    row: str
    x: int
    tokens: list


@dataclass
class PinRun:
    net: str
    start: int
    track: int


@dataclass
class Plan:
    path: Path
    cell: str
    strips: list
    pins: dict
    storage: list = field(default_factory=list)
    sites: int = 0
    tracks: dict = field(default_factory=dict)


def nm(value):
    return round(value * 1000)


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
    for key in REQUIRED:
        if key not in values:
            raise PlanError(f"{path}: plan has no {key}")

    # strips
    strips = []
    for key, row in (("N_ROW", "n"), ("P_ROW", "p")):
        items = values[key]
        if not isinstance(items, (list, tuple)):
            raise PlanError(f"{path}: {key} must be a list of (x, strip) pairs")
        for item in items:
            if (not isinstance(item, (list, tuple)) or len(item) != 2
                    or not isinstance(item[0], (int, float)) or not isinstance(item[1], str)):
                raise PlanError(f"{path}: {key} entry {item!r} is not an (x, strip) pair")
            tokens = item[1].split()
            if len(tokens) < 3 or len(tokens) % 2 == 0:
                raise PlanError(f"{path}: {key} strip {item[1]!r} must alternate net, device, net")
            strips.append(Strip(row, nm(item[0]), tokens))

    # pins
    pins = values["PINS"]
    if not isinstance(pins, dict):
        raise PlanError(f"{path}: PINS must map each pin to (run start x, Metal1 track)")
    runs = {}
    for net, run in pins.items():
        if (not isinstance(net, str) or not isinstance(run, (list, tuple)) or len(run) != 2
                or not isinstance(run[0], (int, float)) or not isinstance(run[1], int)):
            raise PlanError(f"{path}: pin {net!r} needs (run start x, Metal1 track), not {run!r}")
        runs[net] = PinRun(net, nm(run[0]), run[1])

    # storage cells
    storage = values.get("STORAGE", [])
    if (not isinstance(storage, (list, tuple))
            or not all(isinstance(group, (list, tuple)) and len(group) >= 2
                       and all(isinstance(node, str) for node in group) for group in storage)):
        raise PlanError(f"{path}: STORAGE must be a list of node-name groups")

    sites = values.get("SITES", 0)
    if not isinstance(sites, int) or sites < 0:
        raise PlanError(f"{path}: SITES must be a whole number of sites")

    # layer and track a net must take
    tracks = values.get("TRACKS", {})
    if not isinstance(tracks, dict):
        raise PlanError(f"{path}: TRACKS must map nets to (layer, track)")
    for net, choice in tracks.items():
        if (not isinstance(net, str) or not isinstance(choice, (list, tuple)) or len(choice) != 2
                or choice[0] not in ("Metal1", "Metal3") or not isinstance(choice[1], int)):
            raise PlanError(f"{path}: track of {net!r} must be (\"Metal1\" or \"Metal3\", track), not {choice!r}")

    return Plan(path, path.stem, strips, runs, [tuple(group) for group in storage], sites,
                {net: tuple(choice) for net, choice in tracks.items()})
