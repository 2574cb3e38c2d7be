# =============================================================================
# fake_ngspice.py          stand-in ngspice that misbehaves on request
# =============================================================================

import os
import re
import sys
from pathlib import Path

MODE = os.environ["FAKE_NGSPICE"]

deck = Path(sys.argv[-1]).read_text()
names = re.findall(r"^meas tran (\S+)", deck, re.MULTILINE)

if MODE == "exit":
    print("Error: simulation aborted")
    sys.exit(1)
if MODE == "error_line":
    print("Error: unknown subckt: x0 d0 gate0 q0 vdd vss rh_dlhq_1")
    for name in names:
        print(f"{name} = 6.000000e-01")
if MODE == "silent":
    pass
sys.exit(0)
