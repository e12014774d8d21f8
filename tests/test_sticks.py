import pytest
import klayout.db as db

from tests.geometry import devices, enclosure, region, space, width
from uttile.sticks import Converter, StickError, convert, parse


@pytest.fixture(scope="module")
def limits(rules, template):
    from pathlib import Path
    case = Path(__file__).parent / "cases" / "sticks" / "limits.stk"
    converter, layout = convert(case, None, rules, template, route=True)
    layers = {name: region(layout, rules, name) for name in
              ("Activ", "GatPoly", "Cont", "Metal1", "Metal2", "Via1", "pSD", "NWell")}
    return converter, layout, layers


def test_converts(limits, rules, template):
    _, layout, _ = limits
    assert layout.top_cell().name == "uttile_case_limits"
    boundary = region(layout, rules, "prBoundary.boundary").bbox()
    # 10 sites of the measured template, from the origin
    assert (boundary.left, boundary.bottom) == (0, 0)
    assert boundary.width() * layout.dbu == pytest.approx(10 * template.site_width)
    assert boundary.height() * layout.dbu == pytest.approx(template.height)


# Where a test asserts equality, the rule is binding in the case and the converter must draw it exactly.
def test_contact_to_gate(limits, rules):
    _, _, r = limits
    on_activ = r["Cont"] - r["Cont"].interacting(r["GatPoly"])
    assert space(on_activ, r["GatPoly"]) == rules.dbu("Cnt.f")


def test_contact_on_poly_to_activ(limits, rules):
    _, _, r = limits
    on_poly = r["Cont"] & r["GatPoly"]
    assert space(on_poly, r["Activ"]) == rules.dbu("Cnt.e")


def test_poly_pad_to_activ(limits, rules):
    _, _, r = limits
    assert space(r["GatPoly"], r["Activ"]) == rules.dbu("Gat.d")


def test_poly_space_across_a_bare_slot(limits, rules):
    _, _, r = limits
    assert space(r["GatPoly"]) == rules.dbu("Gat.b")


def test_gate_end_cap(limits, rules):
    _, _, r = limits
    gates = r["GatPoly"] & r["Activ"]
    ends = r["GatPoly"] - r["Activ"]
    assert least_extension(gates, ends) == rules.dbu("Gat.c")


def least_extension(gates, ends):
    found = []
    for gate in gates.each():
        box = gate.bbox()
        for end in ends.each():
            other = end.bbox()
            if other.left <= box.left and other.right >= box.right:
                if other.bottom == box.top:
                    found.append(other.top - box.top)
                if other.top == box.bottom:
                    found.append(box.bottom - other.bottom)
    return min(found)


def test_activ_space_at_a_break(limits, rules):
    _, _, r = limits
    assert space(r["Activ"]) == rules.dbu("Act.b")


def test_contact_enclosures(limits, rules):
    _, _, r = limits
    on_activ = r["Cont"] - r["Cont"].interacting(r["GatPoly"])
    on_poly = r["Cont"] & r["GatPoly"]
    assert enclosure(r["Activ"], on_activ) == rules.dbu("Cnt.c")
    assert enclosure(r["GatPoly"], on_poly) == rules.dbu("Cnt.d")
    assert width(r["Cont"]) == rules.dbu("Cnt.a")
    assert space(r["Cont"]) == rules.dbu("Cnt.b")


def test_metal1(limits, rules):
    _, _, r = limits
    assert width(r["Metal1"]) == rules.dbu("M1.a")
    assert space(r["Metal1"]) >= rules.dbu("M1.b")
    assert min(p.area() for p in r["Metal1"].each()) * 1e-6 >= rules["M1.d"]


def test_metal1_beside_a_wide_slot(limits, rules):
    converter, _, r = limits
    strap = converter.net_region("Metal1", "x").merged()
    others = r["Metal1"] - strap
    assert space(strap, others) >= rules.dbu("M1.b")


def test_moved_poly_contact_in_a_wide_slot(cases, rules, template):
    _, layout = convert(cases / "sticks" / "shifted.stk", None, rules, template, route=True)
    poly = region(layout, rules, "GatPoly")
    assert space(poly) == rules.dbu("Gat.b")


