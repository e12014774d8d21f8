"""Liberty tables read at any point, as a timer reads them."""

from uttile.compare import CompareError, parse

class TableError(Exception):
    pass


def _numbers(text, where):
    try:
        return [float(word) for word in text.replace("\\", " ").replace('"', " ").replace(",", " ").split()]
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
    checks = [group for group in pin_group(library, cell, pin).children("timing") if group.attributes.get("timing_type") == timing_type
              and group.attributes.get("related_pin") == related]
    if len(checks) != 1:
        raise TableError(f"{where}: {len(checks)} timing groups, not one")
    tables = checks[0].children(attribute)
    if len(tables) != 1:
        raise TableError(f"{where}: {len(tables)} {attribute} tables, not one")
    return tables[0], checks[0].attributes.get("related_output_pin")


def axis(library, table, variable, where="table"):
    """The points of the table's axis of one variable."""
    template = _template(library, table.arguments[0], where)
    number = 1
    while f"variable_{number}" in template.attributes:
        if template.attributes[f"variable_{number}"] == variable:
            source = table.attributes.get(f"index_{number}") or template.attributes.get(f"index_{number}")
            if not source:
                raise TableError(f"{where}: no index_{number} for {variable}")
            return _numbers(source[0], where)
        number += 1
    raise TableError(f"{where}: the table has no axis {variable}")


def value(library, table, point, where="table"):
    """The table's value at point, a dict from the template's variables to numbers. Each axis is read linearly
    between its two nearest points, and beyond its ends along its end segment, as OpenSTA does."""
    template = _template(library, table.arguments[0], where)
    variables = []
    number = 1
    while f"variable_{number}" in template.attributes:
        variables.append(template.attributes[f"variable_{number}"])
        number += 1
    if not variables:
        raise TableError(f"{where}: template {table.arguments[0]} names no variable")
    axes = []
    for number, variable in enumerate(variables, 1):
        key = f"index_{number}"
        source = table.attributes.get(key) or template.attributes.get(key)
        if not source:
            raise TableError(f"{where}: no {key} for {variable}")
        index = _numbers(source[0], where)
        if not index or any(later <= earlier for earlier, later in zip(index, index[1:])):
            raise TableError(f"{where}: {key} is empty or does not rise")
        if variable not in point:
            raise TableError(f"{where}: no value given for {variable}")
        axes.append((index, point[variable]))
    unknown = set(point) - set(variables)
    if unknown:
        raise TableError(f"{where}: the table has no axis {', '.join(sorted(unknown))}")

    # values flatten row by row, the last axis fastest
    flat = []
    for text in table.attributes.get("values", []):
        flat += _numbers(text, where)
    size = 1
    for index, _ in axes:
        size *= len(index)
    if len(flat) != size:
        raise TableError(f"{where}: {len(flat)} values, not {size}")

    corners = [(1.0, 0)]
    for index, at in axes:
        if len(index) == 1:
            continue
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
