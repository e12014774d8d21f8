"""ngspice characterisation of the row cells on the netlists that signoff extract writes."""

import argparse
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

from uttile.circuits import CircuitError, Latch, load
from uttile.rules import RuleError, kit_root

SLEWS = (0.0186, 0.0966, 0.3294, 1.263, 2.5074)
LOADS = (0.001, 0.0234, 0.0648, 0.18, 0.3)
CONSTRAINT_SLEWS = (0.0186, 0.51636, 1.263, 2.5074)
PASSIVE_LOAD = 0.001

# A straight ramp crosses 20 to 80 % of the swing in 0.6 of its length.
RAMP = 1 / 0.6

# Searches stop within this many ns, and give the passing end.
RESOLUTION = 0.002
FIRST_WIDTH = 0.016
SEARCH_LIMIT = 6.0

# Transients a job may run for each point of its table, by the cell's size class.
SIZE_CLASSES = (("leaf", 60), ("slice", 600))
BUDGETS = {
    "leaf": {"sweep": 1, "search": 14},
    "slice": {"sweep": 1, "search": 10},
}


class CharacteriseError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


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
    results: dict = field(default_factory=dict)
    transients: int = 0

    @property
    def label(self):
        return f"{self.cell}/{self.corner.name}/{self.name}"


# waveforms

def pwl(name, node, points):
    text = " ".join(f"{{{time}}} {{{level}}}" for time, level in points)
    return f"{name} {node} 0 pwl({text})"


class Deck:
    """Text of one job's deck, around the cell's extracted subcircuit."""

    def __init__(self, cell, ports, corner, netlist, kit):
        self.cell = cell
        self.ports = ports
        self.corner = corner
        self.netlist = netlist
        self.kit = kit

    def header(self, title, params):
        corner = self.corner
        lines = [
            f"* {self.cell} {title} at {corner.name}",
            f".lib {self.kit}/libs.tech/ngspice/models/cornerMOSlv.lib mos_{corner.process}",
            f".include {self.netlist}",
            f".temp {corner.temp:g}",
            f".param vdd={corner.vdd:g}",
        ]
        lines += [f".param {name}={value}" for name, value in params]
        lines += [
            f"xcell {' '.join(port.lower() for port in self.ports)} {self.cell}",
            "vvdd vdd 0 {vdd}",
            "vvss vss 0 0",
        ]
        return lines

    def levels(self):
        vdd = self.corner.vdd
        return {"half": 0.5 * vdd, "low": 0.2 * vdd, "high": 0.8 * vdd}


def _values(name, numbers):
    # ngspice keeps a one-value vector as a scalar, which cannot be indexed, so the value is given twice.
    numbers = list(numbers) * 2 if len(numbers) == 1 else numbers
    return f"compose {name} values " + " ".join(f"{number:.8g}" for number in numbers)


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
        "if $count > $budget",
        '  echo "budget exceeded: transient $count of $budget"',
        "  quit",
        "end",
        'echo "transient $count"',
    ]


def _setting(name, vector):
    return [f"let value = {vector}[$point]", f"alterparam {name} = $&value"]


def _settle(load):
    return 0.6 + 60 * load


def _step(ramp, settle, load):
    return min(max(max(ramp, settle) / 150, 0.002), 0.025 + 0.25 * load)


SWEEP_FIGURES = ["delay_rise", "delay_fall", "slew_rise", "slew_fall", "charge_rise", "charge_fall",
                 "level_high", "level_low"]


def _output_measures(level, trigger, second_edge, out, rise_window, fall_window, high_at):
    """Delay from the trigger's first rise and its second edge, slews, supply charge and settled levels of out."""
    half, low, high = level["half"], level["low"], level["high"]
    return [
        f"meas tran delay_rise trig {trigger} val={half:g} rise=1 targ v({out}) val={half:g} rise=1",
        f"meas tran delay_fall trig {trigger} val={half:g} {second_edge} targ v({out}) val={half:g} fall=1",
        f"meas tran slew_rise trig v({out}) val={low:g} rise=1 targ v({out}) val={high:g} rise=1",
        f"meas tran slew_fall trig v({out}) val={high:g} fall=1 targ v({out}) val={low:g} fall=1",
        f"meas tran charge_rise integ i(vvdd) from=$&{rise_window[0]} to=$&{rise_window[1]}",
        f"meas tran charge_fall integ i(vvdd) from=$&{fall_window[0]} to=$&{fall_window[1]}",
        f"meas tran level_high find v({out}) at=$&{high_at}",
        f"meas tran level_low find v({out}) at=$&probe",
    ]


