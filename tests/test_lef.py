# =============================================================================
# test_lef.py          LEF abstract of a drawn cell
# =============================================================================

import shutil
from pathlib import Path

import pytest

from iterchain.__main__ import main
from iterchain.kit import default_kit
from iterchain.layout.assembler import assemble
from iterchain.lef import LefError, antenna_areas, write_lef

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
SWAPPED = CASES / "lef" / "swapped.py"


def pin_block(text, pin):
    return text.split(f"  PIN {pin}\n")[1].split(f"  END {pin}")[0]


def test_lef_of_the_inverter():
    layout = assemble(default_kit(), CASES / "assembler" / "inverter.py")
    text = write_lef(layout)
    assert "SIZE 1.920 BY 3.780 ;" in text
    assert "SITE CoreSite ;" in text
    assert "USE POWER ;" in text and "USE GROUND ;" in text
    obstruction = text.split("  OBS\n")[1]
    assert "LAYER Metal2 ;" in obstruction


def test_lef_names_its_generator():
    text = write_lef(assemble(default_kit(), SWAPPED))
    assert text.splitlines()[0] == "# swapped.lef: written by iterchain.lef from the drawn cell"
    assert text.splitlines()[1] == "VERSION 5.8 ;"


def test_lef_pins_sit_on_metal1_with_direction():
    layout = assemble(default_kit(), ROOT / "cells" / "rh_dlhq_1" / "rh_dlhq_1.py")
    text = write_lef(layout)
    for pin, direction in (("D", "INPUT"), ("GATE", "INPUT"), ("Q", "OUTPUT")):
        block = pin_block(text, pin)
        assert f"DIRECTION {direction} ;" in block
        assert "LAYER Metal1 ;" in block and "RECT" in block


def test_lef_directions_come_from_the_schematic():
    # Q drives D here, the reverse of rh_dlhq_1
    text = write_lef(assemble(default_kit(), SWAPPED))
    expected = {"Q": ("INPUT", "SIGNAL"), "D": ("OUTPUT", "SIGNAL"),
                "VDD": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND")}
    for pin, (direction, use) in expected.items():
        block = pin_block(text, pin)
        assert f"DIRECTION {direction} ;" in block, pin
        assert f"USE {use} ;" in block, pin


def test_pin_without_direction_fails():
    layout = assemble(default_kit(), SWAPPED, CASES / "lef" / "swapped_no_direction.spice")
    with pytest.raises(LefError, match=r"^swapped: pin D has no direction"):
        write_lef(layout)


def test_pin_with_unknown_direction_fails():
    layout = assemble(default_kit(), SWAPPED)
    layout.directions = dict(layout.directions, Q="X")
    with pytest.raises(LefError, match=r"^swapped: pin Q has unknown direction 'X'"):
        write_lef(layout)


def test_build_reports_pin_without_direction(tmp_path, capsys):
    cell = tmp_path / "cells" / "swapped"
    cell.mkdir(parents=True)
    shutil.copy(SWAPPED, cell / "swapped.py")
    shutil.copy(CASES / "lef" / "swapped_no_direction.spice", cell / "swapped.spice")

    assert main(["build", "--root", str(tmp_path), "--out", str(tmp_path / "build")]) == 1
    assert "iterchain: swapped: pin D has no direction" in capsys.readouterr().err
    assert not (tmp_path / "build" / "lef" / "swapped.lef").exists()


# -----------------------------------------------------------------------------
# Antenna areas
# -----------------------------------------------------------------------------

def test_input_gate_area_is_w_times_l_of_its_gates():
    layout = assemble(default_kit(), ROOT / "cells" / "rh_dlhq_1" / "rh_dlhq_1.py")
    block = pin_block(write_lef(layout), "D")
    # MN3, MP3, MN6 and MP6, 0.85, 1.24, 0.55 and 0.84 um wide, 0.13 um long
    assert "ANTENNAGATEAREA 0.4524 LAYER Metal1 ;" in block
    assert "ANTENNADIFFAREA" not in block


def test_output_carries_its_drain_area():
    layout = assemble(default_kit(), SWAPPED)
    gate_area, drain_area = antenna_areas(layout, "D")
    block = pin_block(write_lef(layout), "D")
    assert gate_area == 0 and drain_area > 0
    assert f"ANTENNADIFFAREA {drain_area:.4f} LAYER Metal1 ;" in block
    assert "ANTENNAGATEAREA" not in block
