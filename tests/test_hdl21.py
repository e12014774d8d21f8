import os
import re
import subprocess
import sys
from dataclasses import dataclass
from decimal import Decimal, InvalidOperation
from pathlib import Path

import pytest

from uttile.circuits import CircuitError, load, write_spice
from uttile.cli import cells
from uttile.hdl21_writer import SchematicError, Writer, venv

ROOT = Path(__file__).resolve().parent.parent
CELLS = cells(ROOT)
VARIED = "uttile_tg_lat"
SCALES = {"": 0, "t": 12, "g": 9, "meg": 6, "k": 3, "m": -3, "u": -6, "n": -9, "p": -12, "f": -15}
SIZE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf]?)$")
PARAMETERS = {"w": None, "l": None, "ng": Decimal(1), "m": Decimal(1)}


class NetlistError(Exception):
    pass


@dataclass(frozen=True)
class Netlist:
    name: str
    ports: tuple
    devices: tuple  # (name, model, drain, gate, source, bulk, w, l, ng, m), sorted


def number(text):
    found = SIZE.match(text.strip("'\"{}").lower())
    if not found:
        raise NetlistError(f"{text} is not a number")
    try:
        return Decimal(found[1]).scaleb(SCALES[found[2]]).normalize()
    except InvalidOperation:
        raise NetlistError(f"{text} is not a number") from None


def cards(text):
    """The netlist's lines with continuations joined and comments dropped."""
    joined = []
    for line in text.splitlines():
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise NetlistError("the netlist opens with a continuation")
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return [line.split() for line in joined]


def parse(text):
    """The one subcircuit of a netlist that either writer wrote. Anything else in it is an error."""
    found = cards(text)
    if not found or found[0][0].lower() != ".subckt" or len(found[0]) < 2:
        raise NetlistError("the netlist does not open with .subckt")
    if found[-1][0].lower() != ".ends":
        raise NetlistError("the netlist does not close with .ends")
    name, *ports = found[0][1:]

    devices = {}
    for card in found[1:-1]:
        if card[0][0].lower() != "x":
            raise NetlistError(f"unexpected line: {' '.join(card)}")
        positional = [word for word in card if "=" not in word]
        if len(positional) != 6:
            raise NetlistError(f"{card[0]} has {len(positional) - 2} nets and a model, not 4 nets and a model")
        values = dict(PARAMETERS)
        for word in card[6:]:
            key, _, value = word.partition("=")
            if key.lower() not in PARAMETERS or not value:
                raise NetlistError(f"{card[0]}: unexpected parameter {word}")
            values[key.lower()] = number(value)
        if None in values.values():
            raise NetlistError(f"{card[0]} has no w or no l")
        device = card[0][1:]
        if device in devices:
            raise NetlistError(f"{device} is written twice")
        devices[device] = (device, *positional[1:], *values.values())
    # A netlist with no device is whole, since the end cap has none. The test of each cell counts its devices.
    return Netlist(name, tuple(ports), tuple(sorted(devices.values())))


def differences(first, second):
    """Lines that say how two netlists differ, none where they hold the same devices."""
    one, other = parse(first), parse(second)
    lines = []
    if (one.name, one.ports) != (other.name, other.ports):
        lines.append(f"{one.name} {' '.join(one.ports)} against {other.name} {' '.join(other.ports)}")
    mine, theirs = ({device[0]: device for device in side.devices} for side in (one, other))
    for name in sorted(mine.keys() | theirs.keys()):
        if mine.get(name) != theirs.get(name):
            lines.append(f"{name}: {mine.get(name)} against {theirs.get(name)}")
    return lines


@pytest.fixture(scope="session")
def writer():
    if not venv().exists():
        pytest.fail(f"the Hdl21 venv {venv()} is missing; run make hdl21 (make unit and make test make it first)")
    return Writer([])


@pytest.fixture(scope="session")
def written(writer):
    return writer.run([ROOT / "cells" / name for name in CELLS])


def test_every_cell_is_written():
    assert CELLS and {"uttile_idice_lat", "uttile_tg_lat"} <= set(CELLS)


@pytest.mark.parametrize("name", CELLS)
def test_hdl21_and_plain_netlists_hold_the_same_devices(written, name):
    circuit = load(ROOT / "cells" / name)
    assert differences(written[name], write_spice(circuit)) == []
    assert len(parse(written[name]).devices) == len(circuit.devices)


def varied(folder, change):
    """A copy of uttile_tg_lat's circuit with TN3 changed by dataclasses.replace(TN3, change)."""
    cell_dir = folder / VARIED
    cell_dir.mkdir(parents=True)
    (cell_dir / "circuit.py").write_text(
        "from dataclasses import replace\n"
        "from uttile.circuits import load\n\n\n"
        "def circuit():\n"
        f"    c = load({str(ROOT / 'cells' / VARIED)!r})\n"
        "    index = [device.name for device in c.devices].index('TN3')\n"
        f"    c.devices[index] = replace(c.devices[index], {change})\n"
        "    return c\n")
    return cell_dir


