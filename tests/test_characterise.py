import re
import resource
import subprocess
import sys
from pathlib import Path

import pytest

from uttile import arcs, characterise
from uttile.arcs import LOADS, SLEWS, Step
from uttile.characterise import (Bench, CharacteriseError, Job, assemble, leakage_states, parse_log, run_job,
                                 search, search_constraint, spiceinit, sweep_delay, sweep_leakage)
from uttile.circuits import Combinational, Constant, Flop, Latch, Slice, load, write_spice
from uttile.liberty import write_library
from uttile.rules import kit_root
from uttile.timing import Corner
from uttile.verilog import write_model

ROOT = Path(__file__).parent.parent
TYPICAL = Corner("typ_1p20V_25C", "tt", 1.2, 25.0)
LATCH = Latch("D", "CLK", "Q")
LOOP_LATCH = Latch("D", "CLK", "Q", output_in_loop=True)
FLOP = Flop("D", "CLK", "Q", clear="RESET_B")
DRIVER = Combinational("CK", (("CLK", "CK"), ("CLKB", "!CK")))
SLICE = Slice(("SIA", "SIB"), "CLK", "CLKB", ("Q", "SOA", "SOB"), links=("SOA", "SOB"))
TIE = Constant((("HI", 1),))
LEAKAGE = Step("leakage", "leakage")


@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "uttile_idice_lat.spice"
    path.write_text(write_spice(load(ROOT / "cells" / "uttile_idice_lat")))
    return path


def bench(netlist):
    return Bench("uttile_idice_lat", LATCH, ["D", "CLK", "Q", "VDD", "VSS"], TYPICAL, netlist, kit_root())


def job(points=((SLEWS[0], LOADS[0]),), budget=1, name="data"):
    return Job(name, "uttile_idice_lat", TYPICAL, "sweep", list(points), "", budget)


def write_log(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    return log


# logs

def test_log_gives_each_point(tmp_path):
    log = write_log(tmp_path, "budget 2\ntransient 1\nresult 0 a=1.5 b=-2e-12\ntransient 2\nresult 1 a=2 b=3\n")
    results, transients = parse_log(job([(0, 0), (1, 1)], 2), log)
    assert transients == 2
    assert results == {0: {"a": 1.5, "b": -2e-12}, 1: {"a": 2.0, "b": 3.0}}


def test_log_at_the_budget_passes_and_one_past_it_fails(tmp_path):
    lines = "transient 1\ntransient 2\nresult 0 a=1\n"
    assert parse_log(job(budget=2), write_log(tmp_path, lines))[1] == 2
    with pytest.raises(CharacteriseError, match="ran 3 transients against a budget of 2"):
        parse_log(job(budget=2), write_log(tmp_path, "transient 3\n" + lines))


def test_log_out_of_order_is_refused(tmp_path):
    log = write_log(tmp_path, "result 1 a=1\nresult 0 a=2\n")
    with pytest.raises(CharacteriseError, match="point 1 came back out of order"):
        parse_log(job([(0, 0), (1, 1)], 2), log)


def test_log_with_a_garbled_figure_or_trial_fails(tmp_path):
    log = write_log(tmp_path, "result 0 a=1 b=\n")
    with pytest.raises(CharacteriseError, match=f"unreadable figure 'b='.*{re.escape(str(log))}"):
        parse_log(job(), log)
    log = write_log(tmp_path, "trial point 0 sep x upper 1 lower 0\nresult 0 a=1\n")
    with pytest.raises(CharacteriseError, match="unreadable trial"):
        parse_log(job(), log)


def test_log_missing_a_point_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="1 of 2 points came back"):
        parse_log(job([(0, 0), (1, 1)], 2), write_log(tmp_path, "result 0 a=1\n"))


def test_log_with_an_ngspice_error_fails(tmp_path):
    log = write_log(tmp_path, "Error: measure  level  find(AT) : out of interval\nresult 0 a=1\n")
    with pytest.raises(CharacteriseError, match="ngspice said 'Error: measure"):
        parse_log(job(), log)


def test_missing_log_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="left no log"):
        parse_log(job(), tmp_path / "run.log")


def test_search_that_leaves_its_range_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="left its range"):
        parse_log(job(), write_log(tmp_path, "search left its range at point 0: 6.2e-09\nresult 0 sep=1\n"))


# the search, on a circuit that passes a trial by a rule of its own

