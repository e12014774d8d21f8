from pathlib import Path

import pytest

from uttile import clock_driver, driver_sticks
from uttile.characterise import corners
from uttile.timing import Corner
from uttile.circuits import clock_driver as clock_driver_circuit, load, write_spice
from uttile.clock_driver import DriverError, Waves

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "clock_driver"
VDD = 1.2


# strength from a bit count

@pytest.mark.parametrize("bits, cell", [(2, "uttile_clkdrv_1"), (8, "uttile_clkdrv_1"), (9, "uttile_clkdrv_2"),
                                        (16, "uttile_clkdrv_2"), (17, "uttile_clkdrv_4"), (32, "uttile_clkdrv_4")])
def test_strength(bits, cell):
    assert clock_driver.strength(bits) == cell


@pytest.mark.parametrize("bits", [1, 33, 0, -8])
def test_strength_refuses_counts_out_of_range(bits):
    with pytest.raises(DriverError, match=f"{bits} bits is outside the range of 2 to 32"):
        clock_driver.strength(bits)


@pytest.mark.parametrize("bits", ["16", 16.0, True, None])
def test_strength_refuses_what_is_no_count(bits):
    with pytest.raises(DriverError, match="whole number"):
        clock_driver.strength(bits)


def test_rating_of_each_driver():
    assert [clock_driver.rating(cell) for cell, _ in clock_driver.RATINGS] == [8, 16, 32]
    with pytest.raises(DriverError, match="not a clock driver"):
        clock_driver.rating("uttile_idice_dff")


# spine wire

def test_spine_wire_by_hand():
    wire = clock_driver.spine_wire(CASES / "extract.tech", 0.2)

    # 88 milliohm a square over 0.2 um is 0.44 ohm/um. 18.18 aF/um2 over 0.2 um and 34.798 aF/um on each edge
    # make 3.636 + 69.596 = 73.232 aF/um. The high and low corners' values must not be taken.
    assert wire.ohm_per_um == pytest.approx(0.44, rel=1e-9)
    assert wire.farad_per_um == pytest.approx(73.232e-18, rel=1e-9)
    assert wire.coupling_farad_per_um == 0


def test_spine_coupling_by_hand():
    # 0.4 um wide, 0.76 um apart: 0.22 ohm/um, 7.272 + 69.596 = 76.868 aF/um to the substrate, and 40.981 aF/um
    # over (0.76 - 0.033) um, 56.370 aF/um, to the other phase. At the least space, 0.21 um, 231.53 aF/um.
    wire = clock_driver.spine_wire(CASES / "extract.tech", 0.4, 0.76)
    assert wire.ohm_per_um == pytest.approx(0.22, rel=1e-9)
    assert wire.farad_per_um == pytest.approx(76.868e-18, rel=1e-9)
    assert wire.coupling_farad_per_um == pytest.approx(56.370e-18, rel=1e-4)
    closest = clock_driver.spine_wire(CASES / "extract.tech", 0.2, 0.21)
    assert closest.coupling_farad_per_um == pytest.approx(231.53e-18, rel=1e-4)


def test_spine_coupling_inside_the_offset_fails():
    with pytest.raises(DriverError, match="inside the sidewall rule's offset"):
        clock_driver.spine_wire(CASES / "extract.tech", 0.2, 0.03)


def test_spine_wire_of_the_kit():
    wire = clock_driver.spine_wire(clock_driver.kit_root() / clock_driver.EXTRACT_TECH, 0.2, 0.21)
    assert wire.ohm_per_um == pytest.approx(0.44, rel=1e-9)
    assert wire.farad_per_um == pytest.approx(73.232e-18, rel=1e-9)
    assert wire.coupling_farad_per_um == pytest.approx(231.53e-18, rel=1e-4)


@pytest.mark.parametrize("case, message", [("no_metal2.tech", "gives no Metal2 area, perimeter, sidewall"),
                                           ("garbled.tech", "'eighty-eight' is not a number"),
                                           ("missing.tech", "No such file")])
def test_spine_wire_refuses_bad_rules(case, message):
    with pytest.raises(DriverError, match=message):
        clock_driver.spine_wire(CASES / case, 0.2)


def test_net_capacitance_by_hand():
    # 1 fF to D, 2 fF to VSS written the other way round, 0.5 fF to m_clkb1; D to Q and CLK to itself left out
    assert clock_driver.net_capacitance(CASES / "flop_clk.spice", "CLK") == pytest.approx(3.5e-15)
    assert clock_driver.net_capacitance(CASES / "flop_clk.spice", "D") == pytest.approx(5e-15)


@pytest.mark.parametrize("case, message", [("flop_garbled.spice", "a capacitor line of 5 words"),
                                           ("flop_no_clock.spice", "gives net CLK no capacitance"),
                                           ("missing.spice", "No such file")])