def latch_sweep_data(deck, latch, points, budget):
    """D to Q with the latch open, Q rising then falling, at each (slew, load)."""
    level = deck.levels()
    params = [("ramp", "0.1n"), ("load", "1f"), ("settle", "1n"), ("t1", "0.2n"),
              ("t2", "{t1+ramp+settle}"), ("tend", "{t2+ramp+settle}")]
    lines = deck.header("data to output", params)
    lines.append(f"v{latch.enable.lower()} {latch.enable.lower()} 0 {{vdd}}")
    lines.append(pwl(f"v{latch.data.lower()}", latch.data.lower(),
                     [(0, 0), ("t1", 0), ("t1+ramp", "vdd"), ("t2", "vdd"), ("t2+ramp", 0)]))
    lines.append(f"cload {latch.output.lower()} 0 {{load}}")
    data, out = latch.data.lower(), latch.output.lower()
    measures = _output_measures(level, f"v({data})", "fall=1", out, ("t1", "t2"), ("t2", "tend"), "t2")
    return _sweep(lines, points, measures, SWEEP_FIGURES, _data_times, budget)


def _data_times(ramp, settle):
    t1 = 0.2
    t2 = t1 + ramp + settle
    tend = t2 + ramp + settle
    return {"t1": t1, "t2": t2, "tend": tend, "probe": tend - 0.001}


def latch_sweep_enable(deck, latch, points, budget):
    """Enable rising to Q with D already changed, Q rising then falling, at each (slew, load)."""
    level = deck.levels()
    params = [("ramp", "0.1n"), ("load", "1f"), ("settle", "1n"), ("fast", "18.6p"), ("t1", "0.2n"),
              ("t2", "{t1+ramp+0.6n}"), ("t3", "{t2+ramp+settle}"), ("t4", "{t3+ramp+0.6n}"),
              ("tend", "{t4+ramp+settle}")]
    lines = deck.header("enable to output", params)
    enable, data, out = latch.enable.lower(), latch.data.lower(), latch.output.lower()
    lines.append(pwl(f"v{enable}", enable,
                     [(0, "vdd"), ("t1", "vdd"), ("t1+ramp", 0), ("t2", 0), ("t2+ramp", "vdd"),
                      ("t3", "vdd"), ("t3+ramp", 0), ("t4", 0), ("t4+ramp", "vdd")]))
    lines.append(pwl(f"v{data}", data,
                     [(0, 0), ("t1+ramp+0.2n", 0), ("t1+ramp+0.2n+fast", "vdd"),
                      ("t3+ramp+0.2n", "vdd"), ("t3+ramp+0.2n+fast", 0)]))
    lines.append(f"cload {out} 0 {{load}}")
    measures = _output_measures(level, f"v({enable})", "rise=2", out, ("t2", "t3"), ("t4", "tend"), "t3")
    return _sweep(lines, points, measures, SWEEP_FIGURES, _enable_times, budget)


def _enable_times(ramp, settle):
    t1 = 0.2
    t2 = t1 + ramp + 0.6
    t3 = t2 + ramp + settle
    t4 = t3 + ramp + 0.6
    tend = t4 + ramp + settle
    return {"t2": t2, "t3": t3, "t4": t4, "tend": tend, "probe": tend - 0.001}


def _sweep(lines, points, measures, names, times, budget, stop="tend"):
    """A control loop over the points: one transient each, every figure echoed on one line."""
    columns = {"ramp": [], "load": [], "settle": [], "step": []}
    timing = {}
    for slew, load in points:
        ramp = slew * RAMP
        settle = _settle(load)
        columns["ramp"].append(ramp * 1e-9)
        columns["load"].append(load * 1e-12)
        columns["settle"].append(settle * 1e-9)
        columns["step"].append(_step(ramp, settle, load) * 1e-9)
        for name, value in times(ramp, settle).items():
            timing.setdefault(name, []).append(value * 1e-9)
    control = _control_start(budget)
    control += [_values(f"point_{name}", values) for name, values in columns.items()]
    control += [_values(f"point_{name}", values) for name, values in timing.items()]
    control.append("foreach point " + " ".join(str(index) for index in range(len(points))))
    control += ["  " + line for line in _count()]
    for name in ("ramp", "load", "settle"):
        control += ["  " + line for line in _setting(name, f"point_{name}")]
    control.append("  reset")
    for name in timing:
        control.append(f"  let {name} = point_{name}[$point]")
    control.append("  let step = point_step[$point]")
    control.append(f"  tran $&step $&{stop}")
    control += ["  " + line for line in measures]
    echo = " ".join(f"{name}=$&{name}" for name in names)
    control.append(f'  echo "result $point {echo}"')
    control.append("  destroy all")
    control.append("end")
    control += [".endc", ".end", ""]
    return "\n".join(lines + control)


