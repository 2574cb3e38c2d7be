# =============================================================================
# ngspice.py          one ngspice run in its own folder
# =============================================================================

import os
import re
import shutil
import subprocess
from pathlib import Path

from iterchain.characterise import CharacteriseError
from iterchain.kit import KitError, pdk_root

RESULT = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)",
                    re.MULTILINE)

# A run that has not ended long after its fixed step count is taken as hung
HANG_SECONDS = 900


def spiceinit():
    try:
        root = pdk_root()
    except KitError as error:
        raise CharacteriseError(str(error))
    path = root / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise CharacteriseError(f"{path}: the kit's .spiceinit is missing")
    return path


def header(corner, title):
    """Title, models, temperature and supply of a deck."""
    return "\n".join([
        title,
        f".lib cornerMOSlv.lib mos_{corner.process}",
        ".include cell.spice",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
        "VDD vdd 0 {vdd}",
        "VSS vss 0 0",
        "",
    ])


def run(folder, deck, netlist, expected, context):
    """Run deck in folder and return every "name = value" that it prints.

    Every name in expected must be printed, otherwise the run fails with a
    message that starts with context (cell, arc and grid point).
    """
    ngspice = shutil.which("ngspice")
    if not ngspice:
        raise CharacteriseError(f"{context}: ngspice is not on PATH")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(spiceinit(), folder / ".spiceinit")
    (folder / "cell.spice").write_text(netlist.text)
    (folder / "deck.cir").write_text(deck)

    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        result = subprocess.run([ngspice, "-b", "deck.cir"], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=HANG_SECONDS)
    except subprocess.TimeoutExpired:
        raise CharacteriseError(f"{context}: ngspice did not end in {HANG_SECONDS} s ({folder})")
    (folder / "run.out").write_text(result.stdout + result.stderr)

    output = result.stdout + result.stderr
    if result.returncode != 0:
        raise CharacteriseError(f"{context}: ngspice exit {result.returncode} ({folder / 'run.out'})")
    for line in output.splitlines():
        lowered = line.lower()
        if "timestep too small" in lowered or "singular matrix" in lowered or "no convergence" in lowered:
            raise CharacteriseError(f"{context}: {line.strip()} ({folder / 'run.out'})")

    values = {}
    for name, value in RESULT.findall(output):
        values[name] = float(value)
    missing = [name for name in expected if name not in values]
    if missing:
        raise CharacteriseError(f"{context}: ngspice printed no {', '.join(missing[:4])} "
                                f"({folder / 'run.out'})")
    return values