def test_net_capacitance_refuses_bad_netlists(case, message):
    with pytest.raises(DriverError, match=message):
        clock_driver.net_capacitance(CASES / case, "CLK")


def test_phase_loads_are_the_flops_clocked_gates():
    loads = clock_driver.phase_loads()
    for phase in ("CLK", "CLKB"):
        kinds = sorted((device.kind, device.width) for device in loads[phase])
        assert kinds == [("nmos", 0.5)] * 4 + [("pmos", 0.75)] * 4
    assert not {device.name for device in loads["CLK"]} & {device.name for device in loads["CLKB"]}


# figures of straight edges, worked out in the comments

def ramp(times, start_level, edges):
    """A waveform that starts at start_level (0 or 1) and toggles in straight 100 ps edges, given by their 50 % times."""
    values = []
    for moment in times:
        level = start_level
        for middle in edges:
            if moment <= middle - 50e-12:
                break
            if moment < middle + 50e-12:
                share = (moment - (middle - 50e-12)) / 100e-12
                level = level + (1 - 2 * level) * share
                break
            level = 1 - level
        values.append(level * VDD)
    return values


def waves(clock_edges, bar_edges, peaks=(2e-3, 1e-3)):
    times = [index * 1e-12 for index in range(6501)]
    ck = ramp(times, 0, (1.05e-9, 4.05e-9))
    clock = ramp(times, 0, clock_edges)
    clock_bar = ramp(times, 1, bar_edges)
    supply = [0.0] * len(times)
    supply[1200], supply[4200] = -peaks[0], -peaks[1]
    return Waves(times, {"ck": ck, "clk_near": clock, "clkb_near": clock_bar, "clk_far": clock,
                         "clkb_far": clock_bar, "supply": supply})


def test_figures_by_hand():
    # CLK rises at 1.20 ns and CLKB falls at 1.23 ns: both high for 30 ps, crossing at 1.215 ns where CLK stands
    # at 50 % + 15/100 of the swing. On the falling edge CLKB leads by 10 ps: both low, crossing at 45 %.
    found = clock_driver.figures(waves((1.20e-9, 4.20e-9), (1.23e-9, 4.21e-9)), VDD)
    assert found["overlap_ps"] == pytest.approx(30, abs=0.01)
    assert found["crossing_high_pct"] == pytest.approx(65, abs=0.01)
    assert found["crossing_low_pct"] == pytest.approx(45, abs=0.01)
    assert found["far_slew_ns"] == pytest.approx(0.060, abs=1e-5)
    assert found["delay_ns"] == pytest.approx(0.18, abs=1e-5)
    assert found["peak_current_ma"] == pytest.approx(2.0)


def test_figures_take_the_worst_edge_in_either_order():
    first = clock_driver.figures(waves((1.20e-9, 4.20e-9), (1.23e-9, 4.21e-9), peaks=(2e-3, 1e-3)), VDD)
    second = clock_driver.figures(waves((1.20e-9, 4.20e-9), (1.21e-9, 4.23e-9), peaks=(1e-3, 2e-3)), VDD)
    assert first["overlap_ps"] == pytest.approx(30, abs=0.01)
    assert second["overlap_ps"] == pytest.approx(30, abs=0.01)
    assert first["peak_current_ma"] == second["peak_current_ma"] == pytest.approx(2.0)
    assert second["delay_ns"] == pytest.approx(0.18, abs=1e-5)


def test_overlap_tells_the_side():
    times = [index * 1e-12 for index in range(400)]
    clock = ramp(times, 0, (150e-12,))
    late_bar = ramp(times, 1, (180e-12,))
    early_bar = ramp(times, 1, (120e-12,))
    assert clock_driver.overlap(times, clock, late_bar, VDD) == (pytest.approx(30e-12, abs=1e-14), "high")
    assert clock_driver.overlap(times, clock, early_bar, VDD) == (pytest.approx(30e-12, abs=1e-14), "low")


def test_figures_fail_without_an_edge():
    flat = waves((1.20e-9, 4.20e-9), (1.23e-9, 4.21e-9))
    flat.signals["clkb_far"] = [VDD] * len(flat.time)
    with pytest.raises(DriverError, match="far end"):
        clock_driver.figures(flat, VDD)


@pytest.mark.parametrize("text, message", [("", "holds no waveform"),
                                           ("0 0 0 0\n", "4 columns, not 12"),
                                           ("0 0 0 0 0 0 0 0 0 0 0 x\n", "unreadable number"),
                                           ("1 0 1 0 1 0 1 0 1 0 1 0\n0 0 0 0 0 0 0 0 0 0 0 0\n",
                                            "time does not increase")])
