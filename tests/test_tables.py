import pytest

from jutrack.char import tables

CASE = "tests/cases/tables_case.lib"


def rise_from_a():
    return tables.table(CASE, "CASE_X1", "Y", "A", "cell_rise")


def test_grid_points_are_returned_as_they_are():
    index_1, index_2, rows = rise_from_a()
    assert tables.interpolate(index_1, index_2, rows, 0.1, 0.001) == pytest.approx(10)
    assert tables.interpolate(index_1, index_2, rows, 0.3, 0.021) == pytest.approx(60)


def test_between_points_in_both_directions():
    index_1, index_2, rows = rise_from_a()
    assert tables.interpolate(index_1, index_2, rows, 0.2, 0.001) == pytest.approx(20)
    assert tables.interpolate(index_1, index_2, rows, 0.1, 0.016) == pytest.approx(30)
    assert tables.interpolate(index_1, index_2, rows, 0.2, 0.006) == pytest.approx(25)


def test_past_the_edges_is_linear():
    index_1, index_2, rows = rise_from_a()
    assert tables.interpolate(index_1, index_2, rows, 0.5, 0.001) == pytest.approx(50)
    assert tables.interpolate(index_1, index_2, rows, 0.1, 0.0) == pytest.approx(9)


def test_arc_is_taken_by_its_related_pin():
    index_1, index_2, rows = tables.table(CASE, "CASE_X1", "Y", "B", "cell_rise")
    assert rows[0] == [1, 2, 4]


def test_capacitance():
    assert tables.capacitance(CASE, "CASE_X1", "A") == pytest.approx(0.002)
    with pytest.raises(tables.LibertyError, match="no capacitance"):
        tables.capacitance(CASE, "CASE_X1", "B")


@pytest.mark.parametrize("cell,pin,related,kind,message", [
    ("CASE_X2", "Y", "A", "cell_rise", "no cell"),
    ("CASE_X1", "Z", "A", "cell_rise", "no pin"),
    ("CASE_X1", "Y", "C", "cell_rise", "no cell_rise"),
    ("CASE_X1", "Y", "B", "cell_fall", "no cell_fall"),
    ("CASE_X1", "Y", "A", "cell_fall", "does not fit"),
])
def test_missing_or_garbled_tables_fail(cell, pin, related, kind, message):
    with pytest.raises(tables.LibertyError, match=message):
        tables.table(CASE, cell, pin, related, kind)


def test_unbalanced_braces_fail(tmp_path):
    broken = tmp_path / "broken.lib"
    broken.write_text(open(CASE).read().rsplit("}", 3)[0])
    with pytest.raises(tables.LibertyError, match="unbalanced"):
        tables.table(broken, "CASE_X1", "Y", "A", "cell_rise")


# POWER GROUPS AND THEIR CONDITIONS

POWER = "tests/cases/power_case.lib"


def test_power_groups_keep_their_conditions_in_order():
    found = tables.power_groups(POWER, "CASE_X1", "Y", "A")
    assert [when for when, _ in found] == ["B & (C | D)", "B & !(C | D)"]
    assert found[0][1]["fall"][2] == [[5, 6], [7, 8]]
    assert found[1][1]["rise"][2] == [[10, 20], [30, 40]]
    assert "fall" not in found[1][1]


@pytest.mark.parametrize("related,message", [
    ("B", "has no table"),
    ("C", "does not fit"),
    ("D", "no internal_power"),
])
def test_missing_or_garbled_power_groups_fail(related, message):
    with pytest.raises(tables.LibertyError, match=message):
        tables.power_groups(POWER, "CASE_X1", "Y", related)


@pytest.mark.parametrize("when,state,value", [
    ("B & (C | D)", {"B": 1, "C": 0, "D": 1}, True),
    ("B & (C | D)", {"B": 1, "C": 0, "D": 0}, False),
    ("B & !(C | D)", {"B": 1, "C": 0, "D": 0}, True),
    ("!B & C", {"B": 0, "C": 1}, True),
    ("A | B & C", {"A": 0, "B": 1, "C": 0}, False),
    ("A | B & C", {"A": 1, "B": 0, "C": 0}, True),
    ("B & C | A", {"A": 1, "B": 0, "C": 0}, True),
    ("!!A", {"A": 1}, True),
])
def test_when_follows_liberty_precedence(when, state, value):
    assert tables.holds(when, state) is value


@pytest.mark.parametrize("when,message", [
    ("", "empty"),
    ("A &", "expected more"),
    ("(A | B", "expected \\)"),
    ("A B", "out of place"),
    ("A & | B", "out of place"),
    ("A ^ B", "cannot read"),
    ("A & E", "not a pin"),
])
def test_garbled_when_fails(when, message):
    with pytest.raises(tables.LibertyError, match=message):
        tables.holds(when, {"A": 1, "B": 0})
