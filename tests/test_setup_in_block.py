from pathlib import Path

import pytest

from uttile import setup_in_block
from uttile.circuits import load, write_spice
from uttile.lookup import TableError, read
from uttile.rules import kit_root
from uttile.setup_in_block import BenchError, closing_times, gate_capacitance, measured, stated_setup, stored
from uttile.timing import Corner

ROOT = Path(__file__).parent.parent
TYPICAL = Corner("typ_1p20V_25C", "tt", 1.2, 25.0)
KIT_TYPICAL = kit_root() / "libs.ref" / "sg13g2_stdcell" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"


@pytest.fixture(scope="module")
def kit_library():
    return read(KIT_TYPICAL)


@pytest.fixture
def library(cases):
    return read(cases / "liberty" / "loaded.lib")


def variant(cases, tmp_path, old, new):
    text = (cases / "liberty" / "loaded.lib").read_text()
    assert old in text
    path = tmp_path / "variant.lib"
    path.write_text(text.replace(old, new, 1))
    return path


# the Liberty as a timer reads it

def test_gate_load_is_the_kit_pin_for_each_edge(kit_library):
    assert gate_capacitance(kit_library, "rise") == pytest.approx(0.00292764)
    assert gate_capacitance(kit_library, "fall") == pytest.approx(0.00284422)


def test_setup_takes_the_load_where_the_table_has_it(library):
    # a quarter of the way along the load and the data slew, worked out in tests/test_lookup.py
    assert stated_setup(library, "case_latch", "rise", 0.2, 0.2, 0.051) == pytest.approx(1.725)
    assert stated_setup(library, "case_latch", "fall", 0.1, 0.2, 0.201) == pytest.approx(0.7)


def test_setup_without_a_load_axis_ignores_the_load(library):
    # the template puts CLK's slew first, so D at 0.5 ns and CLK at 0.2 ns is the second entry of the first row
    assert stated_setup(library, "case_plain", "rise", 0.5, 0.2, 0.3) == pytest.approx(0.33)
    assert stated_setup(library, "case_plain", "fall", 0.5, 0.2, 0.001) == pytest.approx(0.43)


def test_setup_related_to_another_output_fails(cases, tmp_path):
    library = read(variant(cases, tmp_path, 'related_output_pin : "Q";\n        timing_type : setup_falling;',
                           'related_output_pin : "QN";\n        timing_type : setup_falling;'))
    with pytest.raises(BenchError, match="related to output QN, not Q"):
        stated_setup(library, "case_latch", "rise", 0.1, 0.2, 0.001)


def test_load_axis_without_its_output_fails(cases, tmp_path):
    library = read(variant(cases, tmp_path, 'related_output_pin : "Q";\n        timing_type : setup_falling;',
                           'timing_type : setup_falling;'))
    with pytest.raises(TableError, match="no value given for related_out_total_output_net_capacitance"):
        stated_setup(library, "case_latch", "rise", 0.1, 0.2, 0.001)


# timing of the sources

def test_closing_times_by_hand():
    calibration = {"d_rise": 1.07e-9, "clock_first": 3.08e-9, "source_clock_first": 3.0e-9,
                   "d_fall": 6.06e-9, "source_d_fall": 6.0e-9, "clock_second": 8.09e-9, "source_clock_second": 8.0e-9}

    # first: D reaches the latch at 1.07 ns, plus the 0.1 ns setup, less CLK's 0.08 ns buffer delay, is 1.09 ns.
    # second: D falls at the source 3 ns later, 4.09 ns, and at the latch 0.06 ns after that, 4.15 ns, plus the
    # 0.12 ns setup, less CLK's 0.09 ns delay, is 4.18 ns.
    first, second = closing_times(calibration, {"rise": 0.1, "fall": 0.12})
    assert first == pytest.approx(1.09)
    assert second == pytest.approx(4.18)


@pytest.mark.parametrize("first, second, worst", [(1.1, 0.3, 75.0), (0.9, 0.1, 75.0)])
def test_stored_is_the_lesser_write_in_both_orders(first, second, worst):
    found = stored({"q_first": first, "q_second": second}, 1.2)
    assert found["stored_rise_pct"] == pytest.approx(first / 1.2 * 100)
    assert found["stored_fall_pct"] == pytest.approx((1.2 - second) / 1.2 * 100)
    assert found["stored_pct"] == pytest.approx(worst)


def test_edges_out_of_order_fail():
    # the second close comes before CLK has opened again after the first
    with pytest.raises(BenchError, match="out of order with D"):
        setup_in_block.source_edges((3.0, 4.0), 1.2)


# the figures

def test_a_run_without_every_measure_fails():
    # ngspice's log itself, garbled, short or with an error, is refused by the characteriser's parse_log, whose
    # tests are in tests/test_characterise.py
    figures = {name: 1e-9 for name in setup_in_block.MEASURES}
    assert measured(figures, "run") is figures
    del figures["q_first"]
    with pytest.raises(BenchError, match="run lacks q_first"):
        measured(figures, "run")


