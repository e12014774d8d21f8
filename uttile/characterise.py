"""ngspice characterisation of cells on the netlists that signoff simulates."""

import argparse
import functools
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from uttile import arcs
from uttile.arcs import LOADS, PASSIVE_LOAD, SLEWS
from uttile.circuits import CircuitError, Combinational, Constant, Flop, Latch, Slice, load
from uttile.cost import COLUMNS
from uttile.rules import RuleError, kit_root
from uttile.timing import (Arc, CellTiming, Constraint, Corner, Passive, Pin, Pulse, Table, TimingError)

# A straight ramp crosses 20 to 80 % of the swing in 0.6 of its length.
RAMP = 1 / 0.6

# Quiet time before the first edge, in ns.
START = 0.1

# A search judges the output this long after its last edge, in ns, and longer where the output carries a load.
SEARCH_SETTLE = 2.0

# Searches stop when the passing and failing trials are this close, and state the passing one.
RESOLUTION_FLOOR = 0.002
RESOLUTION_RELATIVE = 0.1

# A search may not leave this range, in ns.
SEARCH_LIMIT = 6.0

# The first point of a search starts here, in ns. Later points start from their neighbours.
FIRST_GUESS = {"constraint": 0.1, "setup": 0.1, "hold": 0.0, "pulse_high": 0.1, "pulse_low": 0.1}

# The first point of a search at a load starts this much later for each pF, since the baseline latch's setup and
# pulse width grew by 3 to 4 ns a pF of Q's load at typ_1p20V_25C. From 0.1 ns its pulse job at 0.3 pF took 16
# transients, all of its budget.
LOAD_GUESS_SLOPE = 4.0

# Where no change has been seen yet, a guess moves from its neighbour by this share of the change in slew, along the
# rows and along the columns. A constraint's change along the clock slew takes either sign.
PRIOR_SLOPE = {"constraint": (0.3, 0.0), "setup": (0.3, 0.0), "hold": (-0.3, 0.0), "pulse_high": (0.8, 0.0),
               "pulse_low": (0.8, 0.0)}

# A straight line through the two points before overshoots a constraint, which bends away from the line, so only this
# share of the line's change is taken. Pulse widths grow nearly in proportion to the clock's slew.
EXTRAPOLATION = {"constraint": 0.5, "setup": 0.5, "hold": 0.5, "pulse_high": 1.0, "pulse_low": 1.0}

# At every corner after the first, a search follows the shape of the same table at the first corner. Its first point
# steps out by this share of the first corner's value. A slope between the corners is taken only from values of the
# first corner at least this far apart, in ns.
REFERENCE_SPREAD = 0.25
REFERENCE_RATIO_FLOOR = 0.02

# A guess with nothing seen before it steps out by at least this share of its distance in slew, or FIRST_SPREAD.
PRIOR_SPREAD = 0.25
FIRST_SPREAD = 0.05

# Search decks keep this step ceiling in ns, since at 100 ps the constraints moved by up to 23.6 ps.
SEARCH_STEP = 0.02

# Delay sweeps take Gear integration and a tighter truncation tolerance. With the defaults, the output slews of the
# clock drivers at 300 fF and input slews past 0.3 ns came out up to 17 % slow, since their outputs switch much faster
# than their inputs.
DELAY_OPTIONS = "method=gear trtol=0.15"

# Transients a job may run for each point of its table, by the cell's size class.
SIZE_CLASSES = (("leaf", 60), ("slice", 600))
BUDGETS = {
    "leaf": {"sweep": 1, "search": 8},
    "slice": {"sweep": 1, "search": 8},
}

# Each leakage state is held a millisecond, so that the subthreshold tails of floating stack nodes die out.
LEAKAGE_HOLD = 1e6
LEAKAGE_EDGE = 0.05

SUPPLIES = ("VDD", "VSS")


class CharacteriseError(Exception):
    pass


def corners(limits):
    path = Path(limits)
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CharacteriseError(f"{path}: {error}") from None
    found = []
    for entry in table.get("corner", []):
        try:
            found.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"])))
        except (KeyError, TypeError, ValueError):
            raise CharacteriseError(f"{path}: corner {entry.get('name', '?')} lacks a process, vdd or temp") from None
    if not found:
        raise CharacteriseError(f"{path} names no corner")
    return found


def bench_corner(limits, name=None):
    """The corner that a bench runs at, by name or $SIGNOFF_CORNER, and where signoff runs the bench, the lines that
    include its header of models, temperature and supply, or else None."""
    name = name or os.environ.get("SIGNOFF_CORNER")
    known = {corner.name: corner for corner in corners(limits)}
    if name not in known:
        raise CharacteriseError(f"corner {name} is not in {limits}")
    corner = known[name]
    if not os.environ.get("SIGNOFF_HEADER"):
        return corner, None
    corner = Corner(corner.name, corner.process, float(os.environ.get("SIGNOFF_VDD", corner.vdd)),
                    float(os.environ.get("SIGNOFF_TEMP", corner.temp)))
    return corner, [f".include {os.environ['SIGNOFF_HEADER']}"]


def model_lines(kit, corner):
    """The kit's models and the temperature of a corner, where signoff gives no header."""
    return [f".lib {kit}/libs.tech/ngspice/models/cornerMOSlv.lib mos_{corner.process}", f".temp {corner.temp:g}"]


def bench_parser(prog, folder):
    """The options of a bench that signoff runs for one cell at each corner."""
    parser = argparse.ArgumentParser(prog=prog)
    parser.add_argument("cell")
    parser.add_argument("--netlist", help="default: $SIGNOFF_NETLIST, else build/extracted/CELL.spice")
    parser.add_argument("--corner", help="a corner of --limits; default: $SIGNOFF_CORNER")
    parser.add_argument("--limits", default="signoff/uttile.limits.toml")
    parser.add_argument("--out", help=f"default: $SIGNOFF_DIR, else build/{folder}/CELL/CORNER")
    return parser


def bench_setting(args, folder):
    """A bench's corner, the lines of signoff's header or None, its netlist and its run folder."""
    corner, models = bench_corner(args.limits, args.corner)
    netlist = args.netlist or os.environ.get("SIGNOFF_NETLIST") or f"build/extracted/{args.cell}.spice"
    out = args.out or os.environ.get("SIGNOFF_DIR") or f"build/{folder}/{args.cell}/{corner.name}"
    return corner, models, netlist, out


def size_class(devices):
    for name, most in SIZE_CLASSES:
        if devices <= most:
            return name
    raise CharacteriseError(f"a cell of {devices} devices is past every size class")


@dataclass
class Job:
    name: str
    cell: str
    corner: Corner
    kind: str
    points: list
    body: str
    budget: int
    measure: str = ""
    results: dict = field(default_factory=dict)
    transients: int = 0
    cpu_seconds: float = 0.0
    trials: list = field(default_factory=list)

    @property
    def label(self):
        return f"{self.cell}/{self.corner.name}/{self.name}"


def _seconds(nanoseconds):
    return f"{nanoseconds * 1e-9:.10g}"


def _settle(load):
    return 0.6 + 60 * load


def _search_settle(load):
    return SEARCH_SETTLE if load is None else max(SEARCH_SETTLE, _settle(load))


def _step(ramp, settle, load):
    # An output at a light load may switch in 30 ps after an input ramp of 2 ns, so the ceiling follows the load.
    return min(max(max(ramp, settle) / 150, 0.002), 0.005 + 0.25 * load)


# control language

def _control_start(budget):
    return [
        ".control",
        "set noaskquit",
        "set numdgt=8",
        "set count = 0",
        f"set budget = {budget}",
        'echo "budget $budget"',
    ]