def fake_search(tmp_path, step, thresholds, two_sided=False, budget=40):
    """Runs the search on a resistor, where a trial passes above the point's threshold (in ns) and, two-sided, keeps
    the old state below the second threshold; between them it ends half way."""
    def trial_lines(index):
        upper, lower = thresholds[index]
        return ["let stop = 1e-10", "tran 1e-11 $&stop",
                f"let level = 1.2 * (s gt {upper * 1e-9:.6g}) + 0.6 * (s le {upper * 1e-9:.6g}) * "
                f"(s ge {lower * 1e-9:.6g})"]
    points = step.points
    control = search(step, points, budget, trial_lines, ("level gt 1.08", "level lt 0.12"), two_sided,
                     -characterise.SEARCH_LIMIT, characterise.SEARCH_LIMIT)
    folder = tmp_path / step.name
    folder.mkdir()
    (folder / "deck.sp").write_text("\n".join(["* fake search", "r1 a 0 1k", "v1 a 0 1"] + control
                                              + characterise._control_end()))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    found = Job(step.name, "fake", TYPICAL, "search", points, "", budget)
    found.results, found.transients = parse_log(found, folder / "run.log")
    return found


def replay(found):
    """Every trial lies where no earlier trial of its point decided the outcome: below every pass and above every
    trial that kept the old state. Gives the count of trials of each point."""
    seen = {}
    for index, trial, passed, kept in found.trials:
        earlier = seen.setdefault(index, [])
        assert trial not in [value for value, _, _ in earlier], f"point {index} simulated {trial} twice"
        passes = [value for value, up, _ in earlier if up]
        keeps = [value for value, _, low in earlier if low]
        assert not passes or trial < min(passes), f"point {index} tried {trial} above a known pass"
        assert not keeps or trial > max(keeps), f"point {index} tried {trial} below a known failure"
        earlier.append((trial, passed, kept))
    return {index: len(trials) for index, trials in seen.items()}


def resolution(value_ns):
    return max(characterise.RESOLUTION_FLOOR, characterise.RESOLUTION_RELATIVE * abs(value_ns))


def test_search_finds_each_threshold_within_its_resolution(tmp_path):
    step = Step("pulse_high_rise", "pulse_high", (0.0186, 0.51636, 1.263))
    thresholds = [(0.131, 0), (0.502, 0), (1.143, 0)]
    found = fake_search(tmp_path, step, thresholds)
    for index, (threshold, _) in enumerate(thresholds):
        upper = found.results[index]["upper"] * 1e9
        assert threshold < upper <= threshold + resolution(upper)
    replay(found)


def test_search_never_simulates_an_end_it_knows(tmp_path):
    step = Step("constraint_rise", "constraint", (0.0186, 0.51636, 1.263), (0.0186, 0.51636))
    thresholds = [(0.1 + 0.3 * row + 0.2 * column, 0.1 + 0.3 * row + 0.2 * column) for row, column in step.points]
    found = fake_search(tmp_path, step, thresholds, two_sided=True)
    counts = replay(found)
    assert sum(counts.values()) == found.transients
    assert found.transients < 6 * len(step.points)


@pytest.mark.parametrize("guess", [0.6, -0.4])
def test_a_guess_that_overshoots_or_undershoots_converges(tmp_path, monkeypatch, guess):
    monkeypatch.setitem(characterise.FIRST_GUESS, "setup", guess)
    step = Step("setup_rise", "setup", (0.0186,), (0.0186,))
    found = fake_search(tmp_path, step, [(0.1234, 0)])
    upper = found.results[0]["upper"] * 1e9
    assert 0.1234 < upper <= 0.1234 + resolution(upper)
    replay(found)
    assert found.transients <= 14


def test_two_sided_search_resolves_both_sides_of_a_middle_band(tmp_path):
    step = Step("constraint_fall", "constraint", (0.0186,), (0.0186,))
    found = fake_search(tmp_path, step, [(0.2, 0.12)], two_sided=True)
    upper, lower = found.results[0]["upper"] * 1e9, found.results[0]["lower"] * 1e9
    assert 0.2 < upper <= 0.2 + resolution(upper)
    assert 0.12 - resolution(lower) <= lower < 0.12
    replay(found)


def test_search_past_the_range_stops(tmp_path, monkeypatch):
    monkeypatch.setattr(characterise, "SEARCH_LIMIT", 0.5)
    step = Step("setup_rise", "setup", (0.0186,), (0.0186,))
    with pytest.raises(CharacteriseError, match="left its range"):
        fake_search(tmp_path, step, [(0.7, 0)])


def test_guess_follows_the_change_one_row_earlier():
    step = Step("constraint_rise", "constraint", (0.1, 0.5), (0.2, 0.6))
    points = step.points
    assert points == [(0.1, 0.2), (0.1, 0.6), (0.5, 0.6), (0.5, 0.2)]
    terms, constant, spread = characterise._guess_terms(step, 3, points)
    assert sorted(terms) == [(0, 1.0), (1, -1.0), (2, 1.0)]
    assert constant == 0.0 and spread == 0.0


# plans

