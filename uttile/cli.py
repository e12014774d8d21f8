"""Command line of the generator."""

import argparse
import sys
from pathlib import Path

from uttile.circuits import load, write_spice
from uttile.lef import write_lef
from uttile.rules import Rules
from uttile.sticks import StickError, convert, write_wires
from uttile.template import measure


def cells(root):
    return sorted(path.name for path in (Path(root) / "cells").iterdir() if (path / "circuit.py").is_file())


def build(root, names, out):
    rules = Rules()
    template = measure(rules=rules)
    out = Path(out)
    for name in names:
        cell_dir = Path(root) / "cells" / name
        circuit = load(cell_dir)
        schematic = out / "schematic" / f"{name}.spice"
        schematic.parent.mkdir(parents=True, exist_ok=True)
        schematic.write_text(write_spice(circuit))
        gds = out / "gds" / f"{name}.gds"
        convert(cell_dir / f"{name}.stk", gds, rules, template)
        lef = out / "lef" / f"{name}.lef"
        lef.parent.mkdir(parents=True, exist_ok=True)
        lef.write_text(write_lef(gds, circuit, rules=rules))
        print(f"built {name}: {gds}, {schematic}, {lef}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="uttile")
    commands = parser.add_subparsers(dest="command", required=True)
    build_parser = commands.add_parser("build", help="layout, schematic and LEF of row cells")
    build_parser.add_argument("cells", nargs="*")
    build_parser.add_argument("--out", default="build")
    route_parser = commands.add_parser("route", help="route a cell's nets into cells/NAME/NAME.wires")
    route_parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    if args.command == "route":
        for name in args.cells:
            try:
                print(f"wrote {write_wires(Path('cells') / name / f'{name}.stk')}")
            except StickError as error:
                print(f"uttile: {error}", file=sys.stderr)
                return 1
        return 0
    if args.command == "build":
        try:
            build(".", args.cells or cells("."), args.out)
        except StickError as error:
            print(f"uttile: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