def _count():
    # Loop state lives in shell variables, because each tran leaves a new current plot and destroy all returns to const.
    return [
        "let next = $count + 1",
        'set count = "$&next"',
        "if $count gt $budget",
        '  echo "budget exceeded: transient $count of $budget"',
        "  quit",
        "end",
        'echo "transient $count"',
    ]


def _control_end():
    return [".endc", ".end", ""]


class Waveform:
    """Piecewise-linear levels of one source, as (time in ns, level in V)."""

    def __init__(self, level):
        self.points = [(0.0, level)]

    def edge(self, middle, ramp, level):
        """An edge whose 50 % crossing is at middle, in literal times."""
        self.points.append((middle - ramp / 2, self.points[-1][1]))
        self.points.append((middle + ramp / 2, level))

    def literal(self):
        return " ".join(f"{_seconds(time)} {level:.6g}" for time, level in self.points)

    def last_level(self):
        return self.points[-1][1]


class Bench:
    """The decks of one cell at one corner, around its netlist."""

    def __init__(self, cell, function, ports, corner, netlist, kit, models=None):
        self.cell = cell
        self.function = function
        self.ports = ports
        self.corner = corner
        self.netlist = netlist
        self.kit = kit
        self.models = models
        self.vdd = corner.vdd
        self.inputs, self.outputs = _pins(function)
        unknown = [port for port in ports if port not in self.inputs + self.outputs + list(SUPPLIES)]
        missing = [pin for pin in self.inputs + self.outputs + list(SUPPLIES) if pin not in ports]
        if unknown or missing:
            raise CharacteriseError(f"{cell}: the netlist's ports {' '.join(ports)} do not fit its function "
                                    f"(unknown {' '.join(unknown) or 'none'}, missing {' '.join(missing) or 'none'})")
        self.roles = arcs.roles(function)
        self.inverted = arcs.inverted_pins(function)

    # deck text

    def header(self, title, rest, loads=None):
        corner = self.corner
        lines = [
            f"* {self.cell} {title} at {corner.name}",
            *(self.models or model_lines(self.kit, corner)),
            f".include {self.netlist}",
            f"xcell {' '.join(port.lower() for port in self.ports)} {self.cell}",
            f"vvdd vdd 0 {self.vdd:g}",
            "vvss vss 0 0",
        ]
        for pin in self.inputs:
            level = self.vdd * self.rest(pin, rest)
            lines.append(f"v{pin.lower()} {pin.lower()} 0 pwl(0 {level:g} 1 {level:g})")
        for pin in self.outputs:
            lines.append(f"cload_{pin.lower()} {pin.lower()} 0 {(loads or {}).get(pin, PASSIVE_LOAD):g}p")
        return lines

    def rest(self, pin, levels):
        """A pin's level at the start, by its role. A clear input rests inactive, high."""
        if pin in self.inverted:
            return 1 - self.rest(self.inverted[pin], levels)
        for role, pins in self.roles.items():
            if pin in pins:
                return levels.get(role, arcs.RESTING.get(role, 0))
        return 0

    def alter(self, waves):
        lines = []
        for pin, wave in waves.items():
            lines.append(f"alter @v{pin.lower()}[pwl] = [ {wave.literal()} ]")
        return lines

    def role_waves(self, levels):
        """A waveform for every input at its resting level, keyed by pin."""
        return {pin: Waveform(self.vdd * self.rest(pin, levels)) for pin in self.inputs}

    def move(self, waves, role, middle, ramp, level):
        for pin in self.roles[role]:
            waves[pin].edge(middle, ramp, self.vdd * level)
        for pin, source in self.inverted.items():
            if source in self.roles[role]:
                waves[pin].edge(middle, ramp, self.vdd * (1 - level))

    def load_lines(self, loaded, load):
        return [f"alter cload_{pin.lower()} = {load * 1e-12 if pin == loaded else PASSIVE_LOAD * 1e-12:.6g}"
                for pin in self.outputs]


def _pins(function):
    if isinstance(function, Latch):
        return [function.data, function.enable], [function.output]
    if isinstance(function, Flop):
        inputs = [function.data, function.clock] + ([function.clear] if function.clear else [])
        return inputs, [function.output]
    if isinstance(function, Slice):
        return list(function.data) + [function.clock, function.clock_bar], list(function.outputs)
    if isinstance(function, Combinational):
        return [function.input], [output for output, _ in function.outputs]
    if isinstance(function, Constant):
        return [], [output for output, _ in function.outputs]
    raise CharacteriseError(f"no bench for a function of type {type(function).__name__}")


# sweeps: one transient a point

SWEEP_FIGURES = ["delay_rise", "delay_fall", "slew_rise", "slew_fall", "charge_rise", "charge_fall",
                 "input_rise", "input_fall", "level_high", "level_low"]


def _output_measures(bench, trigger, rise_edge, fall_edge, out, windows):
    """Delay from the trigger's edges, slews, supply and trigger charge over each window and settled levels of out.
    The output's last crossings are taken, since a flop may first fall when it takes its starting 0."""
    vdd = bench.vdd
    half, low, high = 0.5 * vdd, 0.2 * vdd, 0.8 * vdd
    (rise_start, rise_end), (fall_start, fall_end) = windows
    return [
        f"meas tran delay_rise trig v({trigger}) val={half:g} {rise_edge} targ v({out}) val={half:g} rise=last",
        f"meas tran delay_fall trig v({trigger}) val={half:g} {fall_edge} targ v({out}) val={half:g} fall=last",
        f"meas tran slew_rise trig v({out}) val={low:g} rise=last targ v({out}) val={high:g} rise=last",
        f"meas tran slew_fall trig v({out}) val={high:g} fall=last targ v({out}) val={low:g} fall=last",
        f"meas tran charge_rise integ i(vvdd) from={_seconds(rise_start)} to={_seconds(rise_end)}",
        f"meas tran charge_fall integ i(vvdd) from={_seconds(fall_start)} to={_seconds(fall_end)}",
        f"meas tran input_rise integ i(v{trigger}) from={_seconds(rise_start)} to={_seconds(rise_end)}",
        f"meas tran input_fall integ i(v{trigger}) from={_seconds(fall_start)} to={_seconds(fall_end)}",
        f"meas tran level_high find v({out}) at={_seconds(rise_end - 0.001)}",
        f"meas tran level_low find v({out}) at={_seconds(fall_end - 0.001)}",
    ]


def _sweep_point(bench, index, waves, loaded, load, step, stop, measures, names):
    lines = _count() + bench.alter(waves) + bench.load_lines(loaded, load)
    lines.append(f"tran {_seconds(step)} {_seconds(stop)}")
    lines += measures
    lines.append(f'echo "result {index} ' + " ".join(f"{name}=$&{name}" for name in names) + '"')
    lines.append("destroy all")
    return lines


def sweep_delay(bench, step_plan, points, budget):
    """An arc's delay, slew and energy at each (slew, load): the output rises, then falls."""
    measure, output = step_plan.measure, step_plan.output
    lines = bench.header(f"{measure} arc to {output}", _delay_rest(bench, measure, output))
    control = _control_start(budget) + [f"option {DELAY_OPTIONS}"]
    for index, (slew, load) in enumerate(points):
        ramp = slew * RAMP
        settle = _settle(load)
        waves, trigger, edges, windows, stop = _delay_waves(bench, measure, output, ramp, settle)
        measures = _output_measures(bench, trigger.lower(), edges[0], edges[1], output.lower(), windows)
        control += [f"* point {index}: slew {slew} ns, load {load} pF"]
        control += _sweep_point(bench, index, waves, output, load, _step(ramp, settle, load), stop, measures,
                                SWEEP_FIGURES)
    return "\n".join(lines + control + _control_end())


