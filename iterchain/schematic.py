# =============================================================================
# schematic.py          reader for the cells' CDL schematics
# =============================================================================

import re
from dataclasses import dataclass
from pathlib import Path


class SchematicError(Exception):
    pass


MODELS     = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
SCALE      = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}
DIRECTIONS = ("I", "O", "B")
SIZE       = re.compile(r"((?:[0-9]+(?:\.[0-9]*)?|\.[0-9]+)(?:e[+-]?[0-9]+)?)([munp]?)")


@dataclass
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    bulk: str
    w: int
    l: int

    def diffusion_nets(self):
        return {self.drain, self.source}


@dataclass
class Schematic:
    path: Path
    name: str
    ports: list
    pin_directions: dict
    devices: dict


def to_nm(text, path, line_number):
    match = SIZE.fullmatch(text.strip().lower())
    if not match:
        raise SchematicError(f"{path}:{line_number}: cannot read the size {text!r}")
    return round(float(match.group(1)) * SCALE[match.group(2)] * 1e9)


def read_schematic(path, cell=None):
    path = Path(path)
    if not path.is_file():
        raise SchematicError(f"{path}: schematic not found")

    name = None
    ports = []
    directions = {}
    devices = {}
    device_lines = {}
    ended = False
    for number, raw in enumerate(path.read_text().splitlines(), start=1):
        line = raw.strip()
        if line.upper().startswith("*.PININFO"):
            if name is None or ended:
                raise SchematicError(f"{path}:{number}: *.PININFO outside the .SUBCKT")
            read_pininfo(line.split()[1:], ports, directions, path, number)
            continue
        if not line or line.startswith("*"):
            continue

        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if name is not None:
                raise SchematicError(f"{path}:{number}: a second .SUBCKT")
            if len(words) < 2:
                raise SchematicError(f"{path}:{number}: .SUBCKT without a name")
            name, ports = words[1], words[2:]
        elif keyword == ".ends":
            ended = True
        elif keyword.startswith("m"):
            if name is None or ended:
                raise SchematicError(f"{path}:{number}: device outside the .SUBCKT")
            key = words[0].upper()
            if key in device_lines:
                raise SchematicError(f"{path}:{number}: device {words[0]} is already defined "
                                     f"on line {device_lines[key]}")
            device_lines[key] = number
            devices[words[0]] = read_device(words, path, number)
        else:
            raise SchematicError(f"{path}:{number}: cannot read {line!r}")

    if name is None or not ended:
        raise SchematicError(f"{path}: no complete .SUBCKT")
    if cell and name != cell:
        raise SchematicError(f"{path}: holds {name}, not {cell}")
    if not devices:
        raise SchematicError(f"{path}: {name} has no devices")
    return Schematic(path, name, ports, directions, devices)


def read_pininfo(items, ports, directions, path, number):
    for item in items:
        pin, colon, direction = item.partition(":")
        if not colon or not direction:
            raise SchematicError(f"{path}:{number}: pin {pin} has no direction")
        if direction.upper() not in DIRECTIONS:
            raise SchematicError(f"{path}:{number}: pin {pin} has direction {direction}, "
                                 f"not one of {' '.join(DIRECTIONS)}")
        if pin not in ports:
            raise SchematicError(f"{path}:{number}: pin {pin} is not a port of the .SUBCKT")
        directions[pin] = direction.upper()


def read_device(words, path, number):
    if len(words) < 6:
        raise SchematicError(f"{path}:{number}: device line too short")
    name, drain, gate, source, bulk, model = words[:6]
    if model not in MODELS:
        raise SchematicError(f"{path}:{number}: {name} uses model {model}, not one of {sorted(MODELS)}")

    params = {}
    for item in words[6:]:
        key, equals, value = item.partition("=")
        if not equals:
            raise SchematicError(f"{path}:{number}: cannot read parameter {item!r}")
        params[key.lower()] = value
    for key in ("w", "l"):
        if key not in params:
            raise SchematicError(f"{path}:{number}: {name} has no {key}")
    for key in ("m", "ng"):
        if key in params and params[key] != "1":
            raise SchematicError(f"{path}:{number}: {name} has {key}={params[key]}, the assembler draws single devices")

    return Device(name, MODELS[model], drain, gate, source, bulk,
                  to_nm(params["w"], path, number), to_nm(params["l"], path, number))
