"""The clock driver's strengths and the bench that rates each one on its spine."""

import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from uttile.characterise import CharacteriseError, bench_parser, bench_setting, model_lines, spiceinit
from uttile.circuits import load
from uttile.rules import Rules, kit_root
from uttile.template import measure

ROOT = Path(__file__).resolve().parent.parent
FLOP = ROOT / "cells" / "uttile_idice_dff"

# Each strength and the most slices it drives (design review R1).
RATINGS = (("uttile_clkdrv_1", 8), ("uttile_clkdrv_2", 16), ("uttile_clkdrv_4", 32))
LEAST_BITS = 2
MOST_BITS = 32

# The architecture's budget of the bit pitch, in CoreSite sites.
BIT_PITCH_SITES = 64

EXTRACT_TECH = "libs.tech/magic/ihp-sg13g2-extract.tech"

# The spine that the drivers are rated for, which the slices must draw: CLK and CLKB on Metal2 this wide, this far
# apart, with one empty track of 0.48 um pitch between them. The coupling between the two phases, which move
# against each other, is part of the load (the driver's review, D1).
SPINE_WIDTH_UM = 0.4
SPINE_SPACING_UM = 0.76

# The slices are not drawn yet, so each phase of a slice takes half of the clock wiring that the extraction gives
# the row flop's CLK net, which reaches the same gates (the driver's review, D2).
FLOP_EXTRACTED = ROOT / "build" / "extracted" / "uttile_idice_dff.spice"

# CK's edge in the bench, 0 to 100 % in 0.1 ns, and when it rises and falls.
INPUT_RAMP_NS = 0.1
RISE_AT_NS = 1.0
FALL_AT_NS = 4.0
STOP_NS = 6.5
STEP_NS = 0.001


class DriverError(Exception):
    pass


def strength(bits):
    """The weakest driver rated for a macro of this many bits."""
    if isinstance(bits, bool) or not isinstance(bits, int):
        raise DriverError(f"a bit count is a whole number, not {bits!r}")
    if not LEAST_BITS <= bits <= MOST_BITS:
        raise DriverError(f"{bits} bits is outside the range of {LEAST_BITS} to {MOST_BITS}")
    for cell, slices in RATINGS:
        if bits <= slices:
            return cell
    raise DriverError(f"no driver is rated for {bits} bits")


def rating(cell):
    for name, slices in RATINGS:
        if name == cell:
            return slices
    raise DriverError(f"{cell} is not a clock driver; the drivers are {', '.join(name for name, _ in RATINGS)}")


# spine wire

@dataclass(frozen=True)
class Wire:
    ohm_per_um: float
    farad_per_um: float
    coupling_farad_per_um: float = 0.0


def _number(text, where):
    try:
        return float(text)
    except ValueError:
        raise DriverError(f"{where}: '{text}' is not a number") from None


def spine_wire(tech_path, width_um, spacing_um=None):
    """Resistance and capacitance to substrate of a Metal2 wire of this width, and its coupling to a parallel wire
    this far away, by the nominal style of Magic's extraction rules, the rules that signoff extracts with."""
    path = Path(tech_path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise DriverError(f"{path}: {error.strerror}") from None
    nominal, found = False, {}
    for number, line in enumerate(lines, 1):
        words = line.split()
        if words[:1] == ["variants"]:
            nominal = "()" in "".join(words[1:]).split(",")
            continue
        if not nominal or len(words) < 3:
            continue
        where = f"{path}:{number}"
        if words[:2] == ["resist", "(allm2)/metal2"] and "sheet" not in found:
            found["sheet"] = _number(words[2], where) / 1000
        elif words[:3] == ["defaultareacap", "allm2", "metal2"] and "area" not in found:
            found["area"] = _number(words[3], where) * 1e-18
        elif words[:3] == ["defaultperimeter", "allm2", "metal2"] and "perimeter" not in found:
            found["perimeter"] = _number(words[3], where) * 1e-18
        elif words[:3] == ["defaultsidewall", "allm2", "metal2"] and "sidewall" not in found:
            offset = _number(words[4], where) if len(words) > 4 else 0.0
            found["sidewall"] = (_number(words[3], where) * 1e-18, offset)
    missing = [name for name in ("sheet", "area", "perimeter", "sidewall") if name not in found]
    if missing:
        raise DriverError(f"{path}: the nominal style gives no Metal2 {', '.join(missing)}")
    coupling = 0.0
    if spacing_um is not None:
        sidewall, offset = found["sidewall"]
        if spacing_um + offset <= 0:
            raise DriverError(f"{path}: a spacing of {spacing_um:g} um is inside the sidewall rule's offset")
        coupling = sidewall / (spacing_um + offset)
    return Wire(found["sheet"] / width_um, found["area"] * width_um + 2 * found["perimeter"], coupling)


def net_capacitance(netlist, net):
    """The capacitance that an extracted netlist gives one net, to every other net."""
    path = Path(netlist)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise DriverError(f"{path}: {error.strerror}") from None
    total, found = 0.0, 0
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0][0] not in "cC":
            continue
        if len(words) != 4:
            raise DriverError(f"{path}:{number}: a capacitor line of {len(words)} words, not 4")
        if net in words[1:3] and words[1] != words[2]:
            total += _number(words[3], f"{path}:{number}")
            found += 1
    if not found:
        raise DriverError(f"{path} gives net {net} no capacitance")
    return total