def _delay_rest(bench, measure, output=None):
    if measure == "delay":
        return {"input": 0 if bench.function.sense(output) == "positive_unate" else 1}
    if measure == "transparent" or isinstance(bench.function, Latch):
        return {"clock": 1, "data": 0}
    return {"clock": 0, "data": 0}


def _delay_waves(bench, measure, output, ramp, settle):
    """Waveforms that make the output rise and then fall, the trigger pin and its edges, the windows and the end."""
    function = bench.function
    fast = SLEWS[0] * RAMP
    waves = bench.role_waves(_delay_rest(bench, measure, output))
    if measure in ("delay", "transparent"):
        # The input moves once each way, first so that the output rises.
        role, trigger = ("input", function.input) if measure == "delay" else ("data", function.data)
        first = 0 if measure == "delay" and function.sense(output) == "negative_unate" else 1
        t1 = START + ramp / 2
        t2 = t1 + ramp + settle
        end = t2 + ramp / 2 + settle
        bench.move(waves, role, t1, ramp, first)
        bench.move(waves, role, t2, ramp, 1 - first)
        edges = ("rise=1", "fall=1") if first else ("fall=1", "rise=1")
        windows = ((t1 - ramp / 2, t2 - ramp / 2), (t2 - ramp / 2, end))
        return waves, trigger, edges, windows, end

    def write(when, level):
        """The clock closes at when, D moves to level, and the clock opens 0.6 ns later. Returns that time."""
        bench.move(waves, "clock", when, ramp, 0)
        bench.move(waves, "data", when + ramp / 2 + 0.2 + fast / 2, fast, level)
        bench.move(waves, "clock", when + ramp + 0.6, ramp, 1)
        return when + ramp + 0.6

    # A latch writes a 1 and then a 0. A flop first takes a 0 on a rising edge, since its output may move on the
    # first edge, and settles before the two writes.
    first = START + ramp / 2
    if isinstance(function, Latch):
        start, trigger, edges = first, function.enable, ("rise=1", "rise=2")
    else:
        bench.move(waves, "clock", first, ramp, 1)
        start, trigger, edges = first + ramp + settle, function.clock, ("rise=2", "rise=3")
    rise = write(start, 1)
    fall = write(rise + ramp + settle, 0)
    end = fall + ramp / 2 + settle
    windows = ((rise - ramp / 2, rise + ramp + settle - ramp / 2), (fall - ramp / 2, end))
    return waves, trigger, edges, windows, end


def sweep_passive(bench, step_plan, points, budget):
    """Supply energy and input charge of edges that leave the outputs alone, at each slew."""
    rest, windows = arcs.PASSIVE[arcs.plan(bench.function).kind]
    windows = [window for window in windows if window[0] in bench.roles]
    lines = bench.header("edges that leave the outputs alone", rest)
    control = _control_start(budget)
    out = bench.outputs[0].lower()
    settle = _settle(PASSIVE_LOAD)
    for index, (slew,) in enumerate(points):
        ramp = slew * RAMP
        waves = bench.role_waves(rest)
        measures, names = [], []
        start = START
        for role, level, energy, charge in windows:
            bench.move(waves, role, start + ramp / 2, ramp, level)
            end = start + ramp + settle
            if energy:
                measures.append(f"meas tran {energy} integ i(vvdd) from={_seconds(start)} to={_seconds(end)}")
                measures.append(f"meas tran level_{energy} find v({out}) at={_seconds(end - 0.001)}")
                names += [energy, f"level_{energy}"]
            if charge:
                source = bench.roles[role][0].lower()
                measures.append(f"meas tran charge_{charge} integ i(v{source}) from={_seconds(start)} "
                                f"to={_seconds(end)}")
                names.append(f"charge_{charge}")
            start = end
        control += [f"* point {index}: slew {slew} ns"]
        control += _sweep_point(bench, index, waves, None, PASSIVE_LOAD, _step(ramp, settle, PASSIVE_LOAD), start,
                                measures, names)
    return "\n".join(lines + control + _control_end())


def sweep_leakage(bench, step_plan, points, budget):
    """Power of all sources in each state, each held a millisecond."""
    rest = arcs.LEAKAGE[arcs.plan(bench.function).kind][0]
    lines = bench.header("leakage", rest)
    waves = bench.role_waves(rest)
    sequence = _leakage_sequence(bench.function)
    for index, move, _, _ in sequence[1:]:
        role, level = move
        bench.move(waves, role, index * LEAKAGE_HOLD + LEAKAGE_EDGE, LEAKAGE_EDGE, level)
    power = "-(v(vdd)*i(vvdd)" + "".join(f"+v({pin.lower()})*i(v{pin.lower()})" for pin in bench.inputs) + ")"
    control = _control_start(budget)
    control.append("option method=gear")
    control += _count()
    control += bench.alter(waves)
    control.append(f"tran {_seconds(LEAKAGE_HOLD / 100)} {_seconds(len(sequence) * LEAKAGE_HOLD)}")
    control.append(f"let power_vector = {power}")
    names = []
    for index, _, _, expected in sequence:
        if expected is None:
            continue
        end = (index + 1) * LEAKAGE_HOLD - 1000
        control.append(f"meas tran power_{index} find power_vector at={_seconds(end)}")
        names.append(f"power_{index}")
        for pin in bench.outputs:
            control.append(f"meas tran level_{index}_{pin.lower()} find v({pin.lower()}) at={_seconds(end)}")
            names.append(f"level_{index}_{pin.lower()}")
    control.append('echo "result 0 ' + " ".join(f"{name}=$&{name}" for name in names) + '"')
    control.append("destroy all")
    return "\n".join(lines + control + _control_end())


def _leakage_sequence(function):
    """Every state held in turn: its index, the move that reaches it, the levels of the roles, and the expected
    outputs, or None for a state passed through on the way and not reported."""
    rest, first_output, moves = arcs.LEAKAGE[arcs.plan(function).kind]
    levels = dict(rest)
    sequence = [(0, None, dict(levels), _expected_outputs(function, levels, first_output))]
    for index, (role, level, output) in enumerate(moves, 1):
        levels[role] = level
        sequence.append((index, (role, level), dict(levels), _expected_outputs(function, levels, output)))
    return sequence


def leakage_states(function):
    """Each reported state: its index, the levels of the roles and of each output."""
    return [(index, levels, expected) for index, _, levels, expected in _leakage_sequence(function)
            if expected is not None]


def _expected_outputs(function, levels, output):
    if output is None:
        return None
    if isinstance(function, Combinational):
        value = levels["input"]
        return {pin: value if sense == function.input else 1 - value for pin, sense in function.outputs}
    if isinstance(function, Constant):
        return {pin: int(level) for pin, level in function.outputs}
    return {_pins(function)[1][0]: output}


# searches: a bracket around a guess, then bisection

def _reference_guess(index, reference):
    """The guess from the same table at the first corner, as a control-language expression and a spread in ns. This
    corner is taken as an affine map of the first, through its first point and the latest one, once they lie far
    enough apart. Before that, the first point's ratio scales the first corner's change."""
    if index == 0:
        return _seconds(reference[0]), REFERENCE_SPREAD * abs(reference[0]) + RESOLUTION_FLOOR
    here, last, first = reference[index], reference[index - 1], reference[0]
    if index >= 2 and abs(last - first) >= REFERENCE_RATIO_FLOOR:
        slope = f"($found_{index - 1} - $found_0) / {_seconds(last - first)}"
    elif abs(first) >= REFERENCE_RATIO_FLOOR:
        slope = f"$found_0 / {_seconds(first)}"
    else:
        slope = "1"
    return f"$found_{index - 1} + {_seconds(here - last)} * {slope}", 0.0


