import pytest

from tests.timings import (LOADS, SLEWS, arc_tables, buffer_timing, constraints, decap_timing, flop_timing,
                           latch_timing, loaded_latch_timing, loaded_table, table, tie_timing)
from uttile.timing import Constraint, TimingError
from uttile.verilog import write_model

LIBERTY = "uttile_typ_1p20V_25C.lib"


def specify(text):
    lines = text.splitlines()
    return [line.strip() for line in lines[lines.index("  specify") + 1:lines.index("  endspecify")]]


# latch

def test_latch_delays_are_at_the_second_slew_and_load_rise_first():
    lines = specify(write_model(latch_timing(), LIBERTY))

    assert "(D => Q) = (10.1100, 11.1100);" in lines
    assert "(posedge CLK => (Q +: D)) = (20.1100, 21.1100);" in lines


def test_delays_follow_the_point_on_another_grid():
    timing = latch_timing()
    timing.arcs[0].tables = arc_tables(10, (0.0186, 0.05, 0.0966, 1.263, 2.5074), LOADS)

    assert "(D => Q) = (10.2100, 11.2100);" in specify(write_model(timing, LIBERTY))


def test_latch_setup_and_hold_are_the_falling_edge_corner_entries():
    timing = latch_timing()
    # Rising-edge tables as well, so that a model that reads the wrong edge shows.
    timing.constraints += constraints("D", "rising", 60)
    lines = specify(write_model(timing, LIBERTY))

    assert "$setuphold(negedge CLK, posedge D, 30.0000, 32.0000);" in lines
    assert "$setuphold(negedge CLK, negedge D, 31.0000, 33.0000);" in lines


def test_latch_width_is_the_high_pulse_at_the_first_slew():
    lines = specify(write_model(latch_timing(), LIBERTY))

    assert [line for line in lines if line.startswith("$width")] == ["$width(posedge CLK, 40.0000);"]


def test_model_names_its_generator_and_liberty():
    lines = write_model(latch_timing(), LIBERTY).splitlines()

    assert lines[0] == f"// uttile_latch: written by uttile.verilog from {LIBERTY}. Do not edit."
    assert "0.0966 ns input slew and 0.0234 pF load" in lines[1]
    assert "module uttile_latch (D, CLK, Q);" in lines


def test_note_states_the_slews_of_the_setup_and_hold():
    timing = latch_timing()
    rows, columns = (0.05, 0.51636, 1.263), (0.07, 0.51636)
    timing.constraints = [Constraint("D", "CLK", constraint.timing_type, table(30, rows, columns),
                                     table(31, rows, columns)) for constraint in timing.constraints]

    assert "Setup and hold are at 0.05 ns on the data pin and 0.07 ns on the clock" in \
        write_model(timing, LIBERTY).splitlines()[1]


# flop

def test_flop_with_clear_takes_the_rising_clock_and_falling_clear():
    text = write_model(flop_timing("RESET_B"), LIBERTY)
    lines = specify(text)

    assert "module uttile_flop (D, CLK, RESET_B, Q);" in text
    assert "  always @(posedge CLK or negedge RESET_B)" in text
    assert "(posedge CLK => (Q +: D)) = (20.1100, 21.1100);" in lines
    assert "$setuphold(posedge CLK, posedge D, 30.0000, 32.0000);" in lines
    assert "$setuphold(posedge CLK, negedge D, 31.0000, 33.0000);" in lines
    assert "$width(posedge CLK, 40.0000);" in lines
    assert "$width(negedge CLK, 41.0000);" in lines


def test_flop_without_clear_has_no_clear_port():
    text = write_model(flop_timing(), LIBERTY)

    assert "module uttile_flop (D, CLK, Q);" in text
    assert "  always @(posedge CLK)" in text
    assert "RESET_B" not in text


# combinational and constant

def test_buffer_follows_with_buf_and_inverts_with_not():
    text = write_model(buffer_timing(), LIBERTY)

    assert "  buf (CLK, CK);" in text
    assert "  not (CLKB, CK);" in text
    assert "(CK => CLK) = (10.1100, 11.1100);" in specify(text)
    assert "(CK => CLKB) = (20.1100, 21.1100);" in specify(text)


def test_constant_cells_assign_their_levels():
    assert "  assign HI = 1'b1;" in write_model(tie_timing(), LIBERTY)
    assert "module uttile_decap;" in write_model(decap_timing(), LIBERTY)


# errors

@pytest.mark.parametrize("slews, loads, missing", [
    ((0.0186, 0.1, 0.3294, 1.263, 2.5074), LOADS, "slew 0.0966"),
    (SLEWS, (0.001, 0.02, 0.0648, 0.18, 0.3), "load 0.0234"),
])
def test_grid_without_the_delay_point_fails(slews, loads, missing):
    timing = latch_timing()
    timing.arcs[0].tables = arc_tables(10, slews, loads)

    with pytest.raises(TimingError, match=f"the {missing} is not on the table's grid"):
        write_model(timing, LIBERTY)


def test_missing_arc_fails():
    timing = latch_timing()
    timing.arcs = timing.arcs[1:]

    with pytest.raises(TimingError, match="no arc from D to Q"):
        write_model(timing, LIBERTY)


# latch whose constraints take Q's load

def test_loaded_latch_takes_setup_hold_and_width_at_the_delay_load():
    lines = specify(write_model(loaded_latch_timing(), LIBERTY))

    # 0.0234 pF is the second load, layer 1 of the constraints and column 1 of the pulse width
    assert "$setuphold(negedge CLK, posedge D, 30.0010, 32.0010);" in lines
    assert "$setuphold(negedge CLK, negedge D, 31.0010, 33.0010);" in lines
    assert "$width(posedge CLK, 40.0100);" in lines


def test_loaded_latch_note_names_the_load():
    text = write_model(loaded_latch_timing(), LIBERTY)

    assert "on the clock with 0.0234 pF on the output," in text.splitlines()[1]
    assert "and the pulse width at 0.0186 ns at the same load." in text.splitlines()[2]


def test_loaded_latch_without_the_delay_load_fails():
    timing = loaded_latch_timing()
    timing.constraints[0].rise = loaded_table(30, index_3=(0.001, 0.0648, 0.3))

    with pytest.raises(TimingError, match="the load 0.0234 is not on the table's grid 0.001, 0.0648, 0.3"):
        write_model(timing, LIBERTY)