def test_the_deck_counts_its_one_transient_and_echoes_every_measure():
    deck = setup_in_block.write_deck("uttile_tg_lat", ["D", "CLK", "Q", "VDD", "VSS"], (3.0, 8.0), 1.2, [],
                                     "cell.spice", kit_root())
    assert "set budget = 1" in deck and 'echo "transient $count"' in deck
    result = [line for line in deck.splitlines() if line.startswith('echo "result 0 ')]
    assert len(result) == 1
    assert all(f"{name}=$&{name}" in result[0] for name in setup_in_block.MEASURES)


# placing D at the setup

def fake_runs(monkeypatch, library, offset):
    """ngspice replaced: a calibration run, then runs that put D offset ns further from CLK than the setup."""
    calls = []

    def simulate(cell, ports, close_times, corner, header_lines, netlist, kit, folder, ngspice):
        calls.append(close_times)
        figures = {"d_rise": 1.0e-9, "d_fall": 6.0e-9, "source_d_rise": 0.95e-9, "source_d_fall": 5.95e-9,
                   "clock_first": 3.05e-9, "clock_second": 8.05e-9, "source_clock_first": 3.0e-9,
                   "source_clock_second": 8.0e-9, "d_slew_rise": 0.2e-9, "d_slew_fall": 0.2e-9,
                   "clock_slew": 0.2e-9, "q_first": 1.2, "q_second": 0.0}
        if len(calls) > 1:
            for edge, d, clock in (("rise", "d_rise", "clock_first"), ("fall", "d_fall", "clock_second")):
                setup = stated_setup(library, "case_latch", edge, 0.2, 0.2, 0.00292764 if edge == "rise"
                                     else 0.00284422)
                figures[clock] = figures[d] + (setup + offset) * 1e-9
        return figures

    monkeypatch.setattr(setup_in_block, "simulate", simulate)
    return calls


def run_case(tmp_path, cases):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt case_latch D CLK Q VDD VSS\n.ends\n")
    return setup_in_block.run("case_latch", netlist, TYPICAL, cases / "liberty" / "loaded.lib", KIT_TYPICAL,
                              tmp_path / "out")


def test_d_within_half_a_picosecond_is_placed(monkeypatch, tmp_path, cases, library):
    calls = fake_runs(monkeypatch, library, 0.00049)
    found = run_case(tmp_path, cases)
    assert len(calls) == 2
    assert found["separation_rise_ns"] == pytest.approx(found["setup_rise_ns"] + 0.00049)
    assert found["stored_pct"] == pytest.approx(100.0)


def test_d_that_stays_past_half_a_picosecond_fails(monkeypatch, tmp_path, cases, library):
    calls = fake_runs(monkeypatch, library, 0.00051)
    with pytest.raises(BenchError, match="after 4 runs D rise lay"):
        run_case(tmp_path, cases)
    assert len(calls) == 5


# in ngspice

def schematic_run(tmp_path, liberty):
    tmp_path.mkdir()
    netlist = tmp_path / "uttile_tg_lat.spice"
    netlist.write_text(write_spice(load(ROOT / "cells" / "uttile_tg_lat")))
    return setup_in_block.run("uttile_tg_lat", netlist, TYPICAL, liberty, KIT_TYPICAL, tmp_path / "out")


def test_long_setup_stores_and_short_setup_does_not(tmp_path, cases):
    # The case library states setups of about 1 ns at the buffers' slews, well past the latch's least, and the
    # same with every entry cut to 5 ps, well short of it.
    text = (cases / "liberty" / "loaded.lib").read_text().replace("cell (case_latch)", "cell (uttile_tg_lat)")
    (tmp_path / "long.lib").write_text(text)
    long = schematic_run(tmp_path / "long", tmp_path / "long.lib")
    assert long["stored_pct"] > 99
    assert long["separation_rise_ns"] == pytest.approx(long["setup_rise_ns"], abs=0.0005)
    assert 0.005 < long["d_slew_rise_ns"] < 0.05 and 0.005 < long["clock_slew_ns"] < 0.05

    start = text.index("rise_constraint (setup_2x2x2)")
    end = text.index("timing_type : hold_falling")
    short = tmp_path / "short.lib"
    short.write_text(text[:start] + text[start:end].replace('values ("1.0, 3.0", "1.2, 3.4", "1.8, 4.2", "2.4, 5.0")',
                                                           'values ("0.005, 0.005", "0.005, 0.005", '
                                                           '"0.005, 0.005", "0.005, 0.005")')
                     .replace('values ("0.5, 0.7", "0.6, 0.9", "0.8, 1.1", "1.0, 1.6")',
                              'values ("0.005, 0.005", "0.005, 0.005", "0.005, 0.005", "0.005, 0.005")')
                     + text[end:])
    found = schematic_run(tmp_path / "short", short)
    assert found["setup_rise_ns"] == pytest.approx(0.005)
    assert found["stored_rise_pct"] < 10 and found["stored_fall_pct"] < 10