def _search(lines, points, columns, measure, passing, guess, lower, upper, budget):
    """Each point's least passing sep, bracketed from the point before and then bisected.

    columns maps a parameter to its value at each point, in ns. measure leaves the vector level.
    """
    control = _control_start(budget)
    control += [_values(f"point_{name}", [value * 1e-9 for value in values]) for name, values in columns.items()]
    control += [
        f"set guess = {guess * 1e-9:.6g}",
        f"set change = {2 * FIRST_WIDTH * 1e-9:.6g}",
        "foreach point " + " ".join(str(index) for index in range(len(points))),
    ]
    body = []
    for name in columns:
        if name not in ("step", "stop"):
            body += _setting(name, f"point_{name}")
    body += [
        # The bracket is half as wide as the last point's change, so a smooth table takes few steps.
        f"let width = max({FIRST_WIDTH * 1e-9:.6g}, $change / 2)",
        "let lower = $guess - width",
        "let upper = $guess + width",
        'set lower = "$&lower"',
        'set upper = "$&upper"',
        'set width = "$&width"',
        "set trial = $upper",
        "set phase = 0",
        "while $phase < 3",
    ]
    loop = _count() + [
        "alterparam sep = $trial",
        "reset",
        "let step = point_step[$point]",
        "let stop = point_stop[$point] + 2 * abs($trial)",
        "let probe = stop - 1e-12",
        "tran $&step $&stop",
    ]
    loop += measure
    loop += [
        f"let passed = {passing}",
        'set passed = "$&passed"',
        'echo "trial point $point sep $trial passed $passed"',
        "destroy all",
        "if $phase = 2",
        "  if $passed > 0.5",
        "    set upper = $trial",
        "  else",
        "    set lower = $trial",
        "  end",
        "end",
        "if $phase = 1",
        "  if $passed > 0.5",
        "    set upper = $lower",
        "    let width = 2 * $width",
        f"    let lower = max($lower - width, {lower * 1e-9:.6g})",
        '    set width = "$&width"',
        '    set lower = "$&lower"',
        "  else",
        "    set phase = 2",
        "  end",
        "end",
        "if $phase = 0",
        "  if $passed > 0.5",
        "    set phase = 1",
        "  else",
        "    set lower = $upper",
        "    let width = 2 * $width",
        f"    let upper = min($upper + width, {upper * 1e-9:.6g})",
        '    set width = "$&width"',
        '    set upper = "$&upper"',
        "  end",
        "end",

        # A pass at the lower end of the range, or a failure at its upper end, leaves the search undecided.
        f"let outside = ($upper le {lower * 1e-9:.6g}) or ($lower ge {upper * 1e-9:.6g})",
        "if outside",
        '  echo "search left its range at point $point: $lower to $upper"',
        "  quit",
        "end",
        "if $phase = 0",
        "  set trial = $upper",
        "end",
        "if $phase = 1",
        "  set trial = $lower",
        "end",
        "if $phase = 2",
        "  let gap = $upper - $lower",
        f"  if gap < {RESOLUTION * 1e-9:.6g}",
        "    set phase = 3",
        "  else",
        "    let middle = ($upper + $lower) / 2",
        '    set trial = "$&middle"',
        "  end",
        "end",
    ]
    body += ["  " + line for line in loop]
    body += [
        "end",
        'echo "result $point sep=$upper"',
        "let change = abs($upper - $guess)",
        'set change = "$&change"',
        "set guess = $upper",
    ]
    control += ["  " + line for line in body]
    control += ["end", ".endc", ".end", ""]
    return "\n".join(lines + control)


def _snake(rows, columns):
    """Grid points in an order where each follows a neighbour."""
    order = []
    for row in range(rows):
        along = range(columns) if row % 2 == 0 else reversed(range(columns))
        order += [(row, column) for column in along]
    return order


