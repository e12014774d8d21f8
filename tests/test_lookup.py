import pytest

from uttile.lookup import TableError, axis, check_table, read, value

SETUP = ("D", "setup_falling", "CLK", "rise_constraint")
CONSTRAINED = "constrained_pin_transition"
RELATED = "related_pin_transition"
LOAD = "related_out_total_output_net_capacitance"


@pytest.fixture
def library(cases):
    return read(cases / "liberty" / "loaded.lib")


def setup_at(library, constrained, related, load):
    table, _ = check_table(library, "case_latch", *SETUP)
    return value(library, table, {CONSTRAINED: constrained, RELATED: related, LOAD: load})


# three axes

def test_grid_point(library):
    # index (1, 0, 1) of values "1.0, 3.0", "1.2, 3.4", "1.8, 4.2", "2.4, 5.0" is the second of the third string
    assert setup_at(library, 0.5, 0.2, 0.201) == pytest.approx(4.2)


def test_middle_of_the_cube_is_the_mean_of_its_corners(library):
    # (1.0 + 3.0 + 1.2 + 3.4 + 1.8 + 4.2 + 2.4 + 5.0) / 8
    assert setup_at(library, 0.3, 0.4, 0.101) == pytest.approx(2.75)


def test_between_points_by_hand(library):
    # along the load a quarter of the way: 1.0 + 0.25 * 2.0 = 1.5 and 1.8 + 0.25 * 2.4 = 2.4, then a quarter of the
    # way along the data slew: 1.5 + 0.25 * 0.9 = 1.725
    assert setup_at(library, 0.2, 0.2, 0.051) == pytest.approx(1.725)


def test_beyond_the_last_load_along_the_end_segment(library):
    # twice the segment past its start: 1.0 + 2 * 2.0
    assert setup_at(library, 0.1, 0.2, 0.401) == pytest.approx(5.0)


def test_related_output_is_reported(library):
    _, related = check_table(library, "case_latch", *SETUP)
    assert related == "Q"
    _, related = check_table(library, "case_latch", "D", "hold_falling", "CLK", "rise_constraint")
    assert related is None


# axis order and two axes

def test_axes_follow_the_template_not_the_order_given(library):
    # hold's template puts the clock's slew first: rows are CLK at 0.2 and 0.6, columns D at 0.1 and 0.5
    table, _ = check_table(library, "case_latch", "D", "hold_falling", "CLK", "rise_constraint")
    assert value(library, table, {CONSTRAINED: 0.5, RELATED: 0.2}) == pytest.approx(-0.3)
    assert value(library, table, {RELATED: 0.6, CONSTRAINED: 0.1}) == pytest.approx(-0.2)


def test_pulse_by_slew_and_load(library):
    table, _ = check_table(library, "case_latch", "CLK", "min_pulse_width", "CLK", "rise_constraint")
    # halfway from 0.101 to 0.301 pF at 0.6 ns: 0.5 + 0.5 * 0.8
    assert value(library, table, {CONSTRAINED: 0.6, LOAD: 0.201}) == pytest.approx(0.9)
    assert value(library, table, {CONSTRAINED: 0.4, LOAD: 0.101}) == pytest.approx(0.4)
    assert axis(library, table, LOAD) == [0.001, 0.101, 0.301]


# refusals

def test_missing_axis_value_and_unknown_axis_fail(library):
    table, _ = check_table(library, "case_latch", *SETUP)
    with pytest.raises(TableError, match=f"no value given for {LOAD}"):
        value(library, table, {CONSTRAINED: 0.1, RELATED: 0.2})
    with pytest.raises(TableError, match="has no axis total_output_net_capacitance"):
        value(library, table, {CONSTRAINED: 0.1, RELATED: 0.2, LOAD: 0.1, "total_output_net_capacitance": 0.1})
    hold, _ = check_table(library, "case_latch", "D", "hold_falling", "CLK", "rise_constraint")
    with pytest.raises(TableError, match=f"has no axis {LOAD}"):
        axis(library, hold, LOAD)


def test_missing_cell_pin_and_group_fail(library):
    with pytest.raises(TableError, match="0 cells nothing"):
        check_table(library, "nothing", *SETUP)
    with pytest.raises(TableError, match="0 pins E"):
        check_table(library, "case_latch", "E", "setup_falling", "CLK", "rise_constraint")
    with pytest.raises(TableError, match="0 timing groups"):
        check_table(library, "case_latch", "D", "setup_rising", "CLK", "rise_constraint")
    with pytest.raises(TableError, match="0 cell_rise tables"):
        check_table(library, "case_latch", "D", "setup_falling", "CLK", "cell_rise")


def garbled(cases, tmp_path, old, new):
    text = (cases / "liberty" / "loaded.lib").read_text()
    assert old in text
    path = tmp_path / "garbled.lib"
    path.write_text(text.replace(old, new, 1))
    return read(path)


@pytest.mark.parametrize("old, new, message", [
    ('"2.4, 5.0"', '"2.4"', "7 values, not 8"),
    ('"1.2, 3.4"', '"1.2, x3.4"', "not a list of numbers"),
    ('index_3 ("0.001, 0.201");\n  }', 'index_3 ("0.201, 0.001");\n  }', "index_3 is empty or does not rise"),
    ("rise_constraint (setup_2x2x2)", "rise_constraint (setup_9x9)", "no template setup_9x9"),
])
def test_garbled_tables_fail(cases, tmp_path, old, new, message):
    library = garbled(cases, tmp_path, old, new)
    with pytest.raises(TableError, match=message):
        setup_at(library, 0.1, 0.2, 0.001)


def test_missing_and_unreadable_files_fail(tmp_path):
    with pytest.raises(TableError, match="missing.lib"):
        read(tmp_path / "missing.lib")
    (tmp_path / "open.lib").write_text("library (x) { cell (y) {")
    with pytest.raises(TableError, match="open.lib"):
        read(tmp_path / "open.lib")
