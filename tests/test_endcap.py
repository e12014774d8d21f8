import json

import klayout.db as db
import pytest

from tests.geometry import region
from uttile.endcap import KEEP_IN, Endcap, EndcapError, draw, least_sites
from uttile.layouts import connect_wiring
from uttile.rules import RULE_TABLE, LAYER_TABLE, RuleError, Rules, kit_root
from uttile.sticks import convert


@pytest.fixture(scope="module")
def endcap(rules, template):
    return draw(rules=rules, template=template)


@pytest.fixture(scope="module")
def layout(endcap):
    return endcap.layout()


def outline(layout, rules):
    return region(layout, rules, "prBoundary.boundary").bbox()


def straps_by_net(layout, rules):
    """The Metal3 of each net, found from the Metal1 labels through Metal1, Via1, Metal2 and Via2."""
    top = layout.top_cell()
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = connect_wiring(extractor, layout, rules)
    labels = extractor.make_text_layer(layout.layer(*rules.layer("Metal1.text")), "labels")
    extractor.connect(layers["Metal1"], labels)
    extractor.extract_netlist()
    circuit = extractor.netlist().circuit_by_name(top.name)
    found = {}
    for net in circuit.each_net():
        metal = extractor.shapes_of_net(net, layers["Metal3"], True)
        if not metal.is_empty():
            found[net.name] = metal.merged()
    return found


def profile(layout, rules, layer, left, right, shift=0):
    """Bottom and top of each piece of a layer between two x positions, moved up by shift."""
    strip = region(layout, rules, layer) & db.Region(db.Box(left, -10000, right, 20000))
    return sorted((piece.bbox().bottom + shift, piece.bbox().top + shift) for piece in strip.merged().each())


# straps

def test_straps_lie_inside_the_outline_across_its_width(layout, rules):
    box = outline(layout, rules)
    straps = list(region(layout, rules, "Metal3").each())
    assert len(straps) == 2
    for strap in straps:
        assert box.contains(strap.bbox().p1) and box.contains(strap.bbox().p2)
        assert (strap.bbox().left, strap.bbox().right) == (box.left, box.right)


def test_each_strap_reaches_its_own_rail(layout, rules):
    straps = straps_by_net(layout, rules)
    assert sorted(straps) == ["VDD", "VSS"]
    assert straps["VSS"].bbox() == db.Box(0, 400, outline(layout, rules).right, 1200)
    assert straps["VDD"].bbox() == db.Box(0, 6360, outline(layout, rules).right, 7160)


@pytest.mark.parametrize("cut", ["Via1", "Via2"])
def test_a_stack_without_its_cuts_leaves_the_strap_apart(layout, rules, cut):
    broken = db.Layout()
    broken.assign(layout)
    top = broken.top_cell()
    cuts = top.shapes(broken.layer(*rules.layer(cut)))
    for shape in [shape for shape in cuts.each() if shape.bbox().top < 3000]:
        cuts.erase(shape)
    straps = straps_by_net(broken, rules)
    assert "VSS" not in straps and "VDD" in straps


def test_each_stack_holds_two_by_two_cuts_in_two_sites(endcap):
    assert endcap.sites == 2
    for stack in endcap.stacks:
        assert (stack.rows, stack.columns) == (2, 2)
        assert {layer: len(cuts) for layer, cuts in stack.cuts.items()} == {"Via1": 4, "Via2": 4}


# edges

def test_inner_edge_carries_the_row_template_half_a_row_up(layout, rules, template, cases, tmp_path):
    _, row_cell = convert(cases / "sticks" / "inverter.stk", None, rules, template, route=True)
    width, shift = outline(layout, rules).right, round(template.height * 1000) // 2
    for layer in ("Metal1", "NWell", "pSD", "Activ"):
        assert profile(layout, rules, layer, width - 1, width) == profile(row_cell, rules, layer, 0, 1, shift), layer
        assert profile(layout, rules, layer, width, width + 300) == profile(row_cell, rules, layer, -300, 0, shift)
    rails = profile(layout, rules, "Metal1", width - 1, width)
    assert rails == [(1670, 2110), (5450, 5890)]
    assert profile(layout, rules, "NWell", width - 1, width) == [(3640, 6060)]


def test_outer_edge_closes_every_layer_inside_the_outline(layout, rules):
    assert layout.top_cell().bbox().left == 0
    for layer, rule in KEEP_IN.items():
        assert region(layout, rules, layer).bbox().left >= rules.dbu(rule) // 2, layer


# widths

def test_one_site_is_too_small_for_the_stacks(rules, template):
    with pytest.raises(EndcapError, match="in 1 sites the VSS stack holds 0 cuts on a via layer, fewer than the 2"):
        Endcap(1, rules, template).draw()
    assert least_sites(rules, template) == 2


def rules_with(tmp_path, **changes):
    table = json.loads((kit_root() / RULE_TABLE).read_text())
    for name, value in changes.items():
        if value is None:
            del table["drc_rules"][name]
        else:
            table["drc_rules"][name] = value
    path = tmp_path / "rules.json"
    path.write_text(json.dumps(table))
    return Rules(rule_table=path, layer_table=kit_root() / LAYER_TABLE)


def test_a_tap_at_its_least_area_draws_and_one_just_past_fails(tmp_path, template):
    # In two sites the VDD tap runs from 0.550 um to 0.960 um and is 0.300 um tall, 0.123 um2.
    Endcap(2, rules_with(tmp_path, Act_d=0.123), template).draw()
    with pytest.raises(EndcapError, match="the VDD tap has no room for a contact and its least area"):
        Endcap(2, rules_with(tmp_path, Act_d=0.1235), template).draw()


def test_a_rule_missing_from_the_table_fails(tmp_path, template):
    with pytest.raises(RuleError, match="rule NW.e is not in"):
        Endcap(2, rules_with(tmp_path, NW_e=None), template).draw()