def _constraint_columns(points, settle=2.0):
    """Ramps, time step and the stop time before twice the separation is added, in ns."""
    columns = {"dramp": [], "cramp": [], "step": [], "stop": []}
    for data_slew, clock_slew in points:
        dramp, cramp = data_slew * RAMP, clock_slew * RAMP
        columns["dramp"].append(dramp)
        columns["cramp"].append(cramp)
        columns["step"].append(0.02)
        columns["stop"].append(0.2 + dramp + cramp + cramp / 2 + dramp / 2 + settle)
    return columns


def latch_setup(deck, latch, points, budget, rising):
    """Least time from D to the closing edge of enable at which the latch stores the new D."""
    return _latch_constraint(deck, latch, points, budget, rising, "setup")


def latch_hold(deck, latch, points, budget, rising):
    """Least time from the closing edge of enable to a change of D that leaves the stored bit alone."""
    return _latch_constraint(deck, latch, points, budget, rising, "hold")


def _latch_constraint(deck, latch, points, budget, rising, kind):
    vdd = deck.corner.vdd
    params = [("dramp", "0.1n"), ("cramp", "0.1n"), ("sep", "0"),
              ("tc", "{0.2n+dramp+cramp+abs(sep)}")]
    lines = deck.header(f"{kind} of {'rising' if rising else 'falling'} data", params)
    enable, data, out = latch.enable.lower(), latch.data.lower(), latch.output.lower()
    lines.append(pwl(f"v{enable}", enable, [(0, "vdd"), ("tc-cramp/2", "vdd"), ("tc+cramp/2", 0)]))
    before, after = (0, "vdd") if rising else ("vdd", 0)
    if kind == "setup":
        change = "tc-sep-dramp/2"
        stored = after
    else:
        change = "tc+sep-dramp/2"
        stored = before
    lines.append(pwl(f"v{data}", data, [(0, before), (change, before), (f"{change}+dramp", after)]))
    lines.append(f"cload {out} 0 {PASSIVE_LOAD}p")
    expected_high = stored == "vdd"
    columns = _constraint_columns(points)
    measure = [f"meas tran level find v({out}) at=$&probe"]
    # In the control language > and < redirect output, so the comparisons are gt and lt.
    passing = f"level gt {0.9 * vdd:g}" if expected_high else f"level lt {0.1 * vdd:g}"
    return _search(lines, points, columns, measure, passing, guess=0.05,
                   lower=-SEARCH_LIMIT, upper=SEARCH_LIMIT, budget=budget)


def latch_pulse(deck, latch, points, budget, rising):
    """Least high pulse of enable, 50 % to 50 %, that writes a new D."""
    vdd = deck.corner.vdd
    params = [("dramp", "0.1n"), ("cramp", "0.1n"), ("sep", "1n"),
              ("ta", "{0.2n+cramp/2}"), ("tp", "{ta+cramp+1n}")]
    lines = deck.header(f"least pulse of enable writing {'1' if rising else '0'}", params)
    enable, data, out = latch.enable.lower(), latch.data.lower(), latch.output.lower()

    # A pulse shorter than its ramps never reaches the rail: it rises to vdd*sep/cramp and falls from there.
    # The femtoseconds keep the corners in order when sep is 0 or equals the ramp.
    lines.append(pwl(f"v{enable}", enable, [
        (0, "vdd"), ("ta-cramp/2", "vdd"), ("ta+cramp/2", 0), ("tp-cramp/2", 0),
        ("tp-cramp/2+min(sep,cramp)+1e-15", "vdd*min(sep,cramp)/cramp"),
        ("tp+cramp/2+max(sep-cramp,0)+2e-15", "vdd*min(sep,cramp)/cramp"), ("tp+sep+cramp/2+3e-15", 0)]))
    before, after = (0, "vdd") if rising else ("vdd", 0)
    lines.append(pwl(f"v{data}", data, [(0, before), ("ta+cramp/2+0.3n", before), ("ta+cramp/2+0.3n+dramp", after)]))
    lines.append(f"cload {out} 0 {PASSIVE_LOAD}p")
    columns = {"dramp": [], "cramp": [], "step": [], "stop": []}
    for (clock_slew,) in points:
        cramp = clock_slew * RAMP
        columns["dramp"].append(SLEWS[0] * RAMP)
        columns["cramp"].append(cramp)
        columns["step"].append(0.02)
        columns["stop"].append(0.2 + 2.5 * cramp + 1.3 + SLEWS[0] * RAMP + 3)
    measure = [f"meas tran level find v({out}) at=$&probe"]
    passing = f"level gt {0.9 * vdd:g}" if rising else f"level lt {0.1 * vdd:g}"
    return _search(lines, points, columns, measure, passing, guess=0.1,
                   lower=0, upper=SEARCH_LIMIT, budget=budget)


