import re
import subprocess
from pathlib import Path

import pytest

from uttile import characterise
from uttile.characterise import (CharacteriseError, Corner, Deck, Job, LOADS, SLEWS, Table, assemble_latch,
                                 latch_leakage, latch_sweep_data, parse_log, plan_latch, run_job, spiceinit)
from uttile.circuits import Latch, load, write_spice
from uttile.rules import kit_root

ROOT = Path(__file__).parent.parent
TYPICAL = Corner("typ_1p20V_25C", "tt", 1.2, 25.0)
LATCH = Latch("D", "CLK", "Q")


@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "uttile_idice_lat.spice"
    path.write_text(write_spice(load(ROOT / "cells" / "uttile_idice_lat")))
    return path


def deck(netlist):
    return Deck("uttile_idice_lat", ["D", "CLK", "Q", "VDD", "VSS"], TYPICAL, netlist, kit_root())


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


def test_log_with_a_garbled_figure_fails(tmp_path):
    log = write_log(tmp_path, "result 0 a=1 b=\n")
    with pytest.raises(CharacteriseError, match=f"unreadable figure 'b='.*{re.escape(str(log))}"):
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


# tables

def test_delay_that_falls_with_load_is_refused():
    Table((0.1,), (0.01, 0.02), [[0.5, 0.5]]).check_rising("equal")
    with pytest.raises(CharacteriseError, match="falls from 0.5 to 0.499"):
        Table((0.1,), (0.01, 0.02), [[0.5, 0.499]]).check_rising("table")


def test_settled_level_at_ten_percent_passes_and_past_it_fails():
    characterise._settled("edge", 1.08, 1.2, 1.2)
    with pytest.raises(CharacteriseError, match="not within 10 %"):
        characterise._settled("edge", 1.079, 1.2, 1.2)


def fake_jobs(pulse_rise, pulse_fall, charge_closed, charge_open):
    """Jobs with results made up so that the assembly's choices can be seen."""
    jobs = {}
    for name, points in (("data", [(s, l) for s in SLEWS for l in LOADS]),
                         ("enable", [(s, l) for s in SLEWS for l in LOADS])):
        results = {}
        for index, (slew, load_pf) in enumerate(points):
            delay = (0.1 + load_pf + slew / 10) * 1e-9
            results[index] = {"delay_rise": delay, "delay_fall": delay, "slew_rise": delay, "slew_fall": delay,
                              "charge_rise": -1e-14, "charge_fall": -1e-14, "level_high": 1.2, "level_low": 0.0}
        jobs[name] = Job(name, "cell", TYPICAL, "sweep", points, "", 25, results)
    constraint_points = [(a, b) for a in characterise.CONSTRAINT_SLEWS for b in characterise.CONSTRAINT_SLEWS]
    for name in ("setup_rise", "setup_fall", "hold_rise", "hold_fall"):
        jobs[name] = Job(name, "cell", TYPICAL, "search", constraint_points, "", 1,
                         {index: {"sep": 1e-10} for index in range(16)})
    for name, value in (("pulse_rise", pulse_rise), ("pulse_fall", pulse_fall)):
        jobs[name] = Job(name, "cell", TYPICAL, "search", [(s,) for s in characterise.CONSTRAINT_SLEWS], "", 1,
                         {index: {"sep": value} for index in range(4)})
    passive = {}
    for index in range(len(SLEWS)):
        passive[index] = {"enable_fall": -1e-14, "enable_rise": 0.0, "data_rise": 0.0, "data_fall": 0.0,
                          "enable_charge_fall": 1.2e-14, "enable_charge_rise": -1.2e-14,
                          "data_charge_rise": -charge_closed, "data_charge_fall": charge_closed,
                          "open_charge_rise": -charge_open, "open_charge_fall": charge_open,
                          "level_closed": 0.0, "level_open": 1.2}
    jobs["passive"] = Job("passive", "cell", TYPICAL, "sweep", [(s, 0.001) for s in SLEWS], "", 5, passive)
    levels = {}
    for index, (_, _, output) in enumerate(characterise.LEAKAGE_STATES):
        levels[f"power_{index}"] = 1e-10
        levels[f"level_{index}"] = 1.2 * output
    jobs["leakage"] = Job("leakage", "cell", TYPICAL, "sweep", [()], "", 1, {0: levels})
    return list(jobs.values())


@pytest.mark.parametrize("rise, fall", [(2e-10, 3e-10), (3e-10, 2e-10)])
def test_pulse_width_is_the_longer_of_the_two_writes(rise, fall):
    timing = assemble_latch("cell", LATCH, TYPICAL, 10.0, fake_jobs(rise, fall, 6e-15, 9e-15))
    assert timing.pulse == pytest.approx([0.3] * 4)


@pytest.mark.parametrize("closed, open_", [(6e-15, 9e-15), (9e-15, 6e-15)])
def test_data_capacitance_is_the_larger_of_open_and_closed(closed, open_):
    timing = assemble_latch("cell", LATCH, TYPICAL, 10.0, fake_jobs(2e-10, 2e-10, closed, open_))
    assert timing.capacitance["data"] == pytest.approx((9e-15 / 1.2 * 1e12, 9e-15 / 1.2 * 1e12))


