"""The characterisation cost of the planned library, projected from the arc plans and a measured cost per transient."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from uttile import arcs
from uttile.circuits import Combinational, Constant, Flop, Latch, Slice

# Columns of the cost table that the characteriser writes.
COLUMNS = ("cell", "corner", "job", "measure", "devices", "points", "transients", "cpu_s")

HIGH_SUPPLY = ("typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C")
LOW_SUPPLY = ("typ_0p80V_25C", "slow_0p72V_125C", "slow_0p72V_m40C", "fast_0p88V_m40C", "fast_0p88V_125C")

# CPU per transient at 0.8 V over the same at 1.2 V. A probe of both latches at typ_0p80V_25C, with every settling
# window three times as long, took 1.92 times the CPU of typ_1p20V_25C (the README's cost section).
LOW_SUPPLY_FACTOR = 1.9

# Budget of the architecture for characterising every cell and slice at both supplies, in core-minutes.
BUDGET_MINUTES = 60.0


class CostError(Exception):
    pass


@dataclass(frozen=True)
class Planned:
    cell: str
    function: object
    devices: int = None
    scale: float = None
    groups: int = 1
    kit: bool = False


# The planned library. Cells not drawn yet take their device count from a drawn cell: each slice twice the flop.
# The PISO slice has three groups of data pins (serial, parallel and load), each with
# its own setup and hold.
CLOCK_DRIVER = Combinational("CK", (("CLK", "CK"), ("CLKB", "!CK")))
SLICE = Slice(("SIA", "SIB"), "CLK", "CLKB", ("Q", "SOA", "SOB"), links=("SOA", "SOB"))
PLANNED = (
    Planned("uttile_idice_lat", Latch("D", "CLK", "Q")),
    Planned("uttile_tg_lat", Latch("D", "CLK", "Q")),
    Planned("uttile_idice_dff", Flop("D", "CLK", "Q")),
    Planned("uttile_slice_sipo", SLICE, scale=2.0),
    Planned("uttile_slice_piso", SLICE, scale=2.0, groups=3),
    Planned("uttile_slice_pipo", SLICE, scale=2.0),
    Planned("uttile_clkdrv_1", CLOCK_DRIVER),
    Planned("uttile_clkdrv_2", CLOCK_DRIVER),
    Planned("uttile_clkdrv_4", CLOCK_DRIVER),
    Planned("uttile_tiehi", Constant((("HI", 1),)), devices=2),
    Planned("uttile_tielo", Constant((("LO", 0),)), devices=2),
    Planned("uttile_decap", Constant(), devices=2),
    Planned("uttile_endcap", Constant()),
    Planned("uttile_slice_decap", Constant(), devices=4),
) + tuple(Planned(cell, function, kit=True) for cell, function in arcs.KIT_CELLS.items())
SCALED_FROM = "uttile_idice_dff"


@dataclass(frozen=True)
class Row:
    cell: str
    corner: str
    job: str
    measure: str
    devices: int
    points: int
    transients: int
    cpu: float


def read(path):
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CostError(f"{path}: {error}") from None
    lines = text.splitlines()
    if not lines or tuple(lines[0].split("\t")) != COLUMNS:
        raise CostError(f"{path}: the first line is not the header {' '.join(COLUMNS)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split("\t")
        try:
            cell, corner, job, measure, devices, points, transients, cpu = words
            row = Row(cell, corner, job, measure, int(devices), int(points), int(transients), float(cpu))
        except ValueError:
            raise CostError(f"{path}:{number}: cannot read '{line}'") from None
        if row.devices < 0 or row.points < 1 or row.transients < 0 or row.cpu < 0:
            raise CostError(f"{path}:{number}: a count or time out of range in '{line}'")
        rows.append(row)
    if not rows:
        raise CostError(f"{path} holds no job")
    return rows


@dataclass
class Rates:
    """CPU seconds per transient and device, and transients per table point, of each measure."""

    cpu: dict
    trials: dict

    @classmethod
    def measure(cls, rows):
        # A cell with no device, such as the end cap, costs nothing per device, so it stays out of the rates.
        rows = [row for row in rows if row.devices > 0]
        cpu, trials = {}, {}
        for measure in sorted({row.measure for row in rows}):
            chosen = [row for row in rows if row.measure == measure]
            transients = sum(row.transients for row in chosen)
            if transients == 0:
                raise CostError(f"no transient was run for {measure}")
            cpu[measure] = sum(row.cpu for row in chosen) / sum(row.transients * row.devices for row in chosen)
            trials[measure] = transients / sum(row.points for row in chosen)
        return cls(cpu, trials)

    def job(self, measure, points, devices):
        if measure not in self.cpu:
            raise CostError(f"no cost was measured for {measure}")
        return points * self.trials[measure] * devices * self.cpu[measure]


def _devices(rows, planned):
    found = {row.cell: row.devices for row in rows}
    if planned.devices is not None:
        return planned.devices
    if planned.scale is not None:
        if SCALED_FROM not in found:
            raise CostError(f"{planned.cell} is scaled from {SCALED_FROM}, which was not measured")
        return round(found[SCALED_FROM] * planned.scale)
    if planned.cell not in found:
        raise CostError(f"{planned.cell} was not measured")
    return found[planned.cell]


def project(rows, planned=None, low_supply_factor=None, low_corners=LOW_SUPPLY):
    """CPU seconds of each planned cell at both supplies: measured where the cell was run, and from its plan at the
    mean measured rates of the 1.2 V corners elsewhere. Kit cells run at the typical corner only, as measured."""
    planned = PLANNED if planned is None else planned
    low_supply_factor = LOW_SUPPLY_FACTOR if low_supply_factor is None else low_supply_factor
    high = [row for row in rows if row.corner in HIGH_SUPPLY]
    rates = Rates.measure(high)
    corners = len({row.corner for row in high})
    result = {}
    for entry in planned:
        if entry.kit:
            measured = [row for row in rows if row.cell == entry.cell]
            if not measured:
                raise CostError(f"kit cell {entry.cell} was not measured")
            result[entry.cell] = sum(row.cpu for row in measured)
            continue
        devices = _devices(rows, entry)
        per_corner = 0.0
        for step in arcs.plan(entry.function).steps:
            groups = entry.groups if step.measure in arcs.CONSTRAINTS else 1
            per_corner += groups * rates.job(step.costed_measure, len(step.points), devices)
        measured = [row for row in high if row.cell == entry.cell]
        high_supply = sum(row.cpu for row in measured) if measured else per_corner * len(HIGH_SUPPLY)
        if measured and len({row.corner for row in measured}) != corners:
            raise CostError(f"{entry.cell} was measured at fewer corners than the other cells")
        result[entry.cell] = high_supply + per_corner * len(low_corners) * low_supply_factor
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m uttile.cost")
    parser.add_argument("tables", nargs="+", help="cost.tsv files that the characteriser wrote")
    args = parser.parse_args(argv)
    try:
        rows = [row for table in args.tables for row in read(table)]
        projected = project(rows)
    except CostError as error:
        print(f"cost: {error}", file=sys.stderr)
        return 1
    print("| cell | projected CPU minutes at both supplies |")
    print("| --- | --- |")
    for cell, seconds in projected.items():
        print(f"| {cell} | {seconds / 60:.2f} |")
    total = sum(projected.values()) / 60
    print(f"projected characterisation of the planned library: {total:.1f} core-minutes against "
          f"{BUDGET_MINUTES:g}")

    # The architecture's second cut moves the 0.8 V fast corners out of CI.
    slow_only = [corner for corner in LOW_SUPPLY if not corner.startswith("fast")]
    cut = sum(project(rows, low_corners=slow_only).values()) / 60
    print(f"the same without the 0.8 V fast corners: {cut:.1f} core-minutes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
