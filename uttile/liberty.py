"""Liberty of the characterised cells at one corner, from the timing model."""

from uttile.circuits import Flop, Latch, Slice

TEMPLATE_VARIABLES = {
    "delay": ("lu_table_template", ("input_net_transition", "total_output_net_capacitance")),
    "energy": ("power_lut_template", ("input_transition_time", "total_output_net_capacitance")),
    "constraint": ("lu_table_template", ("constrained_pin_transition", "related_pin_transition")),
    "constraint_load": ("lu_table_template", ("constrained_pin_transition", "related_pin_transition",
                                              "related_out_total_output_net_capacitance")),
    "pulse": ("lu_table_template", ("constrained_pin_transition",)),
    "pulse_load": ("lu_table_template", ("constrained_pin_transition", "related_out_total_output_net_capacitance")),
    "passive": ("power_lut_template", ("input_transition_time",)),
}


def _number(value):
    return f"{value:.6g}"


def _index(values):
    return ", ".join(_number(value) for value in values)


class Templates:
    """One template for each kind and grid, named by its kind and size."""

    def __init__(self):
        self.names = {}

    def name(self, kind, table):
        key = (kind, tuple(table.index_1), tuple(table.index_2), tuple(table.index_3))
        if key not in self.names:
            size = "x".join(str(len(index)) for index in (table.index_1, table.index_2, table.index_3) if index)
            name = f"{kind}_{size}"
            taken = {existing for existing in self.names.values()}
            number = 2
            while name in taken:
                name = f"{kind}_{size}_{number}"
                number += 1
            self.names[key] = name
        return self.names[key]

    def lines(self):
        lines = []
        for (kind, *indices), name in self.names.items():
            group, variables = TEMPLATE_VARIABLES[kind]
            lines.append(f"  {group} ({name}) {{")
            lines += [f"    variable_{number} : {variable};" for number, variable in enumerate(variables, 1)]
            lines += [f'    index_{number} ("{_index(index)}");' for number, index in enumerate(indices, 1) if index]
            lines.append("  }")
        return lines


def _table(attribute, kind, table, templates, indent):
    pad = " " * indent
    lines = [f"{pad}{attribute} ({templates.name(kind, table)}) {{", f'{pad}  index_1 ("{_index(table.index_1)}");']
    if table.index_2:
        lines.append(f'{pad}  index_2 ("{_index(table.index_2)}");')
        if table.index_3:
            # One string for each point of the first two axes, the first slowest, along the third.
            lines.append(f'{pad}  index_3 ("{_index(table.index_3)}");')
            rows = [f'{pad}    "{_index(cell)}"' for row in table.values for cell in row]
        else:
            rows = [f'{pad}    "{_index(row)}"' for row in table.values]
        lines.append(f"{pad}  values ( \\")
        lines.append(", \\\n".join(rows) + " \\")
        lines.append(f"{pad}  );")
    else:
        lines.append(f'{pad}  values ("{_index(table.values[0])}");')
    lines.append(f"{pad}}}")
    return lines


def library_name(corner, prefix="uttile"):
    return f"{prefix}_{corner.name}"


def write_library(corner, timings, prefix="uttile"):
    name = library_name(corner, prefix)
    templates = Templates()
    cells = []
    for timing in sorted(timings, key=lambda timing: timing.cell):
        cells += _cell(timing, templates)
    lines = [
        f"/* {name}: written by uttile.liberty from the ngspice runs of uttile.characterise. Do not edit. */",
        "/* Every corner uses the one nominal extraction that signoff extract writes, so interconnect corners */",
        "/* are not covered. */",
        f"library ({name}) {{",
        "  delay_model : table_lookup;",
        "  capacitive_load_unit (1,pf);",
        '  current_unit : "1uA";',
        '  leakage_power_unit : "1pW";',
        '  pulling_resistance_unit : "1kohm";',
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        "  default_cell_leakage_power : 0;",
        "  default_fanout_load : 1;",
        "  default_inout_pin_cap : 0.006;",
        "  default_input_pin_cap : 0.006;",
        "  default_leakage_power_density : 0;",
        "  default_max_fanout : 8;",
        "  default_output_pin_cap : 0;",
        "  input_threshold_pct_fall : 50;",
        "  input_threshold_pct_rise : 50;",
        "  output_threshold_pct_fall : 50;",
        "  output_threshold_pct_rise : 50;",
        "  slew_derate_from_library : 1;",
        "  slew_lower_threshold_pct_fall : 20;",
        "  slew_lower_threshold_pct_rise : 20;",
        "  slew_upper_threshold_pct_fall : 80;",
        "  slew_upper_threshold_pct_rise : 80;",
        "  nom_process : 1;",
        f"  nom_temperature : {corner.temp:g};",
        f"  nom_voltage : {corner.vdd:g};",
        f"  operating_conditions ({name}) {{",
        "    process : 1;",
        f"    temperature : {corner.temp:g};",
        f"    voltage : {corner.vdd:g};",
        "  }",
        f"  default_operating_conditions : {name};",
    ]
    lines += templates.lines()
    lines += cells
    lines += ["}", ""]
    return "\n".join(lines)


