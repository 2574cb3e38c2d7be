# =============================================================================
# test_primitives.py          contact columns and gate pads
# =============================================================================

import pytest

from iterchain.kit import default_kit
from iterchain.layout.canvas import Canvas
from iterchain.layout.primitives import contact_column, gate_pad


@pytest.fixture(scope="module")
def kit():
    return default_kit()


def two_contacts_height(kit):
    return 2 * kit.nm("Cnt_c") + 2 * kit.nm("Cnt_a") + kit.nm("Cnt_b")


@pytest.mark.parametrize("extra, count", [(0, 2), (-5, 1)])
def test_contact_column_fills_the_diffusion(kit, extra, count):
    canvas = Canvas(kit)
    height = two_contacts_height(kit) + extra
    first, last = contact_column(canvas, 480, 590, 590 + height, "A")
    contacts = canvas.on("Cont")
    assert len(contacts) == count
    assert first - 590 >= kit.nm("Cnt_c") and 590 + height - last >= kit.nm("Cnt_c")


def test_gate_pad_encloses_its_contact_by_cnt_d(kit):
    canvas = Canvas(kit)
    gate_pad(canvas, 960, 1500, "G")
    poly = canvas.region("GatPoly").bbox()
    contact = canvas.region("Cont").bbox()
    assert contact.left - poly.left == contact.bottom - poly.bottom == kit.nm("Cnt_d")
    assert poly.center().x == 960 and poly.center().y == 1500
