# =============================================================================
# netlist.py          reader for the extracted cell netlists
# =============================================================================

from dataclasses import dataclass
from pathlib import Path

from iterchain.characterise import CharacteriseError

DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")


@dataclass(frozen=True)
class Netlist:
    path: Path
    cell: str
    ports: tuple
    text: str
    devices: int


def read_netlist(path, cell, pins):
    """Read the flat netlist of one cell and check its ports against the pin list."""
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"{path}: extracted netlist not found (run signoff extract first)")
    text = path.read_text()

    ports = None
    devices = 0
    ended = False
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if ports is not None:
                raise CharacteriseError(f"{path}:{number}: a second .subckt")
            if len(words) < 2 or words[1] != cell:
                raise CharacteriseError(f"{path}:{number}: .subckt is not {cell}")
            ports = tuple(words[2:])
        elif keyword == ".ends":
            ended = True
        elif ports is None or ended:
            raise CharacteriseError(f"{path}:{number}: line outside the .subckt of {cell}")
        elif keyword.startswith("x"):
            if not any(model in words for model in DEVICES):
                raise CharacteriseError(f"{path}:{number}: {words[0]} is not an sg13_lv device")
            devices += 1
        elif keyword.startswith("c") or keyword.startswith("r"):
            if len(words) < 4:
                raise CharacteriseError(f"{path}:{number}: cannot read {line!r}")
        else:
            raise CharacteriseError(f"{path}:{number}: cannot read {line!r}")

    if ports is None or not ended:
        raise CharacteriseError(f"{path}: no complete .subckt {cell}")
    if not devices:
        raise CharacteriseError(f"{path}: {cell} has no transistors")
    expected = set(pins) | {"VDD", "VSS"}
    if set(ports) != expected:
        raise CharacteriseError(f"{path}: {cell} has ports {' '.join(ports)}, "
                                f"the function needs {' '.join(sorted(expected))}")
    return Netlist(path, cell, ports, text, devices)
