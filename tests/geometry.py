"""Least widths, spaces and enclosures measured on a converted layout with klayout.db."""

import klayout.db as db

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
