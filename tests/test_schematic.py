# =============================================================================
# test_schematic.py          CDL schematic reader
# =============================================================================

from pathlib import Path

import pytest

from iterchain.schematic import SchematicError, read_schematic

CASES = Path(__file__).parent / "cases" / "schematic"


def test_clean_inverter():
    schematic = read_schematic(CASES / "inverter.spice", "inverter")
    assert schematic.ports == ["A", "Y", "VDD", "VSS"]
    assert schematic.pin_directions == {"A": "I", "Y": "O", "VDD": "B", "VSS": "B"}
    assert sorted(schematic.devices) == ["MN1", "MP1"]
    assert (schematic.devices["MP1"].w, schematic.devices["MP1"].l) == (840, 130)


@pytest.mark.parametrize("case, line, message", [
    ("repeated_device",   9, "device mn1 is already defined on line 7"),
    ("unknown_direction", 6, "pin A has direction X, not one of I O B"),
    ("bare_pin",          6, "pin Y has no direction"),
    ("foreign_pin",       6, "pin Z is not a port of the .SUBCKT"),
    ("early_pininfo",     5, "*.PININFO outside the .SUBCKT"),
    ("garbled_size",      7, "cannot read the size '3.0.0n'"),
])
def test_bad_schematic_names_file_and_line(case, line, message):
    path = CASES / f"{case}.spice"
    with pytest.raises(SchematicError) as caught:
        read_schematic(path)
    assert str(caught.value) == f"{path}:{line}: {message}"