def fake_figures(step, function, points):
    """Results of every point of a plan's step, made up so that each table's entries differ."""
    results = {}
    for index, point in enumerate(points):
        if step.measure in ("delay", "transparent", "clock"):
            slew, load_pf = point
            base = 0.1 + slew / 10 + load_pf
            results[index] = {"delay_rise": base * 1e-9, "delay_fall": (base + 0.05) * 1e-9,
                              "slew_rise": (base + 0.1) * 1e-9, "slew_fall": (base + 0.15) * 1e-9,
                              "charge_rise": -2e-14, "charge_fall": -1e-14, "input_rise": -1.5e-15,
                              "input_fall": 1.4e-15, "level_high": 1.2, "level_low": 0.0}
        elif step.measure in ("constraint", "setup", "hold", "pulse_high", "pulse_low"):
            value = 0.1 + 0.2 * index + (0.01 if step.edge == "rise" else 0.02) + (step.load or 0.0)
            if step.measure == "hold":
                value += 0.005
            results[index] = {"upper": value * 1e-9, "lower": -(value + 0.003) * 1e-9}
        elif step.measure == "passive":
            kind = arcs.plan(function).kind
            _, windows = arcs.PASSIVE[kind]
            figures = {}
            for role, level, energy, charge in windows:
                if role not in arcs.roles(function):
                    continue
                if energy:
                    figures[energy] = -1e-15 * (index + 1)
                    figures[f"level_{energy}"] = 0.0
                if charge:
                    figures[f"charge_{charge}"] = (1 if level == 0 else -1) * 2e-15 * (index + 1)
            results[index] = figures
    if step.measure == "leakage":
        figures = {}
        for index, _, expected in leakage_states(function):
            figures[f"power_{index}"] = (100 + index) * 1e-12
            for pin, level in expected.items():
                figures[f"level_{index}_{pin.lower()}"] = 1.2 * level
        results[0] = figures
    return results


def fake_jobs(function):
    jobs = []
    for step in arcs.plan(function).steps:
        points = step.points
        jobs.append(Job(step.name, "cell", TYPICAL, step.kind, points, "", 100, step.measure,
                        fake_figures(step, function, points)))
    return jobs


def test_combinational_plan_gives_each_output_its_arc():
    timing = assemble("cell", DRIVER, TYPICAL, 10.0, fake_jobs(DRIVER))
    assert [(arc.output, arc.related, arc.sense) for arc in timing.arcs] == [
        ("CLK", "CK", "positive_unate"), ("CLKB", "CK", "negative_unate")]
    assert timing.arc("CK", "CLKB").tables["cell_fall"].at(1, 1) == pytest.approx(0.1 + 0.0966 / 10 + 0.0234 + 0.05)
    assert timing.pin("CK").capacitance == pytest.approx((1.5e-15 / 1.2 * 1e12, 1.4e-15 / 1.2 * 1e12))
    assert [when for when, _ in timing.leakage] == ["!CK", "CK"]
    assert not timing.constraints and not timing.pulses


def test_latch_plan_gives_setup_and_hold_from_one_search():
    timing = assemble("cell", LATCH, TYPICAL, 10.0, fake_jobs(LATCH))
    setup = timing.constraint("D", "setup_falling")
    hold = timing.constraint("D", "hold_falling")
    assert setup.rise.at(0, 0) == pytest.approx(0.11)
    assert hold.rise.at(0, 0) == pytest.approx(0.113)
    assert setup.fall.at(0, 0) == pytest.approx(0.12)
    assert timing.pulse("CLK").low is None
    assert len(timing.pulse("CLK").high.index_1) == len(arcs.ROW_CLOCK_SLEWS)
    assert {arc.related for arc in timing.arcs} == {"D", "CLK"}
    assert len(timing.leakage) == 6


def test_loop_output_latch_searches_at_every_load():
    steps = [step for step in arcs.plan(LOOP_LATCH).steps if step.kind == "search"]
    assert [(step.name, step.load) for step in steps[:5]] == [
        (f"constraint_rise_at_{load:g}pf", load) for load in arcs.LOOP_OUTPUT_LOADS]
    assert len(steps) == 4 * len(arcs.LOOP_OUTPUT_LOADS)
    assert {step.output for step in steps} == {"Q"}
    assert [arcs.unloaded_name(step) for step in steps[::5]] == ["constraint_rise", "constraint_fall",
                                                                  "pulse_high_rise", "pulse_high_fall"]
    assert all(step.load is None for step in arcs.plan(LATCH).steps)


def test_searches_at_a_load_are_costed_apart(netlist):
    jobs = characterise.plan_jobs("uttile_tg_lat", LOOP_LATCH, 10, TYPICAL, netlist,
                                  ["D", "CLK", "Q", "VDD", "VSS"], kit_root())
    measures = {job.name: job.measure for job in jobs}
    assert measures["constraint_rise_at_0.3pf"] == "constraint_loaded"
    assert measures["pulse_high_fall_at_0.001pf"] == "pulse_high_loaded"
    assert measures["enable"] == "clock"


