import pytest

from jutrack import template as tp
from jutrack.pcells.chain import END, PITCH, Device, chain


def test_column_pitch_of_a_full_finger():
    device = Device("pmos", 1.00, 0.13)
    assert not device.narrow
    assert device.contacts[1] - device.contacts[0] == pytest.approx(PITCH + 0.13)


@pytest.mark.parametrize("width, narrow", [(0.30, False), (0.29, True), (0.15, True)])
def test_narrow_below_the_contact_pad(width, narrow):
    assert Device("pmos", width, 0.13).narrow is narrow


def test_narrow_gate_lies_gat_d_from_both_pads():
    device = Device("pmos", 0.15, 1.00)
    left, right = device.contacts
    gate = device.gates[0]
    assert gate - 0.50 - (left + END / 2) == pytest.approx(tp.RULES["Gat.d"])
    assert (right - END / 2) - (gate + 0.50) == pytest.approx(tp.RULES["Gat.d"])


def test_narrow_channel_centred_on_its_pads():
    strip = chain("pmos", 0.0, tp.PMOS_TOP, [(0.15, 0.13, 1)])
    device = strip.devices[0]
    assert device.height == pytest.approx(END)
    assert device.bottom - device.y == pytest.approx((END - 0.15) / 2)
    assert device.top == pytest.approx(device.bottom + 0.15)
