import pytest

from tests.timings import (ARC_KEYS, CLOCK_SLEWS, CORNER, DATA_SLEWS, LOADS, SLEWS, arc_tables, buffer_timing,
                           decap_timing, flop_timing, latch_timing, loaded_latch_timing, tie_timing)
from uttile.compare import latch_figures, parse
from uttile.liberty import library_name, write_library
from uttile.lookup import check_table, value


# library readers

def library(tmp_path, *timings):
    path = tmp_path / f"{library_name(CORNER)}.lib"
    path.write_text(write_library(CORNER, timings))
    return parse(path)


def child(parent, kind, *arguments, **attributes):
    """The one group of that kind under parent with these arguments and attributes."""
    found = [group for group in parent.children(kind)
             if (not arguments or group.arguments == list(arguments))
             and all(group.attributes.get(name) == value for name, value in attributes.items())]
    assert len(found) == 1, f"{len(found)} {kind} groups match {arguments} {attributes}"
    return found[0]


def pin(liberty, cell, name):
    return child(child(liberty, "cell", cell), "pin", name)


def numbers(text):
    return [float(value) for value in text.replace(",", " ").split()]


def entries(group, kind):
    return [value for row in child(group, kind).attributes["values"] for value in numbers(row)]


def flat(table):
    return [value for row in table.values for value in row]


def groups(parent):
    for group in parent.groups:
        yield group
        yield from groups(group)


# latch

@pytest.mark.parametrize("related, timing_type, sense", [
    ("D", "combinational", "positive_unate"),
    ("CLK", "rising_edge", "non_unate"),
], ids=["data arc", "clock arc"])
def test_latch_arc_holds_its_tables(tmp_path, related, timing_type, sense):
    timing = latch_timing()
    arc = child(pin(library(tmp_path, timing), "uttile_latch", "Q"), "timing", related_pin=related)

    assert arc.attributes["timing_type"] == timing_type
    assert arc.attributes["timing_sense"] == sense
    for key in ARC_KEYS[:4]:
        assert entries(arc, key) == pytest.approx(flat(timing.arc(related, "Q").tables[key])), key


def test_latch_rise_and_fall_power_are_not_swapped(tmp_path):
    timing = latch_timing()
    output = pin(library(tmp_path, timing), "uttile_latch", "Q")

    for related in ("D", "CLK"):
        power = child(output, "internal_power", related_pin=related)
        assert entries(power, "rise_power") == pytest.approx(flat(timing.arc(related, "Q").tables["rise_power"]))
        assert entries(power, "fall_power") == pytest.approx(flat(timing.arc(related, "Q").tables["fall_power"]))


def test_latch_setup_and_hold_fall_on_the_falling_edge(tmp_path):
    timing = latch_timing()
    data = pin(library(tmp_path, timing), "uttile_latch", "D")

    for kind in ("setup_falling", "hold_falling"):
        group = child(data, "timing", timing_type=kind)
        assert group.attributes["related_pin"] == "CLK"
        assert entries(group, "rise_constraint") == pytest.approx(flat(timing.constraint("D", kind).rise))
        assert entries(group, "fall_constraint") == pytest.approx(flat(timing.constraint("D", kind).fall))


def test_latch_pulse_width_is_the_high_pulse(tmp_path):
    timing = latch_timing()
    clock = pin(library(tmp_path, timing), "uttile_latch", "CLK")

    group = child(clock, "timing", timing_type="min_pulse_width")
    assert group.attributes["related_pin"] == "CLK"
    assert entries(group, "rise_constraint") == pytest.approx(flat(timing.pulse("CLK").high))
    assert not group.children("fall_constraint")


def test_thresholds_are_mid_rail_and_slews_twenty_to_eighty(tmp_path):
    liberty = library(tmp_path, latch_timing())

    for edge in ("rise", "fall"):
        assert liberty.attributes[f"input_threshold_pct_{edge}"] == "50"
        assert liberty.attributes[f"output_threshold_pct_{edge}"] == "50"
        assert liberty.attributes[f"slew_lower_threshold_pct_{edge}"] == "20"
        assert liberty.attributes[f"slew_upper_threshold_pct_{edge}"] == "80"