def guarded(value):
    return value + max(0.002, 0.1 * abs(value))


def test_loop_output_latch_tables_take_the_load_one_resolution_later():
    jobs = fake_jobs(LOOP_LATCH)

    # the write of a 1 is the longer pulse at the lightest load and the write of a 0 at every other
    for job in jobs:
        if job.name == "pulse_high_rise_at_0.001pf":
            job.results[0]["upper"] = 0.5e-9
    timing = assemble("cell", LOOP_LATCH, TYPICAL, 10.0, jobs)
    setup = timing.constraint("D", "setup_falling")
    hold = timing.constraint("D", "hold_falling")
    assert setup.related_output == hold.related_output == timing.pulse("CLK").related_output == "Q"
    assert setup.rise.index_3 == arcs.LOOP_OUTPUT_LOADS
    for layer, output_load in enumerate(arcs.LOOP_OUTPUT_LOADS):
        # point 3 of the snake is the second data slew at the first clock slew
        assert setup.rise.at(1, 0, layer) == pytest.approx(guarded(0.1 + 0.6 + 0.01 + output_load))
        assert setup.fall.at(0, 1, layer) == pytest.approx(guarded(0.1 + 0.2 + 0.02 + output_load))
        assert hold.rise.at(0, 0, layer) == pytest.approx(guarded(0.1 + 0.01 + output_load + 0.003))
    pulse = timing.pulse("CLK").high
    assert pulse.index_2 == arcs.LOOP_OUTPUT_LOADS
    assert pulse.at(0, 0) == pytest.approx(guarded(0.5))
    assert pulse.at(0, 1) == pytest.approx(guarded(0.12 + 0.0234))
    assert pulse.at(1, 4) == pytest.approx(guarded(0.32 + 0.3))


@pytest.mark.parametrize("trial, later", [(0.019e-9, 0.002e-9), (0.021e-9, 0.0021e-9), (-0.08e-9, 0.008e-9)])
def test_guard_is_one_resolution_with_its_floor(trial, later):
    assert characterise._guarded(trial) == pytest.approx(trial + later, rel=1e-9)


def test_search_with_a_load_loads_the_output_and_waits_for_it(netlist):
    step = arcs.plan(LOOP_LATCH).step("constraint_rise_at_0.3pf")
    deck = search_constraint(bench(netlist), step, step.points, 48)
    assert "cload_q q 0 0.3p" in deck
    assert "+ 1.86e-08" in deck

    # the first guess, 0.1 ns and 4 ns a pF
    assert "let guess = 1.3e-09" in deck
    plain = arcs.plan(LATCH).step("constraint_rise")
    deck = search_constraint(bench(netlist), plain, plain.points, 48)
    assert "cload_q q 0 0.001p" in deck
    assert "+ 2e-09" in deck and "1.86e-08" not in deck
    assert "let guess = 1e-10" in deck


def test_flop_plan_gives_setup_hold_and_both_pulses():
    timing = assemble("cell", FLOP, TYPICAL, 10.0, fake_jobs(FLOP))
    assert timing.constraint("D", "setup_rising").rise.at(0, 0) == pytest.approx(0.11)
    assert timing.constraint("D", "hold_rising").rise.at(0, 0) == pytest.approx(0.115)
    pulse = timing.pulse("CLK")
    assert pulse.high is not None and pulse.low is not None
    assert timing.pin("RESET_B").capacitance is not None
    assert [arc.timing_type for arc in timing.arcs] == ["rising_edge"]
    assert len(timing.leakage) == 8


def test_slice_plan_has_short_clock_axes_and_both_clock_pins():
    timing = assemble("cell", SLICE, TYPICAL, 10.0, fake_jobs(SLICE))
    assert [arc.output for arc in timing.arcs] == ["Q", "SOA", "SOB"]
    assert timing.arcs[0].tables["cell_rise"].index_1 == arcs.SLICE_CLOCK_SLEWS
    assert timing.arcs[0].tables["cell_rise"].index_2 == LOADS
    assert timing.arcs[1].tables["cell_rise"].index_2 == arcs.SLICE_LINK_LOADS
    assert timing.constraint("SIB", "setup_rising").rise.index_2 == arcs.SLICE_CLOCK_SLEWS
    assert timing.pin("CLKB").clock
    assert timing.pin("CLK").max_transition == arcs.SLICE_CLOCK_MAX_TRANSITION


def test_plan_without_arcs_gives_leakage_only():
    timing = assemble("cell", TIE, TYPICAL, 2.0, fake_jobs(TIE))
    assert timing.arcs == [] and timing.constraints == []
    assert timing.leakage == [("", pytest.approx(100.0))]
    assert timing.pin("HI").function == "1"