def test_output_left_off_its_rail_fails():
    jobs = fake_jobs(2e-10, 2e-10, 6e-15, 9e-15)
    jobs[0].results[3]["level_high"] = 1.0
    with pytest.raises(CharacteriseError, match="data point 3: the output stood at 1"):
        assemble_latch("cell", LATCH, TYPICAL, 10.0, jobs)


# runs

def test_job_over_its_budget_stops(tmp_path, netlist):
    points = [(SLEWS[0], load_pf) for load_pf in LOADS]
    over = Job("data", "uttile_idice_lat", TYPICAL, "sweep", points, latch_sweep_data(deck(netlist), LATCH, points, 2), 2)
    with pytest.raises(CharacteriseError, match="over its budget of 2 transients"):
        run_job(over, tmp_path / "data", kit_root())
    assert (tmp_path / "data" / "run.log").read_text().count("\ntransient ") == 2


def test_missing_netlist_stops_with_the_log(tmp_path):
    body = latch_leakage(deck(tmp_path / "nothing.spice"), LATCH, 1)
    missing = Job("leakage", "uttile_idice_lat", TYPICAL, "sweep", [()], body, 1)
    with pytest.raises(CharacteriseError, match=re.escape(str(tmp_path / "leakage" / "run.log"))):
        run_job(missing, tmp_path / "leakage", kit_root())


def test_characterise_without_extraction_names_the_netlist(tmp_path):
    (tmp_path / "cells").symlink_to(ROOT / "cells")
    with pytest.raises(CharacteriseError, match="uttile_idice_lat.spice is missing; run signoff extract first"):
        characterise.characterise(tmp_path, ["uttile_idice_lat"], ROOT / "signoff" / "uttile.limits.toml",
                                  tmp_path / "out", tmp_path / "views", kit_root(), 1)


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


def test_size_class_past_the_largest_is_refused():
    assert characterise.size_class(60) == "leaf"
    assert characterise.size_class(61) == "slice"
    with pytest.raises(CharacteriseError, match="past every size class"):
        characterise.size_class(601)


def test_plan_gives_every_table_a_budget(netlist):
    jobs = plan_latch("uttile_idice_lat", LATCH, 28, TYPICAL, netlist, ["D", "CLK", "Q", "VDD", "VSS"], kit_root())
    budgets = {job.name: job.budget for job in jobs}
    assert budgets["data"] == 25
    assert budgets["setup_rise"] == 16 * characterise.BUDGETS["leaf"]["search"]
    assert budgets["leakage"] == 1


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
    leakage = Job("leakage", "uttile_idice_lat", TYPICAL, "sweep", [()], latch_leakage(deck(netlist), LATCH, 1), 1)
    run_job(leakage, tmp_path / "leakage", kit_root())
    transparent = characterise.LEAKAGE_STATES.index((1, 1, 1))
    power = leakage.results[0][f"power_{transparent}"]

    # With CLK and D high the latch is open, so its operating point is unique.
    figures = plain_run(tmp_path / "op", "\n".join(plain_header("operating point with CLK and D high", netlist) + [
        "vclk clk 0 1.2", "vd d 0 1.2", "cload q 0 1f",
        ".control", "op",
        "let power = -(1.2*i(vvdd) + 1.2*i(vclk) + 1.2*i(vd))",
        "print power", ".endc", ".end", ""]))
    assert power == pytest.approx(figures["power"], rel=0.02)


def test_energy_agrees_with_a_plain_transient(tmp_path, netlist):
    slew, load_pf = SLEWS[1], LOADS[1]
    points = [(slew, load_pf)]
    sweep = Job("data", "uttile_idice_lat", TYPICAL, "sweep", points, latch_sweep_data(deck(netlist), LATCH, points, 1), 1)
    run_job(sweep, tmp_path / "data", kit_root())
    figures = sweep.results[0]

    # The supply's energy over each edge, from a deck with its own times and no control loop.
    ramp = slew / 0.6
    plain = plain_run(tmp_path / "plain", "\n".join(plain_header("D rising then falling with the latch open", netlist) + [
        "vclk clk 0 1.2",
        f"vd d 0 pwl(0 0 1n 0 {1 + ramp:.6g}n 1.2 6n 1.2 {6 + ramp:.6g}n 0)",
        f"cload q 0 {load_pf}p",
        ".control", "tran 2p 11n",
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


def test_search_past_its_range_stops(tmp_path, netlist, monkeypatch):
    # The setup of the schematic latch is about 0.2 ns, beyond a range cut to 0.05 ns.
    monkeypatch.setattr(characterise, "SEARCH_LIMIT", 0.05)
    points = [(characterise.CONSTRAINT_SLEWS[0], characterise.CONSTRAINT_SLEWS[0])]
    body = characterise.latch_setup(deck(netlist), LATCH, points, 14, rising=True)
    search = Job("setup_rise", "uttile_idice_lat", TYPICAL, "search", points, body, 14)
    with pytest.raises(CharacteriseError, match="left its range of 0.05 ns"):
        run_job(search, tmp_path / "setup", kit_root())


def test_garbled_corner_file_fails(tmp_path):
    with pytest.raises(CharacteriseError, match=r"run\.log: Expected"):
        characterise.corners(write_log(tmp_path, "[[corner]\nname = \n"))