@pytest.mark.parametrize("rise, fall", [(0.002, 0.004), (0.004, 0.002)])
def test_input_capacitance_is_the_mean_of_rise_and_fall(tmp_path, rise, fall):
    data = pin(library(tmp_path, latch_timing((rise, fall))), "uttile_latch", "D")

    assert float(data.attributes["capacitance"]) == pytest.approx(0.003)
    assert float(data.attributes["rise_capacitance"]) == pytest.approx(rise)
    assert float(data.attributes["fall_capacitance"]) == pytest.approx(fall)


def test_leakage_is_the_mean_and_each_state_has_its_when(tmp_path):
    timing = latch_timing()
    cell = child(library(tmp_path, timing), "cell", "uttile_latch")

    assert float(cell.attributes["cell_leakage_power"]) == pytest.approx(300.0)
    written = [(group.attributes["when"], float(group.attributes["value"])) for group in cell.children("leakage_power")]
    assert written == timing.leakage


def test_pin_limits_are_written(tmp_path):
    liberty = library(tmp_path, latch_timing())

    assert pin(liberty, "uttile_latch", "D").attributes["max_transition"] == "2.5074"
    assert pin(liberty, "uttile_latch", "CLK").attributes["max_transition"] == "1.263"
    assert pin(liberty, "uttile_latch", "Q").attributes["max_capacitance"] == "0.3"


def test_latch_group_names_data_and_enable(tmp_path):
    cell = child(library(tmp_path, latch_timing()), "cell", "uttile_latch")

    latch = child(cell, "latch", "IQ", "IQN")
    assert latch.attributes == {"data_in": "D", "enable": "CLK"}
    assert child(cell, "pin", "CLK").attributes["clock"] == "true"


def test_passive_energy_has_its_when(tmp_path):
    timing = latch_timing()
    clock = pin(library(tmp_path, timing), "uttile_latch", "CLK")

    power = child(clock, "internal_power", when="!D&!Q")
    assert entries(power, "rise_power") == pytest.approx(flat(timing.pin("CLK").passive.rise))
    assert entries(power, "fall_power") == pytest.approx(flat(timing.pin("CLK").passive.fall))


def test_latch_figures_read_the_written_library(tmp_path):
    figures = latch_figures(library(tmp_path, latch_timing()), "uttile_latch")

    # At slew 0.0966 and load 0.0234 the CLK arc reads cell_rise 20.11, cell_fall 21.11, rise_power 24.11 and
    # fall_power 25.11; the clock's passive tables read 52.1 and 53.1 at slew 0.0966. Energies are pJ, figures fJ.
    assert figures == pytest.approx({"area_um2": 12.5, "clock_to_output_ns": 20.61, "writing_edge_fj": 24610.0,
                                     "clock_edge_fj": 52600.0})


# flop

@pytest.mark.parametrize("clear", [None, "RESET_B"])
def test_flop_group_has_a_clear_only_with_a_clear_pin(tmp_path, clear):
    cell = child(library(tmp_path, flop_timing(clear)), "cell", "uttile_flop")

    flop = child(cell, "ff", "IQ", "IQN")
    expected = {"next_state": "D", "clocked_on": "CLK"}
    if clear:
        expected["clear"] = "!RESET_B"
    assert flop.attributes == expected


def test_flop_setup_and_hold_take_the_rising_edge(tmp_path):
    timing = flop_timing("RESET_B")
    data = pin(library(tmp_path, timing), "uttile_flop", "D")

    for kind in ("setup_rising", "hold_rising"):
        group = child(data, "timing", timing_type=kind)
        assert entries(group, "rise_constraint") == pytest.approx(flat(timing.constraint("D", kind).rise))
        assert entries(group, "fall_constraint") == pytest.approx(flat(timing.constraint("D", kind).fall))