def _guess_terms(step, index, points):
    """The guess of point index as (point, weight) terms over earlier points and a constant in ns: a neighbour plus
    the change seen one row earlier, a straight line through the two points before it, or a neighbour plus the
    plan's prior slope where no change has been seen yet."""
    if index == 0:
        return [], FIRST_GUESS[step.measure] + LOAD_GUESS_SLOPE * (step.load or 0.0), FIRST_SPREAD
    row_slope, column_slope = PRIOR_SLOPE[step.measure]
    damping = EXTRAPOLATION[step.measure]
    if not step.columns:
        return _line(points, index, 0, row_slope, damping)
    rows = step.rows
    row, column = points[index]
    previous_row, previous_column = points[index - 1]
    position = {point: number for number, point in enumerate(points[:index])}
    if previous_row == row:
        earlier = rows.index(row) - 1
        if earlier >= 0:
            above = position[(rows[earlier], column)]
            above_previous = position[(rows[earlier], previous_column)]
            return [(index - 1, 1.0), (above, 1.0), (above_previous, -1.0)], 0.0, 0.0
        return _line(points, index, 1, column_slope, damping)
    earlier = rows.index(row) - 2
    if earlier >= 0:
        up_one = position[(previous_row, column)]
        up_two = position[(rows[earlier], column)]
        scale = damping * (row - previous_row) / (previous_row - rows[earlier])
        return [(up_one, 1.0 + scale), (up_two, -scale)], 0.0, 0.0
    return [(index - 1, 1.0)], row_slope * (row - previous_row), PRIOR_SPREAD * abs(row - previous_row)


def _line(points, index, axis, slope, damping):
    here, last = points[index][axis], points[index - 1][axis]
    if index < 2 or last == points[index - 2][axis]:
        return [(index - 1, 1.0)], slope * (here - last), PRIOR_SPREAD * abs(here - last)
    before = points[index - 2][axis]
    scale = damping * (here - last) / (last - before)
    return [(index - 1, 1.0 + scale), (index - 2, -scale)], 0.0, 0.0


def search(step_plan, points, budget, trial_lines, judge, two_sided, lower, upper, reference=None):
    """Each point's least passing trial, from a guess: trials step out from it, doubling, until the outcome changes,
    and then bisect until the passing and failing trials are within the resolution.

    trial_lines(index) gives the lines that set up and run one trial with the value in the vector s.
    judge gives the expressions of a trial that passes (upper side) and, for two-sided searches, of one that
    keeps the old state (lower side)."""
    upper_test, lower_test = judge
    control = _control_start(budget)
    for index, point in enumerate(points):
        if reference:
            guess, spread = _reference_guess(index, reference)
        else:
            terms, constant, spread = _guess_terms(step_plan, index, points)
            guess = " + ".join([f"{weight:.6g} * $found_{term}" for term, weight in terms] + [_seconds(constant)])
        control += [
            f"* point {index}: {point}",
            f"let guess = {guess}",
            f"let guess = max(min(guess, {_seconds(upper)}), {_seconds(lower)})",
            f"let res = max({_seconds(RESOLUTION_FLOOR)}, {RESOLUTION_RELATIVE} * abs(guess))",
            "let first = guess + res / 2",
            'set trial = "$&first"',
            f"let step = max(res, {_seconds(spread)})",
            'set step = "$&step"',
            'set lowstep = "$&res"',
            "set up = 1",
            "set notup = -1",
            "set low = -1",
            "set notlow = 1",
            "set searching = 1",
            "while $searching gt 0",
        ]
        body = _count()
        body += ["let s = $trial"]
        body += trial_lines(index)
        body += [
            f"let isup = {upper_test}",
            f"let islow = {lower_test}" if two_sided else "let islow = 1 - isup",
            'echo "trial point ' + str(index) + ' sep $trial upper $&isup lower $&islow"',
            "if isup",
            "  let value = min($up, $trial)",
            '  set up = "$&value"',
            "else",
            "  let value = max($notup, $trial)",
            '  set notup = "$&value"',
            "end",
            "if islow",
            "  let value = max($low, $trial)",
            '  set low = "$&value"',
            "else",
            "  let value = min($notlow, $trial)",
            '  set notlow = "$&value"',
            "end",
            "destroy all",
            "set next = 0",
        ]

        # The passing side steps out from what is known until a trial passes and one fails, then bisects. A two-sided
        # search then does the same for the side that keeps the old data, which an outcome on neither rail leaves
        # apart from the passing side.
        body += _narrow(index, "up", "notup", "step", "up", lower, upper)
        if two_sided:
            body += _narrow(index, "notlow", "low", "lowstep", "low", lower, upper)
        body += ["if $next eq 0", "  set searching = 0", "end"]
        control += _indent(body)
        control += [
            "end",
            f'echo "result {index} upper=$up lower=$low notup=$notup"',

            # The next guesses start from the middle of the final bracket.
            "let value = ($up + $notup) / 2",
            f'set found_{index} = "$&value"',
        ]
    return control


def _narrow(index, high, low, step, stated, lower, upper):
    """The next trial of one side of a search, unless an earlier line chose one: above low while high is unknown,
    below high while low is unknown, and between them while they lie further apart than the resolution of the stated
    end. Unknown ends are the sentinels 1 and -1 s."""

    def step_out(known, beyond, edge, trial):
        return [
            f"if ${known} {beyond} {_seconds(edge)}",
            f'  echo "search left its range at point {index}: ${known}"',
            "  quit",
            "end",
            f"let next_trial = {trial}",
            'set trial = "$&next_trial"',
            f"let next_step = 2 * ${step}",
            f'set {step} = "$&next_step"',
            "set next = 1",
        ]

    bisect = [
        f"let res = max({_seconds(RESOLUTION_FLOOR)}, {RESOLUTION_RELATIVE} * abs(${stated}))",
        f"if ${high} - ${low} gt res",
        f"  let next_trial = (${high} + ${low}) / 2",
        '  set trial = "$&next_trial"',
        "  set next = 1",
        "end",
    ]
    below = [f"if ${low} le -0.5"] + _indent(step_out(high, "le", lower, f"max(${high} - ${step}, {_seconds(lower)})")) + \
        ["else"] + _indent(bisect) + ["end"]
    above = [f"if ${high} ge 0.5"] + _indent(step_out(low, "ge", upper, f"min(${low} + ${step}, {_seconds(upper)})")) + \
        ["else"] + _indent(below) + ["end"]
    return ["if $next eq 0"] + _indent(above) + ["end"]


def _indent(lines):
    return ["  " + line for line in lines]


def _judge(bench, after):
    vdd = bench.vdd
    high, low = f"level gt {0.9 * vdd:g}", f"level lt {0.1 * vdd:g}"
    upper_test = high if after else low
    lower_test = low if after else high
    return upper_test, lower_test


def _trial_tail(out):
    return [
        "let probe = stop - 1e-12",
        f"tran {_seconds(SEARCH_STEP)} $&stop",
        f"meas tran level find v({out}) at=$&probe",
    ]


def _pwl(pin, points):
    """An alter of pin's source to points of (time, level): numbers in ns and V, or control-language expressions in
    seconds and V, each of which gets a vector of its own."""
    lines, words = [], []
    for number, (time_value, level) in enumerate(points):
        for kind, value in (("t", time_value), ("v", level)):
            if isinstance(value, str):
                name = f"{pin.lower()}_{kind}{number}"
                lines.append(f"let {name} = {value}")
                words.append(f"$&{name}")
            elif kind == "t":
                words.append(_seconds(value))
            else:
                words.append(f"{value:.6g}")
    return lines + [f"alter @v{pin.lower()}[pwl] = [ {' '.join(words)} ]"]