PASSIVE_FIGURES = ["enable_fall", "enable_rise", "data_rise", "data_fall", "enable_charge_fall",
                   "enable_charge_rise", "data_charge_rise", "data_charge_fall", "open_charge_rise",
                   "open_charge_fall", "level_closed", "level_open"]


def latch_passive(deck, latch, points, budget):
    """Supply energy and input charge of edges that leave Q alone, and D's charge while open."""
    params = [("ramp", "0.1n"), ("load", f"{PASSIVE_LOAD}p"), ("settle", "1n"), ("t1", "0.2n")]
    params += [(f"t{index}", f"{{t{index - 1}+ramp+settle}}") for index in range(2, 10)]
    lines = deck.header("edges that leave the output alone", params)
    enable, data, out = latch.enable.lower(), latch.data.lower(), latch.output.lower()

    # enable falls at t1, rises at t2 and falls at t3; D rises at t4 and falls at t5 while closed;
    # enable rises at t6; D rises at t7 and falls at t8 while open.
    lines.append(pwl(f"v{enable}", enable,
                     [(0, "vdd"), ("t1", "vdd"), ("t1+ramp", 0), ("t2", 0), ("t2+ramp", "vdd"), ("t3", "vdd"),
                      ("t3+ramp", 0), ("t6", 0), ("t6+ramp", "vdd")]))
    lines.append(pwl(f"v{data}", data,
                     [(0, 0), ("t4", 0), ("t4+ramp", "vdd"), ("t5", "vdd"), ("t5+ramp", 0), ("t7", 0),
                      ("t7+ramp", "vdd"), ("t8", "vdd"), ("t8+ramp", 0)]))
    lines.append(f"cload {out} 0 {{load}}")
    windows = {"enable_fall": ("t1", "t2"), "enable_rise": ("t2", "t3"), "data_rise": ("t4", "t5"),
               "data_fall": ("t5", "t6")}
    measures = [f"meas tran {name} integ i(vvdd) from=$&{start} to=$&{end}" for name, (start, end) in windows.items()]
    charges = {"enable_charge_fall": (enable, "t1", "t2"), "enable_charge_rise": (enable, "t2", "t3"),
               "data_charge_rise": (data, "t4", "t5"), "data_charge_fall": (data, "t5", "t6"),
               "open_charge_rise": (data, "t7", "t8"), "open_charge_fall": (data, "t8", "t9")}
    measures += [f"meas tran {name} integ i(v{source}) from=$&{start} to=$&{end}"
                 for name, (source, start, end) in charges.items()]
    measures += [f"meas tran level_closed find v({out}) at=$&t6", f"meas tran level_open find v({out}) at=$&t8"]
    return _sweep(lines, points, measures, PASSIVE_FIGURES, _passive_times, budget, stop="t9")


def _passive_times(ramp, settle):
    times = {"t1": 0.2}
    for index in range(2, 10):
        times[f"t{index}"] = times[f"t{index - 1}"] + ramp + settle
    return times


LEAKAGE_STATES = (
    # (enable, data, output) and the time in ns at which each is reached
    (1, 0, 0),
    (0, 0, 0),
    (0, 1, 0),
    (1, 1, 1),
    (0, 1, 1),
    (0, 0, 1),
)
LEAKAGE_HOLD = 1e6


def _seconds(nanoseconds):
    return f"{nanoseconds * 1e-9:.12g}"


