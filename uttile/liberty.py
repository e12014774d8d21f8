"""Liberty of the characterised cells at one corner."""

from uttile.characterise import CONSTRAINT_SLEWS, LOADS, SLEWS

MAX_CAPACITANCE = LOADS[-1]
MAX_TRANSITION = SLEWS[-1]


def _number(value):
    return f"{value:.6g}"


def _index(values):
    return ", ".join(_number(value) for value in values)


def _table(kind, template, table, indent):
    pad = " " * indent
    lines = [f"{pad}{kind} ({template}) {{", f'{pad}  index_1 ("{_index(table.index_1)}");']
    if table.index_2:
        lines.append(f'{pad}  index_2 ("{_index(table.index_2)}");')
    rows = [f'{pad}    "{_index(row)}"' for row in table.values]
    lines.append(f"{pad}  values ( \\")
    lines.append(", \\\n".join(rows) + " \\")
    lines += [f"{pad}  );", f"{pad}}}"]
    return lines


def _row(kind, template, index, values, indent):
    pad = " " * indent
    return [f"{pad}{kind} ({template}) {{", f'{pad}  index_1 ("{_index(index)}");',
            f'{pad}  values ("{_index(values)}");', f"{pad}}}"]


def _when(names, state):
    return "&".join(name if level else f"!{name}" for name, level in zip(names, state))


def library_name(corner):
    return f"uttile_{corner.name}"


def write_library(corner, timings):
    name = library_name(corner)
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
        f"  default_max_capacitance : {_number(MAX_CAPACITANCE)};",
        "  default_max_fanout : 8;",
        f"  default_max_transition : {_number(MAX_TRANSITION)};",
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
        "  lu_table_template (delay_5x5) {",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f'    index_1 ("{_index(SLEWS)}");',
        f'    index_2 ("{_index(LOADS)}");',
        "  }",
        "  power_lut_template (energy_5x5) {",
        "    variable_1 : input_transition_time;",
        "    variable_2 : total_output_net_capacitance;",
        f'    index_1 ("{_index(SLEWS)}");',
        f'    index_2 ("{_index(LOADS)}");',
        "  }",
        "  lu_table_template (constraint_4x4) {",
        "    variable_1 : constrained_pin_transition;",
        "    variable_2 : related_pin_transition;",
        f'    index_1 ("{_index(CONSTRAINT_SLEWS)}");',
        f'    index_2 ("{_index(CONSTRAINT_SLEWS)}");',
        "  }",
        "  lu_table_template (pulse_4) {",
        "    variable_1 : constrained_pin_transition;",
        f'    index_1 ("{_index(CONSTRAINT_SLEWS)}");',
        "  }",
        "  power_lut_template (passive_5) {",
        "    variable_1 : input_transition_time;",
        f'    index_1 ("{_index(SLEWS)}");',
        "  }",
    ]
    for timing in sorted(timings, key=lambda timing: timing.cell):
        lines += _latch_cell(timing)
    lines += ["}", ""]
    return "\n".join(lines)


def _latch_cell(timing):
    latch = timing.latch
    data, enable, output = latch.data, latch.enable, latch.output
    names = (enable, data, output)
    leakage = [power for _, power in timing.leakage]
    lines = [
        f"  cell ({timing.cell}) {{",
        f"    area : {_number(timing.area)};",
        f"    cell_leakage_power : {_number(sum(leakage) / len(leakage))};",
    ]
    for state, power in timing.leakage:
        lines += ["    leakage_power () {", f"      value : {_number(power)};",
                  f'      when : "{_when(names, state)}";', "    }"]
    lines += [
        "    latch (IQ,IQN) {",
        f'      data_in : "{data}";',
        f'      enable : "{enable}";',
        "    }",
        f"    pin ({output}) {{",
        "      direction : output;",
        '      function : "IQ";',
        f"      max_capacitance : {_number(MAX_CAPACITANCE)};",
    ]
    for related, arc, sense, kind in ((data, "data", "positive_unate", "combinational"),
                                      (enable, "enable", "non_unate", "rising_edge")):
        lines += ["      timing () {", f'        related_pin : "{related}";', f"        timing_sense : {sense};",
                  f"        timing_type : {kind};"]
        for key in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
            lines += _table(key, "delay_5x5", timing.arcs[arc][key], 8)
        lines.append("      }")
    for related, arc in ((data, "data"), (enable, "enable")):
        lines += ["      internal_power () {", f'        related_pin : "{related}";']
        for key in ("rise_power", "fall_power"):
            lines += _table(key, "energy_5x5", timing.arcs[arc][key], 8)
        lines.append("      }")
    lines.append("    }")

    rise, fall = timing.capacitance["data"]
    lines += [
        f"    pin ({data}) {{",
        "      direction : input;",
        f"      capacitance : {_number((rise + fall) / 2)};",
        f"      rise_capacitance : {_number(rise)};",
        f"      fall_capacitance : {_number(fall)};",
        f"      max_transition : {_number(MAX_TRANSITION)};",
    ]
    for kind, prefix in (("setup_falling", "setup"), ("hold_falling", "hold")):
        lines += ["      timing () {", f'        related_pin : "{enable}";', f"        timing_type : {kind};"]
        lines += _table("rise_constraint", "constraint_4x4", timing.constraints[f"{prefix}_rise"], 8)
        lines += _table("fall_constraint", "constraint_4x4", timing.constraints[f"{prefix}_fall"], 8)
        lines.append("      }")
    lines += ["      internal_power () {", f'        when : "!{enable}";']
    lines += _row("rise_power", "passive_5", SLEWS, timing.passive["data"][0], 8)
    lines += _row("fall_power", "passive_5", SLEWS, timing.passive["data"][1], 8)
    lines += ["      }", "    }"]

    rise, fall = timing.capacitance["enable"]
    lines += [
        f"    pin ({enable}) {{",
        "      direction : input;",
        "      clock : true;",
        f"      capacitance : {_number((rise + fall) / 2)};",
        f"      rise_capacitance : {_number(rise)};",
        f"      fall_capacitance : {_number(fall)};",
        f"      max_transition : {_number(MAX_TRANSITION)};",
        "      timing () {",
        f'        related_pin : "{enable}";',
        "        timing_type : min_pulse_width;",
    ]
    lines += _row("rise_constraint", "pulse_4", CONSTRAINT_SLEWS, timing.pulse, 8)
    lines += ["      }", "      internal_power () {", f'        when : "!{data}&!{output}";']
    lines += _row("rise_power", "passive_5", SLEWS, timing.passive["enable"][0], 8)
    lines += _row("fall_power", "passive_5", SLEWS, timing.passive["enable"][1], 8)
    lines += ["      }", "    }", "  }"]
    return lines
