"""Verilog models of the characterised cells, with specify values from the typical Liberty's timing model."""

from uttile.circuits import Combinational, Constant, Flop, Latch
from uttile.timing import TimingError

# The specify delays are the tables' entries at this input slew and load, in ns and pF.
DELAY_SLEW = 0.0966
DELAY_LOAD = 0.0234


def _ns(value):
    return f"{value:.4f}"


def _position(index, value, what):
    for number, entry in enumerate(index):
        if abs(entry - value) < 1e-9:
            return number
    raise TimingError(f"the {what} {value:g} is not on the table's grid {', '.join(f'{entry:g}' for entry in index)}")


def _delays(timing, related, output):
    tables = timing.arc(related, output).tables
    rise, fall = tables["cell_rise"], tables["cell_fall"]
    row = _position(rise.index_1, DELAY_SLEW, "slew")
    column = _position(rise.index_2, DELAY_LOAD, "load")
    return _ns(rise.at(row, column)), _ns(fall.at(row, column))


def _first(table):
    """The entry at the first point of each slew axis, and at DELAY_LOAD where the table takes the output's load."""
    if table.index_3:
        return table.at(0, 0, _position(table.index_3, DELAY_LOAD, "load"))
    return table.at(0, 0)


def _pulse(pulse, table):
    if pulse.related_output:
        return table.at(0, _position(table.index_2, DELAY_LOAD, "load"))
    return table.at(0)


def _constraints(timing, pin, edge):
    setup = timing.constraint(pin, f"setup_{edge}")
    hold = timing.constraint(pin, f"hold_{edge}")
    return ({"rise": _ns(_first(setup.rise)), "fall": _ns(_first(setup.fall))},
            {"rise": _ns(_first(hold.rise)), "fall": _ns(_first(hold.fall))})


def _header(timing, liberty_name, notes):
    return [f"// {timing.cell}: written by uttile.verilog from {liberty_name}. Do not edit."] + \
        [f"// {note}" for note in notes] + ["`timescale 1ns / 1ps", ""]


def _delay_note(timing):
    setup = timing.constraints[0].rise
    loaded = f" with {DELAY_LOAD:g} pF on the output" if setup.index_3 else ""
    return (f"Delays are the Liberty's at {DELAY_SLEW:g} ns input slew and {DELAY_LOAD:g} pF load. Setup and hold "
            f"are at {setup.index_1[0]:g} ns on the data pin and {setup.index_2[0]:g} ns on the clock{loaded},")


def write_model(timing, liberty_name):
    function = timing.function
    if isinstance(function, Latch):
        return _latch(timing, function, liberty_name)
    if isinstance(function, Flop):
        return _flop(timing, function, liberty_name)
    if isinstance(function, Combinational):
        return _combinational(timing, function, liberty_name)
    if isinstance(function, Constant):
        return _constant(timing, function, liberty_name)
    raise TimingError(f"{timing.cell}: no Verilog model for a function of type {type(function).__name__}")


def _latch(timing, latch, liberty_name):
    data, enable, output = latch.data, latch.enable, latch.output
    data_rise, data_fall = _delays(timing, data, output)
    enable_rise, enable_fall = _delays(timing, enable, output)
    setup, hold = _constraints(timing, data, "falling")
    high = timing.pulse(enable).high
    same = " at the same load" if timing.pulse(enable).related_output else ""
    notes = [_delay_note(timing), f"and the pulse width at {high.index_1[0]:g} ns{same}."]
    return "\n".join(_header(timing, liberty_name, notes) + [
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
        f"    $setuphold(negedge {enable}, posedge {data}, {setup['rise']}, {hold['rise']});",
        f"    $setuphold(negedge {enable}, negedge {data}, {setup['fall']}, {hold['fall']});",
        f"    $width(posedge {enable}, {_ns(_pulse(timing.pulse(enable), high))});",
        "  endspecify",
        "endmodule",
        "",
    ])


def _flop(timing, flop, liberty_name):
    data, clock, output, clear = flop.data, flop.clock, flop.output, flop.clear
    clock_rise, clock_fall = _delays(timing, clock, output)
    setup, hold = _constraints(timing, data, "rising")
    pulse = timing.pulse(clock)
    notes = [_delay_note(timing), f"and the pulse widths at {pulse.high.index_1[0]:g} ns."]
    ports = [data, clock] + ([clear] if clear else []) + [output]
    lines = _header(timing, liberty_name, notes) + [f"module {timing.cell} ({', '.join(ports)});"]
    lines += [f"  input {pin};" for pin in ports[:-1]]
    lines += [f"  output {output};", "  reg state;", ""]
    if clear:
        lines += [f"  always @(posedge {clock} or negedge {clear})", f"    if (!{clear})", "      state <= 1'b0;",
                  "    else", f"      state <= {data};"]
    else:
        lines += [f"  always @(posedge {clock})", f"    state <= {data};"]
    lines += [
        "",
        f"  buf ({output}, state);",
        "",
        "  specify",
        f"    (posedge {clock} => ({output} +: {data})) = ({clock_rise}, {clock_fall});",
        f"    $setuphold(posedge {clock}, posedge {data}, {setup['rise']}, {hold['rise']});",
        f"    $setuphold(posedge {clock}, negedge {data}, {setup['fall']}, {hold['fall']});",
        f"    $width(posedge {clock}, {_ns(_pulse(pulse, pulse.high))});",
        f"    $width(negedge {clock}, {_ns(_pulse(pulse, pulse.low))});",
        "  endspecify",
        "endmodule",
        "",
    ]
    return "\n".join(lines)


def _combinational(timing, function, liberty_name):
    outputs = [output for output, _ in function.outputs]
    notes = [f"Delays are the Liberty's at {DELAY_SLEW:g} ns input slew and {DELAY_LOAD:g} pF load."]
    lines = _header(timing, liberty_name, notes)
    lines += [f"module {timing.cell} ({', '.join([function.input] + outputs)});", f"  input {function.input};"]
    lines += [f"  output {output};" for output in outputs]
    lines.append("")
    for output, expression in function.outputs:
        gate = "buf" if expression == function.input else "not"
        lines.append(f"  {gate} ({output}, {function.input});")
    lines += ["", "  specify"]
    for output in outputs:
        rise, fall = _delays(timing, function.input, output)
        lines.append(f"    ({function.input} => {output}) = ({rise}, {fall});")
    lines += ["  endspecify", "endmodule", ""]
    return "\n".join(lines)


def _constant(timing, function, liberty_name):
    outputs = [output for output, _ in function.outputs]
    lines = _header(timing, liberty_name, ["The cell has no timing arcs."])
    lines.append(f"module {timing.cell} ({', '.join(outputs)});" if outputs else f"module {timing.cell};")
    lines += [f"  output {output};" for output in outputs]
    lines += [f"  assign {output} = 1'b{int(level)};" for output, level in function.outputs]
    lines += ["endmodule", ""]
    return "\n".join(lines)