@pytest.mark.parametrize("first, last", [(3e-15, 2e-15), (2e-15, 3e-15)])
def test_capacitance_takes_the_largest_charge_over_the_slews(first, last):
    jobs = fake_jobs(LATCH)
    passive = next(job for job in jobs if job.name == "passive")
    for figures in passive.results.values():
        figures["charge_clock_rise"], figures["charge_clock_fall"] = -1e-15, 0.5e-15
    for index, charge in ((0, first), (len(passive.points) - 1, last)):
        passive.results[index]["charge_clock_rise"] = -charge
        passive.results[index]["charge_clock_fall"] = charge / 2
    timing = assemble("cell", LATCH, TYPICAL, 10.0, jobs)
    rise, fall = timing.pin("CLK").capacitance
    assert rise == pytest.approx(3e-15 / 1.2 * 1e12)
    assert fall == pytest.approx(1.5e-15 / 1.2 * 1e12)
    liberty = write_library(TYPICAL, [timing])
    block = liberty[liberty.index("pin (CLK)"):]
    assert f"rise_capacitance : {rise:.6g};" in block
    assert f"fall_capacitance : {fall:.6g};" in block
    assert f"  capacitance : {(rise + fall) / 2:.6g};" in block


@pytest.mark.parametrize("rise, fall", [(2e-10, 3e-10), (3e-10, 2e-10)])
def test_pulse_width_is_the_longer_of_the_two_writes(rise, fall):
    jobs = fake_jobs(FLOP)
    for job in jobs:
        if job.name.startswith("pulse_low"):
            for figures in job.results.values():
                figures["upper"] = rise if job.name.endswith("rise") else fall
    timing = assemble("cell", FLOP, TYPICAL, 10.0, jobs)
    assert timing.pulse("CLK").low.values[0] == pytest.approx([0.3] * len(arcs.ROW_CLOCK_SLEWS))


@pytest.mark.parametrize("closed, open_", [(6e-15, 9e-15), (9e-15, 6e-15)])
def test_data_capacitance_is_the_larger_of_closed_and_open(closed, open_):
    jobs = fake_jobs(LATCH)
    passive = next(job for job in jobs if job.name == "passive")
    for figures in passive.results.values():
        figures["charge_data_rise"], figures["charge_data_fall"] = -closed, closed
        figures["charge_open_rise"], figures["charge_open_fall"] = -open_, open_
    timing = assemble("cell", LATCH, TYPICAL, 10.0, jobs)
    assert timing.pin("D").capacitance == pytest.approx((9e-15 / 1.2 * 1e12, 9e-15 / 1.2 * 1e12))


def test_settled_level_at_ten_percent_passes_and_past_it_fails():
    characterise._settled("edge", 1.08, 1.2, 1.2)
    with pytest.raises(CharacteriseError, match="not within 10 %"):
        characterise._settled("edge", 1.079, 1.2, 1.2)


def test_output_left_off_its_rail_fails():
    jobs = fake_jobs(LATCH)
    jobs[0].results[3]["level_high"] = 1.0
    with pytest.raises(CharacteriseError, match="data point 3: the output stood at 1"):
        assemble("cell", LATCH, TYPICAL, 10.0, jobs)


def test_delay_that_falls_with_load_is_refused():
    jobs = fake_jobs(LATCH)
    jobs[0].results[1]["delay_rise"] = jobs[0].results[0]["delay_rise"] - 1e-12
    with pytest.raises(CharacteriseError, match="falls from"):
        assemble("cell", LATCH, TYPICAL, 10.0, jobs)


def test_ports_that_do_not_fit_the_function_fail(netlist):
    with pytest.raises(CharacteriseError, match="unknown CK, missing D"):
        Bench("cell", LATCH, ["CK", "CLK", "Q", "VDD", "VSS"], TYPICAL, netlist, kit_root())


def test_clear_rests_inactive_and_other_pins_low(netlist):
    flop = Bench("cell", FLOP, ["D", "CLK", "RESET_B", "Q", "VDD", "VSS"], TYPICAL, netlist, kit_root())
    assert flop.rest("RESET_B", {"clock": 0, "data": 0}) == 1
    assert flop.rest("RESET_B", {"clear": 0}) == 0
    assert flop.rest("D", {}) == 0
    both = Bench("cell", SLICE, ["SIA", "SIB", "CLK", "CLKB", "Q", "SOA", "SOB", "VDD", "VSS"], TYPICAL, netlist,
                 kit_root())
    assert (both.rest("CLK", {"clock": 1}), both.rest("CLKB", {"clock": 1})) == (1, 0)


# runs

def test_job_over_its_budget_stops(tmp_path, netlist):
    points = [(SLEWS[0], load_pf) for load_pf in LOADS]
    step = Step("data", "transparent", SLEWS, LOADS, output="Q")
    over = Job("data", "uttile_idice_lat", TYPICAL, "sweep", points, sweep_delay(bench(netlist), step, points, 2), 2)
    with pytest.raises(CharacteriseError, match="over its budget of 2 transients"):
        run_job(over, tmp_path / "data", kit_root())
    assert (tmp_path / "data" / "run.log").read_text().count("\ntransient ") == 2


