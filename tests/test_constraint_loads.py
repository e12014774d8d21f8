import re
import subprocess
from pathlib import Path

import pytest

from tests.timings import CORNER, latch_timing, loaded_latch_timing
from uttile import arcs
from uttile.characterise import Bench, Job, run_jobs, spiceinit
from uttile.circuits import Latch, load, write_spice
from uttile.constraint_loads import CheckError, Entry, deck, entries, loads_to_try, main, output_capacitance
from uttile.liberty import write_library
from uttile.lookup import TableError, read
from uttile.rules import kit_root
from uttile.timing import Corner

ROOT = Path(__file__).parent.parent
TYPICAL = Corner("typ_1p20V_25C", "tt", 1.2, 25.0)
LOOP_LATCH = Latch("D", "CLK", "Q", output_in_loop=True)


def written(tmp_path, timing):
    path = tmp_path / "case.lib"
    path.write_text(write_library(CORNER, [timing]))
    return read(path)


# loads

def test_loads_are_the_ends_the_grid_and_its_midpoints():
    assert loads_to_try((0.001, 0.0234, 0.0648), 0.001, 0.3) == pytest.approx(
        [0.001, 0.0122, 0.0234, 0.0441, 0.0648, 0.18, 0.3])


def test_table_without_a_load_axis_is_tried_at_the_delay_grid():
    assert loads_to_try([], 0.001, 0.3) == [0.001, 0.0234, 0.0648, 0.18, 0.3]


def test_load_just_past_the_largest_is_left_out():
    assert loads_to_try((0.001, 0.1, 0.1801), 0.001, 0.18) == pytest.approx(
        [0.001, 0.0234, 0.0505, 0.0648, 0.1, 0.18])


def test_output_without_max_capacitance_fails(tmp_path):
    timing = latch_timing()
    timing.pin("Q").max_capacitance = None
    with pytest.raises(CheckError, match="states no readable max_capacitance"):
        output_capacitance(written(tmp_path, timing), "uttile_latch", "Q")


# entries

def test_loaded_latch_entries_by_hand(tmp_path):
    found = entries(written(tmp_path, loaded_latch_timing()), "uttile_latch", LOOP_LATCH)

    # nine loads, and at each 2 edges by 6 points of setup and of hold and 2 writes by 2 pulse slews
    assert sorted({load for _, load in found}) == pytest.approx(
        [0.001, 0.0122, 0.0234, 0.0441, 0.0648, 0.1224, 0.18, 0.24, 0.3])
    assert sum(len(trials) for trials in found.values()) == 9 * 28

    # halfway between the first two loads, the entries' thousandths of 0 and 1 give 0.0005
    rise = found["constraint_rise", 0.0122]
    assert rise[0] == Entry("constraint_rise", 0, "setup_falling rise_constraint", pytest.approx(30.0005), "upper",
                            0.0122)
    hold = [entry for entry in rise if entry.table.startswith("hold")]
    assert hold[0].separation == pytest.approx(-32.0005) and hold[0].side == "lower"

    # point 3 of the snake is D at 0.51636 ns and CLK at 0.0186 ns, row 1 and column 0
    assert rise[3].separation == pytest.approx(30.1005)
    pulse = found["pulse_high_fall", 0.3]
    assert [entry.separation for entry in pulse] == pytest.approx([40.04, 40.14])


def test_plain_latch_is_tried_at_the_grid_with_one_value(tmp_path):
    found = entries(written(tmp_path, latch_timing()), "uttile_latch", Latch("D", "CLK", "Q"))

    assert sorted({load for _, load in found}) == [0.001, 0.0234, 0.0648, 0.18, 0.3]
    assert [entry.separation for entry in found["constraint_fall", 0.001]] == \
        [entry.separation for entry in found["constraint_fall", 0.3]]
    assert found["constraint_rise", 0.3][3].separation == pytest.approx(30.1)


def test_table_related_to_another_output_fails(tmp_path):
    timing = loaded_latch_timing()
    for constraint in timing.constraints:
        constraint.related_output = "QN"
    with pytest.raises(CheckError, match="related to QN, not Q"):
        entries(written(tmp_path, timing), "uttile_latch", LOOP_LATCH)


def test_missing_table_fails(tmp_path):
    timing = loaded_latch_timing()
    timing.pulses = []
    with pytest.raises(TableError, match="min_pulse_width to CLK: 0 timing groups"):
        entries(written(tmp_path, timing), "uttile_latch", LOOP_LATCH)


