# ----------------------------------------------------------------------------
# liberty.py: one library of measured cells as Liberty text
# ----------------------------------------------------------------------------

from .model import Table

NS, PF = 1e-9, 1e-12

# names of the lookup templates, whose tables give their own indexes
TEMPLATES = {
    ("input_net_transition", "total_output_net_capacitance"): "delay_template",
    ("related_pin_transition", "constrained_pin_transition"): "constraint_template",
    ("input_net_transition",): "transition_template",
    ("input_transition_time", "total_output_net_capacitance"): "power_template",
    ("input_transition_time",): "power_input_template",
}

# energy in pJ, as the pF and V units give it
PJ = 1e-12

HEADER = """\
    technology ("cmos");
    delay_model : "table_lookup";
    bus_naming_style : "%s[%d]";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1.0, "pf");
    default_cell_leakage_power : 0.0;
    default_fanout_load : 1.0;
    default_inout_pin_cap : 0.0;
    default_input_pin_cap : 0.0;
    default_output_pin_cap : 0.0;
    default_max_transition : 1.5;
    input_threshold_pct_fall : 50.0;
    input_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_upper_threshold_pct_rise : 80.0;
    slew_derate_from_library : 1.0;
"""

PG_PINS = """\
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
"""


def number(value):
    return f"{value:.6g}"


def row(values, scale):
    return ", ".join(number(value / scale) for value in values)


def table(kind, found, depth):
    pad = " " * depth
    unit = PJ if kind.endswith("_power") else NS
    if not isinstance(found, Table):
        return [f"{pad}{kind} (scalar) {{", f'{pad}    values ("{number(found / unit)}");', f"{pad}}}"]
    lines = [f"{pad}{kind} ({TEMPLATES[found.variables]}) {{"]
    second = PF if found.variables[-1].endswith("capacitance") else NS
    lines.append(f'{pad}    index_1 ("{row(found.index_1, NS)}");')
    if found.index_2 is None:
        lines.append(f'{pad}    values ("{row(found.values, unit)}");')
    else:
        lines.append(f'{pad}    index_2 ("{row(found.index_2, second)}");')
        values = [f'"{row(values, unit)}"' for values in found.values]
        lines.append(f"{pad}    values ( \\")
        ends = [", \\"] * (len(values) - 1) + [");"]
        lines += [f"{pad}        {text}{end}" for text, end in zip(values, ends)]
    lines.append(f"{pad}}}")
    return lines


TABLE_ORDER = ["cell_rise", "rise_transition", "cell_fall", "fall_transition",
               "rise_constraint", "fall_constraint"]


def timing(arc):
    lines = ["            timing () {", f'                related_pin : "{arc.related}";',
             f'                timing_type : "{arc.kind}";']
    if arc.sense:
        lines.append(f'                timing_sense : "{arc.sense}";')
    for kind in TABLE_ORDER:
        if kind in arc.tables:
            lines += table(kind, arc.tables[kind], 16)
    lines.append("            }")
    return lines


def power(tables, related=None, when=None):
    lines = ["            internal_power () {"]
    if related:
        lines.append(f'                related_pin : "{related}";')
    if when:
        lines.append(f'                when : "{when}";')
    for kind in ("rise_power", "fall_power"):
        if kind in tables:
            lines += table(kind, tables[kind], 16)
    lines.append("            }")
    return lines


def pin(cell, found):
    lines = [f'        pin ("{found.name}") {{', f'            direction : "{found.direction}";']
    if found.function is not None:
        lines.append(f'            function : "{found.function}";')
    if found.three_state is not None:
        lines.append(f'            three_state : "{found.three_state}";')
    if found.capacitance is not None:
        lines += [f"            capacitance : {number(found.capacitance / PF)};",
                  f"            rise_capacitance : {number(found.rise_capacitance / PF)};",
                  f"            fall_capacitance : {number(found.fall_capacitance / PF)};"]
    if found.max_capacitance is not None:
        lines.append(f"            max_capacitance : {number(found.max_capacitance / PF)};")
    for key, value in found.attributes.items():
        text = f'"{value}"' if isinstance(value, str) else number(value / NS)
        lines.append(f"            {key} : {text};")
    lines += ['            related_ground_pin : "VGND";', '            related_power_pin : "VPWR";']
    for when, tables in found.power:
        lines += power(tables, when=when)
    for arc in cell.arcs:
        if arc.pin == found.name:
            lines += timing(arc)
    for arc in cell.arcs:
        if arc.pin == found.name and any(kind.endswith("_power") for kind in arc.tables):
            lines += power(arc.tables, arc.related)
    lines.append("        }")
    return lines


def cell_text(cell):
    lines = [f'    cell ("{cell.name}") {{', f"        area : {number(cell.area)};"]
    if cell.leakage is not None:
        lines.append(f"        cell_leakage_power : {number(cell.leakage / 1e-9)};")
    if cell.latch:
        state, inverse, enable, data = cell.latch
        lines += [f'        latch ("{state}", "{inverse}") {{', f'            enable : "{enable}";',
                  f'            data_in : "{data}";', "        }"]
    lines.append(PG_PINS.rstrip("\n"))
    for found in cell.pins:
        lines += pin(cell, found)
    lines.append("    }")
    return lines


def library(name, corner, cells, command):
    """The whole library of one corner, with its header."""
    lines = [f"/* {command} */", f'library ("{name}") {{', HEADER.rstrip("\n"),
             f'    default_operating_conditions : "{corner.name}";',
             f'    nom_process : 1.0;', f"    nom_temperature : {number(corner.temp)};",
             f"    nom_voltage : {number(corner.vdd)};",
             f'    operating_conditions ("{corner.name}") {{',
             f"        process : 1.0;", f"        temperature : {number(corner.temp)};",
             f"        voltage : {number(corner.vdd)};", "    }"]
    for supply, volts in (("VGND", 0), ("VNB", 0), ("VPB", corner.vdd), ("VPWR", corner.vdd)):
        lines.append(f'    voltage_map ("{supply}", {number(volts)});')
    for variables, template in TEMPLATES.items():
        kind = "power_lut_template" if template.startswith("power") else "lu_table_template"
        lines.append(f'    {kind} ("{template}") {{')
        for k, variable in enumerate(variables, 1):
            lines.append(f'        variable_{k} : "{variable}";')
        for k in range(1, len(variables) + 1):
            lines.append(f'        index_{k} ("1, 2, 3");')
        lines.append("    }")
    for cell in cells:
        lines += cell_text(cell)
    lines.append("}")
    return "\n".join(lines) + "\n"