def test_missing_netlist_stops_with_the_log(tmp_path):
    body = sweep_leakage(bench(tmp_path / "nothing.spice"), LEAKAGE, [()], 1)
    missing = Job("leakage", "uttile_idice_lat", TYPICAL, "sweep", [()], body, 1)
    with pytest.raises(CharacteriseError, match=re.escape(str(tmp_path / "leakage" / "run.log"))):
        run_job(missing, tmp_path / "leakage", kit_root())


def test_characterise_without_extraction_names_the_netlist(tmp_path):
    (tmp_path / "cells").symlink_to(ROOT / "cells")
    targets = characterise.own_targets(tmp_path, ["uttile_idice_lat"])
    with pytest.raises(CharacteriseError, match="uttile_idice_lat.spice is missing; run signoff extract first"):
        characterise.characterise(targets, ROOT / "signoff" / "uttile.limits.toml", tmp_path / "out",
                                  tmp_path / "views", kit_root(), 1)


def test_failed_ngspice_stops_with_the_log(tmp_path):
    fake = tmp_path / "ngspice"
    fake.write_text("#!/bin/sh\necho 'simulation interrupted'\nexit 1\n")
    fake.chmod(0o755)
    with pytest.raises(CharacteriseError, match=f"exit 1, see {re.escape(str(tmp_path / 'run' / 'run.log'))}"):
        run_job(job(), tmp_path / "run", kit_root(), ngspice=str(fake))


def test_unknown_corner_file_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="names no corner"):
        characterise.corners(write_log(tmp_path, "kind = 'cells'\n"))
    with pytest.raises(CharacteriseError, match="lacks a process"):
        characterise.corners(write_log(tmp_path, "[[corner]]\nname = 'x'\nvdd = 1.2\n"))


def test_garbled_corner_file_fails(tmp_path):
    with pytest.raises(CharacteriseError, match=r"run\.log: Expected"):
        characterise.corners(write_log(tmp_path, "[[corner]\nname = \n"))


def test_size_class_past_the_largest_is_refused():
    assert characterise.size_class(60) == "leaf"
    assert characterise.size_class(61) == "slice"
    with pytest.raises(CharacteriseError, match="past every size class"):
        characterise.size_class(601)


def test_plan_gives_every_table_a_budget(netlist):
    jobs = characterise.plan_jobs("uttile_idice_lat", LATCH, 28, TYPICAL, netlist, ["D", "CLK", "Q", "VDD", "VSS"],
                                  kit_root())
    budgets = {job.name: job.budget for job in jobs}
    assert budgets["data"] == 25
    points = len(arcs.ROW_DATA_SLEWS) * len(arcs.ROW_CLOCK_SLEWS)
    assert budgets["constraint_rise"] == points * characterise.BUDGETS["leaf"]["search"]
    assert budgets["leakage"] == 1


def test_kit_cell_that_is_not_planned_is_refused():
    with pytest.raises(CharacteriseError, match="nokit_inv_1 is not a kit cell"):
        characterise.kit_targets(kit_root(), ["nokit_inv_1"])


def test_default_workers_follow_the_affinity():
    for cpus, expected in (("0", 1), ("0,1", 2)):
        done = subprocess.run(["taskset", "-c", cpus, sys.executable, "-c",
                               "from uttile.characterise import default_workers; print(default_workers())"],
                              cwd=ROOT, capture_output=True, text=True, check=True)
        assert int(done.stdout) == expected


def test_make_passes_jobs_on():
    done = subprocess.run(["make", "-n", "characterise", "JOBS=3"], cwd=ROOT, capture_output=True, text=True,
                          check=True)
    assert re.search(r"-m uttile\.characterise --jobs 3$", done.stdout, re.M)
    done = subprocess.run(["make", "-n", "characterise"], cwd=ROOT, capture_output=True, text=True, check=True)
    assert re.search(r"-m uttile\.characterise\s*$", done.stdout, re.M)


def test_job_cpu_agrees_with_the_children_total(tmp_path, netlist):
    leakage = Job("leakage", "uttile_idice_lat", TYPICAL, "sweep", [()], sweep_leakage(bench(netlist), LEAKAGE, [()], 1), 1)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    run_job(leakage, tmp_path / "leakage", kit_root())
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    total = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    assert leakage.cpu_seconds > 0.05
    assert leakage.cpu_seconds == pytest.approx(total, rel=0.05)


