"""Liberty tables read at any point, as a timer reads them."""

from uttile.compare import CompareError, numbers, parse


class TableError(Exception):
    pass


def _numbers(text, where):
    try:
        return numbers(text)
    except ValueError:
        raise TableError(f"{where}: '{text.strip()}' is not a list of numbers") from None


def _template(library, name, where):
    for kind in ("lu_table_template", "power_lut_template"):
        for group in library.children(kind):
            if group.arguments == [name]:
                return group
    raise TableError(f"{where}: the library has no template {name}")


def pin_group(library, cell, pin):
    cells = [group for group in library.children("cell") if group.arguments == [cell]]
    if len(cells) != 1:
        raise TableError(f"the library has {len(cells)} cells {cell}, not one")
    pins = [group for group in cells[0].children("pin") if group.arguments == [pin]]
    if len(pins) != 1:
        raise TableError(f"{cell} has {len(pins)} pins {pin}, not one")
    return pins[0]


def check_table(library, cell, pin, timing_type, related, attribute):
    """The table of one timing check on a pin, such as the rise_constraint of D's setup_falling to CLK."""
    where = f"{cell} {pin} {timing_type} to {related}"
    checks = [group for group in pin_group(library, cell, pin).children("timing")
              if group.attributes.get("timing_type") == timing_type and group.attributes.get("related_pin") == related]
    if len(checks) != 1:
        raise TableError(f"{where}: {len(checks)} timing groups, not one")
    tables = checks[0].children(attribute)
    if len(tables) != 1:
        raise TableError(f"{where}: {len(tables)} {attribute} tables, not one")
    return tables[0], checks[0].attributes.get("related_output_pin")


def _axes(library, table, where):
    """Each variable of the table's template with the points of its axis, in the template's order."""
    template = _template(library, table.arguments[0], where)
    axes = []
    while f"variable_{len(axes) + 1}" in template.attributes:
        key = f"index_{len(axes) + 1}"
        variable = template.attributes[f"variable_{len(axes) + 1}"]
        source = table.attributes.get(key) or template.attributes.get(key)
        if not source:
            raise TableError(f"{where}: no {key} for {variable}")
        index = _numbers(source[0], where)
        if not index or any(later <= earlier for earlier, later in zip(index, index[1:])):
            raise TableError(f"{where}: {key} is empty or does not rise")
        axes.append((variable, index))
    if not axes:
        raise TableError(f"{where}: template {table.arguments[0]} names no variable")
    return axes


def axis(library, table, variable, where="table"):
    """The points of the table's axis of one variable."""
    for name, index in _axes(library, table, where):
        if name == variable:
            return index
    raise TableError(f"{where}: the table has no axis {variable}")


def value(library, table, point, where="table"):
    """The table's value at point, a dict from the template's variables to numbers. Each axis is read linearly
    between its two nearest points, and beyond its ends along its end segment, as OpenSTA does."""
    axes = _axes(library, table, where)
    missing = [variable for variable, _ in axes if variable not in point]
    if missing:
        raise TableError(f"{where}: no value given for {', '.join(missing)}")
    unknown = set(point) - {variable for variable, _ in axes}
    if unknown:
        raise TableError(f"{where}: the table has no axis {', '.join(sorted(unknown))}")

    # values flatten row by row, the last axis fastest
    flat = []
    for text in table.attributes.get("values", []):
        flat += _numbers(text, where)
    size = 1
    for _, index in axes:
        size *= len(index)
    if len(flat) != size:
        raise TableError(f"{where}: {len(flat)} values, not {size}")

    corners = [(1.0, 0)]
    for variable, index in axes:
        if len(index) == 1:
            continue
        at = point[variable]
        segment = 0
        while segment < len(index) - 2 and at > index[segment + 1]:
            segment += 1
        share = (at - index[segment]) / (index[segment + 1] - index[segment])
        corners = [(weight * part, offset * len(index) + segment + step) for weight, offset in corners
                   for part, step in ((1 - share, 0), (share, 1))]
    return sum(weight * flat[offset] for weight, offset in corners)


def read(path):
    try:
        return parse(path)
    except CompareError as error:
        raise TableError(str(error)) from None
