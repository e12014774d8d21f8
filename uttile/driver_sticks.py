"""Stick diagrams of the clock drivers, written from their circuit descriptions."""

import argparse
import sys
from pathlib import Path

from uttile.circuits import load
from uttile.clock_driver import RATINGS

ROOT = Path(__file__).resolve().parent.parent
DRIVERS = tuple(cell for cell, _ in RATINGS)

# Stages from left to right: (device prefix, gate net, drain net). The CLK stage sits left of the input inverter
# and the CLKB stage right of the middle one, so that each net keeps to one channel track from end to end.
STAGES = (("3", "ckb", "CLK"), ("1", "CK", "ckb"), ("2", "ckb", "ck2"), ("4", "ck2", "CLKB"))
INPUT_STAGE = "1"

# Channel tracks: ckb and CLKB on the lower one, ck2 and CLK on the upper one, two half pitches apart. CK takes
# the track above the upper one, so that its pin's pad clears ckb.
LOWER, UPPER, INPUT = "m0", "m2", "m3"
TRACK = {"ckb": LOWER, "CLKB": LOWER, "CK": INPUT, "ck2": UPPER, "CLK": UPPER}


class DriverStickError(Exception):
    pass


def fingers(circuit, prefix):
    found = sorted(device.name[2:] for device in circuit.devices if device.kind == "pmos"
                   and device.name[2:].split("_")[0] == prefix)
    if not found or len(found) % 2:
        raise DriverStickError(f"{circuit.name}: stage TP{prefix} has {len(found)} fingers; the stick needs an even number")
    return found


def stick(circuit, sites, row_widths):
    pmos_tokens, nmos_tokens = ["VDD"], ["VSS"]
    drains, gates = {}, {}
    def add(pmos, nmos, drain=None):
        if drain:
            drains.setdefault(drain, []).append(len(pmos_tokens))
        pmos_tokens.append(pmos)
        nmos_tokens.append(nmos)

    def gate(suffix, net):
        gates.setdefault(net, []).append(len(pmos_tokens))
        add(f"TP{suffix}:{net}@{TRACK[net]}", f"TN{suffix}:{net}")

    for prefix, gate_net, drain in STAGES:
        names = fingers(circuit, prefix)

        # The input inverter's two drains lie outside its shared source, between breaks, so that no jumper of ckb
        # crosses the Metal1 of pin CK.
        if prefix == INPUT_STAGE:
            if len(names) != 2:
                raise DriverStickError(f"{circuit.name}: the input inverter has {len(names)} fingers; the stick holds two")
            add("|", "|")
            add(drain, drain, drain)
            gate(names[0], gate_net)
            add("VDD", "VSS")
            gate(names[1], gate_net)
            add(drain, drain, drain)
            add("|", "|")
            add("VDD", "VSS")
            continue
        for number, suffix in enumerate(names):
            gate(suffix, gate_net)
            if number % 2 == 0:
                add(drain, drain, drain)
            else:
                add("VDD", "VSS")
    nmos_width, pmos_width = row_widths
    lines = [
        f"# {circuit.name}.stk: written by uttile.driver_sticks from cells/{circuit.name}/circuit.py",
        f"cell {circuit.name}",
        f"sites {sites}",
        f"row n nmos w={nmos_width:g} l=0.13",
        f"row p pmos w={pmos_width:g} l=0.13",
        "",
        f"place p {' '.join(pmos_tokens)}",
        f"place n {' '.join(nmos_tokens)}",
    ]

    # Each drain slot joins its NMOS and PMOS contacts by a Metal2 jumper and meets its track on Metal1 from the
    # side where the other track is not crossed.
    for net in ("CLK", "ckb", "ck2", "CLKB"):
        lines.append("")
        track = TRACK[net]
        side = "n" if track == LOWER else "p"
        for slot in drains[net]:
            lines += [f"via {net} {slot}.n", f"via {net} {slot}.p", f"wire {net} metal2 {slot}.n {slot}.p",
                      f"wire {net} metal1 {slot}.{side} {slot}.{track}"]
        ends = sorted(drains[net] + gates.get(net, []))
        if ends[0] != ends[-1]:
            lines.append(f"wire {net} metal1 {ends[0]}.{track} {ends[-1]}.{track}")
    lines.append("")
    ends = sorted(gates["CK"])
    lines.append(f"wire CK metal1 {ends[0]}.{INPUT} {ends[-1]}.{INPUT}")

    # CK takes its pin over the supply slot between its gates, where no jumper is near.
    lines += ["", f"pin CK {ends[0] + 1}.{INPUT}", "pin CLK", "pin CLKB", "pin VDD 0.vdd", "pin VSS 0.vss",
              "label ckb", "label ck2", ""]
    return "\n".join(lines)


def widths(circuit):
    found = {}
    for device in circuit.devices:
        found.setdefault(device.kind, set()).add(device.width)
    if any(len(values) != 1 for values in found.values()):
        raise DriverStickError(f"{circuit.name}: every finger of a kind must have one width")
    return found["nmos"].pop(), found["pmos"].pop()


SITES = {"uttile_clkdrv_1": 16, "uttile_clkdrv_2": 27, "uttile_clkdrv_4": 59}


def write(root=ROOT, names=DRIVERS):
    written = []
    for name in names:
        if name not in SITES:
            raise DriverStickError(f"{name} is not a clock driver; the drivers are {', '.join(DRIVERS)}")
        circuit = load(Path(root) / "cells" / name)
        path = Path(root) / "cells" / name / f"{name}.stk"
        path.write_text(stick(circuit, SITES[name], widths(circuit)))
        written.append(path)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m uttile.driver_sticks")
    parser.add_argument("cells", nargs="*", default=list(DRIVERS))
    args = parser.parse_args(argv)
    try:
        for path in write(names=args.cells):
            print(f"wrote {path}")
    except DriverStickError as error:
        print(f"driver_sticks: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
