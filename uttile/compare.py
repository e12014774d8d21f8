"""Area, clock-to-output delay, constraints and energy per edge of latches and flops, read from Liberty files."""

import argparse
import re
import sys
from pathlib import Path

SLEW = 0.0966
LOAD = 0.0234
# setup and hold at the fastest data and clock edges, the first point of the kit's constraint grid and of ours
CONSTRAINT_SLEW = 0.0186

TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|([{}();:,])|(\\\n)|([^\s{}();:,"]+))', re.S)


class CompareError(Exception):
    pass


class Group:
    def __init__(self, kind, arguments):
        self.kind = kind
        self.arguments = arguments
        self.attributes = {}
        self.groups = []

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]


def _tokens(text, path):
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            if text[position:].strip() == "":
                return
            line = text.count("\n", 0, position) + 1
            raise CompareError(f"{path}:{line}: cannot read '{text[position:position + 20].strip()}'")
        position = match.end()
        comment, string, symbol, _, word = match.groups()
        if comment or match.group(4):
            continue
        if string is not None:
            yield string[1:-1]
        elif symbol is not None:
            yield symbol
        elif word is not None:
            yield word


def parse(path):
    """The library group of a Liberty file."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CompareError(f"{path}: {error}") from None
    tokens = list(_tokens(text, path))
    position = 0

    def expect(symbol):
        nonlocal position
        if position >= len(tokens) or tokens[position] != symbol:
            found = tokens[position] if position < len(tokens) else "the end"
            raise CompareError(f"{path}: expected '{symbol}', found '{found}'")
        position += 1

    def statement(parent):
        nonlocal position
        name = tokens[position]
        position += 1
        if position < len(tokens) and tokens[position] == ":":
            position += 1
            parent.attributes[name] = tokens[position]
            position += 1
            expect(";")
            return
        expect("(")
        arguments = []
        while position < len(tokens) and tokens[position] != ")":
            if tokens[position] != ",":
                arguments.append(tokens[position])
            position += 1
        expect(")")
        if position < len(tokens) and tokens[position] == "{":
            position += 1
            group = Group(name, arguments)
            while position < len(tokens) and tokens[position] != "}":
                statement(group)
            expect("}")
            parent.groups.append(group)
        else:
            expect(";")
            parent.attributes[name] = arguments

    root = Group("file", [])
    try:
        while position < len(tokens):
            statement(root)
    except IndexError:
        raise CompareError(f"{path}: ends inside a group") from None
    libraries = root.children("library")
    if len(libraries) != 1:
        raise CompareError(f"{path} holds {len(libraries)} library groups, not one")
    return libraries[0]


def numbers(text):
    return [float(value) for value in text.replace("\\", " ").replace('"', " ").replace(",", " ").split()]


def lookup(table, slew, load, where):
    """The table's entry at one input slew and one load, which must be points of its grid. A table of slew alone is
    read between its points too."""
    index_1 = numbers(table.attributes["index_1"][0])
    rows = [numbers(row) for row in table.attributes["values"]]
    if "index_2" not in table.attributes and slew not in index_1:
        return _between(index_1, rows[0], slew, where)
    try:
        row = index_1.index(slew)
    except ValueError:
        raise CompareError(f"{where}: slew {slew} ns is not on its grid {index_1}") from None
    if "index_2" not in table.attributes:
        return rows[0][row]
    index_2 = numbers(table.attributes["index_2"][0])
    try:
        column = index_2.index(load)
    except ValueError:
        raise CompareError(f"{where}: load {load} pF is not on its grid {index_2}") from None
    return rows[row][column]


def _between(index, values, slew, where):
    for left, right, low, high in zip(index, index[1:], values, values[1:]):
        if left <= slew <= right:
            return low + (high - low) * (slew - left) / (right - left)
    raise CompareError(f"{where}: slew {slew} ns is outside its grid {index}")


def _mean(group, rise, fall, where, *point):
    return sum(lookup(group.children(kind)[0], *point, where) for kind in (rise, fall)) / 2


def _cell(library, cell_name):
    cells = [cell for cell in library.children("cell") if cell.arguments == [cell_name]]
    if not cells:
        raise CompareError(f"library {library.arguments[0]} has no cell {cell_name}")
    return cells[0]


def _literals(condition):
    return [word.strip("() ") for word in re.split(r"[*&]", condition) if word.strip("() ")]


def _quiet_clock_power(clock_pin, cell_name):
    """The clock pin's energy group for edges that leave a low Q alone with D low."""
    groups = clock_pin.children("internal_power")
    for group in groups:
        when = group.attributes.get("when")
        if when is None:
            continue
        literals = _literals(when)
        if "!D" in literals and "!Q" in literals and "D" not in literals and "Q" not in literals:
            return group
    plain = [group for group in groups if "when" not in group.attributes]
    if not plain:
        raise CompareError(f"{cell_name} has no clock pin energy with D and Q low")
    return plain[0]


def flop_figures(library, cell_name, slew=SLEW, load=LOAD, constraint_slew=CONSTRAINT_SLEW):
    """Area, clock-to-output delay, setup, hold, energy of an edge that writes Q and of one that does not."""
    cell = _cell(library, cell_name)
    flops = cell.children("ff")
    if len(flops) != 1:
        raise CompareError(f"{cell_name} is not a flop")
    clock = flops[0].attributes["clocked_on"]
    pins = {pin.arguments[0]: pin for pin in cell.children("pin")}
    if "Q" not in pins or "D" not in pins or clock not in pins:
        raise CompareError(f"{cell_name} lacks its pin Q, D or {clock}")
    where = f"{cell_name} {clock} to Q"

    def one(groups, what):
        if len(groups) != 1:
            raise CompareError(f"{cell_name} has {len(groups)} {what}, not one")
        return groups[0]

    arc = one([arc for arc in pins["Q"].children("timing") if arc.attributes.get("related_pin") == clock
               and arc.attributes.get("timing_type") == "rising_edge"], "clock-to-Q arcs")
    constraints = {}
    for kind in ("setup_rising", "hold_rising"):
        check = one([arc for arc in pins["D"].children("timing") if arc.attributes.get("related_pin") == clock
                     and arc.attributes.get("timing_type") == kind], f"{kind} arcs on D")
        constraints[kind] = _mean(check, "rise_constraint", "fall_constraint", where, constraint_slew, constraint_slew)

    # The kit's Liberty gives the whole energy of an edge on each output that the edge changes (Q and Q_N of
    # sg13g2_dfrbp_1 carry the same figures), so only Q's is read.
    power = one([power for power in pins["Q"].children("internal_power")
                 if power.attributes.get("related_pin") == clock], "clock energies on Q")
    quiet = _quiet_clock_power(pins[clock], cell_name)
    return {
        "area_um2": float(cell.attributes["area"]),
        "clock_to_output_ns": _mean(arc, "cell_rise", "cell_fall", where, slew, load),
        "setup_ns": constraints["setup_rising"],
        "hold_ns": constraints["hold_rising"],
        "writing_edge_fj": _mean(power, "rise_power", "fall_power", where, slew, load) * 1000,
        "clock_edge_fj": _mean(quiet, "rise_power", "fall_power", where, slew, None) * 1000,
    }


def latch_figures(library, cell_name, slew=SLEW, load=LOAD):
    """Area, clock-to-output delay, energy of an edge that writes the output and of one that does not."""
    cell = _cell(library, cell_name)
    latches = cell.children("latch")
    if len(latches) != 1:
        raise CompareError(f"{cell_name} is not a latch")
    clock = latches[0].attributes["enable"]
    output = next((pin for pin in cell.children("pin") if pin.attributes.get("direction") == "output"), None)
    clock_pin = next((pin for pin in cell.children("pin") if pin.arguments == [clock]), None)
    if output is None or clock_pin is None:
        raise CompareError(f"{cell_name} lacks an output or its clock pin {clock}")
    arcs = [arc for arc in output.children("timing")
            if arc.attributes.get("related_pin") == clock and arc.attributes.get("timing_type") == "rising_edge"]
    powers = [power for power in output.children("internal_power") if power.attributes.get("related_pin") == clock]
    if len(arcs) != 1 or len(powers) != 1:
        raise CompareError(f"{cell_name} lacks its one clock-to-output arc or its energy")
    where = f"{cell_name} {clock} to output"
    quiet = _quiet_clock_power(clock_pin, cell_name)
    return {
        "area_um2": float(cell.attributes["area"]),
        "clock_to_output_ns": _mean(arcs[0], "cell_rise", "cell_fall", where, slew, load),
        "writing_edge_fj": _mean(powers[0], "rise_power", "fall_power", where, slew, load) * 1000,
        "clock_edge_fj": _mean(quiet, "rise_power", "fall_power", where, slew, None) * 1000,
    }


# columns of the printed table: heading, figure, format
LATCH_COLUMNS = (("area (um2)", "area_um2", ".2f"), ("clock to Q (ns)", "clock_to_output_ns", ".3f"),
                 ("edge writing Q (fJ)", "writing_edge_fj", ".2f"), ("clock edge alone (fJ)", "clock_edge_fj", ".2f"))
FLOP_COLUMNS = LATCH_COLUMNS[:2] + (("setup (ns)", "setup_ns", ".3f"), ("hold (ns)", "hold_ns", ".3f")) + LATCH_COLUMNS[2:]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m uttile.compare")
    parser.add_argument("pairs", nargs="+", help="LIBERTY:CELL")
    parser.add_argument("--flops", action="store_true", help="the cells are flops, with setup and hold")
    args = parser.parse_args(argv)
    reader, columns = (flop_figures, FLOP_COLUMNS) if args.flops else (latch_figures, LATCH_COLUMNS)
    print("| cell | " + " | ".join(heading for heading, _, _ in columns) + " |")
    print("| --- |" + " --- |" * len(columns))
    try:
        for pair in args.pairs:
            path, _, cell = pair.rpartition(":")
            figures = reader(parse(path), cell)
            print(f"| {cell} | " + " | ".join(format(figures[name], style) for _, name, style in columns) + " |")
    except CompareError as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
