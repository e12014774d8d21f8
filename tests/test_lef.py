import re

import pytest

from uttile.circuits import Circuit
from uttile.lef import LefError, directions, write_lef
from uttile.sticks import convert


def inverter():
    circuit = Circuit("uttile_case_inverter", ["A", "Y", "VDD", "VSS"])
    circuit.nmos("TN0", d="Y", g="A", s="VSS", w=0.5)
    circuit.pmos("TP0", d="Y", g="A", s="VDD", w=0.75)
    return circuit


def test_directions():
    assert directions(inverter()) == {"A": "INPUT", "Y": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"}
    lonely = Circuit("uttile_case", ["B"])
    with pytest.raises(LefError, match="port B reaches no device"):
        directions(lonely)


def test_inverter_abstract(tmp_path, cases, rules, template):
    gds = tmp_path / "inverter.gds"
    convert(cases / "sticks" / "inverter.stk", gds, rules, template, route=True)
    text = write_lef(gds, inverter(), rules=rules)
    # the stick is 4 sites wide, and the VDD rail is centred on the top edge
    width, height, rail = 4 * template.site_width, template.height, template.rail_width
    assert f"SIZE {width:.3f} BY {height:.3f} ;" in text
    assert "SITE CoreSite ;" in text
    vdd = text[text.index("PIN VDD"):text.index("END VDD")]
    assert "USE POWER" in vdd and "SHAPE ABUTMENT" in vdd
    assert f"RECT 0.000 {height - rail / 2:.3f} {width:.3f} {height + rail / 2:.3f} ;" in vdd
    y = text[text.index("PIN Y"):text.index("END Y")]
    assert "DIRECTION OUTPUT" in y and re.search(r"RECT [\d.]+ [\d.]+ [\d.]+ [\d.]+ ;", y)


def test_unlabelled_port_fails(tmp_path, cases, rules, template):
    gds = tmp_path / "inverter.gds"
    convert(cases / "sticks" / "inverter.stk", gds, rules, template, route=True)
    circuit = inverter()
    circuit.ports.append("B")
    circuit.nmos("TN1", d="B", g="A", s="VSS", w=0.5)
    with pytest.raises(LefError, match="port B has no Metal1 label"):
        write_lef(gds, circuit, rules=rules)


def test_missing_cell(tmp_path, cases, rules, template):
    gds = tmp_path / "inverter.gds"
    convert(cases / "sticks" / "inverter.stk", gds, rules, template, route=True)
    with pytest.raises(LefError, match="has no cell uttile_case"):
        write_lef(gds, Circuit("uttile_case", ["A"]), rules=rules)