def latch_leakage(deck, latch, budget):
    """Power of all sources in each state, each held a millisecond so that subthreshold tails die out."""
    enable, data, out = latch.enable.lower(), latch.data.lower(), latch.output.lower()
    lines = deck.header("leakage", [])
    edge_time = 0.05
    enable_points, data_points = [(0, "vdd")], [(0, 0)]
    for index, (enable_level, data_level, _) in enumerate(LEAKAGE_STATES):
        start = index * LEAKAGE_HOLD + 1
        # enable closes before D moves and opens after it, so each state is reached from the one before
        enable_points += [(_seconds(start), enable_points[-1][1]),
                          (_seconds(start + edge_time), "vdd" if enable_level else 0)]
        data_points += [(_seconds(start + 2 * edge_time), data_points[-1][1]),
                        (_seconds(start + 3 * edge_time), "vdd" if data_level else 0)]
    lines.append(pwl(f"v{enable}", enable, enable_points))
    lines.append(pwl(f"v{data}", data, data_points))
    lines.append(f"cload {out} 0 {PASSIVE_LOAD}p")
    control = _control_start(budget)
    control.append("option method=gear")
    control += ["foreach point 0"]
    control += ["  " + line for line in _count()]
    control.append(f"  tran {_seconds(LEAKAGE_HOLD / 100)} {_seconds(len(LEAKAGE_STATES) * LEAKAGE_HOLD)}")
    names = []
    for index, _ in enumerate(LEAKAGE_STATES):
        end = (index + 1) * LEAKAGE_HOLD - 1000
        power = f"-(v(vdd)*i(vvdd)+v({enable})*i(v{enable})+v({data})*i(v{data}))"
        control.append(f"  let power_{index}_vector = {power}")
        control.append(f"  meas tran power_{index} find power_{index}_vector at={_seconds(end)}")
        control.append(f"  meas tran level_{index} find v({out}) at={_seconds(end)}")
        names += [f"power_{index}", f"level_{index}"]
    control.append('  echo "result $point ' + " ".join(f"{name}=$&{name}" for name in names) + '"')
    control += ["end", ".endc", ".end", ""]
    return "\n".join(lines + control)


# running