def search_constraint(bench, step_plan, points, budget, reference=None):
    """Setup and hold of a data edge to the capturing clock edge."""
    trials = constraint_trials(bench, step_plan, points)
    control = search(step_plan, points, budget, trials.lines, trials.judge, trials.two_sided, -SEARCH_LIMIT,
                     SEARCH_LIMIT, reference)
    return "\n".join(trials.header + control + _control_end())


@dataclass
class Trials:
    """The deck's header and the lines of one trial at point index with the separation in the vector s, with the
    tests of a passing trial (upper) and of one that keeps the old state (lower)."""

    header: list
    lines: object
    judge: tuple
    two_sided: bool = False


def constraint_trials(bench, step_plan, points):
    """Trials of a data edge against the capturing clock edge.

    A latch is transparent before it closes, so its output already shows the old data, and one search on the time
    from the data edge to the closing edge gives both: the least at which the new data is stored is the setup (upper
    side), and the greatest at which the old data stays is the hold (lower side).

    A flop's hold must write the old data over an output that starts at the new level, while its setup writes the new
    data over the old, and between the two its slave keeps whatever it held. So a flop has a search for each: setup
    from an output at the old level, and hold, the time from the clock edge to the data edge, from an output that
    took the new level on a first clock edge."""
    function = bench.function
    latch = isinstance(function, Latch)
    measure = step_plan.measure
    rising = step_plan.edge == "rise"
    before, after = (0, 1) if rising else (1, 0)
    start_level = after if measure == "hold" else before
    rest = {"clock": 1 if latch else 0, "data": start_level}
    names = {"constraint": "setup and hold", "setup": "setup", "hold": "hold"}
    load = step_plan.load
    lines = bench.header(f"{names[measure]} of {'rising' if rising else 'falling'} data", rest,
                         {step_plan.output: load} if load is not None else None)
    out = bench.outputs[0].lower()
    vdd = bench.vdd
    fast = SLEWS[0] * RAMP * 1e-9

    # The data edge's 50 % crossing, from the clock edge's tc and the trial s.
    change = "tc + s" if measure == "hold" else "tc - s"

    def trial_lines(index):
        data_slew, clock_slew = points[index]
        dramp, cramp = data_slew * RAMP * 1e-9, clock_slew * RAMP * 1e-9
        start = START * 1e-9
        result = [f"let dramp = {dramp:.6g}", f"let cramp = {cramp:.6g}"]
        data_levels = [(0.0, vdd * start_level)]
        if latch:
            # Enable closes at tc.
            result.append(f"let tc = {start:.6g} + max(cramp / 2, s + dramp / 2)")
            clock_levels = [("tc - cramp / 2", vdd), ("tc + cramp / 2", 0.0)]
        else:
            # A flop first takes the starting data on a rising edge at t1 and opens its master at t2. For a hold,
            # the data returns to the old level at tr, while the master is closed.
            result += [f"let t1 = {start:.6g} + cramp / 2", "let t2 = t1 + cramp + 0.5e-9",
                       f"let tr = t1 + cramp / 2 + 0.2e-9 + {fast:.6g}"]
            if measure == "hold":
                result.append("let tc = max(t2 + cramp + 0.5e-9, tr + 0.3e-9 - s + dramp / 2)")
                data_levels += [(f"tr - {fast:.6g}", vdd * after), ("tr", vdd * before)]
            else:
                result.append("let tc = max(t2 + cramp + 0.5e-9, tr + 0.3e-9 + s + dramp / 2)")
            clock_levels = [("t1 - cramp / 2", 0.0), ("t1 + cramp / 2", vdd), ("t2 - cramp / 2", vdd),
                            ("t2 + cramp / 2", 0.0), ("tc - cramp / 2", 0.0), ("tc + cramp / 2", vdd)]
        result.append(f"let stop = max(tc + cramp / 2, {change} + dramp / 2) + {_seconds(_search_settle(load))}")
        for pin in bench.roles["clock"]:
            result += _pwl(pin, [(0.0, clock_levels[0][1])] + clock_levels)
        for pin in bench.inverted:
            clock_points = [(time, vdd - level) for time, level in clock_levels]
            result += _pwl(pin, [(0.0, clock_points[0][1])] + clock_points)
        data_levels += [(f"{change} - dramp / 2", vdd * before), (f"{change} + dramp / 2", vdd * after)]
        for pin in bench.roles["data"]:
            result += _pwl(pin, data_levels)
        return result + _trial_tail(out)

    judge = _judge(bench, before if measure == "hold" else after)
    return Trials(lines, trial_lines, judge, measure == "constraint")


def search_pulse(bench, step_plan, points, budget, reference=None):
    """The least clock pulse, 50 % to 50 %, that still writes new data: high pulses for latches and the slave of a flop,
    low pulses for a flop's master."""
    trials = pulse_trials(bench, step_plan, points)
    control = search(step_plan, points, budget, trials.lines, trials.judge, False, 0.0, SEARCH_LIMIT, reference)
    return "\n".join(trials.header + control + _control_end())


def pulse_trials(bench, step_plan, points):
    """Trials of a clock pulse of width s."""
    function = bench.function
    writes = 1 if step_plan.edge == "rise" else 0
    high = step_plan.measure == "pulse_high"
    latch = isinstance(function, Latch)
    rest = {"clock": 1 if latch else 0, "data": 1 - writes}
    load = step_plan.load
    lines = bench.header(f"least {'high' if high else 'low'} pulse writing {writes}", rest,
                         {step_plan.output: load} if load is not None else None)
    out = bench.outputs[0].lower()
    vdd = bench.vdd
    fast = SLEWS[0] * RAMP

    def trial_lines(index):
        (clock_slew,) = points[index]
        cramp = clock_slew * RAMP
        clock = Waveform(vdd * rest["clock"])
        first = START + cramp / 2
        if latch:
            # Enable closes, D changes, then a high pulse writes it.
            clock.edge(first, cramp, 0.0)
            change = first + cramp / 2 + 0.3 + fast / 2
            pulse = change + fast / 2 + 0.3 + cramp / 2
        elif high:
            # The flop takes the old state, its master takes the new D while the clock is low, and a high pulse
            # passes it to the slave.
            clock.edge(first, cramp, vdd)
            opening = first + cramp + 0.5
            clock.edge(opening, cramp, 0.0)
            change = opening + cramp / 2 + 0.2 + fast / 2
            pulse = change + fast / 2 + 0.5 + cramp / 2
        else:
            # The flop takes the old state, D changes while its master is closed, and a low pulse lets the master
            # take it before the clock rises again.
            clock.edge(first, cramp, vdd)
            change = first + cramp / 2 + 0.3 + fast / 2
            pulse = change + fast / 2 + 0.3 + cramp / 2
        base = clock.last_level()
        far = vdd - base
        tp = pulse * 1e-9

        # A pulse shorter than its ramps never reaches the far rail: it turns back at the share s/cramp of the swing.
        # The femtoseconds keep the corners in order when s is 0 or equals the ramp.
        result = [f"let cramp = {cramp * 1e-9:.6g}", "let top = min(s, cramp)",
                  f"let stop = {tp:.6g} + s + cramp / 2 + {_seconds(_search_settle(load))}"]
        turn = f"{base:.6g} + ({far - base:.6g}) * top / cramp"
        shape = clock.points + [
            (pulse - cramp / 2, base),
            (f"{tp:.6g} - cramp / 2 + top + 1e-15", turn),
            (f"{tp:.6g} + cramp / 2 + max(s - cramp, 0) + 2e-15", turn),
            (f"{tp:.6g} + s + cramp / 2 + 3e-15", base),
        ]
        for pin in bench.roles["clock"]:
            result += _pwl(pin, shape)
        for pin in bench.inverted:
            result += _pwl(pin, [(time_value, f"{vdd:.6g} - ({level})" if isinstance(level, str) else vdd - level)
                                 for time_value, level in shape])
        data = Waveform(vdd * (1 - writes))
        data.edge(change, fast, vdd * writes)
        for pin in bench.roles["data"]:
            result.append(f"alter @v{pin.lower()}[pwl] = [ {data.literal()} ]")
        return result + _trial_tail(out)

    return Trials(lines, trial_lines, _judge(bench, writes))