def test_implants(limits, rules, template):
    _, _, r = limits
    nfets = (r["GatPoly"] & r["Activ"]) - r["NWell"]
    pfets = (r["GatPoly"] & r["Activ"]) & r["NWell"]
    assert space(nfets, r["pSD"]) == rules.dbu("pSD.j")
    assert enclosure(r["pSD"], pfets) == rules.dbu("pSD.i")
    assert enclosure(r["NWell"], r["Activ"] & r["pSD"] & r["NWell"]) >= rules.dbu("NW.c")


def test_latch_vias(rules, template):
    from pathlib import Path
    case = Path(__file__).parent.parent / "cells" / "uttile_idice_lat" / "uttile_idice_lat.stk"
    _, layout = convert(case, None, rules, template)
    vias = region(layout, rules, "Via1")
    metal1, metal2 = region(layout, rules, "Metal1"), region(layout, rules, "Metal2")
    assert width(vias) == rules.dbu("V1.a")
    assert space(vias) >= rules.dbu("V1.b")
    assert enclosure(metal1, vias) >= rules.dbu("V1.c")
    assert enclosure(metal2, vias) >= rules.dbu("Mn.c")
    assert width(metal2) >= rules.dbu("Mn.a")
    assert space(metal2) >= rules.dbu("Mn.b")


def test_measurement_sees_a_shrink(rules):
    a = db.Region(db.Box(0, 0, 160, 160))
    b = db.Region(db.Box(160 + rules.dbu("M1.b") - 5, 0, 500, 160))
    assert space(a, b) == rules.dbu("M1.b") - 5
    with pytest.raises(AssertionError):
        space(a, db.Region(db.Box(5000, 0, 5200, 160)))


def write(tmp_path, text):
    path = tmp_path / "case.stk"
    path.write_text(text)
    return path


HEAD = "cell uttile_case\nsites 4\nrow n nmos w=0.50 l=0.13\nrow p pmos w=0.75 l=0.13\n"
BODY = "place n VSS TN0:A@m2< Y\nplace p VDD TP0:A Y\nroute Y\npin A\npin Y\n"


def test_the_inverter_case_builds(cases, rules, template):
    _, layout = convert(cases / "sticks" / "inverter.stk", None, rules, template, route=True)
    assert devices(layout, rules) == [("n", frozenset({"VSS", "Y"}), "A", 0.5, 0.13),
                                      ("p", frozenset({"VDD", "Y"}), "A", 0.75, 0.13)]


@pytest.mark.parametrize("text, line, message", [
    (HEAD + BODY + "wire Y metal7 2.n 2.p\n", 10, "unknown layer 'metal7'"),
    (HEAD + BODY + "pin B\n", 10, "unknown net 'B'"),
    (HEAD + "place n VSS Y TN0:A@m2<\nplace p VDD TP0:A Y\n", 5, "diffusion net Y sits on gate slot 1"),
    (HEAD + "place n VSS TN0:A@m2< Y\nplace p TP0:A VDD Y\n", 6, "device TP0 sits on diffusion slot 0"),
    (HEAD + "place x VSS TN0:A Y\n", 5, "place names row 'x'"),
    (HEAD + BODY + "via Y\n", 10, "missing field: via NET POINT"),
    ("cell uttile_case\nsites 4\nrow n nmos w=0.50\n", 3, "missing field: row NAME"),
    (HEAD + BODY + "wire Y metal1 2.n\n", 10, "missing field: wire"),
    (HEAD + BODY + "pin Y 2.q7\n", 10, "unknown track 'q7'"),
    (HEAD + "place n VSS TN0:A Y\nplace p VDD TP0:A Y\nroute Y\n", 5, "gate A at slot 1 has no contact track"),
])
def test_garbled_sticks_stop_at_their_line(tmp_path, rules, template, text, line, message):
    path = write(tmp_path, text)
    with pytest.raises(StickError) as caught:
        convert(path, None, rules, template, route=True)
    assert f"{path}:{line}:" in str(caught.value)
    assert message in str(caught.value)


