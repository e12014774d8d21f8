"""Arc plans: the tables, grids and searches that each kind of cell is characterised on."""

from dataclasses import dataclass, replace

from uttile.circuits import CircuitError, Combinational, Constant, Flop, Latch, Slice

# Delay grid, points of the kit's own 7 by 7 grid.
SLEWS = (0.0186, 0.0966, 0.3294, 1.263, 2.5074)
LOADS = (0.001, 0.0234, 0.0648, 0.18, 0.3)

# Passive energy grows smoothly with slew, so four points carry it, one of them the slew the comparison reads.
PASSIVE_SLEWS = (0.0186, 0.0966, 0.3294, 2.5074)
PASSIVE_LOAD = 0.001

# Constraint axes of row cells, points of the kit's constraint grid. A row cell's data pins take slews up to 1.263 ns
# and its clock pin up to 0.51636 ns, the limits its Liberty states, so a block's repair and clock tree keep within
# them and the axes end there.
ROW_DATA_SLEWS = (0.0186, 0.51636, 1.263)
ROW_CLOCK_SLEWS = (0.0186, 0.51636)
ROW_DATA_MAX_TRANSITION = 1.263
ROW_CLOCK_MAX_TRANSITION = 0.51636

# Inside a macro the spine sets a slice's clock slew and the slice before it sets its data slew.
SLICE_DATA_SLEWS = (0.0966,)
SLICE_CLOCK_SLEWS = (0.0966, 0.3294)
SLICE_DATA_MAX_TRANSITION = 0.0966
SLICE_CLOCK_MAX_TRANSITION = 0.3294

# A link output drives only the next slice's data pins, so its tables have that one load.
SLICE_LINK_LOADS = (0.0234,)

# A latch whose output is on its storage loop writes more slowly as that output's load grows, so its constraints and
# pulse widths are searched at each load of the delay grid and take the load as an axis.
LOOP_OUTPUT_LOADS = LOADS


# Measures that a search finds, and among them those of a data pin to its clock.
CONSTRAINTS = ("constraint", "setup", "hold")
SEARCHES = CONSTRAINTS + ("pulse_high", "pulse_low")


@dataclass(frozen=True)
class Step:
    """One job: a sweep of one transient a point, or a search of several."""

    name: str
    measure: str
    rows: tuple = ()
    columns: tuple = ()
    edge: str = None
    output: str = None
    load: float = None

    @property
    def kind(self):
        return "search" if self.measure in SEARCHES else "sweep"

    @property
    def costed_measure(self):
        """The measure whose rates the cost projection pools this step with. A search at a load waits far longer
        for its output, so it is pooled apart."""
        return self.measure if self.load is None else f"{self.measure}_loaded"

    @property
    def points(self):
        if self.measure == "leakage":
            return [()]
        if self.columns:
            return [(row, column) for row, column in snake(self.rows, self.columns)]
        return [(row,) for row in self.rows]


@dataclass(frozen=True)
class Plan:
    kind: str
    steps: tuple
    data_max_transition: float = ROW_DATA_MAX_TRANSITION
    clock_max_transition: float = ROW_CLOCK_MAX_TRANSITION

    def step(self, name):
        for step in self.steps:
            if step.name == name:
                return step
        raise CircuitError(f"the {self.kind} plan has no step {name}")


def snake(rows, columns):
    """Grid points in an order where each follows a neighbour."""
    order = []
    for index, row in enumerate(rows):
        along = columns if index % 2 == 0 else tuple(reversed(columns))
        order += [(row, column) for column in along]
    return order


def _sequential(clock_arcs, data_slews, clock_slews, flop, output=None, loads=None):
    searches = []
    if flop:
        searches += [Step(f"{measure}_{edge}", measure, data_slews, clock_slews, edge=edge)
                     for measure in ("setup", "hold") for edge in ("rise", "fall")]
    else:
        searches += [Step(f"constraint_{edge}", "constraint", data_slews, clock_slews, edge=edge)
                     for edge in ("rise", "fall")]
    searches += [Step("pulse_high_rise", "pulse_high", clock_slews, edge="rise"),
                 Step("pulse_high_fall", "pulse_high", clock_slews, edge="fall")]
    if flop:
        searches += [Step("pulse_low_rise", "pulse_low", clock_slews, edge="rise"),
                     Step("pulse_low_fall", "pulse_low", clock_slews, edge="fall")]
    if loads:
        searches = [replace(step, name=loaded_name(step.name, load), output=output, load=load)
                    for step in searches for load in loads]
    steps = list(clock_arcs) + searches
    steps += [Step("passive", "passive", PASSIVE_SLEWS), Step("leakage", "leakage")]
    return tuple(steps)


def loaded_name(name, load):
    return f"{name}_at_{load:g}pf"


def unloaded_name(step):
    """The name of a search as it is without a load of its own."""
    return step.name if step.load is None else step.name[:-len(loaded_name("", step.load))]


