# =============================================================================
# grid.py          index grids, thresholds and corners
# =============================================================================

import tomllib
from dataclasses import dataclass
from pathlib import Path

from iterchain.characterise import CharacteriseError

# -----------------------------------------------------------------------------
# Index values, ns and pF, taken from the sg13g2_stdcell grids
# -----------------------------------------------------------------------------

SLEWS       = (0.0186, 0.0966, 0.3294, 1.263, 2.5074)
LOADS       = (0.001, 0.0234, 0.0648, 0.18, 0.3)
CONSTRAINTS = (0.0186, 0.51636, 2.5074)

# Kit thresholds: delay at 50 %, slew from 20 % to 80 % of the swing
DELAY_LEVEL = 0.5
SLEW_LOW    = 0.2
SLEW_HIGH   = 0.8

# Side inputs that no table indexes switch with the kit's smallest slew
SIDE_SLEW   = 0.0186

# Search limits
PUSH_OUT          = 1.10
SETTLED           = 0.10
SEARCH_RESOLUTION = 1e-12
SEARCH_TRIALS     = 24


def ramp(slew):
    """Full-swing time of a straight ramp whose 20 % to 80 % time is slew."""
    return slew / (SLEW_HIGH - SLEW_LOW)


# -----------------------------------------------------------------------------
# Corners, from the specification's limits file
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def read_corners(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise CharacteriseError(f"{path}: cannot read the corners ({error.strerror})")
    except tomllib.TOMLDecodeError as error:
        raise CharacteriseError(f"{path}: garbled limits file ({error})")

    corners = []
    for entry in data.get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
        except (KeyError, TypeError, ValueError) as error:
            raise CharacteriseError(f"{path}: corner {entry.get('name', '?')} is incomplete ({error})")
        if corner.process not in ("tt", "ss", "ff", "sf", "fs"):
            raise CharacteriseError(f"{path}: corner {corner.name} has no MOS process {corner.process!r}")
        corners.append(corner)
    if not corners:
        raise CharacteriseError(f"{path}: no [[corner]]")
    return corners