def test_read_waves_refuses_garbled_files(tmp_path, text, message):
    path = tmp_path / "waves.txt"
    path.write_text(text)
    with pytest.raises(DriverError, match=message):
        clock_driver.read_waves(path, clock_driver.NAMES)


def test_read_waves_refuses_a_missing_file(tmp_path):
    with pytest.raises(DriverError, match="No such file"):
        clock_driver.read_waves(tmp_path / "waves.txt", clock_driver.NAMES)


# one run of the bench, against a hand calculation from its own edges

def test_bench_overlap_against_its_edges(tmp_path):
    circuit = load(ROOT / "cells" / "uttile_clkdrv_1")
    netlist = tmp_path / "uttile_clkdrv_1.spice"
    netlist.write_text(write_spice(circuit))
    corner = {corner.name: corner for corner in corners(ROOT / "signoff" / "uttile.limits.toml")}["fast_1p32V_m40C"]
    found = clock_driver.run("uttile_clkdrv_1", netlist, corner, tmp_path / "run", slices=8,
                             flop_netlist=CASES / "flop_clk.spice")

    # The deck couples the phases and loads each section with half of the flop's 3.5 fF of clock wiring.
    deck = (tmp_path / "run" / "deck.sp").read_text()
    # A 30.72 um section: 76.868 aF/um to the substrate and 1.75 fF of slice wiring make 4.111 fF, and 56.37 aF/um
    # to the other phase 1.732 fF.
    values = {line.split()[0]: float(line.split()[-1]) for line in deck.splitlines() if line.startswith("c")}
    assert values["cclk_1"] == pytest.approx(30.72 * 76.868e-18 + 1.75e-15, rel=1e-4)
    assert values["ccouple_8"] == pytest.approx(30.72 * 56.370e-18, rel=1e-3)
    assert "vslices slices 0" in deck and "xclk_1_sg13_lv_pmos_750 slices clk_1 slices slices" in deck

    # The 50 % times of CLK and CLKB at each end and edge; CLKB is one inversion later, so CLK leads.
    data = clock_driver.read_waves(tmp_path / "run" / "waves.txt", clock_driver.NAMES)
    half = corner.vdd / 2
    largest = 0.0
    for end in ("near", "far"):
        clock = clock_driver.crossings(data.time, data.signals[f"clk_{end}"], half)
        clock_bar = clock_driver.crossings(data.time, data.signals[f"clkb_{end}"], half)
        assert [sense for _, sense in clock] == ["rise", "fall"]
        assert [sense for _, sense in clock_bar] == ["fall", "rise"]
        for (clock_time, _), (bar_time, _) in zip(clock, clock_bar):
            assert clock_time < bar_time
            largest = max(largest, (bar_time - clock_time) * 1e12)
    assert found["overlap_ps"] == pytest.approx(largest, abs=0.5)
    assert 5 < found["overlap_ps"] < 200


def test_run_refuses_a_netlist_without_the_driver(tmp_path):
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt other A Y VDD VSS\n.ends\n")
    corner = Corner("typ_1p20V_25C", "tt", 1.2, 25)
    with pytest.raises(DriverError, match="has no subcircuit uttile_clkdrv_1"):
        clock_driver.run("uttile_clkdrv_1", netlist, corner, tmp_path / "run", flop_netlist=CASES / "flop_clk.spice")


# sticks of the drivers

@pytest.mark.parametrize("name", driver_sticks.DRIVERS)
def test_committed_sticks_are_the_generators(name):
    circuit = load(ROOT / "cells" / name)
    written = driver_sticks.stick(circuit, driver_sticks.SITES[name], driver_sticks.widths(circuit))
    assert (ROOT / "cells" / name / f"{name}.stk").read_text() == written


@pytest.mark.parametrize("input_fingers, output_fingers, message", [(2, 3, "stage TP3 has 3 fingers"),
                                                                    (4, 4, "the input inverter has 4 fingers")])
def test_sticks_refuse_finger_counts_they_cannot_draw(input_fingers, output_fingers, message):
    circuit = clock_driver_circuit("uttile_clkdrv_x", input_fingers, 2, output_fingers, 0.72, 1.08)
    with pytest.raises(driver_sticks.DriverStickError, match=message):
        driver_sticks.stick(circuit, 40, (0.72, 1.08))


def test_sticks_refuse_fingers_of_two_widths():
    circuit = clock_driver_circuit("uttile_clkdrv_x", 2, 2, 2, 0.72, 1.08)
    circuit.nmos("TN9", d="CLK", g="ckb", s="VSS", w=0.5)
    with pytest.raises(driver_sticks.DriverStickError, match="one width"):
        driver_sticks.widths(circuit)