def plan(function):
    if isinstance(function, Combinational):
        steps = tuple(Step(f"delay_{output}", "delay", SLEWS, LOADS, output=output) for output, _ in function.outputs)
        return Plan("combinational", steps + (Step("leakage", "leakage"),), data_max_transition=SLEWS[-1])
    if isinstance(function, Latch):
        arcs = (Step("data", "transparent", SLEWS, LOADS, output=function.output),
                Step("enable", "clock", SLEWS, LOADS, output=function.output))
        loads = LOOP_OUTPUT_LOADS if function.output_in_loop else None
        return Plan("latch", _sequential(arcs, ROW_DATA_SLEWS, ROW_CLOCK_SLEWS, flop=False, output=function.output,
                                         loads=loads))
    if isinstance(function, Flop):
        arcs = (Step("clock", "clock", SLEWS, LOADS, output=function.output),)
        return Plan("flop", _sequential(arcs, ROW_DATA_SLEWS, ROW_CLOCK_SLEWS, flop=True))
    if isinstance(function, Slice):
        arcs = tuple(Step(f"clock_{output}", "clock", SLICE_CLOCK_SLEWS,
                          SLICE_LINK_LOADS if output in function.links else LOADS, output=output)
                     for output in function.outputs)
        return Plan("slice", _sequential(arcs, SLICE_DATA_SLEWS, SLICE_CLOCK_SLEWS, flop=True),
                    SLICE_DATA_MAX_TRANSITION, SLICE_CLOCK_MAX_TRANSITION)
    if isinstance(function, Constant):
        return Plan("none", (Step("leakage", "leakage"),))
    raise CircuitError(f"no arc plan for a function of type {type(function).__name__}")


# The kit's cells of the reference configuration, characterised on the kit's own netlist.
KIT_CELLS = {
    "sg13g2_buf_1": Combinational("A", (("X", "A"),)),
    "sg13g2_dlhq_1": Latch("D", "GATE", "Q"),
    "sg13g2_dfrbpq_1": Flop("D", "CLK", "Q", clear="RESET_B"),
}

# Passive windows, from the levels at the start: (role, new level, energy figure, charge figure).
# Every window leaves the outputs alone unless its energy figure is None.
PASSIVE = {
    "latch": ({"clock": 1, "data": 0}, (
        ("clock", 0, "clock_fall", "clock_fall"),
        ("clock", 1, "clock_rise", "clock_rise"),
        ("clock", 0, None, None),
        ("data", 1, "data_rise", "data_rise"),
        ("data", 0, "data_fall", "data_fall"),
        ("clock", 1, None, None),
        ("data", 1, None, "open_rise"),
        ("data", 0, None, "open_fall"),
    )),
    "flop": ({"clock": 0, "data": 0, "clear": 1}, (
        ("clock", 1, None, None),
        ("clock", 0, "clock_fall", "clock_fall"),
        ("clock", 1, "clock_rise", "clock_rise"),
        ("data", 1, "data_rise", "data_rise"),
        ("data", 0, "data_fall", "data_fall"),
        ("clock", 0, None, None),
        ("data", 1, None, "open_rise"),
        ("data", 0, None, "open_fall"),
        ("clear", 0, None, "clear_fall"),
        ("clear", 1, None, "clear_rise"),
    )),
}
PASSIVE["slice"] = PASSIVE["flop"]

# Leakage states, each reached from the one before by one move: (role, new level, output level or None).
# None marks a state passed through on the way and not reported.
LEAKAGE = {
    "latch": ({"clock": 1, "data": 0}, 0, (
        ("clock", 0, 0),
        ("data", 1, 0),
        ("clock", 1, 1),
        ("clock", 0, 1),
        ("data", 0, 1),
    )),
    "flop": ({"clock": 0, "data": 0, "clear": 1}, None, (
        ("clock", 1, 0),
        ("data", 1, 0),
        ("clock", 0, 0),
        ("data", 0, 0),
        ("data", 1, None),
        ("clock", 1, 1),
        ("data", 0, 1),
        ("clock", 0, 1),
        ("data", 1, 1),
    )),
    "combinational": ({"input": 0}, "follow", (("input", 1, "follow"),)),
    "none": ({}, "constant", ()),
}
LEAKAGE["slice"] = LEAKAGE["flop"]


# A role rests at 0 unless named here: a clear input rests inactive, high.
RESTING = {"clear": 1}


def roles(function):
    """The pins that play each role of the passive and leakage sequences."""
    if isinstance(function, Latch):
        return {"clock": (function.enable,), "data": (function.data,)}
    if isinstance(function, Flop):
        found = {"clock": (function.clock,), "data": (function.data,)}
        if function.clear:
            found["clear"] = (function.clear,)
        return found
    if isinstance(function, Slice):
        return {"clock": (function.clock,), "data": tuple(function.data)}
    if isinstance(function, Combinational):
        return {"input": (function.input,)}
    return {}


def inverted_pins(function):
    """Pins driven as the complement of another: the slice's CLKB follows the inverse of CLK."""
    if isinstance(function, Slice):
        return {function.clock_bar: function.clock}
    return {}