def test_missing_stick_file(tmp_path):
    with pytest.raises(StickError, match="stick file is missing"):
        parse(tmp_path / "none.stk")


def test_too_many_slots_for_the_sites(tmp_path, rules, template):
    text = HEAD.replace("sites 4", "sites 1") + BODY
    with pytest.raises(StickError, match="more than 1 sites hold"):
        convert(write(tmp_path, text), None, rules, template, route=True)


def test_a_short_between_wires_names_both_lines(tmp_path, rules, template):
    text = HEAD + BODY.replace("route Y\n", "wire Y metal1 2.n 2.p\n") + "wire A metal1 0.m2 2.m2\n"
    with pytest.raises(StickError, match=r"M1.b: A \(lines \[.*10.*\]\) and Y"):
        convert(write(tmp_path, text), None, rules, template, route=True)


@pytest.mark.parametrize("wire, message", [
    ("wire Y metal2 0.m0 2.m0\n", "metal2 runs only vertically in a row cell"),
    ("wire Y metal3 2.m0 2.m3\n", "metal3 runs only horizontally in a row cell"),
])
def test_wires_keep_the_platform_directions(tmp_path, rules, template, wire, message):
    path = write(tmp_path, HEAD + BODY + wire)
    with pytest.raises(StickError, match=rf"{path}:10: {message}"):
        convert(path, None, rules, template, route=True)


def access_case(rules, template, tmp_path, extra=""):
    path = write(tmp_path, HEAD + BODY.replace("pin A\n", "pin A 0.m2\n") + extra)
    return Converter(parse(path, wires=False), rules, template)


@pytest.mark.parametrize("shift, found", [(0, True), (5, False)])
def test_access_at_the_metal2_space(tmp_path, rules, template, shift, found):
    converter = access_case(rules, template, tmp_path).build()
    x, y = converter.point(0, (0, "m2"))
    # an upright Via1 has a Metal2 pad half as wide as Metal2, so another net may start Mn.b past it
    left = x + rules.dbu("Mn.a") // 2 + rules.dbu("Mn.b") - shift
    converter.add("Metal2", (left, 0, left + rules.dbu("Mn.a"), converter.height), "X", 0)
    point, conflicts = converter.access("A")
    assert (point is not None) == found
    if not found:
        assert conflicts and conflicts[0][0] == "Metal2"


def test_metal2_over_a_pin_is_refused(tmp_path, rules, template):
    # Y's Metal2 crosses the pad of pin A on track m2
    path = write(tmp_path, HEAD + BODY.replace("pin A\n", "pin A 0.m2\n") + "wire Y metal2 0.m0 0.m6\n")
    with pytest.raises(StickError, match=rf"{path}:8: Metal2 of Y passes over pin A at \(0\.\d+, 1\.\d+\)"):
        convert(path, None, rules, template, route=True)


def test_latch_keeps_metal2_vertical_and_metal3_horizontal(rules, template):
    from pathlib import Path
    case = Path(__file__).parent.parent / "cells" / "uttile_idice_lat" / "uttile_idice_lat.stk"
    _, layout = convert(case, None, rules, template)
    metal2, metal3 = region(layout, rules, "Metal2"), region(layout, rules, "Metal3")
    assert metal2.count() and metal3.count()
    assert all(p.bbox().height() > p.bbox().width() for p in metal2.each())
    assert all(p.bbox().width() > p.bbox().height() for p in metal3.each())
    via2 = region(layout, rules, "Via2")
    assert width(via2) == rules.dbu("Vn.a")
    assert space(via2) >= rules.dbu("Vn.b")
    assert enclosure(metal2, via2) >= rules.dbu("Vn.c")
    assert enclosure(metal3, via2) >= rules.dbu("Vn.c")
    assert space(metal3) >= rules.dbu("Mn.b")
    least = rules["Mn.d"] / 1e-6
    assert min(p.area() for p in metal2.each()) >= least
    assert min(p.area() for p in metal3.each()) >= least