def test_cost_report_sums_each_cell_and_corner(tmp_path, capsys):
    first = Job("data", "cell", TYPICAL, "sweep", [(1, 1)] * 3, "", 3, "transparent", transients=3, cpu_seconds=1.5)
    second = Job("leakage", "cell", TYPICAL, "sweep", [()], "", 1, "leakage", transients=1, cpu_seconds=0.25)
    total = characterise.report_cost([first, second], {"cell": 28}, tmp_path / "cost.tsv")
    assert total == (4, pytest.approx(1.75))
    assert "cost cell at typ_1p20V_25C: 4 transients, 1.8 CPU s" in capsys.readouterr().out
    lines = (tmp_path / "cost.tsv").read_text().splitlines()
    assert lines[1].split("\t") == ["cell", "typ_1p20V_25C", "data", "transparent", "28", "3", "3", "1.500"]


# second simulations

def plain_header(title, netlist):
    kit = kit_root()
    return [f"* {title}", f".lib {kit}/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt", f".include {netlist}",
            ".temp 25", "xcell d clk q vdd vss uttile_idice_lat", "vvdd vdd 0 1.2", "vvss vss 0 0"]


def plain_run(folder, text):
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(spiceinit(kit_root()))
    (folder / "deck.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:]
    return {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*([-\d.e+]+)", done.stdout, re.M)}


def test_leakage_agrees_with_an_operating_point(tmp_path, netlist):
    leakage = Job("leakage", "uttile_idice_lat", TYPICAL, "sweep", [()], sweep_leakage(bench(netlist), LEAKAGE, [()], 1), 1)
    run_job(leakage, tmp_path / "leakage", kit_root())
    transparent = next(index for index, levels, expected in leakage_states(LATCH)
                       if levels == {"clock": 1, "data": 1})
    power = leakage.results[0][f"power_{transparent}"]

    # With CLK and D high the latch is open, so its operating point is unique.
    figures = plain_run(tmp_path / "op", "\n".join(plain_header("operating point with CLK and D high", netlist) + [
        "vclk clk 0 1.2", "vd d 0 1.2", "cload q 0 1f",
        ".control", "op",
        "let power = -(1.2*i(vvdd) + 1.2*i(vclk) + 1.2*i(vd))",
        "print power", ".endc", ".end", ""]))
    assert power == pytest.approx(figures["power"], rel=0.02)


def test_a_cell_without_signal_pins_gives_its_leakage_and_views(tmp_path):
    # 1.44 Gohm between the rails draws 1.2 V * 1.2 V / 1.44 Gohm = 1000 pW.
    netlist = tmp_path / "uttile_endcap.spice"
    netlist.write_text(".subckt uttile_endcap VDD VSS\nr1 VDD VSS 1.44g\n.ends\n")
    cell_bench = Bench("uttile_endcap", Constant(), ["VDD", "VSS"], TYPICAL, netlist, kit_root())
    leakage = Job("leakage", "uttile_endcap", TYPICAL, "sweep", [()], sweep_leakage(cell_bench, LEAKAGE, [()], 1), 1)
    run_job(leakage, tmp_path / "leakage", kit_root())
    timing = assemble("uttile_endcap", Constant(), TYPICAL, 7.2576, [leakage])
    assert timing.pins == [] and timing.leakage == [("", pytest.approx(1000.0, rel=1e-3))]

    liberty = write_library(TYPICAL, [timing])
    cell = liberty[liberty.index("cell (uttile_endcap)"):]
    assert "pin (" not in cell
    assert float(re.search(r"cell_leakage_power : ([\d.e+-]+);", cell)[1]) == pytest.approx(1000.0, rel=1e-3)
    assert "module uttile_endcap;\nendmodule" in write_model(timing, "uttile_typ_1p20V_25C.lib")


def test_energy_agrees_with_a_plain_transient(tmp_path, netlist):
    slew, load_pf = SLEWS[1], LOADS[1]
    points = [(slew, load_pf)]
    step = Step("data", "transparent", SLEWS, LOADS, output="Q")
    sweep = Job("data", "uttile_idice_lat", TYPICAL, "sweep", points, sweep_delay(bench(netlist), step, points, 1), 1)
    run_job(sweep, tmp_path / "data", kit_root())
    figures = sweep.results[0]

    # The supply's energy over each edge, from a deck with its own times and no control loop.
    ramp = slew / 0.6
    plain = plain_run(tmp_path / "plain", "\n".join(plain_header("D rising then falling with the latch open", netlist) + [
        "vclk clk 0 1.2",
        f"vd d 0 pwl(0 0 1n 0 {1 + ramp:.6g}n 1.2 6n 1.2 {6 + ramp:.6g}n 0)",
        f"cload q 0 {load_pf}p",
        ".control", "tran 5p 11n",
        "meas tran rise integ i(vvdd) from=0.5n to=6n",
        "meas tran fall integ i(vvdd) from=6n to=11n",
        ".endc", ".end", ""]))
    rise_total = -1.2 * plain["rise"] * 1e12
    fall_total = -1.2 * plain["fall"] * 1e12
    swing = load_pf * 1.2 * 1.2

    # Leakage over a few ns is under 0.1 fJ, so it is left out on both sides.
    window = ramp + characterise._settle(load_pf)
    rise = characterise.edge_energy(1.2, figures["charge_rise"], window, 0.0, load_pf)
    fall = characterise.edge_energy(1.2, figures["charge_fall"], window, 0.0)
    assert rise == pytest.approx(rise_total - swing, rel=0.03)
    assert fall == pytest.approx(fall_total, rel=0.03)
    assert abs(rise - fall) > 0.1 * abs(fall)


def test_search_of_the_latch_past_its_range_stops(tmp_path, netlist, monkeypatch):
    # The setup of the schematic latch is about 0.1 ns, beyond a range cut to 0.05 ns.
    monkeypatch.setattr(characterise, "SEARCH_LIMIT", 0.05)
    monkeypatch.setitem(characterise.FIRST_GUESS, "constraint", 0.02)
    step = Step("constraint_rise", "constraint", (0.0186,), (0.0186,), edge="rise")
    points = step.points
    body = search_constraint(bench(netlist), step, points, 14)
    found = Job("constraint_rise", "uttile_idice_lat", TYPICAL, "search", points, body, 14)
    with pytest.raises(CharacteriseError, match="left its range of 0.05 ns"):
        run_job(found, tmp_path / "setup", kit_root())


def test_data_capacitance_agrees_with_a_plain_transient(tmp_path, netlist):
    slew = arcs.PASSIVE_SLEWS[1]
    points = [(slew,)]
    passive = Job("passive", "uttile_idice_lat", TYPICAL, "sweep", points,
                  characterise.sweep_passive(bench(netlist), Step("passive", "passive", (slew,)), points, 1), 1)
    run_job(passive, tmp_path / "passive", kit_root())
    figures = passive.results[0]

    # D rises and falls with the latch closed, in a deck of its own.
    ramp = slew / 0.6
    plain = plain_run(tmp_path / "plain", "\n".join(plain_header("D with the latch closed", netlist) + [
        "vclk clk 0 0",
        f"vd d 0 pwl(0 0 1n 0 {1 + ramp:.6g}n 1.2 4n 1.2 {4 + ramp:.6g}n 0)",
        "cload q 0 1f",
        ".control", "tran 5p 8n",
        "meas tran rise integ i(vd) from=0.5n to=4n",
        "meas tran fall integ i(vd) from=4n to=7n",
        ".endc", ".end", ""]))
    assert -figures["charge_data_rise"] == pytest.approx(-plain["rise"], rel=0.03)
    assert figures["charge_data_fall"] == pytest.approx(plain["fall"], rel=0.03)
    assert abs(figures["charge_data_rise"] + figures["charge_clock_rise"]) > 0.1 * abs(figures["charge_data_rise"])


# delay sweep accuracy

def test_delay_sweeps_take_gear_and_a_fine_step(netlist):
    points = [(SLEWS[3], LOADS[0]), (SLEWS[0], LOADS[4])]
    step = Step("data", "transparent", SLEWS, LOADS, output="Q")
    deck = sweep_delay(bench(netlist), step, points, 2)
    assert f"option {characterise.DELAY_OPTIONS}" in deck.splitlines()
    assert characterise.DELAY_OPTIONS == "method=gear trtol=0.15"

    # A 1.263 ns slew at 1 fF: the ramp's 2.1 ns over 150 would give 14 ps, and the ceiling is 5 ps and 0.25 ps a fF.
    ramp = SLEWS[3] * characterise.RAMP
    assert characterise._step(ramp, characterise._settle(0.001), 0.001) == pytest.approx(0.00525)

    # At 300 fF the settling time of 18.6 ns over 150 gives 124 ps, and the ceiling of 80 ps holds.
    assert characterise._step(SLEWS[0] * characterise.RAMP, characterise._settle(0.3), 0.3) == pytest.approx(0.08)

    # A fast edge at a light load keeps the floor of 2 ps.
    assert characterise._step(SLEWS[0] * characterise.RAMP, 0.01, 0.001) == pytest.approx(0.002)


def test_bench_corner_takes_signoff_header_and_supply(monkeypatch):
    limits = ROOT / "signoff" / "uttile.limits.toml"
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_CORNER", "slow_1p08V_125C")
    corner, models = characterise.bench_corner(limits)
    assert (corner.process, corner.vdd, corner.temp, models) == ("ss", 1.08, 125.0, None)

    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    monkeypatch.setenv("SIGNOFF_VDD", "1.1")
    corner, models = characterise.bench_corner(limits, "typ_1p20V_25C")
    assert (corner.name, corner.vdd, corner.temp, models) == ("typ_1p20V_25C", 1.1, 25.0,
                                                              [".include /run/header.spice"])
    with pytest.raises(CharacteriseError, match="corner nocorner is not in"):
        characterise.bench_corner(limits, "nocorner")
