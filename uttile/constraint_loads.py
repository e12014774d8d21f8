"""Each setup, hold and pulse width that a cell's Liberty states, tried in ngspice at the value a timer reads, over the
range of loads that its output may carry."""

import sys
from dataclasses import dataclass, replace
from pathlib import Path

from uttile import arcs
from uttile.characterise import (Bench, CharacteriseError, Job, _control_end, _control_start, _count, _ports,
                                 bench_parser, bench_setting, constraint_trials, pulse_trials, run_jobs)
from uttile.circuits import CircuitError, Latch, load
from uttile.lookup import TableError, axis, check_table, pin_group, read, value
from uttile.rules import RuleError, kit_root

ROOT = Path(__file__).resolve().parent.parent

LOAD_VARIABLE = "related_out_total_output_net_capacitance"
LEAST_LOAD = arcs.PASSIVE_LOAD


class CheckError(Exception):
    pass


@dataclass(frozen=True)
class Entry:
    """One stated figure at one point of its table and one load: the separation to try and the side that must
    hold, upper (the new data is written) or lower (the old data stays)."""

    step: str
    index: int
    table: str
    separation: float
    side: str
    load: float


def output_capacitance(library, cell, output):
    try:
        return float(pin_group(library, cell, output).attributes["max_capacitance"])
    except (KeyError, ValueError):
        raise CheckError(f"{cell} pin {output} states no readable max_capacitance") from None


def loads_to_try(index, least, most):
    """Both ends of the output's range and the delay grid's loads inside it, and where the table has a load axis,
    each of its points inside the range and the midpoint between neighbours."""
    found = {least, most}
    found.update(load for load in arcs.LOADS if least <= load <= most)
    points = [load for load in index if least <= load <= most]
    found.update(points)
    found.update((left + right) / 2 for left, right in zip(points, points[1:]))
    return sorted(found)


def _tables(function):
    """For each search of the plan: the pin, timing type, related pin and table attribute of its Liberty figures,
    with the side that a trial at the figure must hold and how the figure maps to the trial's separation."""
    latch = isinstance(function, Latch)
    clock = function.enable if latch else function.clock
    found = {}
    for edge in ("rise", "fall"):
        if latch:
            found[f"constraint_{edge}"] = [(function.data, "setup_falling", clock, f"{edge}_constraint", "upper", 1),
                                           (function.data, "hold_falling", clock, f"{edge}_constraint", "lower", -1)]
        else:
            found[f"setup_{edge}"] = [(function.data, "setup_rising", clock, f"{edge}_constraint", "upper", 1)]
            found[f"hold_{edge}"] = [(function.data, "hold_rising", clock, f"{edge}_constraint", "upper", 1)]
        for measure, attribute in (("pulse_high", "rise_constraint"), ("pulse_low", "fall_constraint")):
            found[f"{measure}_{edge}"] = [(clock, "min_pulse_width", clock, attribute, "upper", 1)]
    return found


def searches(function):
    """Each search of the cell's plan by its name without a load, as first planned."""
    found = {}
    for step in arcs.plan(function).steps:
        if step.kind == "search":
            found.setdefault(arcs.unloaded_name(step), step)
    return found


def entries(library, cell, function):
    """Every trial of the check, by search and load."""
    output = function.output
    most = output_capacitance(library, cell, output)
    tables = _tables(function)
    found = {}
    for name, step in searches(function).items():
        for pin, timing_type, related, attribute, side, sign in tables[name]:
            table, related_output = check_table(library, cell, pin, timing_type, related, attribute)
            where = f"{cell} {pin} {timing_type} {attribute}"
            index = []
            if related_output is not None:
                if related_output != output:
                    raise CheckError(f"{where} is related to {related_output}, not {output}")
                index = axis(library, table, LOAD_VARIABLE, where)
            for load_value in loads_to_try(index, LEAST_LOAD, most):
                for number, point in enumerate(step.points):
                    axes = {"constrained_pin_transition": point[0]} if len(point) == 1 else \
                        {"constrained_pin_transition": point[0], "related_pin_transition": point[1]}
                    if related_output is not None:
                        axes[LOAD_VARIABLE] = load_value
                    stated = value(library, table, axes, where)
                    found.setdefault((name, load_value), []).append(
                        Entry(name, number, f"{timing_type} {attribute}", sign * stated, side, load_value))
    if not found:
        raise CheckError(f"{cell} has no setup, hold or pulse width to try")
    return found


def deck(bench, step, load_value, trials):
    """One transient for each entry, at its separation, with the output at load_value."""
    loaded = replace(step, load=load_value, output=bench.function.output)
    builder = pulse_trials if step.measure.startswith("pulse") else constraint_trials
    made = builder(bench, loaded, step.points)
    upper_test, lower_test = made.judge
    control = _control_start(len(trials))
    for number, entry in enumerate(trials):
        control += [f"* entry {number}: {entry.table} at point {entry.index}, {entry.load:g} pF"]
        control += _count()
        control.append(f"let s = {entry.separation * 1e-9:.10g}")
        control += made.lines(entry.index)
        test = upper_test if entry.side == "upper" else lower_test
        control += [f"let holds = {test}", f'echo "result {number} holds=$&holds level=$&level"', "destroy all"]
    return "\n".join(made.header + control + _control_end())


def run(cell, netlist, corner, liberty, out, kit=None, workers=1, ngspice="ngspice", models=None):
    kit = kit or kit_root()
    try:
        function = load(ROOT / "cells" / cell).function
    except CircuitError as error:
        raise CheckError(str(error)) from None
    if function is None or arcs.plan(function).kind not in ("latch", "flop"):
        raise CheckError(f"{cell} is not a latch or a flop")
    library = read(liberty)
    bench = Bench(cell, function, _ports(netlist, cell), corner, Path(netlist).resolve(), kit, models)
    steps = searches(function)
    jobs = []
    for (name, load_value), trials in entries(library, cell, function).items():
        body = deck(bench, steps[name], load_value, trials)
        job = Job(arcs.loaded_name(name, load_value), cell, corner, "check", trials, body, len(trials))
        jobs.append(job)
    run_jobs(jobs, out, kit, workers, ngspice)
    failures = []
    for job in jobs:
        for number, entry in enumerate(job.points):
            if job.results[number]["holds"] < 0.5:
                failures.append((entry, job.results[number]["level"]))
    return sum(len(job.points) for job in jobs), failures


def main(argv=None):
    parser = bench_parser("python -m uttile.constraint_loads", "constraint_loads")
    parser.add_argument("--liberty", help="default: views/1v20/uttile_CORNER.lib")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice processes at once")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs takes a whole number of at least 1")
    try:
        corner, models, netlist, out = bench_setting(args, "constraint_loads")
        liberty = args.liberty or f"views/1v20/uttile_{corner.name}.lib"
        tried, failures = run(args.cell, netlist, corner, liberty, out, workers=args.jobs, models=models)
    except (CheckError, TableError, CharacteriseError, RuleError) as error:
        print(f"constraint_loads: {error}", file=sys.stderr)
        return 1
    for entry, level in failures:
        print(f"constraint_loads: {entry.step} {entry.table} point {entry.index} at {entry.load:g} pF, "
              f"{entry.separation:.4f} ns: Q ends at {level:.3f} V", file=sys.stderr)
    print(f"entries = {tried}")
    print(f"failures = {len(failures)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