def _storage(timing):
    function = timing.function
    if isinstance(function, Latch):
        return ["    latch (IQ,IQN) {", f'      data_in : "{function.data}";', f'      enable : "{function.enable}";',
                "    }"]
    if isinstance(function, Flop):
        lines = ["    ff (IQ,IQN) {", f'      next_state : "{function.data}";', f'      clocked_on : "{function.clock}";']
        if function.clear:
            lines.append(f'      clear : "!{function.clear}";')
        return lines + ["    }"]
    if isinstance(function, Slice):
        return ["    ff (IQ,IQN) {", f'      next_state : "{function.data[0]}";',
                f'      clocked_on : "{function.clock}";', "    }"]
    return []


def _cell(timing, templates):
    lines = [
        f"  cell ({timing.cell}) {{",
        f"    area : {_number(timing.area)};",
        f"    cell_leakage_power : {_number(timing.mean_leakage)};",
    ]
    for when, power in timing.leakage:
        lines += ["    leakage_power () {", f"      value : {_number(power)};"]
        if when:
            lines.append(f'      when : "{when}";')
        lines.append("    }")
    lines += _storage(timing)
    for pin in timing.pins:
        if pin.direction == "output":
            lines += _output(timing, pin, templates)
    for pin in timing.pins:
        if pin.direction == "input":
            lines += _input(timing, pin, templates)
    lines.append("  }")
    return lines


def _output(timing, pin, templates):
    lines = [f"    pin ({pin.name}) {{", "      direction : output;", f'      function : "{pin.function}";']
    if pin.max_capacitance is not None:
        lines.append(f"      max_capacitance : {_number(pin.max_capacitance)};")
    arcs = [arc for arc in timing.arcs if arc.output == pin.name]
    for arc in arcs:
        lines += ["      timing () {", f'        related_pin : "{arc.related}";', f"        timing_sense : {arc.sense};",
                  f"        timing_type : {arc.timing_type};"]
        for key in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
            lines += _table(key, "delay", arc.tables[key], templates, 8)
        lines.append("      }")
    for arc in arcs:
        lines += ["      internal_power () {", f'        related_pin : "{arc.related}";']
        for key in ("rise_power", "fall_power"):
            lines += _table(key, "energy", arc.tables[key], templates, 8)
        lines.append("      }")
    lines.append("    }")
    return lines


def _input(timing, pin, templates):
    rise, fall = pin.capacitance
    lines = [f"    pin ({pin.name}) {{", "      direction : input;"]
    if pin.clock:
        lines.append("      clock : true;")
    lines += [
        f"      capacitance : {_number((rise + fall) / 2)};",
        f"      rise_capacitance : {_number(rise)};",
        f"      fall_capacitance : {_number(fall)};",
    ]
    if pin.max_transition is not None:
        lines.append(f"      max_transition : {_number(pin.max_transition)};")
    for constraint in timing.constraints:
        if constraint.pin != pin.name:
            continue
        kind = "constraint_load" if constraint.related_output else "constraint"
        lines += ["      timing () {", f'        related_pin : "{constraint.related}";']
        if constraint.related_output:
            lines.append(f'        related_output_pin : "{constraint.related_output}";')
        lines.append(f"        timing_type : {constraint.timing_type};")
        lines += _table("rise_constraint", kind, constraint.rise, templates, 8)
        lines += _table("fall_constraint", kind, constraint.fall, templates, 8)
        lines.append("      }")
    for pulse in timing.pulses:
        if pulse.pin != pin.name:
            continue
        kind = "pulse_load" if pulse.related_output else "pulse"
        lines += ["      timing () {", f'        related_pin : "{pin.name}";']
        if pulse.related_output:
            lines.append(f'        related_output_pin : "{pulse.related_output}";')
        lines.append("        timing_type : min_pulse_width;")
        if pulse.high is not None:
            lines += _table("rise_constraint", kind, pulse.high, templates, 8)
        if pulse.low is not None:
            lines += _table("fall_constraint", kind, pulse.low, templates, 8)
        lines.append("      }")
    if pin.passive is not None:
        lines += ["      internal_power () {", f'        when : "{pin.passive.when}";']
        lines += _table("rise_power", "passive", pin.passive.rise, templates, 8)
        lines += _table("fall_power", "passive", pin.passive.fall, templates, 8)
        lines.append("      }")
    lines.append("    }")
    return lines