# decks

@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "uttile_tg_lat.spice"
    path.write_text(write_spice(load(ROOT / "cells" / "uttile_tg_lat")))
    return path


def check_deck(netlist, trials):
    bench = Bench("uttile_tg_lat", LOOP_LATCH, ["D", "CLK", "Q", "VDD", "VSS"], TYPICAL, netlist, kit_root())
    step = arcs.plan(LOOP_LATCH).step(arcs.loaded_name("constraint_rise", 0.001))
    return deck(bench, step, trials[0].load, trials)


def test_deck_loads_q_and_tests_each_side(netlist):
    trials = [Entry("constraint_rise", 0, "setup_falling rise_constraint", 0.25, "upper", 0.0234),
              Entry("constraint_rise", 0, "hold_falling rise_constraint", -0.09, "lower", 0.0234)]
    text = check_deck(netlist, trials)

    assert "cload_q q 0 0.0234p" in text
    assert "let s = 2.5e-10" in text and "let s = -9e-11" in text
    assert "let holds = level gt 1.08" in text and "let holds = level lt 0.12" in text
    assert "set budget = 2" in text


def plain_level(folder, netlist, separation, load):
    """Q at the end of a hand-written transient: D rises separation ns before CLK falls at 1 ns, both in 0.031 ns,
    with load pF on Q, judged 2.004 ns after CLK's ramp ends as the check judges it."""
    folder.mkdir()
    kit = kit_root()
    (folder / ".spiceinit").write_text(spiceinit(kit))
    ramp = 0.0186 / 0.6
    close = 1.0
    change = close - separation
    stop = close + ramp / 2 + 2.004
    (folder / "deck.sp").write_text("\n".join([
        "* plain",
        f".lib {kit}/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt",
        f".include {netlist}",
        ".temp 25",
        "xcell d clk q vdd vss uttile_tg_lat",
        "vvdd vdd 0 1.2",
        "vvss vss 0 0",
        f"vd d 0 pwl(0 0 {change - ramp / 2}n 0 {change + ramp / 2}n 1.2)",
        f"vclk clk 0 pwl(0 1.2 {close - ramp / 2}n 1.2 {close + ramp / 2}n 0)",
        f"cq q 0 {load}p",
        ".control",
        f"tran 2p {stop}n",
        f"meas tran level find v(q) at={stop - 0.001}n",
        'echo "plain level=$&level"',
        ".endc",
        ".end",
        "",
    ]))
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    return float(re.search(r"^plain level=(\S+)$", result.stdout, re.M).group(1))


def test_check_agrees_with_a_plain_transient(tmp_path, netlist):
    # At 23.4 fF the least setup is about 0.145 ns at these slews, so 0.25 ns stores and 0.1 ns does not.
    trials = [Entry("constraint_rise", 0, "setup_falling rise_constraint", separation, "upper", 0.0234)
              for separation in (0.25, 0.1)]
    job = Job("check", "uttile_tg_lat", TYPICAL, "check", trials, check_deck(netlist, trials), len(trials))
    run_jobs([job], tmp_path / "runs", kit_root(), 1)

    assert [job.results[index]["holds"] for index in (0, 1)] == [1, 0]
    for index, separation in enumerate((0.25, 0.1)):
        plain = plain_level(tmp_path / f"plain_{index}", netlist, separation, 0.0234)
        assert job.results[index]["level"] == pytest.approx(plain, abs=0.05)


# command line

def test_command_fails_on_a_missing_liberty(tmp_path, netlist, capsys):
    assert main(["uttile_tg_lat", "--corner", "typ_1p20V_25C", "--netlist", str(netlist),
                 "--liberty", str(tmp_path / "missing.lib"), "--out", str(tmp_path / "out")]) == 1
    assert "missing.lib" in capsys.readouterr().err


def test_command_refuses_a_cell_that_is_no_latch_or_flop(tmp_path, netlist, capsys):
    assert main(["uttile_clkdrv_1", "--corner", "typ_1p20V_25C", "--netlist", str(netlist),
                 "--liberty", str(tmp_path / "missing.lib"), "--out", str(tmp_path / "out")]) == 1
    assert "uttile_clkdrv_1 is not a latch or a flop" in capsys.readouterr().err


def test_command_refuses_an_unknown_corner(tmp_path, netlist, capsys):
    assert main(["uttile_tg_lat", "--corner", "nocorner", "--netlist", str(netlist)]) == 1
    assert "corner nocorner is not in" in capsys.readouterr().err
