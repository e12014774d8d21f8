"""A latch's setup as the routed block drives and loads it: D and CLK each through sg13g2_buf_1, Q into input A of
sg13g2_nand2_1 with B high."""

import sys
from pathlib import Path

from uttile.characterise import (CharacteriseError, Job, _control_end, _control_start, _count, _ports, bench_parser,
                                 bench_setting, model_lines, run_job)
from uttile.lookup import TableError, check_table, pin_group, read, value
from uttile.rules import RuleError, kit_root

DRIVER = "sg13g2_buf_1"
GATE = "sg13g2_nand2_1"
GATE_PIN = "A"

# Source edges, 0 to 100 % in 0.1 ns, as the block's input ramps.
SOURCE_RAMP_NS = 0.1
D_RISE_AT_NS = 1.0

# After CLK closes the latch, Q is judged this much later, just before CLK opens it again, and D falls a
# nanosecond after that.
JUDGE_AFTER_NS = 1.9
REOPEN_AFTER_NS = 2.0
D_FALL_AFTER_NS = 3.0

# Where the calibration run closes the latch, far from either D edge.
CALIBRATION_CLOSE_NS = (3.0, 8.0)

# The test run must put D where the Liberty says, at the latch's pins, to within this, in ns.
PLACEMENT_TOLERANCE_NS = 0.0005
PLACEMENT_RUNS = 4

STEP_NS = 0.005


class BenchError(Exception):
    pass


def gate_capacitance(kit_library, edge):
    """Capacitance of the gate's input pin in the kit's Liberty, for Q rising or falling, as OpenSTA loads Q."""
    pin = pin_group(kit_library, GATE, GATE_PIN)
    key = f"{edge}_capacitance"
    try:
        return float(pin.attributes.get(key) or pin.attributes["capacitance"])
    except (KeyError, ValueError):
        raise BenchError(f"{GATE} pin {GATE_PIN} gives no readable {key}") from None


def stated_setup(library, cell, edge, data_slew, clock_slew, load):
    """The Liberty's setup of D rising or falling to CLK falling, at these slews and Q's load, in ns."""
    table, related_output = check_table(library, cell, "D", "setup_falling", "CLK", f"{edge}_constraint")
    point = {"constrained_pin_transition": data_slew, "related_pin_transition": clock_slew}
    if related_output is not None:
        if related_output != "Q":
            raise BenchError(f"{cell}'s setup is related to output {related_output}, not Q")
        point["related_out_total_output_net_capacitance"] = load
    return value(library, table, point, f"{cell} setup {edge}")


def source_edges(close_times, vdd):
    """D and CLK at the sources: D rises, CLK closes, opens again, D falls, CLK closes. Times in ns."""
    first, second = close_times
    ramp = SOURCE_RAMP_NS
    d_fall = first + D_FALL_AFTER_NS
    clock = [(0, vdd), (first - ramp / 2, vdd), (first + ramp / 2, 0), (first + REOPEN_AFTER_NS - ramp / 2, 0),
             (first + REOPEN_AFTER_NS + ramp / 2, vdd), (second - ramp / 2, vdd), (second + ramp / 2, 0)]
    data = [(0, 0), (D_RISE_AT_NS - ramp / 2, 0), (D_RISE_AT_NS + ramp / 2, vdd), (d_fall - ramp / 2, vdd),
            (d_fall + ramp / 2, 0)]
    for points in (clock, data):
        if any(later[0] <= earlier[0] for earlier, later in zip(points, points[1:])):
            raise BenchError(f"the latch would close at {first:.4g} and {second:.4g} ns, out of order with D")
    return data, clock


def _pwl(points):
    return " ".join(f"{time:.6g}n {level:.6g}" for time, level in points)


MEASURES = ("d_rise", "d_fall", "clock_first", "clock_second", "d_slew_rise", "d_slew_fall", "clock_slew",
            "source_d_rise", "source_d_fall", "source_clock_first", "source_clock_second", "q_first", "q_second")


