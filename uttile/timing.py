"""The timing model that the characteriser fills and the Liberty and Verilog writers read."""

from dataclasses import dataclass, field


class TimingError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass
class Table:
    """Values by index_1 (rows) and index_2 (columns), and by index_3 within each where it is given. A table of one
    axis has an empty index_2 and one row."""

    index_1: tuple
    index_2: tuple
    values: list
    index_3: tuple = ()

    def at(self, row, column=0, layer=None):
        value = self.values[row][column]
        if self.index_3:
            if layer is None:
                raise TimingError("a table of three axes needs a point on its third")
            return value[layer]
        return value

    def check_rising(self, label):
        """Refuse a delay or slew that falls as the load grows."""
        for row, values in zip(self.index_1, self.values):
            for smaller, larger in zip(values, values[1:]):
                if larger < smaller:
                    raise TimingError(f"{label}: at input slew {row} ns the value falls from {smaller:.6g} "
                                      f"to {larger:.6g} as the load grows")


@dataclass
class Arc:
    """Delay, slew and energy tables from a related input to an output."""

    output: str
    related: str
    timing_type: str
    sense: str
    tables: dict


@dataclass
class Constraint:
    """Setup or hold of a pin, rising and falling, to an edge of a clock."""

    pin: str
    related: str
    timing_type: str
    rise: Table
    fall: Table
    related_output: str = None


@dataclass
class Pulse:
    """Least high (rise) and low (fall) pulse of a clock pin, by its slew, and by the load of related_output where
    that is given."""

    pin: str
    high: Table = None
    low: Table = None
    related_output: str = None


@dataclass
class Passive:
    """Energy of an input's edges that leave every output alone, in the state that when names."""

    when: str
    rise: Table
    fall: Table


@dataclass
class Pin:
    name: str
    direction: str
    function: str = None
    capacitance: tuple = None
    clock: bool = False
    max_transition: float = None
    max_capacitance: float = None
    passive: Passive = None


@dataclass
class CellTiming:
    cell: str
    corner: Corner
    function: object
    area: float
    pins: list
    arcs: list = field(default_factory=list)
    constraints: list = field(default_factory=list)
    pulses: list = field(default_factory=list)
    leakage: list = field(default_factory=list)
    transients: int = 0
    cpu_seconds: float = 0.0

    def pin(self, name):
        for pin in self.pins:
            if pin.name == name:
                return pin
        raise TimingError(f"{self.cell} has no pin {name}")

    def arc(self, related, output):
        for arc in self.arcs:
            if arc.related == related and arc.output == output:
                return arc
        raise TimingError(f"{self.cell} has no arc from {related} to {output}")

    def constraint(self, pin, timing_type):
        for constraint in self.constraints:
            if constraint.pin == pin and constraint.timing_type == timing_type:
                return constraint
        raise TimingError(f"{self.cell} has no {timing_type} of {pin}")

    def pulse(self, pin):
        for pulse in self.pulses:
            if pulse.pin == pin:
                return pulse
        raise TimingError(f"{self.cell} has no pulse width on {pin}")

    @property
    def mean_leakage(self):
        if not self.leakage:
            raise TimingError(f"{self.cell} has no leakage state")
        return sum(power for _, power in self.leakage) / len(self.leakage)