def test_flop_pulse_widths_are_high_then_low(tmp_path):
    timing = flop_timing("RESET_B")
    clock = pin(library(tmp_path, timing), "uttile_flop", "CLK")

    group = child(clock, "timing", timing_type="min_pulse_width")
    assert entries(group, "rise_constraint") == pytest.approx(flat(timing.pulse("CLK").high))
    assert entries(group, "fall_constraint") == pytest.approx(flat(timing.pulse("CLK").low))


def test_flop_clear_pin_has_no_timing(tmp_path):
    clear = pin(library(tmp_path, flop_timing("RESET_B")), "uttile_flop", "RESET_B")

    assert clear.attributes["direction"] == "input"
    assert float(clear.attributes["capacitance"]) == pytest.approx(0.00125)
    assert not clear.children("timing")


# combinational

def test_buffer_outputs_follow_and_invert_with_their_own_tables(tmp_path):
    timing = buffer_timing()
    liberty = library(tmp_path, timing)

    for output, function, sense in (("CLK", "CK", "positive_unate"), ("CLKB", "!CK", "negative_unate")):
        group = pin(liberty, "uttile_clock_buffer", output)
        assert group.attributes["function"] == function
        arc = child(group, "timing", related_pin="CK")
        assert arc.attributes["timing_sense"] == sense
        assert arc.attributes["timing_type"] == "combinational"
        for key in ARC_KEYS[:4]:
            assert entries(arc, key) == pytest.approx(flat(timing.arc("CK", output).tables[key])), (output, key)
        power = child(group, "internal_power", related_pin="CK")
        assert entries(power, "rise_power") == pytest.approx(flat(timing.arc("CK", output).tables["rise_power"]))


# constant

def test_tie_cell_has_its_level_and_no_timing(tmp_path):
    cell = child(library(tmp_path, tie_timing()), "cell", "uttile_tiehi")

    assert child(cell, "pin", "HI").attributes == {"direction": "output", "function": "1"}
    assert not [group for group in groups(cell) if group.kind in ("timing", "internal_power")]
    assert float(cell.attributes["cell_leakage_power"]) == pytest.approx(7.0)
    assert child(cell, "leakage_power").attributes == {"value": "7"}


def test_cell_without_outputs_has_only_its_leakage(tmp_path):
    cell = child(library(tmp_path, decap_timing()), "cell", "uttile_decap")

    assert [group.kind for group in cell.groups] == ["leakage_power"]
    assert float(cell.attributes["cell_leakage_power"]) == pytest.approx(9.0)


# library

def test_library_of_every_kind_parses_with_its_cells_in_order(tmp_path):
    liberty = library(tmp_path, tie_timing(), latch_timing(), decap_timing(), buffer_timing(), flop_timing("RESET_B"))

    assert liberty.arguments == ["uttile_typ_1p20V_25C"]
    assert [cell.arguments[0] for cell in liberty.children("cell")] == [
        "uttile_clock_buffer", "uttile_decap", "uttile_flop", "uttile_latch", "uttile_tiehi"]
    assert liberty.attributes["nom_voltage"] == "1.2"
    assert liberty.attributes["nom_temperature"] == "25"


def test_library_name_takes_the_prefix():
    assert library_name(CORNER) == "uttile_typ_1p20V_25C"
    assert library_name(CORNER, "trim") == "trim_typ_1p20V_25C"


# latch whose constraints take Q's load

LOAD_VARIABLE = "related_out_total_output_net_capacitance"


@pytest.mark.parametrize("kind, offset", [("setup_falling", 30), ("hold_falling", 32)])
def test_loaded_constraints_read_back_at_every_point(tmp_path, kind, offset):
    timing = loaded_latch_timing()
    liberty = library(tmp_path, timing)

    for attribute, shift in (("rise_constraint", 0), ("fall_constraint", 1)):
        table_group, related_output = check_table(liberty, "uttile_latch", "D", kind, "CLK", attribute)
        assert related_output == "Q"
        for row, data_slew in enumerate(DATA_SLEWS):
            for column, clock_slew in enumerate(CLOCK_SLEWS):
                for layer, load in enumerate(LOADS):
                    point = {"constrained_pin_transition": data_slew, "related_pin_transition": clock_slew,
                             LOAD_VARIABLE: load}
                    assert value(liberty, table_group, point) == pytest.approx(
                        offset + shift + 0.1 * row + 0.01 * column + 0.001 * layer)


