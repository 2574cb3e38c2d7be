# =============================================================================
# test_lef.py          LEF abstract of a drawn cell
# =============================================================================

from pathlib import Path

from iterchain.kit import default_kit
from iterchain.layout.assembler import assemble
from iterchain.lef import write_lef

CASES = Path(__file__).parent / "cases" / "assembler"


def test_lef_of_the_crossing_cell():
    layout = assemble(default_kit(), CASES / "crossing_7.py")
    text = write_lef(layout)
    assert "SIZE 25.440 BY 3.780 ;" in text
    assert "SITE CoreSite ;" in text
    assert "USE POWER ;" in text and "USE GROUND ;" in text
    obstruction = text.split("  OBS\n")[1]
    assert "LAYER Metal2 ;" in obstruction and "LAYER Metal3 ;" in obstruction
    assert obstruction.count("RECT") >= 7 + 14


def test_lef_pins_sit_on_metal1_with_direction():
    layout = assemble(default_kit(), Path(__file__).parent.parent / "cells" / "rh_dlhq_1" / "rh_dlhq_1.py")
    text = write_lef(layout)
    for pin, direction in (("D", "INPUT"), ("GATE", "INPUT"), ("Q", "OUTPUT")):
        block = text.split(f"  PIN {pin}\n")[1].split(f"  END {pin}")[0]
        assert f"DIRECTION {direction} ;" in block
        assert "LAYER Metal1 ;" in block and "RECT" in block