def spiceinit(kit):
    osdi = Path(kit) / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {osdi / name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    return "\n".join(lines) + "\n"


RESULT = re.compile(r"^result (\d+) (.*)$")
PAIR = re.compile(r"^(\w+)=(\S+)$")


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
    for line in text.splitlines():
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
    return results, transients


def run_job(job, folder, kit, ngspice="ngspice"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(job.body)
    (folder / ".spiceinit").write_text(spiceinit(kit))
    log = folder / "run.log"
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log, "w") as output:
        try:
            done = subprocess.run([ngspice, "-b", "deck.sp"], cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                                  env=environment)
        except OSError as error:
            raise CharacteriseError(f"{job.label}: ngspice cannot start: {error.strerror}") from None
    if done.returncode != 0:
        raise CharacteriseError(f"{job.label}: ngspice failed with exit {done.returncode}, see {log}")
    job.results, job.transients = parse_log(job, log)
    return job


def run_jobs(jobs, out, kit, workers, ngspice="ngspice"):
    """Every job in its own folder, as many at once as workers; the first error stops the run."""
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


# plans and tables

@dataclass
class Table:
    index_1: tuple
    index_2: tuple
    values: list

    def check_rising(self, label):
        """Refuse a delay or slew that falls as the load grows."""
        for row, values in zip(self.index_1, self.values):
            for smaller, larger in zip(values, values[1:]):
                if larger < smaller:
                    raise CharacteriseError(f"{label}: at input slew {row} ns the value falls from {smaller:.6g} "
                                            f"to {larger:.6g} as the load grows")


@dataclass
class LatchTiming:
    cell: str
    corner: Corner
    latch: Latch
    area: float
    arcs: dict
    constraints: dict
    pulse: list
    capacitance: dict
    passive: dict
    leakage: list
    transients: int


def plan_latch(cell, latch, devices, corner, netlist, ports, kit):
    deck = Deck(cell, ports, corner, netlist, kit)
    budget = BUDGETS[size_class(devices)]
    grid = [(slew, load) for slew in SLEWS for load in LOADS]
    order = _snake(len(CONSTRAINT_SLEWS), len(CONSTRAINT_SLEWS))
    constraint_points = [(CONSTRAINT_SLEWS[row], CONSTRAINT_SLEWS[column]) for row, column in order]
    pulse_points = [(slew,) for slew in CONSTRAINT_SLEWS]
    passive_points = [(slew, PASSIVE_LOAD) for slew in SLEWS]

    def job(name, kind, points, build, **options):
        count = len(points) * budget[kind]
        return Job(name, cell, corner, kind, points, build(deck, latch, points, count, **options), count)

    return [
        job("data", "sweep", grid, latch_sweep_data),
        job("enable", "sweep", grid, latch_sweep_enable),
        job("setup_rise", "search", constraint_points, latch_setup, rising=True),
        job("setup_fall", "search", constraint_points, latch_setup, rising=False),
        job("hold_rise", "search", constraint_points, latch_hold, rising=True),
        job("hold_fall", "search", constraint_points, latch_hold, rising=False),
        job("pulse_rise", "search", pulse_points, latch_pulse, rising=True),
        job("pulse_fall", "search", pulse_points, latch_pulse, rising=False),
        job("passive", "sweep", passive_points, latch_passive),
        Job("leakage", cell, corner, "sweep", [()], latch_leakage(deck, latch, 1), 1),
    ]


def _settled(label, level, expected, vdd):
    if abs(level - expected) > 0.1 * vdd:
        raise CharacteriseError(f"{label}: the output stood at {level:.4g} V, not within 10 % of {expected:g} V, "
                                "at the end of its window")


def edge_energy(vdd, charge, window_ns, leakage_watts, load_pf=0.0):
    """Energy in pJ that the supply gives over an edge's window, less leakage and the CV2 of a load it charges."""
    return (-vdd * charge - leakage_watts * window_ns * 1e-9) * 1e12 - load_pf * vdd * vdd


def assemble_latch(cell, latch, corner, area, jobs):
    by_name = {job.name: job for job in jobs}
    vdd = corner.vdd
    leakage_job = by_name["leakage"]
    leakage = []
    for index, (enable, data, output) in enumerate(LEAKAGE_STATES):
        figures = leakage_job.results[0]
        _settled(f"{leakage_job.label} state {index}", figures[f"level_{index}"], vdd * output, vdd)
        leakage.append(((enable, data, output), figures[f"power_{index}"] * 1e12))
    leak_watts = sum(power for _, power in leakage) / len(leakage) * 1e-12

    def energy(charge, window_ns, load_pf=0.0):
        return edge_energy(vdd, charge, window_ns, leak_watts, load_pf)

    arcs = {}
    for name in ("data", "enable"):
        job = by_name[name]
        tables = {key: [[0.0] * len(LOADS) for _ in SLEWS] for key in
                  ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")}
        for index, (slew, load) in enumerate(job.points):
            figures = job.results[index]
            row, column = SLEWS.index(slew), LOADS.index(load)
            _settled(f"{job.label} point {index}", figures["level_high"], vdd, vdd)
            _settled(f"{job.label} point {index}", figures["level_low"], 0.0, vdd)
            ramp, settle = slew * RAMP, _settle(load)
            window = ramp + settle
            tables["cell_rise"][row][column] = figures["delay_rise"] * 1e9
            tables["cell_fall"][row][column] = figures["delay_fall"] * 1e9
            tables["rise_transition"][row][column] = figures["slew_rise"] * 1e9
            tables["fall_transition"][row][column] = figures["slew_fall"] * 1e9
            tables["rise_power"][row][column] = energy(figures["charge_rise"], window, load)
            tables["fall_power"][row][column] = energy(figures["charge_fall"], window)
        arcs[name] = {key: Table(SLEWS, LOADS, values) for key, values in tables.items()}
        for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            arcs[name][key].check_rising(f"{job.label} {key}")

    constraints = {}
    for name in ("setup_rise", "setup_fall", "hold_rise", "hold_fall"):
        job = by_name[name]
        values = [[0.0] * len(CONSTRAINT_SLEWS) for _ in CONSTRAINT_SLEWS]
        for index, (data_slew, clock_slew) in enumerate(job.points):
            values[CONSTRAINT_SLEWS.index(data_slew)][CONSTRAINT_SLEWS.index(clock_slew)] = job.results[index]["sep"] * 1e9
        constraints[name] = Table(CONSTRAINT_SLEWS, CONSTRAINT_SLEWS, values)
    pulse = [max(by_name[name].results[index]["sep"] for name in ("pulse_rise", "pulse_fall")) * 1e9
             for index in range(len(CONSTRAINT_SLEWS))]

    passive_job = by_name["passive"]
    passive = {"enable": ([], []), "data": ([], [])}
    charges = {"enable": ([], []), "data": ([], [])}
    for index, (slew, _) in enumerate(passive_job.points):
        figures = passive_job.results[index]
        _settled(f"{passive_job.label} point {index}", figures["level_closed"], 0.0, vdd)
        _settled(f"{passive_job.label} point {index}", figures["level_open"], vdd, vdd)
        window = slew * RAMP + _settle(PASSIVE_LOAD)
        passive["enable"][0].append(energy(figures["enable_rise"], window))
        passive["enable"][1].append(energy(figures["enable_fall"], window))
        passive["data"][0].append(energy(figures["data_rise"], window))
        passive["data"][1].append(energy(figures["data_fall"], window))
        charges["enable"][0].append(-figures["enable_charge_rise"])
        charges["enable"][1].append(figures["enable_charge_fall"])
        charges["data"][0].append(max(-figures["data_charge_rise"], -figures["open_charge_rise"]))
        charges["data"][1].append(max(figures["data_charge_fall"], figures["open_charge_fall"]))
    capacitance = {pin: tuple(max(values) / vdd * 1e12 for values in charges[pin]) for pin in charges}

    transients = sum(job.transients for job in jobs)
    return LatchTiming(cell, corner, latch, area, arcs, constraints, pulse, capacitance, passive, leakage, transients)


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
    match = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", text, re.M)
    if not match:
        raise CharacteriseError(f"{lef} gives no SIZE for {cell}")
    return float(match.group(1)) * float(match.group(2))


def characterised_cells(root):
    names = []
    for folder in sorted((Path(root) / "cells").iterdir()):
        if (folder / "circuit.py").is_file():
            try:
                function = load(folder).function
            except CircuitError as error:
                raise CharacteriseError(str(error)) from None
            if function is not None:
                names.append(folder.name)
    if not names:
        raise CharacteriseError("no cell under cells/ has a function to characterise")
    return names


def characterise(root, names, limits, out, views, kit, workers, ngspice="ngspice"):
    from uttile.liberty import library_name, write_library
    from uttile.verilog import write_latch

    root = Path(root)
    plans = []
    for name in names:
        try:
            circuit = load(root / "cells" / name)
        except CircuitError as error:
            raise CharacteriseError(str(error)) from None
        if not isinstance(circuit.function, Latch):
            raise CharacteriseError(f"{name} has no function that the characteriser knows")
        netlist = (root / "build" / "extracted" / f"{name}.spice").resolve()
        ports = _ports(netlist, name)
        area = _area(root / "build" / "lef" / f"{name}.lef", name)
        plans.append((name, circuit, netlist, ports, area))

    views = Path(views)
    views.mkdir(parents=True, exist_ok=True)
    typical = None

    # One corner at a time, so that each corner's wall time can be reported.
    for corner in corners(limits):
        jobs = {name: plan_latch(name, circuit.function, len(circuit.devices), corner, netlist, ports, kit)
                for name, circuit, netlist, ports, area in plans}
        start = time.monotonic()
        run_jobs([job for group in jobs.values() for job in group], out, kit, workers, ngspice)
        wall = time.monotonic() - start
        timings = [assemble_latch(name, circuit.function, corner, area, jobs[name])
                   for name, circuit, netlist, ports, area in plans]
        path = views / f"{library_name(corner)}.lib"
        path.write_text(write_library(corner, timings))
        count = sum(timing.transients for timing in timings)
        print(f"characterised {', '.join(names)} at {corner.name}: {count} transients in {wall:.0f} s "
              f"on {workers} workers, wrote {path}")
        if corner.process == "tt" and typical is None:
            typical = (corner, timings)
    if typical is None:
        raise CharacteriseError(f"{limits} has no typical corner for the Verilog models")
    corner, timings = typical
    for timing in timings:
        path = views / f"{timing.cell}.v"
        path.write_text(write_latch(timing, f"{library_name(corner)}.lib"))
        print(f"wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m uttile.characterise")
    parser.add_argument("cells", nargs="*", help="default: every cell under cells/ with a function")
    parser.add_argument("--limits", default="signoff/uttile.limits.toml")
    parser.add_argument("--out", default="build/characterise")
    parser.add_argument("--views", default="build/views/1v20")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    args = parser.parse_args(argv)
    try:
        kit = kit_root()
    except RuleError as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    if shutil.which("ngspice") is None:
        print("characterise: the machine has no ngspice", file=sys.stderr)
        return 1
    try:
        names = args.cells or characterised_cells(".")
        characterise(".", names, args.limits, args.out, args.views, kit, args.jobs)
    except CharacteriseError as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