# running

def spiceinit(kit):
    osdi = Path(kit) / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {osdi / name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    return "\n".join(lines) + "\n"


RESULT = re.compile(r"^result (\d+) (.*)$")
PAIR = re.compile(r"^(\w+)=(\S+)$")
TRIAL = re.compile(r"^trial point (\d+) sep (\S+) upper (\S+) lower (\S+)$")


def parse_log(job, log):
    """Figures of each point from a job's log, in point order, with the count of transients."""
    try:
        text = log.read_text(errors="replace")
    except OSError:
        raise CharacteriseError(f"{job.label}: ngspice left no log at {log}") from None
    if "budget exceeded" in text:
        raise CharacteriseError(f"{job.label}: over its budget of {job.budget} transients, see {log}")
    if "search left its range" in text:
        raise CharacteriseError(f"{job.label}: a search left its range of {SEARCH_LIMIT:g} ns, see {log}")
    for line in text.splitlines():
        if line.startswith("Error") or "non-increasing" in line:
            raise CharacteriseError(f"{job.label}: ngspice said '{line.strip()}', see {log}")
    transients = len(re.findall(r"^transient \d+$", text, re.M))
    if transients > job.budget:
        raise CharacteriseError(f"{job.label}: ran {transients} transients against a budget of {job.budget}, see {log}")
    results = {}
    trials = []
    for line in text.splitlines():
        trial = TRIAL.match(line)
        if trial:
            try:
                trials.append((int(trial.group(1)), float(trial.group(2)), float(trial.group(3)) > 0.5,
                               float(trial.group(4)) > 0.5))
            except ValueError:
                raise CharacteriseError(f"{job.label}: unreadable trial '{line.strip()}', see {log}") from None
            continue
        match = RESULT.match(line)
        if not match:
            continue
        index = int(match.group(1))
        if index != len(results):
            raise CharacteriseError(f"{job.label}: point {index} came back out of order, see {log}")
        figures = {}
        for word in match.group(2).split():
            pair = PAIR.match(word)
            try:
                figures[pair.group(1)] = float(pair.group(2))
            except (AttributeError, ValueError):
                raise CharacteriseError(f"{job.label}: point {index} has an unreadable figure '{word}', see {log}") from None
        results[index] = figures
    if len(results) != len(job.points):
        raise CharacteriseError(f"{job.label}: {len(results)} of {len(job.points)} points came back, see {log}")
    job.trials = trials
    return results, transients


def run_job(job, folder, kit, ngspice="ngspice"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(job.body)
    (folder / ".spiceinit").write_text(spiceinit(kit))
    log = folder / "run.log"
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log, "w") as output:
        try:
            process = subprocess.Popen([ngspice, "-b", "deck.sp"], cwd=folder, stdout=output,
                                       stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, env=environment)
        except OSError as error:
            raise CharacteriseError(f"{job.label}: ngspice cannot start: {error.strerror}") from None

        # wait4 gives this child's own CPU time, while other jobs run beside it.
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    job.cpu_seconds = usage.ru_utime + usage.ru_stime
    if process.returncode != 0:
        raise CharacteriseError(f"{job.label}: ngspice failed with exit {process.returncode}, see {log}")
    job.results, job.transients = parse_log(job, log)
    return job


def run_jobs(jobs, out, kit, workers, ngspice="ngspice"):
    """Every job in its own folder, as many at once as workers. The first error stops the run."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run_job, job, Path(out) / job.corner.name / job.cell / job.name, kit, ngspice)
                   for job in jobs]
        try:
            for future in futures:
                future.result()
        except BaseException:
            for future in futures:
                future.cancel()
            raise
    return jobs


def default_workers():
    return len(os.sched_getaffinity(0))


# plans to jobs

BUILDERS = {
    "passive": sweep_passive,
    "leakage": sweep_leakage,
    "delay": sweep_delay,
    "transparent": sweep_delay,
    "clock": sweep_delay,
    "constraint": search_constraint,
    "setup": search_constraint,
    "hold": search_constraint,
    "pulse_high": search_pulse,
    "pulse_low": search_pulse,
}


def plan_jobs(cell, function, devices, corner, netlist, ports, kit, reference=None):
    """The jobs of a cell at one corner. reference maps a search's name to its results at the first corner, in ns."""
    bench = Bench(cell, function, ports, corner, netlist, kit)
    budget = BUDGETS[size_class(devices)]
    jobs = []
    for step in arcs.plan(function).steps:
        points = step.points
        count = len(points) * budget[step.kind]
        build = BUILDERS[step.measure]
        if step.kind == "search":
            build = functools.partial(build, reference=(reference or {}).get(step.name))
        body = build(bench, step, points, count)
        jobs.append(Job(step.name, cell, corner, step.kind, points, body, count, step.costed_measure))
    return jobs


def search_results(jobs):
    """The middle of each search's final bracket in ns, in point order, to guide the same search at the next
    corners."""
    return {job.name: [_middle(job, index) for index in range(len(job.points))] for job in jobs if job.kind == "search"}


def _middle(job, index):
    figures = job.results[index]
    return (figures["upper"] + figures["notup"]) / 2 * 1e9


# jobs to the timing model

def _settled(label, level, expected, vdd):
    if abs(level - expected) > 0.1 * vdd:
        raise CharacteriseError(f"{label}: the output stood at {level:.4g} V, not within 10 % of {expected:g} V, "
                                "at the end of its window")


def edge_energy(vdd, charge, window_ns, leakage_watts, load_pf=0.0):
    """Energy in pJ that the supply gives over an edge's window, less leakage and the CV2 of a load it charges."""
    return (-vdd * charge - leakage_watts * window_ns * 1e-9) * 1e12 - load_pf * vdd * vdd


def _when(names_levels):
    return "&".join(name if level else f"!{name}" for name, level in names_levels)


def assemble(cell, function, corner, area, jobs):
    by_name = {job.name: job for job in jobs}
    plan = arcs.plan(function)
    vdd = corner.vdd
    inputs, outputs = _pins(function)
    roles = arcs.roles(function)

    # leakage
    leakage_job = by_name["leakage"]
    figures = leakage_job.results[0]
    leakage = []
    for index, levels, expected in leakage_states(function):
        for pin, level in expected.items():
            _settled(f"{leakage_job.label} state {index}", figures[f"level_{index}_{pin.lower()}"], vdd * level, vdd)
        named = [(pin, levels[role]) for role, pins in roles.items() for pin in pins if role in levels]
        if plan.kind in ("latch", "flop", "slice"):
            named += list(expected.items())
        leakage.append((_when(named), figures[f"power_{index}"] * 1e12))
    leak_watts = sum(power for _, power in leakage) / len(leakage) * 1e-12

    def energy(charge, window_ns, load_pf=0.0):
        return edge_energy(vdd, charge, window_ns, leak_watts, load_pf)

    # delay arcs
    timing_arcs = []
    input_charges = {}
    for step in plan.steps:
        if step.measure not in ("delay", "transparent", "clock"):
            continue
        job = by_name[step.name]
        tables = {key: [[0.0] * len(step.columns) for _ in step.rows] for key in
                  ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")}
        for index, (slew, load) in enumerate(job.points):
            figures = job.results[index]
            row, column = step.rows.index(slew), step.columns.index(load)
            _settled(f"{job.label} point {index}", figures["level_high"], vdd, vdd)
            _settled(f"{job.label} point {index}", figures["level_low"], 0.0, vdd)
            window = slew * RAMP + _settle(load)
            tables["cell_rise"][row][column] = figures["delay_rise"] * 1e9
            tables["cell_fall"][row][column] = figures["delay_fall"] * 1e9
            tables["rise_transition"][row][column] = figures["slew_rise"] * 1e9
            tables["fall_transition"][row][column] = figures["slew_fall"] * 1e9
            tables["rise_power"][row][column] = energy(figures["charge_rise"], window, load)
            tables["fall_power"][row][column] = energy(figures["charge_fall"], window)
            input_charges.setdefault(step.measure, []).append((figures["input_rise"], figures["input_fall"]))
        tables = {key: Table(step.rows, step.columns, values) for key, values in tables.items()}
        for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            try:
                tables[key].check_rising(f"{job.label} {key}")
            except TimingError as error:
                raise CharacteriseError(str(error)) from None
        if step.measure == "delay":
            related, kind, sense = function.input, "combinational", function.sense(step.output)
        elif step.measure == "transparent":
            related, kind, sense = function.data, "combinational", "positive_unate"
        else:
            related = function.enable if isinstance(function, Latch) else function.clock
            kind, sense = "rising_edge", "non_unate"
        timing_arcs.append(Arc(step.output, related, kind, sense, tables))

    timing = CellTiming(cell, corner, function, area, [], timing_arcs, leakage=leakage)
    timing.transients = sum(job.transients for job in jobs)
    timing.cpu_seconds = sum(job.cpu_seconds for job in jobs)

    # pins
    if isinstance(function, Combinational):
        rise = max(-charge for charge, _ in input_charges["delay"]) / vdd * 1e12
        fall = max(charge for _, charge in input_charges["delay"]) / vdd * 1e12
        timing.pins.append(Pin(function.input, "input", capacitance=(rise, fall),
                               max_transition=plan.data_max_transition))
        for output, expression in function.outputs:
            timing.pins.append(Pin(output, "output", function=expression, max_capacitance=LOADS[-1]))
        return timing
    if isinstance(function, Constant):
        for output, level in function.outputs:
            timing.pins.append(Pin(output, "output", function=str(int(level))))
        return timing

    _sequential_pins(timing, function, plan, by_name, vdd, energy)
    return timing


def _sequential_pins(timing, function, plan, by_name, vdd, energy):
    latch = isinstance(function, Latch)
    clock = function.enable if latch else function.clock
    data_pins = (function.data,) if not isinstance(function, Slice) else tuple(function.data)
    outputs = _pins(function)[1]

    # passive edges and capacitance
    job = by_name["passive"]
    figures_by_slew = [job.results[index] for index in range(len(job.points))]
    slews = tuple(slew for (slew,) in job.points)
    for index, figures in enumerate(figures_by_slew):
        for name, value in figures.items():
            if name.startswith("level_"):
                _settled(f"{job.label} point {index} {name[6:]}", value, 0.0, vdd)
    window = [slew * RAMP + _settle(PASSIVE_LOAD) for slew in slews]

    def passive(rise, fall):
        return (Table(slews, (), [[energy(figures[rise], window[index]) for index, figures in
                                   enumerate(figures_by_slew)]]),
                Table(slews, (), [[energy(figures[fall], window[index]) for index, figures in
                                   enumerate(figures_by_slew)]]))

    def capacitance(*pairs):
        rise = max(-figures[f"charge_{name}"] for figures in figures_by_slew for name, _ in pairs)
        fall = max(figures[f"charge_{name}"] for figures in figures_by_slew for _, name in pairs)
        return rise / vdd * 1e12, fall / vdd * 1e12

    output = outputs[0]
    clock_when = _when([(data_pins[0], 0), (output, 0)])
    data_when = f"!{clock}" if latch else clock
    clock_rise, clock_fall = passive("clock_rise", "clock_fall")
    data_rise, data_fall = passive("data_rise", "data_fall")
    data_capacitance = capacitance(("data_rise", "data_fall"), ("open_rise", "open_fall"))
    for pin in data_pins:
        timing.pins.append(Pin(pin, "input", capacitance=data_capacitance, max_transition=plan.data_max_transition,
                               passive=Passive(data_when, data_rise, data_fall)))
    timing.pins.append(Pin(clock, "input", capacitance=capacitance(("clock_rise", "clock_fall")), clock=True,
                           max_transition=plan.clock_max_transition,
                           passive=Passive(clock_when, clock_rise, clock_fall)))
    if isinstance(function, Slice):
        timing.pins.append(Pin(function.clock_bar, "input", capacitance=capacitance(("clock_rise", "clock_fall")),
                               clock=True, max_transition=plan.clock_max_transition))
    if isinstance(function, Flop) and function.clear:
        timing.pins.append(Pin(function.clear, "input", capacitance=capacitance(("clear_rise", "clear_fall")),
                               max_transition=plan.data_max_transition))
    for pin in outputs:
        timing.pins.append(Pin(pin, "output", function="IQ", max_capacitance=LOADS[-1]))

    # setup and hold: one search each way for a latch, one each for a flop, at each load of the output where the
    # plan has loads
    loads = sorted({step.load for step in plan.steps if step.load is not None})
    layers = loads or [None]
    related_output = output if loads else None

    def named(name, layer):
        return name if layer is None else arcs.loaded_name(name, layer)

    edge_name = "falling" if latch else "rising"
    tables = {}
    for kind in ("setup", "hold"):
        for edge in ("rise", "fall"):
            name = f"constraint_{edge}" if latch else f"{kind}_{edge}"
            step = plan.step(named(name, layers[0]))
            values = [[[] for _ in step.columns] for _ in step.rows]
            for layer in layers:
                job = by_name[named(name, layer)]
                for index, (data_slew, clock_slew) in enumerate(job.points):
                    figures = job.results[index]
                    value = -figures["lower"] if latch and kind == "hold" else figures["upper"]
                    if loads:
                        value = _guarded(value)
                    values[step.rows.index(data_slew)][step.columns.index(clock_slew)].append(value * 1e9)
            if loads:
                tables[kind, edge] = Table(step.rows, step.columns, values, tuple(loads))
            else:
                tables[kind, edge] = Table(step.rows, step.columns, [[cell[0] for cell in row] for row in values])
    for pin in data_pins:
        for kind in ("setup", "hold"):
            timing.constraints.append(Constraint(pin, clock, f"{kind}_{edge_name}", tables[kind, "rise"],
                                                 tables[kind, "fall"], related_output))

    # pulses: the longer of writing a 1 and writing a 0
    pulse = Pulse(clock, related_output=related_output)
    for measure, attribute in (("pulse_high", "high"), ("pulse_low", "low")):
        names = [f"{measure}_rise", f"{measure}_fall"]
        if named(names[0], layers[0]) not in by_name:
            continue
        rows = plan.step(named(names[0], layers[0])).rows
        values = [[max(by_name[named(name, layer)].results[index]["upper"] for name in names) for layer in layers]
                  for index in range(len(rows))]
        values = [[(_guarded(value) if loads else value) * 1e9 for value in row] for row in values]
        if loads:
            setattr(pulse, attribute, Table(rows, tuple(loads), values))
        else:
            setattr(pulse, attribute, Table(rows, (), [[row[0] for row in values]]))
    timing.pulses.append(pulse)


def _guarded(trial):
    """A figure one resolution later than its passing trial, in s.

    A timer reads a table with a load axis between its loads, where the baseline latch's least setup lies up to 2.3 %
    above the straight line, and a passing trial may lie within 0.2 ps of the least. So such a table states each
    figure a resolution later, at least 10 % past the least."""
    return trial + max(RESOLUTION_FLOOR * 1e-9, RESOLUTION_RELATIVE * abs(trial))


# command line

def _ports(netlist, cell):
    try:
        text = Path(netlist).read_text()
    except OSError:
        raise CharacteriseError(f"{netlist} is missing; run signoff extract first") from None
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.M | re.I)
    if not match:
        raise CharacteriseError(f"{netlist} has no subcircuit {cell}")
    return match.group(1).split()


def _area(lef, cell):
    try:
        text = Path(lef).read_text()
    except OSError:
        raise CharacteriseError(f"{lef} is missing; build the layouts first") from None
    match = re.search(rf"^\s*MACRO\s+{re.escape(cell)}\s*$(.*?)^\s*END\s+{re.escape(cell)}\s*$", text, re.M | re.S)
    body = match.group(1) if match else text
    size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", body, re.M)
    if not size:
        raise CharacteriseError(f"{lef} gives no SIZE for {cell}")
    return float(size.group(1)) * float(size.group(2))


def _devices(netlist, cell):
    text = Path(netlist).read_text()
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s.*?$(.*?)^\.ends", text, re.M | re.I | re.S)
    return sum(1 for line in match.group(1).splitlines() if line[:1].lower() in ("x", "m"))


@dataclass
class Target:
    """A cell to characterise: its function, the netlist that signoff simulates, and where its area comes from."""

    cell: str
    function: object
    netlist: Path
    lef: Path
    devices: int = 0
    ports: list = None
    area: float = 0.0

    def prepare(self):
        self.ports = _ports(self.netlist, self.cell)
        self.devices = _devices(self.netlist, self.cell)
        self.area = _area(self.lef, self.cell)


def own_targets(root, names=None):
    root = Path(root)
    if not names:
        names = []
        for folder in sorted((root / "cells").iterdir()):
            if (folder / "circuit.py").is_file():
                names.append(folder.name)
    targets = []
    for name in names:
        try:
            circuit = load(root / "cells" / name)
        except CircuitError as error:
            raise CharacteriseError(str(error)) from None
        if circuit.function is None:
            raise CharacteriseError(f"{name} has no function to characterise")
        targets.append(Target(name, circuit.function, (root / "build" / "extracted" / f"{name}.spice").resolve(),
                              root / "build" / "lef" / f"{name}.lef"))
    if not targets:
        raise CharacteriseError("no cell under cells/ has a function to characterise")
    return targets


def kit_targets(kit, names=None):
    """The kit's cells on the kit's own netlist, which signoff simulates for a configuration of kind models."""
    library = Path(kit) / "libs.ref" / "sg13g2_stdcell"
    targets = []
    for name in names or arcs.KIT_CELLS:
        if name not in arcs.KIT_CELLS:
            raise CharacteriseError(f"{name} is not a kit cell of the reference configuration")
        targets.append(Target(name, arcs.KIT_CELLS[name], library / "spice" / "sg13g2_stdcell.spice",
                              library / "lef" / "sg13g2_stdcell.lef"))
    return targets


def report_cost(jobs, devices, out):
    """Transients and CPU seconds of each cell at each corner and in all, printed, and each job's kept in out."""
    lines = ["\t".join(COLUMNS)]
    totals = {}
    for job in jobs:
        key = (job.cell, job.corner.name)
        transients, cpu = totals.get(key, (0, 0.0))
        totals[key] = (transients + job.transients, cpu + job.cpu_seconds)
        lines.append("\t".join(str(value) for value in (job.cell, job.corner.name, job.name, job.measure,
                                                       devices[job.cell], len(job.points), job.transients,
                                                       f"{job.cpu_seconds:.3f}")))
    for (cell, corner), (transients, cpu) in totals.items():
        print(f"cost {cell} at {corner}: {transients} transients, {cpu:.1f} CPU s")
    transients = sum(value[0] for value in totals.values())
    cpu = sum(value[1] for value in totals.values())
    print(f"cost in all: {transients} transients, {cpu:.1f} CPU s ({cpu / 60:.2f} core-minutes)")
    Path(out).write_text("\n".join(lines) + "\n")
    return transients, cpu


def characterise(targets, limits, out, views, kit, workers, library_prefix="uttile", verilog=True, ngspice="ngspice"):
    from uttile.liberty import library_name, write_library
    from uttile.verilog import write_model

    for target in targets:
        target.prepare()
    views = Path(views)
    views.mkdir(parents=True, exist_ok=True)
    typical = None
    done = []

    # One corner at a time, so that each corner's wall time can be reported.
    references = {}
    for corner in corners(limits):
        jobs = {target.cell: plan_jobs(target.cell, target.function, target.devices, corner, target.netlist,
                                       target.ports, kit, references.get(target.cell)) for target in targets}
        start = time.monotonic()
        run_jobs([job for group in jobs.values() for job in group], out, kit, workers, ngspice)
        wall = time.monotonic() - start
        timings = [assemble(target.cell, target.function, corner, target.area, jobs[target.cell])
                   for target in targets]
        path = views / f"{library_name(corner, library_prefix)}.lib"
        path.write_text(write_library(corner, timings, library_prefix))
        done += [job for group in jobs.values() for job in group]
        if not references:
            references = {cell: search_results(group) for cell, group in jobs.items()}
        print(f"characterised {', '.join(target.cell for target in targets)} at {corner.name} in {wall:.0f} s "
              f"on {workers} workers, wrote {path}")
        if corner.process == "tt" and typical is None:
            typical = (corner, timings)
    report_cost(done, {target.cell: target.devices for target in targets}, Path(out) / "cost.tsv")
    if not verilog:
        return
    if typical is None:
        raise CharacteriseError(f"{limits} has no typical corner for the Verilog models")
    corner, timings = typical
    for timing in timings:
        path = views / f"{timing.cell}.v"
        path.write_text(write_model(timing, f"{library_name(corner, library_prefix)}.lib"))
        print(f"wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m uttile.characterise")
    parser.add_argument("cells", nargs="*", help="default: every cell under cells/, or every kit cell with --kit-cells")
    parser.add_argument("--kit-cells", action="store_true",
                        help="the kit's cells of the reference configuration, on the kit's netlist")
    parser.add_argument("--limits", default="signoff/uttile.limits.toml")
    parser.add_argument("--out", default="build/characterise")
    parser.add_argument("--views", default="build/views/1v20")
    parser.add_argument("--jobs", type=int, default=default_workers(),
                        help="ngspice processes at once (default: the CPUs this process may use)")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs takes a whole number of at least 1")
    try:
        kit = kit_root()
    except RuleError as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    if shutil.which("ngspice") is None:
        print("characterise: the machine has no ngspice", file=sys.stderr)
        return 1
    try:
        if args.kit_cells:
            targets = kit_targets(kit, args.cells)
            characterise(targets, args.limits, args.out, args.views, kit, args.jobs, "kit_reference", verilog=False)
        else:
            characterise(own_targets(".", args.cells), args.limits, args.out, args.views, kit, args.jobs)
    except (CharacteriseError, CircuitError, TimingError, OSError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
