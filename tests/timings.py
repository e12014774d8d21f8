"""Timing models written out for the writers' tests, with every table entry different."""

from uttile.circuits import Combinational, Constant, Flop, Latch
from uttile.timing import Arc, CellTiming, Constraint, Corner, Passive, Pin, Pulse, Table

SLEWS = (0.0186, 0.0966, 0.3294, 1.263, 2.5074)
LOADS = (0.001, 0.0234, 0.0648, 0.18, 0.3)
DATA_SLEWS = (0.0186, 0.51636, 1.263, 2.5074)
CLOCK_SLEWS = (0.0186, 0.51636, 1.263)
PASSIVE_SLEWS = (0.0186, 0.0966, 0.3294, 2.5074)
CORNER = Corner("typ_1p20V_25C", "typ", 1.2, 25.0)
ARC_KEYS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")


def table(offset, index_1=SLEWS, index_2=LOADS):
    """Entries offset + 0.1 * row + 0.01 * column. The tests give each table its own whole offset, so that no two
    entries of a cell are equal."""
    if not index_2:
        return Table(index_1, (), [[offset + 0.1 * row for row in range(len(index_1))]])
    return Table(index_1, index_2, [[offset + 0.1 * row + 0.01 * column for column in range(len(index_2))]
                                    for row in range(len(index_1))])


def arc_tables(offset, index_1=SLEWS, index_2=LOADS):
    return {key: table(offset + number, index_1, index_2) for number, key in enumerate(ARC_KEYS)}


def constraints(pin, edge, offset):
    return [Constraint(pin, "CLK", f"setup_{edge}", table(offset, DATA_SLEWS, CLOCK_SLEWS),
                       table(offset + 1, DATA_SLEWS, CLOCK_SLEWS)),
            Constraint(pin, "CLK", f"hold_{edge}", table(offset + 2, DATA_SLEWS, CLOCK_SLEWS),
                       table(offset + 3, DATA_SLEWS, CLOCK_SLEWS))]


def passive(when, offset):
    return Passive(when, table(offset, PASSIVE_SLEWS, ()), table(offset + 1, PASSIVE_SLEWS, ()))


def latch_timing(data_capacitance=(0.002, 0.003)):
    pins = [Pin("D", "input", capacitance=data_capacitance, max_transition=2.5074, passive=passive("!CLK", 50)),
            Pin("CLK", "input", capacitance=(0.004, 0.005), clock=True, max_transition=1.263,
                passive=passive("!D&!Q", 52)),
            Pin("Q", "output", function="IQ", max_capacitance=0.3)]
    timing = CellTiming("uttile_latch", CORNER, Latch("D", "CLK", "Q"), 12.5, pins,
                        leakage=[("!CLK&!D&!Q", 100.0), ("!CLK&D&!Q", 200.0), ("CLK&D&Q", 400.0),
                                 ("!CLK&!D&Q", 500.0)])
    timing.arcs = [Arc("Q", "D", "combinational", "positive_unate", arc_tables(10)),
                   Arc("Q", "CLK", "rising_edge", "non_unate", arc_tables(20))]
    timing.constraints = constraints("D", "falling", 30)
    timing.pulses = [Pulse("CLK", high=table(40, CLOCK_SLEWS, ()))]
    return timing


def loaded_table(offset, index_1=DATA_SLEWS, index_2=CLOCK_SLEWS, index_3=LOADS):
    """Entries offset + 0.1 * row + 0.01 * column + 0.001 * layer."""
    return Table(index_1, index_2, [[[offset + 0.1 * row + 0.01 * column + 0.001 * layer
                                      for layer in range(len(index_3))] for column in range(len(index_2))]
                                    for row in range(len(index_1))], index_3)


def loaded_latch_timing():
    """A latch whose output is on its storage loop: constraints by data slew, clock slew and Q's load, and the
    pulse width by clock slew and Q's load."""
    timing = latch_timing()
    timing.function = Latch("D", "CLK", "Q", output_in_loop=True)
    timing.constraints = [Constraint("D", "CLK", f"{kind}_falling", loaded_table(offset), loaded_table(offset + 1),
                                     "Q") for kind, offset in (("setup", 30), ("hold", 32))]
    timing.pulses = [Pulse("CLK", high=table(40, CLOCK_SLEWS, LOADS), related_output="Q")]
    return timing


def flop_timing(clear=None):
    pins = [Pin("D", "input", capacitance=(0.002, 0.003), max_transition=2.5074, passive=passive("CLK", 50)),
            Pin("CLK", "input", capacitance=(0.004, 0.005), clock=True, max_transition=1.263,
                passive=passive("!D&!Q", 52))]
    if clear:
        pins.append(Pin(clear, "input", capacitance=(0.001, 0.0015), max_transition=2.5074))
    pins.append(Pin("Q", "output", function="IQ", max_capacitance=0.3))
    timing = CellTiming("uttile_flop", CORNER, Flop("D", "CLK", "Q", clear), 20.0, pins,
                        leakage=[("!CLK&!D&!Q", 100.0), ("CLK&D&Q", 300.0)])
    timing.arcs = [Arc("Q", "CLK", "rising_edge", "non_unate", arc_tables(20))]
    timing.constraints = constraints("D", "rising", 30)
    timing.pulses = [Pulse("CLK", high=table(40, CLOCK_SLEWS, ()), low=table(41, CLOCK_SLEWS, ()))]
    return timing


def buffer_timing():
    function = Combinational("CK", (("CLK", "CK"), ("CLKB", "!CK")))
    pins = [Pin("CK", "input", capacitance=(0.002, 0.003), max_transition=2.5074),
            Pin("CLK", "output", function="CK", max_capacitance=0.3),
            Pin("CLKB", "output", function="!CK", max_capacitance=0.3)]
    timing = CellTiming("uttile_clock_buffer", CORNER, function, 8.0, pins, leakage=[("!CK", 60.0), ("CK", 80.0)])
    timing.arcs = [Arc("CLK", "CK", "combinational", "positive_unate", arc_tables(10)),
                   Arc("CLKB", "CK", "combinational", "negative_unate", arc_tables(20))]
    return timing


def tie_timing():
    return CellTiming("uttile_tiehi", CORNER, Constant((("HI", 1),)), 3.0, [Pin("HI", "output", function="1")],
                      leakage=[("", 7.0)])


def decap_timing():
    return CellTiming("uttile_decap", CORNER, Constant(), 4.0, [], leakage=[("", 9.0)])
