"""Least widths, spaces and enclosures measured on a converted layout with klayout.db."""

import klayout.db as db

from uttile.layouts import connect_wiring

REACH = 2000


def region(layout, rules, name):
    index = layout.find_layer(*rules.layer(name))
    top = layout.top_cell()
    return db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()


def least(pairs):
    values = [pair.distance() for pair in pairs.each()]
    if not values:
        raise AssertionError("the measurement found no pair of edges within reach")
    return min(values)


def width(a):
    return least(a.width_check(REACH))


def space(a, b=None):
    return least(a.space_check(REACH) if b is None else a.separation_check(b, REACH))


def enclosure(outer, inner):
    return least(outer.enclosing_check(inner, REACH))


def devices(layout, rules):
    """MOS devices of the top cell as (type, source and drain nets, gate net, W um, L um), nets by label."""
    top = layout.top_cell()
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def make(name, kind):
        return extractor.make_layer(layout.layer(*rules.layer(name)), kind)

    activ, poly, psd = make("Activ", "activ"), make("GatPoly", "poly"), make("pSD", "psd")
    contact = make("Cont", "contact")
    metal1 = connect_wiring(extractor, layout, rules)["Metal1"]
    labels = extractor.make_text_layer(layout.layer(*rules.layer("Metal1.text")), "labels")
    gate = activ & poly
    diffusion = activ - poly
    pmos_diffusion, nmos_diffusion = diffusion & psd, diffusion - psd
    for name, source_drain, gates in (("pmos", pmos_diffusion, gate & psd), ("nmos", nmos_diffusion, gate - psd)):
        extractor.extract_devices(db.DeviceExtractorMOS3Transistor(name),
                                  {"SD": source_drain, "G": gates, "P": poly})
    for layer in (pmos_diffusion, nmos_diffusion, poly, contact):
        extractor.connect(layer)
    for layer in (pmos_diffusion, nmos_diffusion, poly):
        extractor.connect(layer, contact)
    extractor.connect(contact, metal1)
    extractor.connect(metal1, labels)
    extractor.extract_netlist()
    circuit = extractor.netlist().circuit_by_name(top.name)
    # A name on two nets is an open between labels, so it comes back marked.
    names = [net.name for net in circuit.each_net() if net.name]
    split = {name for name in names if names.count(name) > 1}
    found = []
    for device in circuit.each_device():
        def net(terminal):
            name = device.net_for_terminal(terminal).name
            return f"{name} (open)" if name in split else name
        found.append((device.device_class().name[0], frozenset((net("S"), net("D"))), net("G"),
                      round(device.parameter("W"), 3), round(device.parameter("L"), 3)))
    return sorted(found, key=str)