def write_deck(cell, ports, close_times, vdd, header_lines, netlist, kit):
    nodes = {"D": "d", "CLK": "clk", "Q": "q", "VDD": "vdd", "VSS": "vss"}
    if set(ports) != set(nodes):
        raise BenchError(f"{cell} has ports {' '.join(ports)}, not {' '.join(sorted(nodes))}")
    data, clock = source_edges(close_times, vdd)
    half, low, high = vdd / 2, 0.2 * vdd, 0.8 * vdd
    first, second = close_times
    stop = second + JUDGE_AFTER_NS
    lines = [
        f"* {cell} with D and CLK through {DRIVER} and Q into {GATE}",
        *header_lines,
        f".include {Path(netlist).resolve()}",
        f".include {kit / 'libs.ref' / 'sg13g2_stdcell' / 'spice' / 'sg13g2_stdcell.spice'}",
        f"vvdd vdd 0 {vdd:g}",
        "vvss vss 0 0",
        f"vd source_d 0 pwl({_pwl(data)})",
        f"vclk source_clk 0 pwl({_pwl(clock)})",
        f"xdriver_d d source_d vdd vss {DRIVER}",
        f"xdriver_clk clk source_clk vdd vss {DRIVER}",
        f"xcell {' '.join(nodes[port] for port in ports)} {cell}",
        f"xgate y q vdd vdd vss {GATE}",
        *_control_start(1),
        *_count(),
        f"tran {STEP_NS}n {stop:.6g}n 0 {STEP_NS}n",
        f"meas tran d_rise when v(d)={half:g} rise=1",
        f"meas tran d_fall when v(d)={half:g} fall=1",
        f"meas tran clock_first when v(clk)={half:g} fall=1",
        f"meas tran clock_second when v(clk)={half:g} fall=2",
        f"meas tran d_slew_rise trig v(d) val={low:g} rise=1 targ v(d) val={high:g} rise=1",
        f"meas tran d_slew_fall trig v(d) val={high:g} fall=1 targ v(d) val={low:g} fall=1",
        f"meas tran clock_slew trig v(clk) val={high:g} fall=1 targ v(clk) val={low:g} fall=1",
        f"meas tran source_d_rise when v(source_d)={half:g} rise=1",
        f"meas tran source_d_fall when v(source_d)={half:g} fall=1",
        f"meas tran source_clock_first when v(source_clk)={half:g} fall=1",
        f"meas tran source_clock_second when v(source_clk)={half:g} fall=2",
        f"meas tran q_first find v(q) at={first + JUDGE_AFTER_NS:.6g}n",
        f"meas tran q_second find v(q) at={stop - STEP_NS:.6g}n",
        'echo "result 0 ' + " ".join(f"{name}=$&{name}" for name in MEASURES) + '"',
        *_control_end(),
    ]
    return "\n".join(lines)


def measured(figures, label):
    missing = [name for name in MEASURES if name not in figures]
    if missing:
        raise BenchError(f"{label} lacks {', '.join(missing)}")
    return figures


def simulate(cell, ports, close_times, corner, header_lines, netlist, kit, folder, ngspice):
    """One run of the deck, through the characteriser's job runner, and its measures in seconds and volts."""
    body = write_deck(cell, ports, close_times, corner.vdd, header_lines, netlist, kit)
    job = run_job(Job(folder.name, cell, corner, "bench", [()], body, 1), folder, kit, ngspice)
    return measured(job.results[0], job.label)


def closing_times(calibration, setups):
    """Source times in ns at which CLK must start to fall so that, at the latch's pins, CLK crosses half the supply
    the stated setup after D does: once after D rises and once after it falls."""
    ns = 1e9
    clock_delay = (calibration["clock_first"] - calibration["source_clock_first"]) * ns
    d_rise = calibration["d_rise"] * ns
    first = d_rise + setups["rise"] - clock_delay
    d_fall_delay = (calibration["d_fall"] - calibration["source_d_fall"]) * ns
    d_fall = first + D_FALL_AFTER_NS + d_fall_delay
    second = d_fall + setups["fall"] - (calibration["clock_second"] - calibration["source_clock_second"]) * ns
    return first, second