def test_loaded_pulse_width_reads_back_by_slew_and_load(tmp_path):
    liberty = library(tmp_path, loaded_latch_timing())

    table_group, related_output = check_table(liberty, "uttile_latch", "CLK", "min_pulse_width", "CLK",
                                              "rise_constraint")
    assert related_output == "Q"
    assert value(liberty, table_group, {"constrained_pin_transition": CLOCK_SLEWS[2], LOAD_VARIABLE: LOADS[3]}) == \
        pytest.approx(40.23)


def test_loaded_templates_end_with_the_output_load(tmp_path):
    plain = latch_timing()
    plain.cell = "uttile_plain_latch"
    liberty = library(tmp_path, loaded_latch_timing(), plain)
    templates = {group.arguments[0]: group for group in liberty.children("lu_table_template")}
    data = pin(liberty, "uttile_latch", "D")

    setup = child(child(data, "timing", timing_type="setup_falling"), "rise_constraint")
    variables = templates[setup.arguments[0]].attributes
    assert [variables[f"variable_{number}"] for number in (1, 2, 3)] == [
        "constrained_pin_transition", "related_pin_transition", LOAD_VARIABLE]
    assert numbers(variables["index_3"][0]) == list(LOADS)
    pulse = child(child(pin(liberty, "uttile_latch", "CLK"), "timing", timing_type="min_pulse_width"),
                  "rise_constraint")
    assert templates[pulse.arguments[0]].attributes["variable_2"] == LOAD_VARIABLE


# templates

def test_grids_of_one_size_get_their_own_templates(tmp_path):
    timing = latch_timing()
    timing.arcs[1].tables = arc_tables(20, index_1=tuple(2 * slew for slew in SLEWS))
    output = pin(library(tmp_path, timing), "uttile_latch", "Q")

    data = child(child(output, "timing", related_pin="D"), "cell_rise")
    clock = child(child(output, "timing", related_pin="CLK"), "cell_rise")
    assert data.arguments != clock.arguments


def test_every_table_names_a_declared_template_of_its_grid(tmp_path):
    timing = latch_timing()
    timing.arcs[1].tables = arc_tables(20, index_1=tuple(2 * slew for slew in SLEWS))
    loaded = loaded_latch_timing()
    loaded.cell = "uttile_loaded_latch"
    liberty = library(tmp_path, timing, loaded, flop_timing("RESET_B"), buffer_timing(), tie_timing(),
                      decap_timing())
    templates = {group.arguments[0]: group for kind in ("lu_table_template", "power_lut_template")
                 for group in liberty.children(kind)}
    first_variable = {"cell_rise": "input_net_transition", "cell_fall": "input_net_transition",
                      "rise_transition": "input_net_transition", "fall_transition": "input_net_transition",
                      "rise_power": "input_transition_time", "fall_power": "input_transition_time",
                      "rise_constraint": "constrained_pin_transition", "fall_constraint": "constrained_pin_transition"}

    tables = [group for group in groups(liberty) if "values" in group.attributes]
    assert tables
    for group in tables:
        template = templates[group.arguments[0]]
        axes = [axis for axis in ("index_1", "index_2", "index_3") if axis in group.attributes]
        assert [template.attributes.get(axis) for axis in axes] == [group.attributes[axis] for axis in axes]
        assert "index_2" in template.attributes or len(axes) == 1
        variables = [template.attributes.get(f"variable_{number}") for number in range(1, len(axes) + 2)]
        assert variables[0] == first_variable[group.kind]
        assert None not in variables[:-1] and variables[-1] is None
        assert (template.kind == "power_lut_template") == group.kind.endswith("_power")
