import klayout.db as db
import pytest

from uttile.spacing import SpacingError, distance, drains, figures
from uttile.sticks import convert


def diffusion_cell(tmp_path, rules, places, labelled=True):
    """A cell with one contacted diffusion a node: places maps (kind, node) to (x, y) in nm."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("uttile_case_pairs")

    def box(layer, *corners):
        cell.shapes(layout.layer(*rules.layer(layer))).insert(db.Box(*corners))

    for (kind, node), (x, y) in places.items():
        box("Activ", x, y, x + 380, y + 500)
        if kind == "p":
            box("pSD", x - 200, y - 200, x + 580, y + 700)
        box("Cont", x + 110, y + 170, x + 270, y + 330)
        box("Metal1", x + 110, y + 120, x + 270, y + 380)
        if labelled:
            cell.shapes(layout.layer(*rules.layer("Metal1.text"))).insert(db.Text(node, db.Trans(x + 190, y + 250)))
    box("GatPoly", -5000, -5000, -4870, -4000)
    path = tmp_path / "pairs.gds"
    layout.write(str(path))
    return path


RING = {("p", "w4"): (0, 2000), ("n", "w4"): (0, 0), ("p", "q1"): (3000, 2000), ("n", "q1"): (3000, 0),
        ("p", "w3"): (6000, 2000), ("n", "w3"): (6000, 0), ("p", "q3"): (9000, 2000), ("n", "q3"): (9000, 0)}

# Put the group members 28 um above the ring and at least 9.62 um from each other, so they never set a figure.
MEMBERS = {("p", "u1"): (0, 30000), ("n", "clkb1"): (10000, 30000), ("n", "d1"): (20000, 30000),
           ("p", "u3"): (30000, 30000), ("n", "clkb3"): (40000, 30000), ("n", "d3"): (50000, 30000)}


def measure(tmp_path, rules, moved=None, left_out=()):
    places = {**RING, **MEMBERS, **(moved or {})}
    for key in left_out:
        del places[key]
    regions, dbu = drains(diffusion_cell(tmp_path, rules, places), "uttile_case_pairs", rules)
    return figures(regions, dbu)


def test_drains_by_label_and_type(tmp_path, rules):
    regions, dbu = drains(diffusion_cell(tmp_path, rules, RING), "uttile_case_pairs", rules)
    assert set(regions) == set(RING)
    assert regions[("p", "w3")].bbox().left == 6000


def test_hand_calculation_of_one_pair(tmp_path, rules):
    regions, dbu = drains(diffusion_cell(tmp_path, rules, RING), "uttile_case_pairs", rules)
    # w4 at x 0 to 380, w3 at x 6000: 5.62 um apart in the same row
    assert distance(regions[("p", "w4")], regions[("p", "w3")], dbu) == pytest.approx(5.62, abs=0.001)
    # diagonal: 2.62 um across and 1.5 um up
    assert distance(regions[("n", "w4")], regions[("p", "q1")], dbu) == pytest.approx((2.62 ** 2 + 1.5 ** 2) ** 0.5, abs=0.001)


@pytest.mark.parametrize("moved, place, expected", [
    (("p", "w3"), (1380, 2000), "pw3-pw4"),
    (("n", "w4"), (4620, 0), "nw3-nw4"),
    (("p", "q3"), (4380, 2000), "pq1-pq3"),
    (("n", "q1"), (7620, 0), "nq1-nq3"),
], ids=["w3-w4 PMOS", "w3-w4 NMOS", "q1-q3 PMOS", "q1-q3 NMOS"])
def test_least_pair_in_either_order(tmp_path, rules, moved, place, expected):
    # 1.0 um from its partner in the same row, the next pair 1.80 um diagonally
    (pair, name), _ = measure(tmp_path, rules, {moved: place})
    assert pair == pytest.approx(1.0)
    assert name == expected


@pytest.mark.parametrize("moved, place, expected", [
    (("n", "q1"), (1380, 0), "pw4-nq1"),
    (("n", "w4"), (10380, 0), "pq3-nw4"),
], ids=["first", "last"])
def test_least_forward_pair_in_either_order(tmp_path, rules, moved, place, expected):
    # 1.0 um across and 1.5 um down from the PMOS drain, the other forward pairs 3.02 um or more
    _, (cross, name) = measure(tmp_path, rules, {moved: place})
    assert name == expected
    assert cross == pytest.approx((1.0 ** 2 + 1.5 ** 2) ** 0.5, abs=0.001)


@pytest.mark.parametrize("moved, place, figure, expected", [
    (("p", "u1"), (10380, 2000), 0, "pq1-pq3"),
    (("n", "clkb3"), (1620, 2000), 0, "pq1-pq3"),
    (("n", "d3"), (4380, 0), 0, "nq1-nq3"),
    (("n", "clkb1"), (4620, 0), 1, "pq1-nw3"),
    (("p", "u3"), (0, -1500), 1, "pq3-nw4"),
    (("n", "d1"), (1380, 2000), 1, "pw4-nq1"),
    (("n", "d3"), (7380, 2000), 1, "pw3-nq3"),
], ids=["pair u1", "pair clkb3", "pair d3", "cross clkb1", "cross u3", "cross d1", "cross d3"])
def test_a_group_member_counts_for_its_node(tmp_path, rules, moved, place, figure, expected):
    # the member 1.0 um from the other side, the next pair of that figure 1.80 um or more
    value, name = measure(tmp_path, rules, {moved: place})[figure]
    assert value == pytest.approx(1.0)
    assert name == expected


@pytest.mark.parametrize("moved, place, expected", [
    (("p", "w3"), (200, 2000), "pw3-pw4"),
    (("p", "u1"), (9200, 2000), "pq1-pq3"),
], ids=["w3 on w4", "u1 on q3"])
def test_shorted_diffusions_measure_zero(tmp_path, rules, moved, place, expected):
    # overlapping Activ shorts the two nodes, 0 um apart
    (pair, name), _ = measure(tmp_path, rules, {moved: place})
    assert pair == 0.0
    assert name == expected


def test_far_pairs_beyond_the_search_reach(tmp_path, rules):
    places = {key: (x * 4, y) for key, (x, y) in RING.items()}
    regions, dbu = drains(diffusion_cell(tmp_path, rules, places), "uttile_case_pairs", rules)
    assert distance(regions[("p", "w4")], regions[("p", "q3")], dbu) == pytest.approx(35.62, abs=0.001)


def test_without_labels_it_fails(tmp_path, rules):
    with pytest.raises(SpacingError, match="has no label on Metal1"):
        drains(diffusion_cell(tmp_path, rules, RING, labelled=False), "uttile_case_pairs", rules)


@pytest.mark.parametrize("left_out", [("n", "q3"), ("p", "u1"), ("n", "clkb3")], ids=["q3", "u1", "clkb3"])
def test_a_missing_node_fails(tmp_path, rules, left_out):
    kind = {"p": "PMOS", "n": "NMOS"}[left_out[0]]
    with pytest.raises(SpacingError, match=f"no labelled drain diffusion for {kind} {left_out[1]}$"):
        measure(tmp_path, rules, left_out=[left_out])


def test_each_missing_member_is_named(tmp_path, rules):
    with pytest.raises(SpacingError) as error:
        measure(tmp_path, rules, left_out=list(MEMBERS))
    assert str(error.value) == ("no labelled drain diffusion for PMOS u1, NMOS clkb1, NMOS d1, "
                                "PMOS u3, NMOS clkb3, NMOS d3")


def test_garbled_or_missing_gds(tmp_path, rules):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02garbage")
    with pytest.raises(SpacingError, match="cannot be read"):
        drains(garbled, "uttile_case_pairs", rules)
    with pytest.raises(SpacingError, match="cannot be read"):
        drains(tmp_path / "none.gds", "uttile_case_pairs", rules)
    with pytest.raises(SpacingError, match="has no cell nothing"):
        drains(diffusion_cell(tmp_path, rules, RING), "nothing", rules)


def test_latch_pairs_against_the_stick(tmp_path, rules, template):
    from pathlib import Path
    stick = Path(__file__).parent.parent / "cells" / "uttile_idice_lat" / "uttile_idice_lat.stk"
    gds = tmp_path / "latch.gds"
    converter, _ = convert(stick, gds, rules, template)
    regions, dbu = drains(gds, "uttile_idice_lat", rules)
    # Worked out from the stick: the PMOS diffusion runs of q1 and q3 are the Activ pieces of their slots.
    def run_of(net, kind):
        slots = [i for i, (slot_kind, name, _) in enumerate(converter.slots[kind])
                 if name == net and slot_kind != "gate"]
        return slots
    q1 = run_of("q1", "p")[0]
    q3 = run_of("q3", "p")[0]
    edge_q1 = converter.slot_left[q1 + 1]
    edge_q3 = converter.slot_left[q3 - 1] + converter.slot_width[q3 - 1]
    assert distance(regions[("p", "q1")], regions[("p", "q3")], dbu) == pytest.approx((edge_q3 - edge_q1) * dbu)


def test_labels_must_be_nets_of_the_netlist(tmp_path, rules):
    from uttile.spacing import main, netlist_nodes
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt uttile_case_pairs D CLK Q VDD VSS\nXM1 w4 q1 VSS VSS sg13_lv_nmos w=0.5u\n"
                       "+ l=0.13u\nXM2 w3 q3 VDD VDD sg13_lv_pmos w=0.75u l=0.13u\n"
                       "XM3 d1 clkb1 VSS VSS sg13_lv_nmos\nXM4 d3 clkb3 VSS VSS sg13_lv_nmos\n"
                       "XM5 u1 u3 VDD VDD sg13_lv_pmos\n.ends\n")
    assert {"w4", "q1", "w3", "q3", "VDD", "u1", "clkb3"} <= netlist_nodes(netlist, "uttile_case_pairs")
    gds = diffusion_cell(tmp_path, rules, {**RING, **MEMBERS})
    assert main([str(gds), "uttile_case_pairs", "--netlist", str(netlist)]) == 0
    netlist.write_text(".subckt uttile_case_pairs D CLK Q VDD VSS\nXM1 w4 q1 VSS VSS sg13_lv_nmos\n.ends\n")
    assert main([str(gds), "uttile_case_pairs", "--netlist", str(netlist)]) == 1
    with pytest.raises(SpacingError, match="has no subcircuit"):
        netlist_nodes(netlist, "uttile_other")
    with pytest.raises(SpacingError, match="cannot be read"):
        netlist_nodes(tmp_path / "none.spice", "uttile_case_pairs")


def test_latch_without_its_group_labels_fails(tmp_path, rules, template, capsys):
    from pathlib import Path
    from uttile.spacing import main
    stick = Path(__file__).parent.parent / "cells" / "uttile_idice_lat" / "uttile_idice_lat.stk"
    gds = tmp_path / "latch.gds"
    convert(stick, gds, rules, template)
    assert main([str(gds), "uttile_idice_lat"]) == 0

    # delete the group labels
    layout = db.Layout()
    layout.read(str(gds))
    texts = layout.cell("uttile_idice_lat").shapes(layout.find_layer(*rules.layer("Metal1.text")))
    group = {"u1", "d1", "u3", "d3", "clkb1", "clkb3"}
    for shape in [shape for shape in texts.each() if shape.is_text() and shape.text_string in group]:
        texts.erase(shape)
    layout.write(str(gds))

    capsys.readouterr()
    assert main([str(gds), "uttile_idice_lat"]) == 1
    assert capsys.readouterr().err == ("spacing: no labelled drain diffusion for PMOS u1, NMOS clkb1, NMOS d1, "
                                       "PMOS u3, NMOS clkb3, NMOS d3\n")
