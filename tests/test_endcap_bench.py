import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
DECK = ROOT / "benches" / "endcap.sp"


def run(folder, netlist):
    """The figures that the deck prints around the given netlist of uttile_endcap, and ngspice's exit status."""
    folder.mkdir()
    (folder / "cell.spice").write_text(netlist)
    title, body = DECK.read_text().split("\n", 1)
    (folder / "deck.sp").write_text(f"{title}\n.include cell.spice\n{body}")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    figures = {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*([-\d.e+]+)", done.stdout, re.M)}
    return done.returncode, figures


def test_a_cell_of_known_leakage_and_capacitance(tmp_path):
    # 1.2 Tohm at 1.2 V draws 1 pA from VDD to VSS.
    _, figures = run(tmp_path / "known", ".subckt uttile_endcap VDD VSS\nr1 VDD VSS 1.2t\nc1 VDD VSS 2f\n.ends\n")
    assert figures["leakage_pa"] == pytest.approx(1.0, rel=1e-3)
    assert figures["capacitance_ff"] == pytest.approx(2.0, rel=1e-3)


@pytest.mark.parametrize("netlist", ["* no end cap\n", ".subckt uttile_endcap VDD\nc1 VDD 0 2f\n.ends\n"])
def test_a_missing_or_garbled_cell_prints_no_figure(tmp_path, netlist):
    _, figures = run(tmp_path / "bad", netlist)
    assert not {"leakage_pa", "capacitance_ff"} & set(figures)


def test_an_empty_cell_prints_no_capacitance(tmp_path):
    # The row endcap_capacitance needs at least 0.1 fF, so that an end cap that is not there fails it.
    _, figures = run(tmp_path / "empty", ".subckt uttile_endcap VDD VSS\n.ends\n")
    assert figures["capacitance_ff"] == 0
