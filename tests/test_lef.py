import re

import klayout.db as db
import pytest

from tests.geometry import region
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


def rects(text, start, end, layer):
    """Rectangles of one LAYER block between two lines of the LEF, in um."""
    section = text[text.index(start):text.index(end, text.index(start))]
    found, current = [], None
    for line in section.splitlines():
        words = line.split()
        if words[:1] == ["LAYER"]:
            current = words[1]
        elif words[:1] == ["RECT"] and current == layer:
            found.append(db.DBox(*map(float, words[1:5])))
    return found


def test_a_pin_port_holds_all_metal_of_its_net(tmp_path, rules, template):
    from tests.test_route import LATCH
    from uttile.circuits import load
    gds = tmp_path / "latch.gds"
    convert(LATCH / "uttile_idice_lat.stk", gds, rules, template)
    text = write_lef(gds, load(LATCH), rules=rules)
    for layer in ("Via1", "Metal2", "Via2", "Metal3"):
        port = rects(text, "PIN D", "END D", layer)
        obstruction = rects(text, "  OBS", "  END\n", layer)
        assert port, f"D has no {layer} in its PORT"
        assert not any(a.overlaps(b) for a in port for b in obstruction)
    # the cuts of other nets are obstructions, so that the block router keeps its cuts clear of them
    assert rects(text, "  OBS", "  END\n", "Via2")
    # the latch's D reaches its four gates through Metal3 and Metal2 jumpers
    d_metal = sum(r.area() for r in rects(text, "PIN D", "END D", "Metal3"))
    assert d_metal > 1.0


def test_a_label_on_no_metal_fails(tmp_path, cases, rules, template):
    gds = tmp_path / "inverter.gds"
    _, layout = convert(cases / "sticks" / "inverter.stk", None, rules, template, route=True)
    top = layout.top_cell()
    spot = db.Box(40, 1870, 60, 1890)
    assert region(layout, rules, "Metal1").interacting(db.Region(spot)).is_empty()
    top.shapes(layout.layer(*rules.layer("Metal1.text"))).insert(db.Text("B", db.Trans(spot.center())))
    layout.write(str(gds))
    circuit = inverter()
    circuit.ports.append("B")
    circuit.nmos("TN1", d="B", g="A", s="VSS", w=0.5)
    with pytest.raises(LefError, match="the label of port B lies on no Metal1"):
        write_lef(gds, circuit, rules=rules)


def test_a_block_has_its_class_and_no_site(tmp_path, cases, rules, template):
    gds = tmp_path / "inverter.gds"
    convert(cases / "sticks" / "inverter.stk", gds, rules, template, route=True)
    block = write_lef(gds, inverter(), rules=rules, macro_class="BLOCK")
    core = write_lef(gds, inverter(), rules=rules)
    assert "  CLASS BLOCK ;" in block and "SITE" not in block
    assert "  CLASS CORE ;" in core and "  SITE CoreSite ;" in core
    assert block.replace("CLASS BLOCK", "CLASS CORE") == core.replace("  SITE CoreSite ;\n", "")
    with pytest.raises(LefError, match="LEF class PAD is neither CORE nor BLOCK"):
        write_lef(gds, inverter(), rules=rules, macro_class="PAD")