def phase_loads(flop_dir=FLOP):
    """The gates that each spine phase drives in one two-phase flop: those of the row flop's clocked devices, less
    its clock inverters, whose outputs the spine's CLKB replaces."""
    circuit = load(flop_dir)
    clock = circuit.function.clock
    pulled_up = {device.drain for device in circuit.devices if device.gate == clock and device.kind == "pmos" and device.source == "VDD"}
    pulled_down = {device.drain for device in circuit.devices if device.gate == clock and device.kind == "nmos" and device.source == "VSS"}
    inner = pulled_up & pulled_down
    loads = {"CLK": [device for device in circuit.devices if device.gate == clock and device.drain not in inner],
             "CLKB": [device for device in circuit.devices if device.gate in inner]}
    if not loads["CLK"] or not loads["CLKB"]:
        raise DriverError(f"{flop_dir}: no clocked gates found on one of the phases")
    return loads


# deck

def load_groups(devices):
    """Equal gates of one phase as one device with its multiplier, which keeps the deck short."""
    groups = {}
    for device in devices:
        key = (device.model, device.width, device.length)
        groups[key] = groups.get(key, 0) + 1
    return groups


def subckt_ports(netlist, cell):
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise DriverError(f"{netlist}: {error.strerror}") from None
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", text, re.M | re.I)
    if not match:
        raise DriverError(f"{netlist} has no subcircuit {cell}")
    ports = match.group(1).split()
    needed = {"CK", "CLK", "CLKB", "VDD", "VSS"}
    if set(ports) != needed:
        raise DriverError(f"{netlist}: {cell} has ports {' '.join(ports)}, not {' '.join(sorted(needed))}")
    return ports