CHANGES = {"width": "width=0.6", "swapped": "drain=c.devices[index].gate, gate=c.devices[index].drain"}


@pytest.mark.parametrize("change", CHANGES)
@pytest.mark.parametrize("changed", ["hdl21", "plain"])
def test_one_changed_device_is_told_apart(writer, written, tmp_path, change, changed):
    cell_dir = varied(tmp_path, CHANGES[change])
    if changed == "hdl21":
        hdl21, plain = writer.run([cell_dir])[VARIED], write_spice(load(ROOT / "cells" / VARIED))
    else:
        hdl21, plain = written[VARIED], write_spice(load(cell_dir))
    assert [line.split(":")[0] for line in differences(hdl21, plain)] == ["TN3"]


DAMAGES = {
    "empty": lambda text: "",
    "no .ends": lambda text: text[:text.lower().rindex(".ends")],
    "no .subckt": lambda text: re.sub(r"(?i)\.subckt", "* .subckt", text),
    "a net short": lambda text: re.sub(r"(?m)^\+ (\S+) (\S+) (\S+) (\S+) $", r"+ \1 \2 \3 ", text, count=1),
    "a size garbled": lambda text: text.replace("w='500n'", "w='5oon'", 1),
    "no width": lambda text: text.replace("w='750n' ", "", 1),
    "a stray line": lambda text: text.replace(".ENDS", "R1 a b 1k\n.ENDS"),
}


@pytest.mark.parametrize("damage", DAMAGES)
def test_a_garbled_netlist_fails(written, damage):
    text = written[VARIED]
    bad = DAMAGES[damage](text)
    plain = write_spice(load(ROOT / "cells" / VARIED))
    assert bad != text
    with pytest.raises(NetlistError):
        differences(bad, plain)
    with pytest.raises(NetlistError):
        differences(plain, bad)


def test_a_missing_cell_fails(writer, tmp_path):
    with pytest.raises(CircuitError, match="circuit.py is missing"):
        writer.run([tmp_path / VARIED])


def fake_venv(folder, script):
    (folder / "bin").mkdir(parents=True)
    (folder / "bin" / "python").write_text(f"#!/bin/sh\n{script}\n")
    (folder / "bin" / "python").chmod(0o755)
    (folder / "ready").touch()
    return folder


def test_a_writer_that_writes_nothing_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("UTTILE_HDL21", str(fake_venv(tmp_path / "venv", "exit 0")))
    with pytest.raises(SchematicError, match="wrote no netlist of uttile_tg_lat"):
        Writer([]).run([ROOT / "cells" / VARIED])


def build(tmp_path, hdl21=None):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    environment.pop("UTTILE_HDL21", None)
    if hdl21 is not None:
        environment["UTTILE_HDL21"] = str(hdl21)
    return subprocess.run([sys.executable, "-m", "uttile", "build", VARIED, "--out", str(tmp_path / "build")], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=300)


def test_the_build_writes_by_hdl21_and_says_so(writer, tmp_path):
    done = build(tmp_path)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines()[0] == f"schematics by Hdl21 in {venv()}"
    text = (tmp_path / "build" / "schematic" / f"{VARIED}.spice").read_text()
    assert text.startswith(f"* {VARIED}: schematic written by uttile.hdl21_writer with hdl21 7.0.0, ihp-hdl21 7.0.0")
    assert differences(text, write_spice(load(ROOT / "cells" / VARIED))) == []


def test_without_the_venv_the_build_falls_back_and_says_so(tmp_path):
    done = build(tmp_path, hdl21=tmp_path / "none")
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines()[0] == f"schematics by the plain writer, since {tmp_path / 'none'} is missing (make hdl21 sets it up)"
    text = (tmp_path / "build" / "schematic" / f"{VARIED}.spice").read_text()
    assert text == write_spice(load(ROOT / "cells" / VARIED))


@pytest.mark.parametrize("script, message", [
    ("echo 'hdl21 broke' >&2; exit 1", "the Hdl21 schematic writer failed: hdl21 broke"),
    (None, "is incomplete; run make hdl21 again"),
], ids=["failed", "incomplete"])
def test_a_failing_hdl21_writer_stops_the_build(tmp_path, script, message):
    folder = tmp_path / "venv"
    if script is None:
        folder.mkdir()
    else:
        fake_venv(folder, script)
    done = build(tmp_path, hdl21=folder)
    assert done.returncode == 1
    lines = done.stderr.splitlines()
    assert len(lines) == 1 and lines[0].startswith("uttile: ") and message in lines[0], done.stderr
    assert not (tmp_path / "build" / "schematic").exists()
