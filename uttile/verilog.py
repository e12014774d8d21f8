"""Verilog models of the characterised cells, with specify values from the typical Liberty."""

from uttile.characterise import CONSTRAINT_SLEWS, LOADS, SLEWS

# The specify values are the tables' entries at these indices.
DELAY_POINT = (1, 1)
CONSTRAINT_POINT = (0, 0)
PULSE_POINT = 0


def _ns(value):
    return f"{value:.4f}"


def write_latch(timing, liberty_name):
    latch = timing.latch
    data, enable, output = latch.data, latch.enable, latch.output
    row, column = DELAY_POINT
    slew, load = SLEWS[row], LOADS[column]
    constraint_row, constraint_column = CONSTRAINT_POINT

    def delays(arc):
        tables = timing.arcs[arc]
        return _ns(tables["cell_rise"].values[row][column]), _ns(tables["cell_fall"].values[row][column])

    def constraint(name):
        return _ns(timing.constraints[name].values[constraint_row][constraint_column])

    data_rise, data_fall = delays("data")
    enable_rise, enable_fall = delays("enable")
    return "\n".join([
        f"// {timing.cell}: written by uttile.verilog from {liberty_name}. Do not edit.",
        f"// Delays are the Liberty's at {slew:g} ns input slew and {load:g} pF load. Setup and hold are at",
        f"// {CONSTRAINT_SLEWS[constraint_row]:g} ns on both pins, and the pulse width at {CONSTRAINT_SLEWS[0]:g} ns.",
        "`timescale 1ns / 1ps",
        "",
        f"module {timing.cell} ({data}, {enable}, {output});",
        f"  input {data};",
        f"  input {enable};",
        f"  output {output};",
        "  reg state;",
        "",
        f"  always @({data} or {enable})",
        f"    if ({enable})",
        f"      state = {data};",
        "",
        f"  buf ({output}, state);",
        "",
        "  specify",
        f"    ({data} => {output}) = ({data_rise}, {data_fall});",
        f"    (posedge {enable} => ({output} +: {data})) = ({enable_rise}, {enable_fall});",
        f"    $setuphold(negedge {enable}, posedge {data}, {constraint('setup_rise')}, {constraint('hold_rise')});",
        f"    $setuphold(negedge {enable}, negedge {data}, {constraint('setup_fall')}, {constraint('hold_fall')});",
        f"    $width(posedge {enable}, {_ns(timing.pulse[PULSE_POINT])});",
        "  endspecify",
        "endmodule",
        "",
    ])
