# =============================================================================
# spice.py          ngspice runs and their waveform files
# =============================================================================

import re
from pathlib import Path

from iterchain.characterise import ngspice
from iterchain.seu import SeuError
from iterchain.seu.deck import WAVES

ERROR = re.compile(r"^\s*(error|.*\berror:)", re.IGNORECASE)


def simulate(folder, deck, netlist, expected, context):
    """Run deck in folder; any error line from ngspice voids the run."""
    values = ngspice.run(folder, deck, netlist, expected, context)
    log = Path(folder) / "run.out"
    for line in log.read_text().splitlines():
        if ERROR.match(line):
            raise SeuError(f"{context}: {line.strip()} ({log})")
    return values


def read_waves(folder, context):
    """Columns of the wrdata file: time, then one output voltage per column."""
    path = Path(folder) / WAVES
    if not path.is_file():
        raise SeuError(f"{context}: ngspice wrote no {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words or number == 1:
            continue
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise SeuError(f"{context}: {path}:{number}: cannot read {line.strip()!r}")
    if len(rows) < 2:
        raise SeuError(f"{context}: {path} holds no waveform")
    return [list(column) for column in zip(*rows)]
