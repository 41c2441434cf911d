# ------------------------------------------------------------------------------
# libwrite.py: Liberty writer for the characterised cells
# ------------------------------------------------------------------------------

import numpy as np

TEMPLATES = {
    "delay": ("lu_table_template", ("input_net_transition", "total_output_net_capacitance")),
    "slew": ("lu_table_template", ("input_net_transition",)),
    "constraint": ("lu_table_template", ("related_pin_transition",
                                         "constrained_pin_transition")),
    "power": ("power_lut_template", ("input_transition_time", "total_output_net_capacitance")),
}

# written only for a library whose cells use them, so the other libraries keep their text
OPTIONAL_TEMPLATES = {
    "width": ("lu_table_template", ("related_pin_transition",)),
}


def _numbers(values):
    return ", ".join(f"{v:.6g}" for v in values)


def _table(name, table, indent):
    pad = " " * indent
    lines = [f"{pad}{name} ({table.template}) {{",
             f'{pad}  index_1 ("{_numbers(table.index_1)}");']
    if table.index_2:
        lines.append(f'{pad}  index_2 ("{_numbers(table.index_2)}");')
    rows = [f'"{_numbers(row)}"' for row in np.atleast_2d(table.values)]
    joint = ", \\\n" + pad + "          "
    lines.append(f"{pad}  values ({joint.join(rows)});")
    lines.append(f"{pad}}}")
    return lines


def _template_lines(cells):
    used = {table.template for cell in cells for group in cell.arcs + cell.powers
            for table in group.tables.values()}
    templates = dict(TEMPLATES)
    templates.update((name, entry) for name, entry in OPTIONAL_TEMPLATES.items() if name in used)
    lines = []
    for name, (group, variables) in templates.items():
        lines.append(f"  {group} ({name}) {{")
        for k, variable in enumerate(variables, start=1):
            lines.append(f"    variable_{k} : {variable};")
        for k in range(1, len(variables) + 1):
            lines.append(f'    index_{k} ("1, 2");')
        lines.append("  }")
    return lines


def write(path, corner, cells, header):
    condition = f"{corner.name}_{int(corner.temp):03d}C_{corner.vdd:.2f}".replace(".", "v")
    lines = [f"/* {line} */" if line else "" for line in header]
    lines += [f"library (irvane_rf8x8_{condition}) {{",
              "  delay_model : table_lookup;",
              '  time_unit : "1ns";',
              '  voltage_unit : "1V";',
              '  current_unit : "1uA";',
              '  pulling_resistance_unit : "1kohm";',
              '  leakage_power_unit : "1pW";',
              "  capacitive_load_unit (1, ff);",
              "  nom_process : 1;",
              f"  nom_voltage : {corner.vdd};",
              f"  nom_temperature : {corner.temp};",
              f"  operating_conditions ({condition}) {{",
              f"    process : 1; voltage : {corner.vdd}; temperature : {corner.temp};",
              "  }",
              f"  default_operating_conditions : {condition};",
              "  voltage_map (VDD, %s);" % corner.vdd,
              "  voltage_map (VSS, 0);",
              "  input_threshold_pct_rise : 50;",
              "  input_threshold_pct_fall : 50;",
              "  output_threshold_pct_rise : 50;",
              "  output_threshold_pct_fall : 50;",
              "  slew_lower_threshold_pct_rise : 20;",
              "  slew_upper_threshold_pct_rise : 80;",
              "  slew_lower_threshold_pct_fall : 20;",
              "  slew_upper_threshold_pct_fall : 80;",
              "  slew_derate_from_library : 1;",
              "  default_cell_leakage_power : 0;",
              "  default_fanout_load : 1;",
              "  default_inout_pin_cap : 0;",
              "  default_input_pin_cap : 0;",
              "  default_output_pin_cap : 0;",
              "  default_leakage_power_density : 0;"]
    lines += _template_lines(cells)
    for cell in cells:
        lines += _cell(cell)
    lines += ["}", ""]
    with open(path, "w") as handle:
        handle.write("\n".join(lines))


def _cell(cell):
    lines = [f"  cell ({cell.name}) {{",
             f"    area : {cell.area:.6g};"]
    states = [value for _, value in cell.leakage]
    lines.append(f"    cell_leakage_power : {np.mean(states):.6g};")
    for when, value in cell.leakage:
        lines.append(f'    leakage_power () {{ when : "{when}"; value : {value:.6g}; }}')
    lines += ["    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }",
              "    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }"]
    if cell.latch:
        out, outn, enable, data = cell.latch
        lines.append(f'    latch ("{out}", "{outn}") {{ enable : "{enable}"; data_in : "{data}"; }}')
    for pin in cell.pins:
        lines += _pin(cell, pin)
    lines.append("  }")
    return lines


def _pin(cell, pin):
    lines = [f"    pin ({pin.name}) {{",
             f"      direction : {pin.direction};",
             "      related_power_pin : VDD;",
             "      related_ground_pin : VSS;"]
    if pin.direction == "input" or pin.three_state:
        lines += [f"      capacitance : {pin.capacitance:.6g};",
                  f"      rise_capacitance : {pin.rise_capacitance:.6g};",
                  f"      fall_capacitance : {pin.fall_capacitance:.6g};"]
    if pin.function:
        lines.append(f'      function : "{pin.function}";')
    if pin.three_state:
        lines.append(f'      three_state : "{pin.three_state}";')
    for arc in cell.arcs:
        if arc.pin != pin.name:
            continue
        lines += ["      timing () {",
                  f'        related_pin : "{arc.related}";',
                  f"        timing_type : {arc.kind};"]
        if arc.sense:
            lines.append(f"        timing_sense : {arc.sense};")
        for name, table in arc.tables.items():
            lines += _table(name, table, 8)
        lines.append("      }")
    for power in cell.powers:
        if power.pin != pin.name:
            continue
        lines += ["      internal_power () {",
                  f'        related_pin : "{power.related}";']
        for name, table in power.tables.items():
            lines += _table(name, table, 8)
        lines.append("      }")
    lines.append("    }")
    return lines