def write_deck(cell, ports, slices, wire, loads, vdd, pitch_um, header_lines, data_file, slice_wiring=0.0):
    nodes = {"CK": "ck", "CLK": "clk_0", "CLKB": "clkb_0", "VDD": "vdd", "VSS": "vss"}
    ramp = INPUT_RAMP_NS

    # The slices' gates sit on a supply of their own, so that vvdd carries the driver's current alone.
    lines = [f"* {cell} on {slices} slices of spine", *header_lines,
             f"vvdd vdd 0 {vdd:g}", f"vslices slices 0 {vdd:g}", "vvss vss 0 0",
             f"vck ck 0 pwl(0 0 {RISE_AT_NS}n 0 {RISE_AT_NS + ramp:g}n {vdd:g} {FALL_AT_NS}n {vdd:g} "
             f"{FALL_AT_NS + ramp:g}n 0)",
             f"xdriver {' '.join(nodes[port] for port in ports)} {cell}"]
    resistance = wire.ohm_per_um * pitch_um
    capacitance = wire.farad_per_um * pitch_um + slice_wiring
    for phase in ("clk", "clkb"):
        lines.append(f"* {phase} spine, one section a slice")
        for index in range(1, slices + 1):
            node = f"{phase}_{index}"
            lines.append(f"r{node} {phase}_{index - 1} {node} {resistance:.6g}")
            lines.append(f"c{node} {node} 0 {capacitance:.6g}")
            for (model, width, length), count in load_groups(loads[phase.upper()]).items():
                rail = "slices" if "pmos" in model else "vss"
                lines.append(f"x{node}_{model}_{width * 1000:.0f} {rail} {node} {rail} {rail} {model} "
                             f"w={width * 1000:.0f}n l={length * 1000:.0f}n ng=1 m={count}")
    if wire.coupling_farad_per_um:
        lines.append("* coupling of the two phases, one capacitor a slice")
        for index in range(1, slices + 1):
            lines.append(f"ccouple_{index} clk_{index} clkb_{index} {wire.coupling_farad_per_um * pitch_um:.6g}")
    far = slices
    lines += [
        ".control",
        f"tran {STEP_NS}n {STOP_NS}n 0 {STEP_NS}n",
        f"wrdata {data_file} v(ck) v(clk_0) v(clkb_0) v(clk_{far}) v(clkb_{far}) i(vvdd)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# waveforms

@dataclass
class Waves:
    time: list
    signals: dict


def read_waves(path, names):
    """Columns of an ngspice wrdata file: time and value pairs, one pair a vector, in the order of names."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DriverError(f"{path}: {error.strerror}") from None
    time, signals = [], {name: [] for name in names}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * len(names):
            raise DriverError(f"{path}:{number}: {len(words)} columns, not {2 * len(names)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise DriverError(f"{path}:{number}: an unreadable number") from None
        if time and values[0] <= time[-1]:
            raise DriverError(f"{path}:{number}: time does not increase")
        time.append(values[0])
        for index, name in enumerate(names):
            signals[name].append(values[2 * index + 1])
    if len(time) < 2:
        raise DriverError(f"{path} holds no waveform")
    return Waves(time, signals)


def crossings(time, values, level):
    """Times at which values pass level, by linear interpolation, with the sense of each pass."""
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1] - level, values[index] - level
        if before < 0 <= after or before > 0 >= after and before != after:
            share = before / (before - after)
            found.append((time[index - 1] + share * (time[index] - time[index - 1]), "rise" if after > before else "fall"))
    return found


def window(waves, start, stop):
    keep = [index for index, moment in enumerate(waves.time) if start <= moment <= stop]
    if len(keep) < 2:
        raise DriverError(f"no samples between {start:g} and {stop:g} s")
    return Waves([waves.time[index] for index in keep],
                 {name: [values[index] for index in keep] for name, values in waves.signals.items()})


def one_crossing(time, values, level, sense, what):
    found = [moment for moment, way in crossings(time, values, level) if way == sense]
    if len(found) != 1:
        raise DriverError(f"{what}: {len(found)} {sense} crossings of {level:g} V, not one")
    return found[0]


def slew(time, values, vdd, sense, what):
    low = one_crossing(time, values, 0.2 * vdd, sense, what)
    high = one_crossing(time, values, 0.8 * vdd, sense, what)
    return abs(high - low)


def overlap(time, clock, clock_bar, vdd):
    """Time during which both phases stand on the same side of half the supply, and that side."""
    middle = vdd / 2
    total, sides = 0.0, set()
    for index in range(1, len(time)):
        start, stop = time[index - 1], time[index]
        ends = [(clock[index - 1] - middle, clock_bar[index - 1] - middle), (clock[index] - middle, clock_bar[index] - middle)]
        cuts = [start, stop]
        for which in (0, 1):
            a, b = ends[0][which], ends[1][which]
            if (a < 0 <= b or a > 0 >= b) and a != b:
                cuts.append(start + a / (a - b) * (stop - start))
        cuts.sort()
        for left, right in zip(cuts, cuts[1:]):
            if right <= left:
                continue
            share = ((left + right) / 2 - start) / (stop - start)
            one = ends[0][0] + share * (ends[1][0] - ends[0][0])
            other = ends[0][1] + share * (ends[1][1] - ends[0][1])
            if one * other > 0:
                total += right - left
                sides.add("high" if one > 0 else "low")
    return total, "/".join(sorted(sides)) or "none"


def crossing_level(time, clock, clock_bar, what):
    difference = [one - other for one, other in zip(clock, clock_bar)]
    found = crossings(time, difference, 0.0)
    if len(found) != 1:
        raise DriverError(f"{what}: CLK and CLKB cross {len(found)} times, not once")
    moment = found[0][0]
    for index in range(1, len(time)):
        if time[index - 1] <= moment <= time[index]:
            share = (moment - time[index - 1]) / (time[index] - time[index - 1])
            return clock[index - 1] + share * (clock[index] - clock[index - 1])
    raise DriverError(f"{what}: the crossing lies outside the samples")


NAMES = ("ck", "clk_near", "clkb_near", "clk_far", "clkb_far", "supply")


def figures(waves, vdd):
    """The rating's figures from one run: a rising and a falling edge of CK."""
    edges = (("rise", RISE_AT_NS, "rise", "fall"), ("fall", FALL_AT_NS, "fall", "rise"))
    found = {"overlap_ps": 0.0, "far_slew_ns": 0.0, "near_slew_ns": 0.0, "delay_ns": 0.0,
             "crossing_low_pct": 100.0, "crossing_high_pct": 0.0, "peak_current_ma": 0.0}
    for edge, at, clock_sense, bar_sense in edges:
        part = window(waves, (at - 0.5) * 1e-9, (at + (FALL_AT_NS - RISE_AT_NS) - 0.5) * 1e-9)
        start = one_crossing(part.time, part.signals["ck"], vdd / 2, edge, f"CK {edge}")
        for end in ("near", "far"):
            clock, clock_bar = part.signals[f"clk_{end}"], part.signals[f"clkb_{end}"]
            what = f"CK {edge}, {end} end"
            spent, _ = overlap(part.time, clock, clock_bar, vdd)
            found["overlap_ps"] = max(found["overlap_ps"], spent * 1e12)
            level = crossing_level(part.time, clock, clock_bar, what) / vdd * 100
            found["crossing_low_pct"] = min(found["crossing_low_pct"], level)
            found["crossing_high_pct"] = max(found["crossing_high_pct"], level)
            for values, sense, name in ((clock, clock_sense, "CLK"), (clock_bar, bar_sense, "CLKB")):
                found[f"{end}_slew_ns"] = max(found[f"{end}_slew_ns"], slew(part.time, values, vdd, sense, f"{what} {name}") * 1e9)
                if end == "far":
                    arrival = one_crossing(part.time, values, vdd / 2, sense, f"{what} {name}")
                    found["delay_ns"] = max(found["delay_ns"], (arrival - start) * 1e9)
        # ngspice counts current out of the source's positive node as negative.
        found["peak_current_ma"] = max(found["peak_current_ma"], max(-value for value in part.signals["supply"]) * 1e3)
    return found


# running

def run(cell, netlist, corner, out, slices=None, header_lines=None, ngspice="ngspice", flop_netlist=FLOP_EXTRACTED):
    kit = kit_root()
    slices = slices or rating(cell)
    rules = Rules()
    if SPINE_WIDTH_UM < rules.value("Mn.a"):
        raise DriverError(f"the spine's width of {SPINE_WIDTH_UM:g} um is under rule Mn.a")
    wire = spine_wire(kit / EXTRACT_TECH, SPINE_WIDTH_UM, SPINE_SPACING_UM)
    wiring = net_capacitance(flop_netlist, "CLK") / 2
    pitch = BIT_PITCH_SITES * measure(rules=rules).site_width
    ports = subckt_ports(netlist, cell)
    header_lines = header_lines or model_lines(kit, corner)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    data = out / "waves.txt"
    data.unlink(missing_ok=True)
    text = write_deck(cell, ports, slices, wire, phase_loads(), corner.vdd, pitch,
                      header_lines + [f".include {Path(netlist).resolve()}"], data.name, wiring)
    (out / "deck.sp").write_text(text)
    (out / ".spiceinit").write_text(spiceinit(kit))
    with open(out / "run.log", "w") as log:
        result = subprocess.run([ngspice, "-b", "deck.sp"], cwd=out, stdout=log, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL, env=dict(os.environ, OMP_NUM_THREADS="1"))
    if result.returncode != 0:
        raise DriverError(f"ngspice failed with exit {result.returncode}, see {out / 'run.log'}")
    for line in (out / "run.log").read_text(errors="replace").splitlines():
        if line.startswith("Error"):
            raise DriverError(f"ngspice said '{line.strip()}', see {out / 'run.log'}")
    return figures(read_waves(data, NAMES), corner.vdd)


def main(argv=None):
    parser = bench_parser("python -m uttile.clock_driver", "clock_driver")
    parser.add_argument("--slices", type=int)
    args = parser.parse_args(argv)
    try:
        corner, header, netlist, out = bench_setting(args, "clock_driver")
        found = run(args.cell, netlist, corner, out, args.slices, header)
    except (DriverError, CharacteriseError) as error:
        print(f"clock_driver: {error}", file=sys.stderr)
        return 1
    for key, value in found.items():
        print(f"{key} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
