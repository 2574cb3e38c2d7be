# =============================================================================
# liberty.py          NLDM Liberty writer
# =============================================================================

from iterchain.characterise import CharacteriseError
from iterchain.characterise.grid import CONSTRAINTS, LOADS, SLEWS


def number(value):
    text = f"{value:.6g}"
    return "0" if text == "-0" else text


def index(values):
    return '"' + ", ".join(number(value) for value in values) + '"'


def check_table(name, table, rows, columns):
    """Refuse a table with a missing or non-finite point."""
    if len(table) != rows or any(len(row) != columns for row in table):
        raise CharacteriseError(f"{name}: table is not {rows} by {columns}")
    for row in table:
        for value in row:
            if value is None or value != value or value in (float("inf"), float("-inf")):
                raise CharacteriseError(f"{name}: table has a missing point")


def table(group, template, first, second, values, name, indent):
    pad = " " * indent
    if second is None:
        check_table(name, [values], 1, len(first))
        rows = ['"' + ", ".join(number(value) for value in values) + '"']
    else:
        check_table(name, values, len(first), len(second))
        rows = ['"' + ", ".join(number(value) for value in row) + '"' for row in values]
    lines = [f"{pad}{group} ({template}) {{", f"{pad}  index_1 ({index(first)});"]
    if second is not None:
        lines.append(f"{pad}  index_2 ({index(second)});")
    lines.append(f"{pad}  values ( \\")
    lines += [f"{pad}    {row}{', ' if position < len(rows) - 1 else ' '}\\" for position, row in enumerate(rows)]
    lines += [f"{pad}  );", f"{pad}}}"]
    return lines


# -----------------------------------------------------------------------------
# Library header, as the kit's
# -----------------------------------------------------------------------------

def header(name, corner):
    return [
        f"library ({name}) {{",
        '  comment : "written by iterchain.characterise from the extracted cell netlists";',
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
        "  default_max_capacitance : 0.3;",
        "  default_max_fanout : 8;",
        f"  default_max_transition : {number(SLEWS[-1])};",
        "  default_output_pin_cap : 0;",
        "  input_threshold_pct_fall : 50;",
        "  input_threshold_pct_rise : 50;",
        "  nom_process : 1;",
        f"  nom_temperature : {number(corner.temp)};",
        f"  nom_voltage : {number(corner.vdd)};",
        "  output_threshold_pct_fall : 50;",
        "  output_threshold_pct_rise : 50;",
        "  slew_derate_from_library : 1;",
        "  slew_lower_threshold_pct_fall : 20;",
        "  slew_lower_threshold_pct_rise : 20;",
        "  slew_upper_threshold_pct_fall : 80;",
        "  slew_upper_threshold_pct_rise : 80;",
        f"  operating_conditions ({name}) {{",
        "    process : 1;",
        f"    temperature : {number(corner.temp)};",
        f"    voltage : {number(corner.vdd)};",
        "  }",
        f"  default_operating_conditions : {name};",
        "  lu_table_template (delay_5x5) {",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f"    index_1 ({index(SLEWS)});",
        f"    index_2 ({index(LOADS)});",
        "  }",
        "  lu_table_template (constraint_3x3) {",
        "    variable_1 : constrained_pin_transition;",
        "    variable_2 : related_pin_transition;",
        f"    index_1 ({index(CONSTRAINTS)});",
        f"    index_2 ({index(CONSTRAINTS)});",
        "  }",
        "  lu_table_template (pulse_3) {",
        "    variable_1 : constrained_pin_transition;",
        f"    index_1 ({index(CONSTRAINTS)});",
        "  }",
        "  power_lut_template (power_5x5) {",
        "    variable_1 : input_transition_time;",
        "    variable_2 : total_output_net_capacitance;",
        f"    index_1 ({index(SLEWS)});",
        f"    index_2 ({index(LOADS)});",
        "  }",
        "  power_lut_template (passive_5) {",
        "    variable_1 : input_transition_time;",
        f"    index_1 ({index(SLEWS)});",
        "  }",
    ]


