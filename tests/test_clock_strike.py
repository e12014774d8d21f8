import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from uttile.circuits import Circuit, load, write_spice
from uttile.rules import kit_root

ROOT = Path(__file__).parent.parent
DECK = ROOT / "benches" / "clock_strike.sp"
FIGURES = ("clkb1_charge_fc", "clkb3_charge_fc", "clock_charge_fc", "clock_at_bound", "clock_at_floor",
           "reference_charge_fc", "reference_at_floor", "hold_ratio")


def variant(moved):
    """The latch with the devices of one half gated from the other half's inverted clock."""
    latch = load(ROOT / "cells" / "uttile_idice_lat")
    circuit = Circuit(latch.name, latch.ports)
    for device in latch.devices:
        gate = moved.get(device.name, device.gate)
        getattr(circuit, device.kind)(device.name, d=device.drain, g=gate, s=device.source,
                                      w=device.width, l=device.length)
    return circuit


def swap_data(deck, prefix):
    """The deck with D of the instances named prefix* fed the complement of the bit that the bench expects."""
    lines = deck.split("\n")
    swapped = []
    for line in lines:
        if line.startswith(prefix):
            words = line.split(" ")
            line = " ".join({"d_one": "d_zero", "d_zero": "d_one"}.get(word, word) for word in words)
        swapped.append(line)
    changed = sum(old != new for old, new in zip(lines, swapped))
    assert changed == 4, f"{changed} lines of {prefix}* changed, not 4"
    return "\n".join(swapped)


def start(folder, circuit, deck_text):
    folder.mkdir(parents=True)
    kit = kit_root()
    shutil.copy(kit / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    title, body = deck_text.split("\n", 1)
    header = [
        title,
        f".lib {kit}/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt",
        f".include {kit}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
        ".temp 25",
        ".options savecurrents=0",
    ]
    if circuit is not None:
        (folder / "latch.spice").write_text(write_spice(circuit))
        header.append(".include latch.spice")
    (folder / "deck.sp").write_text("\n".join(header) + "\n" + body + "\n.end\n")
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(kit.parent), OMP_NUM_THREADS="1")
    log = open(folder / "run.log", "w")
    return subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT, env=environment)


def figures(folder):
    text = (folder / "run.log").read_text()
    found = {}
    for name in FIGURES:
        match = re.search(rf"^{name}\s*=\s*([-\d.e+]+)", text, re.M)
        if match:
            found[name] = float(match.group(1))
    return found


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    base = tmp_path_factory.mktemp("clock_strike")
    deck = DECK.read_text()
    latch = load(ROOT / "cells" / "uttile_idice_lat")
    cases = {
        "clkb1_weak": (variant({"TP4": "clkb1", "TN11": "clkb1"}), deck),
        "clkb3_weak": (variant({"TP2": "clkb3", "TN5": "clkb3"}), deck),
        "no_latch": (None, deck),
        "at_bound": (latch, deck),
        "latch_at_floor": (latch, swap_data(deck, "xlatch_")),
        "reference_at_floor": (latch, swap_data(deck, "xreference_")),
    }

    # Start all runs before waiting on any, so that the module takes about as long as one run.
    processes = {name: start(base / name, circuit, text) for name, (circuit, text) in cases.items()}
    for process in processes.values():
        process.wait(timeout=600)
    return {name: (processes[name].returncode, figures(base / name), base / name) for name in cases}


def test_the_least_clock_charge_is_taken_in_either_order(runs):
    _, one, _ = runs["clkb1_weak"]
    _, three, _ = runs["clkb3_weak"]
    assert one["clkb1_charge_fc"] < 100 and one["clkb3_charge_fc"] == pytest.approx(500)
    assert three["clkb3_charge_fc"] < 100 and three["clkb1_charge_fc"] == pytest.approx(500)
    assert one["clock_charge_fc"] == one["clkb1_charge_fc"]
    assert three["clock_charge_fc"] == three["clkb3_charge_fc"]
    assert one["clock_at_bound"] == 0 and three["clock_at_bound"] == 0
    assert one["hold_ratio"] == pytest.approx(one["clock_charge_fc"] / one["reference_charge_fc"])


def test_a_missing_latch_gives_no_figure(runs):
    returncode, found, folder = runs["no_latch"]
    assert "hold_ratio" not in found
    assert "uttile_idice_lat" in (folder / "run.log").read_text()


def test_a_latch_that_keeps_its_bit_at_the_bound(runs):
    returncode, found, _ = runs["at_bound"]
    assert returncode == 0
    assert found["clock_at_bound"] == 1 and found["clock_charge_fc"] == pytest.approx(500)
    assert found["clock_at_floor"] == 0 and found["reference_at_floor"] == 0
    assert 0.1 < found["reference_charge_fc"] < 500
    assert found["hold_ratio"] == pytest.approx(500 / found["reference_charge_fc"])


@pytest.mark.parametrize("case, side, other", [("reference_at_floor", "reference", "clock"),
                                                ("latch_at_floor", "clock", "reference")])
def test_a_search_at_its_floor_voids_the_ratio(runs, case, side, other):
    returncode, found, folder = runs[case]
    text = (folder / "run.log").read_text()
    assert returncode == 0
    assert "hold_ratio" not in found and not re.search(r"hold_ratio\s*=", text)
    assert f"{side}_charge_fc" not in found
    assert found[f"{side}_at_floor"] == 1 and found[f"{other}_at_floor"] == 0
    assert f"a {side} search ended at its floor" in text
    assert found[f"{other}_charge_fc"] == runs["at_bound"][1][f"{other}_charge_fc"]


def test_strike_charge_against_the_hand_calculation(tmp_path):
    # The exp source of the deck carries Q / (fall - rise), so its integral must give Q back.
    deck = "\n".join([
        "strike charge",
        ".param rise=10p fall=100p strike_at=600p charge=40",
        "istrike node 0 exp(0 {charge * 1f / (fall - rise)} {strike_at} {rise} {strike_at} {fall})",
        "rload node 0 1",
        ".control",
        "tran 1p 3n",
        "meas tran charge integ v(node) from=0 to=3n",
        "let pulled_fc = -charge * 1e15",
        "print pulled_fc",
        ".endc",
        ".end",
    ])
    (tmp_path / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    match = re.search(r"^pulled_fc\s*=\s*([-\d.e+]+)", done.stdout, re.M)
    assert match, done.stdout[-2000:]
    # A source from the node to ground takes charge out of it: 40 fC through 1 ohm, pulling the node low.
    assert float(match.group(1)) == pytest.approx(40, rel=0.01)
    strike = [line for line in DECK.read_text().splitlines() if line.startswith("istrike_one_clkb1")][0]
    assert "{charge_one_clkb1 * 1f / (fall - rise)}" in strike
    assert "{strike_at} {rise} {strike_at} {fall}" in strike
