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


@pytest.mark.parametrize("moved, expected", [(("p", "w3"), "pw3-pw4"), (("n", "w4"), "nw3-nw4")])
def test_least_pair_in_either_order(tmp_path, rules, moved, expected):
    places = dict(RING)
    # bring one w3 or w4 diffusion 1.0 um from its partner, the other pair stays 5.62 um apart
    places[moved] = (1380, 2000) if moved[0] == "p" else (4620, 0)
    regions, dbu = drains(diffusion_cell(tmp_path, rules, places), "uttile_case_pairs", rules)
    (pair, name), _ = figures(regions, dbu)
    assert pair == pytest.approx(1.0)
    assert sorted(name.split("-")) == sorted(expected.split("-"))


def test_forward_pair_is_the_pmos_of_the_gating_node(tmp_path, rules):
    places = dict(RING)
    places[("n", "q1")] = (1380, 0)
    regions, dbu = drains(diffusion_cell(tmp_path, rules, places), "uttile_case_pairs", rules)
    _, (cross, name) = figures(regions, dbu)
    assert name == "pw4-nq1"
    assert cross == pytest.approx((1.0 ** 2 + 1.5 ** 2) ** 0.5, abs=0.001)


def test_far_pairs_beyond_the_search_reach(tmp_path, rules):
    places = {key: (x * 4, y) for key, (x, y) in RING.items()}
    regions, dbu = drains(diffusion_cell(tmp_path, rules, places), "uttile_case_pairs", rules)
    assert distance(regions[("p", "w4")], regions[("p", "q3")], dbu) == pytest.approx(35.62, abs=0.001)


def test_without_labels_it_fails(tmp_path, rules):
    with pytest.raises(SpacingError, match="has no label on Metal1"):
        drains(diffusion_cell(tmp_path, rules, RING, labelled=False), "uttile_case_pairs", rules)


def test_a_missing_node_fails(tmp_path, rules):
    places = {key: value for key, value in RING.items() if key != ("n", "q3")}
    regions, dbu = drains(diffusion_cell(tmp_path, rules, places), "uttile_case_pairs", rules)
    with pytest.raises(SpacingError, match="no labelled drain diffusion of both types for q3"):
        figures(regions, dbu)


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
                       "+ l=0.13u\nXM2 w3 q3 VDD VDD sg13_lv_pmos w=0.75u l=0.13u\n.ends\n")
    assert {"w4", "q1", "w3", "q3", "VDD"} <= netlist_nodes(netlist, "uttile_case_pairs")
    gds = diffusion_cell(tmp_path, rules, RING)
    assert main([str(gds), "uttile_case_pairs", "--netlist", str(netlist)]) == 0
    netlist.write_text(".subckt uttile_case_pairs D CLK Q VDD VSS\nXM1 w4 q1 VSS VSS sg13_lv_nmos\n.ends\n")
    assert main([str(gds), "uttile_case_pairs", "--netlist", str(netlist)]) == 1
    with pytest.raises(SpacingError, match="has no subcircuit"):
        netlist_nodes(netlist, "uttile_other")
    with pytest.raises(SpacingError, match="cannot be read"):
        netlist_nodes(tmp_path / "none.spice", "uttile_case_pairs")