# -----------------------------------------------------------------------------
# Latch
# -----------------------------------------------------------------------------

def latch_cell(cell, area, result):
    name = cell.name
    lines = [f"  cell ({name}) {{",
             f"    area : {number(area)};",
             f'    cell_footprint : "{cell.footprint}";']
    leakage = result["leakage"]
    lines.append(f"    cell_leakage_power : {number(sum(value for _, value in leakage) / len(leakage))};")
    for state, value in leakage:
        lines += ["    leakage_power () {", f"      value : {number(value)};",
                  f'      when : "{cell.when(*state)}";', "    }"]

    # inputs
    for pin in cell.inputs:
        rise, fall = result["capacitance"][pin]
        lines += [f"    pin ({pin}) {{"]
        if pin == cell.enable:
            lines.append("      clock : true;")
        lines += ['      direction : "input";',
                  f"      max_transition : {number(SLEWS[-1])};",
                  f"      capacitance : {number(max(rise, fall))};",
                  f"      rise_capacitance : {number(rise)};",
                  f"      fall_capacitance : {number(fall)};"]
        if pin == cell.data:
            for kind in ("setup", "hold"):
                lines += ["      timing () {", f'        related_pin : "{cell.enable}";',
                          f"        timing_type : {kind}_falling;"]
                for edge, group in ((1, "rise_constraint"), (0, "fall_constraint")):
                    lines += table(group, "constraint_3x3", CONSTRAINTS, CONSTRAINTS,
                                   result["constraint"][(kind, edge)], f"{name} {pin} {kind}", 8)
                lines.append("      }")
        else:
            lines += ["      timing () {", f'        related_pin : "{pin}";',
                      "        timing_type : min_pulse_width;"]
            lines += table("rise_constraint", "pulse_3", CONSTRAINTS, None, result["pulse"],
                           f"{name} {pin} pulse width", 8)
            lines.append("      }")
        rise_energy, fall_energy = result["input_energy"][pin]
        lines.append("      internal_power () {")
        lines += table("rise_power", "passive_5", SLEWS, None, rise_energy, f"{name} {pin} rise power", 8)
        lines += table("fall_power", "passive_5", SLEWS, None, fall_energy, f"{name} {pin} fall power", 8)
        lines += ["      }", "    }"]

    # output
    lines += [f"    pin ({cell.output}) {{", '      direction : "output";', '      function : "IQ";',
              "      min_capacitance : 0.001;", f"      max_capacitance : {number(LOADS[-1])};"]
    for arc, sense, kind in ((cell.data, "positive_unate", "combinational"),
                             (cell.enable, "non_unate", "rising_edge")):
        rows = result["delay"][arc]
        lines += ["      timing () {", f'        related_pin : "{arc}";',
                  f"        timing_sense : {sense};", f"        timing_type : {kind};"]
        for group in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
            values = [[point[group] for point in row] for row in rows]
            lines += table(group, "delay_5x5", SLEWS, LOADS, values, f"{name} {arc} {group}", 8)
        lines.append("      }")
    for arc in (cell.data, cell.enable):
        rows = result["delay"][arc]
        lines += ["      internal_power () {", f'        related_pin : "{arc}";']
        for group in ("rise_power", "fall_power"):
            values = [[point[group] for point in row] for row in rows]
            lines += table(group, "power_5x5", SLEWS, LOADS, values, f"{name} {arc} {group}", 8)
        lines.append("      }")
    lines.append("    }")
    lines += ["    latch (IQ,IQN) {", f'      data_in : "{cell.data}";', f'      enable : "{cell.enable}";',
              "    }", "  }"]
    return lines


def write_library(name, corner, cells):
    """cells: list of (function, area, result) in a fixed order."""
    lines = header(name, corner)
    for cell, area, result in cells:
        lines += latch_cell(cell, area, result)
    lines += ["}", ""]
    return "\n".join(lines)
