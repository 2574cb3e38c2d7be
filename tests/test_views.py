# =============================================================================
# test_views.py          Liberty reader, Verilog and comparison views
# =============================================================================

from pathlib import Path

import pytest

from iterchain.characterise.cells import cell_function
from iterchain.libertyfile import LibertyError, read_liberty, table, timing
from iterchain.verilog import latch_model

ROOT = Path(__file__).resolve().parents[1]
TYPICAL = ROOT / "lib" / "rhcells_typ_1p20V_25C.lib"
CASES = ROOT / "tests" / "cases" / "views"


@pytest.fixture(scope="module")
def library():
    return read_liberty(TYPICAL)


# -----------------------------------------------------------------------------
# Reader
# -----------------------------------------------------------------------------

def test_missing_liberty_names_the_file(tmp_path):
    with pytest.raises(LibertyError, match="absent.lib: Liberty file not found"):
        read_liberty(tmp_path / "absent.lib")


def test_unbalanced_liberty_names_the_file():
    with pytest.raises(LibertyError, match="unbalanced.lib: no complete library group"):
        read_liberty(CASES / "unbalanced.lib")


def test_table_at_a_grid_point_and_between(library):
    pin = library.one("cell", "rh_dlhq_1").one("pin", "Q")
    rise = table(timing(pin, "D", "combinational").one("cell_rise"))
    assert rise.at(rise.first[1], rise.second[1]) == rise.values[1][1]
    middle = rise.at((rise.first[1] + rise.first[2]) / 2, rise.second[1])
    assert middle == pytest.approx((rise.values[1][1] + rise.values[2][1]) / 2)


def test_missing_arc_is_refused(library):
    pin = library.one("cell", "rh_dlhq_1").one("pin", "Q")
    with pytest.raises(LibertyError, match="0 falling_edge arcs from GATE"):
        timing(pin, "GATE", "falling_edge")


# -----------------------------------------------------------------------------
# Verilog
# -----------------------------------------------------------------------------

def test_specify_delays_come_from_liberty_in_rise_fall_order(library):
    text = "\n".join(latch_model(cell_function("rh_dlhq_1"), library, TYPICAL))
    pin = library.one("cell", "rh_dlhq_1").one("pin", "Q")
    arc = timing(pin, "D", "combinational")
    rise = table(arc.one("cell_rise")).at(0.0966, 0.0234)
    fall = table(arc.one("cell_fall")).at(0.0966, 0.0234)
    assert abs(rise - fall) > 0.01
    assert f"(D => Q) = ({rise:.3f}, {fall:.3f});" in text
    assert "written by iterchain.verilog" in text


def test_model_of_a_cell_missing_from_liberty_fails(library):
    cell = cell_function("rh_dlhq_1")
    empty = type(library)("library", "empty")
    with pytest.raises(LibertyError, match="0 groups cell"):
        latch_model(cell, empty, TYPICAL)


# -----------------------------------------------------------------------------
# Layout pictures
# -----------------------------------------------------------------------------

def test_picture_of_a_missing_layout_fails(tmp_path):
    from iterchain.picture import PictureError, picture
    with pytest.raises(PictureError, match="absent.gds: layout not found"):
        picture(tmp_path / "absent.gds", tmp_path / "absent.png", 10)


def test_picture_has_the_size_of_the_cell(tmp_path):
    import gdstk
    from iterchain.picture import PIXELS_PER_UM, picture

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("box")
    cell.add(gdstk.rectangle((0, 0), (4.8, 3.78), layer=8, datatype=0))
    library.write_gds(tmp_path / "box.gds")
    picture(tmp_path / "box.gds", tmp_path / "box.png", 4.8)

    header = (tmp_path / "box.png").read_bytes()[:24]
    width = int.from_bytes(header[16:20], "big")
    height = int.from_bytes(header[20:24], "big")
    assert (width, height) == (int(PIXELS_PER_UM * 5.8), int(PIXELS_PER_UM * 4.78))


# -----------------------------------------------------------------------------
# Cells without Liberty
# -----------------------------------------------------------------------------

def test_flip_flop_is_not_characterised_as_a_latch(tmp_path):
    from iterchain.characterise import CharacteriseError
    from iterchain.characterise.__main__ import characterise
    with pytest.raises(CharacteriseError, match="rh_dfrbpq_1: only latches are characterised so far"):
        characterise(ROOT, ["rh_dfrbpq_1"], [], tmp_path, tmp_path, tmp_path, tmp_path, 1)


def test_flip_flop_model_has_reset_and_no_specify(tmp_path, library):
    from iterchain.verilog import write_models
    write_models(["rh_dfrbpq_1"], TYPICAL, tmp_path)
    text = (tmp_path / "rh_dfrbpq_1.v").read_text()
    assert "always @(posedge CLK or negedge RESET_B)" in text
    assert "specify" not in text.split("no specify block")[1]
