"""Command line of the generator."""

import argparse
import os
import shutil
import sys
import tempfile
from pathlib import Path

from uttile import endcap
from uttile.circuits import CircuitError, load
from uttile.endcap import EndcapError
from uttile.hdl21_writer import SchematicError, Writer
from uttile.lef import LefError, write_lef
from uttile.rules import RuleError, Rules
from uttile.sticks import StickError, convert, write_wires
from uttile.template import measure

ERRORS = (CircuitError, EndcapError, LefError, RuleError, SchematicError, StickError)
VIEWS = {"schematic": "spice", "gds": "gds", "lef": "lef"}

# cells drawn by a generator of their own, not from a stick
GENERATORS = {endcap.NAME: endcap}


def cells(root):
    return sorted(path.name for path in (Path(root) / "cells").iterdir() if (path / "circuit.py").is_file())


def build_cell(root, name, out, rules, template, schematics):
    cell_dir = Path(root) / "cells" / name
    if not cell_dir.is_dir():
        raise CircuitError(f"{cell_dir}: no such cell")
    circuit = load(cell_dir)

    # Every view is written aside first and moved in only when all are whole, so a failure keeps the old build.
    out.mkdir(parents=True, exist_ok=True)
    staging = Path(tempfile.mkdtemp(prefix=f".{name}.", dir=out))
    try:
        written = {view: staging / f"{name}.{suffix}" for view, suffix in VIEWS.items()}
        generator = GENERATORS.get(name)
        if generator:
            generator.write(written["gds"], rules, template)
            macro_class = generator.LEF_CLASS
        else:
            convert(cell_dir / f"{name}.stk", written["gds"], rules, template)
            macro_class = "CORE"
        written["lef"].write_text(write_lef(written["gds"], circuit, rules=rules, macro_class=macro_class))
        written["schematic"].write_text(schematics.spice(circuit, cell_dir))
        placed = []
        for view, path in written.items():
            target = out / view / path.name
            target.parent.mkdir(parents=True, exist_ok=True)
            os.replace(path, target)
            placed.append(str(target))
    finally:
        shutil.rmtree(staging, ignore_errors=True)
    print(f"built {name}: {', '.join(placed)}")


def build(root, names, out):
    rules = Rules()
    template = measure(rules=rules)
    schematics = Writer([Path(root) / "cells" / name for name in names])
    print(schematics.describe())
    for name in names:
        build_cell(root, name, Path(out), rules, template, schematics)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="uttile")
    commands = parser.add_subparsers(dest="command", required=True)
    build_parser = commands.add_parser("build", help="layout, schematic and LEF of the leaf cells")
    build_parser.add_argument("cells", nargs="*")
    build_parser.add_argument("--out", default="build")
    route_parser = commands.add_parser("route", help="route a cell's nets into cells/NAME/NAME.wires")
    route_parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    try:
        if args.command == "route":
            for name in args.cells:
                print(f"wrote {write_wires(Path('cells') / name / f'{name}.stk')}")
        else:
            build(".", args.cells or cells("."), args.out)
    except ERRORS as error:
        print(f"uttile: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        where = f"{error.filename}: " if error.filename else ""
        print(f"uttile: {where}{error.strerror or error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