def stored(figures, vdd):
    """How far Q went toward the new level in each write, in % of the supply, and the lesser."""
    rise = figures["q_first"] / vdd * 100
    fall = (vdd - figures["q_second"]) / vdd * 100
    return {"stored_rise_pct": rise, "stored_fall_pct": fall, "stored_pct": min(rise, fall)}


def run(cell, netlist, corner, liberty, kit_liberty, out, header_lines=None, ngspice="ngspice"):
    kit = kit_root()
    ports = _ports(netlist, cell)
    header_lines = header_lines or model_lines(kit, corner)
    library, kit_library = read(liberty), read(kit_liberty)
    out = Path(out)
    vdd = corner.vdd

    # buffers' delays and slews at the latch's pins
    calibration = simulate(cell, ports, CALIBRATION_CLOSE_NS, corner, header_lines, netlist, kit,
                           out / "calibration", ngspice)
    ns = 1e9
    clock_slew = calibration["clock_slew"] * ns
    loads = {edge: gate_capacitance(kit_library, edge) for edge in ("rise", "fall")}
    setups = {edge: stated_setup(library, cell, edge, calibration[f"d_slew_{edge}"] * ns, clock_slew,
                                 loads[edge]) for edge in ("rise", "fall")}

    # D at the stated setup
    # The buffers' delays shift by a picosecond or two as the latch closes near D's edge, so the closing times are
    # corrected by what each run measured, a few runs at most.
    close_times = closing_times(calibration, setups)
    for attempt in range(1, PLACEMENT_RUNS + 1):
        figures = simulate(cell, ports, close_times, corner, header_lines, netlist, kit, out / f"setup_{attempt}",
                           ngspice)
        separations = {"rise": (figures["clock_first"] - figures["d_rise"]) * ns,
                       "fall": (figures["clock_second"] - figures["d_fall"]) * ns}
        errors = {edge: separations[edge] - setups[edge] for edge in ("rise", "fall")}
        if all(abs(error) <= PLACEMENT_TOLERANCE_NS for error in errors.values()):
            break
        close_times = (close_times[0] - errors["rise"], close_times[1] - errors["rise"] - errors["fall"])
    else:
        worst = max(("rise", "fall"), key=lambda edge: abs(errors[edge]))
        raise BenchError(f"after {PLACEMENT_RUNS} runs D {worst} lay {separations[worst]:.4f} ns before CLK at the "
                         f"latch, not the stated {setups[worst]:.4f} ns")
    found = {}
    for edge in ("rise", "fall"):
        found[f"setup_{edge}_ns"] = setups[edge]
        found[f"separation_{edge}_ns"] = separations[edge]
        found[f"d_slew_{edge}_ns"] = calibration[f"d_slew_{edge}"] * ns
        found[f"load_{edge}_pf"] = loads[edge]
    found["clock_slew_ns"] = clock_slew
    found.update(stored(figures, vdd))
    return found


def main(argv=None):
    parser = bench_parser("python -m uttile.setup_in_block", "setup_in_block")
    parser.add_argument("--liberty", help="default: views/1v20/uttile_CORNER.lib")
    args = parser.parse_args(argv)
    try:
        corner, header, netlist, out = bench_setting(args, "setup_in_block")
        kit_liberty = kit_root() / "libs.ref" / "sg13g2_stdcell" / "lib" / f"sg13g2_stdcell_{corner.name}.lib"
        liberty = args.liberty or f"views/1v20/uttile_{corner.name}.lib"
        found = run(args.cell, netlist, corner, liberty, kit_liberty, out, header)
    except (BenchError, TableError, CharacteriseError, RuleError) as error:
        print(f"setup_in_block: {error}", file=sys.stderr)
        return 1
    for key, figure in found.items():
        print(f"{key} = {figure:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
