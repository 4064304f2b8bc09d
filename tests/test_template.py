import pytest

from jutrack import template as tp

STEP = 0.005

# value, direction that breaks the rule, rule it must name
PAST_LIMIT = [
    ("RAIL_WIDTH", None, "Cnt.h"),
    ("TAP_WIDTH", -1, "Cnt.c"),
    ("TAP_CONT_PITCH", None, "Cnt.b"),
    ("TAP_CONT_OFFSET", None, "Cnt.c"),
    ("PSD_TAP_HALF", -1, "pSD.c1"),
    ("PSD_OVERHANG", -1, "pSD.c1"),
    ("PSD_PMOS_TOP", +1, "pSD.d1"),
    ("PSD_PMOS_BOTTOM", None, "pSD.b"),
    ("NWELL_TOP", -1, "NW.e"),
    ("NWELL_OVERHANG", -1, "NW.e"),
    ("NMOS_BOTTOM", -1, "pSD.j"),
    ("NMOS_TOP", +1, "NW.d"),
    ("PMOS_BOTTOM", -1, "NW.c"),
    ("PMOS_TOP", +1, "pSD.i"),
    ("M1_PAD", -1, "V1.c1"),
    ("M2_PIN_WIDTH", -1, "M2.a"),
    ("M2_PIN_LENGTH", None, "M2.d"),
    ("SIDE_CLEARANCE_M1", -1, "M1.b"),
    ("SIDE_CLEARANCE_M2", -1, "M2.b"),
]

# values that sit away from their limit get the limit from the rule itself
EXACT = {
    "RAIL_WIDTH": tp.TAP_WIDTH - STEP,
    "TAP_CONT_PITCH": tp.RULES["Cnt.a"] + tp.RULES["Cnt.b"] - STEP,
    "TAP_CONT_OFFSET": tp.RULES["Cnt.a"] / 2 + tp.RULES["Cnt.c"] - STEP,
    "PSD_PMOS_BOTTOM": tp.PSD_TAP_HALF + tp.RULES["pSD.b"] - STEP,
    "M2_PIN_LENGTH": tp.RULES["M2.d"] / tp.M2_PIN_WIDTH - STEP,
}

# gate ends against the tap strips: value, its Gat.d limit, direction that breaks the rule
GATE_ENDS = [
    ("PMOS_TOP", tp.VDD_Y - tp.TAP_WIDTH / 2 - tp.RULES["Gat.d"] - tp.RULES["Gat.c"], +1),
    ("NMOS_BOTTOM", tp.VSS_Y + tp.TAP_WIDTH / 2 + tp.RULES["Gat.d"] + tp.RULES["Gat.c"], -1),
]


def test_template_meets_kit_rules():
    assert tp.check() == []


@pytest.mark.parametrize("name,sense,rule", PAST_LIMIT)
def test_value_just_past_limit_fails(name, sense, rule):
    value = EXACT[name] if sense is None else getattr(tp, name) + sense * STEP
    assert rule in tp.check(**{name: value})


@pytest.mark.parametrize("name,sense,rule", [row for row in PAST_LIMIT if row[1] is not None])
def test_value_at_limit_holds_the_rule(name, sense, rule):
    assert rule not in tp.check(**{name: getattr(tp, name) - sense * STEP})


@pytest.mark.parametrize("name,limit,sense", GATE_ENDS)
def test_gate_end_at_gat_d_from_the_tap(name, limit, sense):
    assert "Gat.d" not in tp.check(**{name: limit})
    assert "Gat.d" in tp.check(**{name: limit + sense * STEP})


def test_tap_spacing_past_latch_up_rule():
    assert "LU.a" in tp.check(TAP_MAX_SPACING=2 * tp.RULES["LU.a"] + 0.01)
    assert "LU.a" not in tp.check(TAP_MAX_SPACING=2 * tp.RULES["LU.a"])


@pytest.mark.parametrize("rule", ["LU.a", "LU.b"])
def test_tap_spacing_at_the_latch_up_limit(rule):
    assert rule not in tp.check(TAP_MAX_SPACING=2 * tp.RULES[rule])
    assert rule in tp.check(TAP_MAX_SPACING=2 * tp.RULES[rule] + 0.01)


def test_pin_track_offset_just_past_the_side_clearances():
    """A track so close to the cell edge that a pin or its pad meets the neighbour's."""
    pin = tp.SIDE_CLEARANCE_M2 + tp.M2_PIN_WIDTH / 2
    pad = tp.SIDE_CLEARANCE_M1 + tp.M1_PAD / 2
    assert "M2.b" in tp.check(M2_TRACK_OFFSET=pin - STEP)
    assert "M2.b" not in tp.check(M2_TRACK_OFFSET=pin)
    assert "M1.b" in tp.check(M2_TRACK_OFFSET=pad - STEP)
    assert "M1.b" not in tp.check(M2_TRACK_OFFSET=pad)


def test_site_off_track_grid():
    assert "tracks" in tp.check(SITE_HEIGHT=5.00)


def test_unknown_value_is_refused():
    with pytest.raises(KeyError):
        tp.check(NO_SUCH_VALUE=1.0)


def test_device_bands_leave_room_for_x1_drive():
    assert tp.NMOS_TOP - tp.NMOS_BOTTOM >= 0.74
    assert tp.PMOS_TOP - tp.PMOS_BOTTOM >= 1.12


def test_tracks():
    assert tp.m2_track(0) == pytest.approx(0.24)
    assert tp.on_m2_track(0.72)
    assert not tp.on_m2_track(0.725)
    assert not tp.on_m2_track(0.715)
