"""Liberty writer"""

import math
import os
import re
import tempfile
from pathlib import Path

import numpy as np

from . import lef

# SI to Liberty units (ns, pF, pJ, nW)
NANOSECOND = 1e9
PICOFARAD = 1e12
PICOJOULE = 1e12
NANOWATT = 1e9

DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
ENERGY_TABLES = {"rise_energy": "rise_power", "fall_energy": "fall_power"}
SENSES = ("positive_unate", "negative_unate", "non_unate")
PG_LEVELS = {"primary_power": "vdd", "nwell": "vdd", "primary_ground": "0", "pwell": "0"}
LVF_GROUPS = {"delay": {"rise": "ocv_sigma_cell_rise", "fall": "ocv_sigma_cell_fall"},
              "slew": {"rise": "ocv_sigma_rise_transition", "fall": "ocv_sigma_fall_transition"}}
IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_\[\]]*")


class LibertyError(Exception):
    pass


def _number(value):
    return format(float(value), ".8g")


def _quoted(text):
    return '"' + str(text) + '"'


def _require(mapping, key, where):
    if not isinstance(mapping, dict) or key not in mapping:
        raise LibertyError(f"{where}: missing '{key}'")
    return mapping[key]


def _scalar(value, where):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise LibertyError(f"{where}: not a number ({value!r})") from None
    if not math.isfinite(number):
        raise LibertyError(f"{where}: non-finite value {number}")
    return number


def _array(value, where, shape=None):
    try:
        array = np.asarray(value, dtype=float)
    except (TypeError, ValueError):
        raise LibertyError(f"{where}: not a numeric table") from None
    if shape is not None and array.shape != shape:
        raise LibertyError(f"{where}: shape {array.shape} does not match the index {shape}")
    if not np.all(np.isfinite(array)):
        raise LibertyError(f"{where}: non-finite value")
    return array


def _check_names(expression, allowed, where):
    unknown = sorted(set(IDENTIFIER.findall(expression)) - set(allowed))
    if unknown:
        raise LibertyError(f"{where}: '{expression}' names unknown pins {unknown}")


# Library level checks

def _check_kit(nominal, kit):
    name = _require(nominal, "kit", "nominal")
    if name not in (kit.short, kit.name):
        raise LibertyError(f"nominal results are for kit '{name}', not '{kit.short}'")

    corner = _require(nominal, "corner", "nominal")
    if corner != kit.corner:
        raise LibertyError(f"nominal results are for corner '{corner}', not '{kit.corner}'")

    # The library name carries the kit's supply and temperature, so the
    # results must have been taken there.
    vdd = _scalar(_require(nominal, "vdd", "nominal"), "nominal vdd")
    temp = _scalar(_require(nominal, "temp", "nominal"), "nominal temp")
    if not math.isclose(vdd, kit.vdd, rel_tol=1e-6):
        raise LibertyError(f"nominal results are at {vdd} V, kit {kit.short} is at {kit.vdd} V")
    if not math.isclose(temp, kit.temp, abs_tol=1e-6):
        raise LibertyError(f"nominal results are at {temp} C, kit {kit.short} is at {kit.temp} C")
    return vdd, temp


def _thresholds(nominal):
    thresholds = _require(nominal, "thresholds", "nominal")
    values = {}
    for key in ("delay", "slew_low", "slew_high"):
        value = _scalar(_require(thresholds, key, "thresholds"), f"threshold {key}")
        if not 0.0 < value < 1.0:
            raise LibertyError(f"threshold {key} = {value} is not a fraction of the supply")
        values[key] = value
    if values["slew_low"] >= values["slew_high"]:
        raise LibertyError("slew_low threshold is not below slew_high")
    return values


def _index(nominal):
    index = _require(nominal, "index", "nominal")
    axes = []
    for key in ("slew", "load"):
        axis = _array(_require(index, key, "index"), f"index {key}")
        if axis.ndim != 1 or axis.size == 0:
            raise LibertyError(f"index {key} is not a non-empty list")
        if np.any(axis < 0.0) or np.any(np.diff(axis) <= 0.0):
            raise LibertyError(f"index {key} is negative or not increasing")
        axes.append(axis)
    return axes


# Cell checks

def _check_cell(name, cell, shape):
    inputs = list(_require(cell, "inputs", name))
    outputs = list(_require(cell, "outputs", name))
    supplies = dict(_require(cell, "supplies", name))
    if not inputs or not outputs:
        raise LibertyError(f"{name}: no inputs or no outputs")

    ports = cell.get("ports")
    if ports is not None:
        stray = sorted(set(inputs + outputs + list(supplies)) - set(ports))
        if stray:
            raise LibertyError(f"{name}: pins {stray} are not among the ports")

    # Supplies
    for pin, kind in supplies.items():
        if kind not in PG_LEVELS:
            raise LibertyError(f"{name}: supply {pin} has unknown pg_type '{kind}'")
    for kind in ("primary_power", "primary_ground"):
        pins = [pin for pin, pin_kind in supplies.items() if pin_kind == kind]
        if len(pins) != 1:
            raise LibertyError(f"{name}: expected one {kind} pin, found {pins}")

    # Functions and input capacitance
    function = _require(cell, "function", name)
    for pin in outputs:
        expression = _require(function, pin, f"{name} function")
        _check_names(expression, inputs, f"{name} function of {pin}")
    capacitance = _require(cell, "capacitance", name)
    for pin in inputs:
        for edge in ("rise", "fall"):
            value = _require(_require(capacitance, pin, f"{name} capacitance"), edge,
                             f"{name} capacitance of {pin}")
            _scalar(value, f"{name} {edge} capacitance of {pin}")

    # Arcs
    arcs = cell.get("arcs") or []
    if not arcs:
        raise LibertyError(f"{name}: no timing arcs")
    seen = set()
    for number, arc in enumerate(arcs):
        where = f"{name} arc {number}"
        related = _require(arc, "input", where)
        output = _require(arc, "output", where)
        if related not in inputs or output not in outputs:
            raise LibertyError(f"{where}: {related} -> {output} is not an input to an output")
        where = f"{name} arc {related}->{output}"
        if _require(arc, "sense", where) not in SENSES:
            raise LibertyError(f"{where}: unknown timing sense '{arc['sense']}'")
        when = arc.get("when", "")
        _check_names(when, inputs, f"{where} when")
        key = (related, output, when)
        if key in seen:
            raise LibertyError(f"{where}: duplicate arc when '{when}'")
        seen.add(key)
        for table in DELAY_TABLES + tuple(ENERGY_TABLES):
            _array(_require(arc, table, where), f"{where} {table}", shape)

    # Leakage
    states = cell.get("leakage") or []
    if not states:
        raise LibertyError(f"{name}: no leakage states")
    whens = set()
    for state in states:
        when = _require(state, "when", f"{name} leakage")
        _check_names(when, inputs, f"{name} leakage when")
        if when in whens:
            raise LibertyError(f"{name}: duplicate leakage state '{when}'")
        whens.add(when)
        _scalar(_require(state, "power", f"{name} leakage {when}"), f"{name} leakage {when}")


# LVF

def lvf_template_name(template):
    """Name of the LVF table template, from its slews by loads."""
    return f"lvf_{len(template['slew'])}x{len(template['load'])}"


def _template_points(template):
    """The names of the template's points, one row a template slew, each point named once."""
    points = _require(template, "points", "lvf template")
    shape = (len(template["slew"]), len(template["load"]))
    if not (isinstance(points, list) and len(points) == shape[0]
            and all(isinstance(row, list) and len(row) == shape[1] for row in points)
            and all(isinstance(name, str) and name for row in points for name in row)):
        raise LibertyError(f"lvf template points must name each of its {shape[0]} x {shape[1]} points, "
                           f"one row a slew")
    flat = [name for row in points for name in row]
    if len(set(flat)) != len(flat):
        raise LibertyError(f"lvf template points {flat} name a point twice")
    return flat


def _check_lvf(lvf, slews, loads, names, nominal):
    """The template on the NLDM index with its points named, and every written sigma positive.

    The sigmas are keyed by the names that the LVF data gives its template's
    points, because their positions on the NLDM index move when it gains points.
    """
    template = _require(lvf, "template", "lvf")
    for axis, index in (("slew", slews), ("load", loads)):
        values = _array(_require(template, axis, "lvf template"), f"lvf template {axis}")
        found = [int(np.flatnonzero(np.isclose(index, value, rtol=1e-12, atol=0))[0])
                 if np.any(np.isclose(index, value, rtol=1e-12, atol=0)) else None for value in values]
        if None in found or found != sorted(set(found)):
            raise LibertyError(f"lvf template {axis} {values.tolist()} is not a rising subset of the NLDM index")
    points = _template_points(template)
    cells = _require(lvf, "cells", "lvf")
    for name, arcs in cells.items():
        if name not in names:
            raise LibertyError(f"lvf names {name}, which is not written")
        known = {(arc["input"], arc["output"], arc.get("when", "")) for arc in nominal["cells"][name]["arcs"]}
        for key, arc in arcs.items():
            if key not in known:
                raise LibertyError(f"{name}: lvf arc {key} is not among the cell's arcs")
            for edge in ("rise", "fall"):
                for point in points:
                    for quantity in LVF_GROUPS:
                        values = _require(_require(_require(arc, "edges", name), edge, name), point,
                                          f"{name} {key} {edge}")[quantity]
                        for side in ("early", "late"):
                            if _scalar(values[side], f"{name} {key} {edge} {side}") <= 0:
                                raise LibertyError(f"{name} {key} {edge} {point}: {side} {quantity} "
                                                   f"sigma is not positive")
    return {**lvf, "template": {**template, "name": lvf_template_name(template)}}


# Text

def _values_row(values, scale):
    return ", ".join(_number(value * scale) for value in values)


def _table(lines, indent, group, template, table, slews, loads, scale, attributes=()):
    pad = " " * indent
    lines.append(f"{pad}{group} ({_quoted(template)}) {{")
    lines.extend(f"{pad}  {attribute}" for attribute in attributes)
    lines.append(f'{pad}  index_1 ("{_values_row(slews, NANOSECOND)}");')
    lines.append(f'{pad}  index_2 ("{_values_row(loads, PICOFARAD)}");')
    rows = [f'"{_values_row(row, scale)}"' for row in table]
    opening = f"{pad}  values ("
    for position, row in enumerate(rows):
        lead = opening if position == 0 else " " * len(opening)
        tail = ");" if position == len(rows) - 1 else ", \\"
        lines.append(lead + row + tail)
    lines.append(f"{pad}}}")


def _header(lines, kit, vdd, temp, thresholds, slews, loads, supplies, templates, lvf=None):
    delay = _number(100.0 * thresholds["delay"])
    low = _number(100.0 * thresholds["slew_low"])
    high = _number(100.0 * thresholds["slew_high"])
    conditions = f"{kit.corner}_{temp:03.0f}C_{vdd:.2f}V".replace(".", "v").replace("-", "n")
    delay_template, energy_template = templates

    lines += [
        f"/* Tables of {kit.library} come from pilot-skew's own ngspice runs at",
        f"   corner {kit.corner}, {_number(vdd)} V and {_number(temp)} C. Delays are taken at {delay} % of",
        f"   the supply and transitions between {low} % and {high} %, with input slews",
        f"   given as {low}-{high} % times of a straight ramp. */",
    ]
    if lvf is not None:
        comment = list(lvf["comment"])
        lines += [("/* " if number == 0 else "") + line + (" */" if number == len(comment) - 1 else "")
                  for number, line in enumerate(comment)]
    lines += [
        f"library ({_quoted(kit.liberty_name())}) {{",
        '  technology ("cmos");',
        '  delay_model : "table_lookup";',
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        '  current_unit : "1mA";',
        '  leakage_power_unit : "1nW";',
        '  pulling_resistance_unit : "1kohm";',
        "  capacitive_load_unit (1, pf);",
        "",
    ]

    # Thresholds
    for edge in ("rise", "fall"):
        lines.append(f"  input_threshold_pct_{edge} : {delay};")
        lines.append(f"  output_threshold_pct_{edge} : {delay};")
        lines.append(f"  slew_lower_threshold_pct_{edge} : {low};")
        lines.append(f"  slew_upper_threshold_pct_{edge} : {high};")
    lines += ["  slew_derate_from_library : 1;", ""]

    # Operating point
    lines += [
        "  nom_process : 1;",
        f"  nom_voltage : {_number(vdd)};",
        f"  nom_temperature : {_number(temp)};",
        f"  operating_conditions ({_quoted(conditions)}) {{",
        "    process : 1;",
        f"    voltage : {_number(vdd)};",
        f"    temperature : {_number(temp)};",
        '    tree_type : "balanced_tree";',
        "  }",
        f"  default_operating_conditions : {_quoted(conditions)};",
        f"  default_max_transition : {_number(slews[-1] * NANOSECOND)};",
        "",
    ]

    # Supply voltages
    for pin, kind in sorted(supplies.items()):
        level = vdd if PG_LEVELS[kind] == "vdd" else 0.0
        lines.append(f"  voltage_map ({_quoted(pin)}, {_number(level)});")
    lines.append("")

    # Table templates
    for group, name, variable_1 in (
        ("lu_table_template", delay_template, "input_net_transition"),
        ("power_lut_template", energy_template, "input_transition_time"),
    ):
        lines += [
            f"  {group} ({_quoted(name)}) {{",
            f'    variable_1 : "{variable_1}";',
            '    variable_2 : "total_output_net_capacitance";',
            f'    index_1 ("{_values_row(slews, NANOSECOND)}");',
            f'    index_2 ("{_values_row(loads, PICOFARAD)}");',
            "  }",
        ]
    if lvf is not None:
        lines += [
            f"  lu_table_template ({_quoted(lvf['template']['name'])}) {{",
            '    variable_1 : "input_net_transition";',
            '    variable_2 : "total_output_net_capacitance";',
            f'    index_1 ("{_values_row(lvf["template"]["slew"], NANOSECOND)}");',
            f'    index_2 ("{_values_row(lvf["template"]["load"], PICOFARAD)}");',
            "  }",
        ]


def _sigma_tables(lines, arc, template):
    """ocv_sigma tables of one arc, early and late, on the LVF template."""
    for quantity, groups in LVF_GROUPS.items():
        for edge, group in groups.items():
            for side in ("early", "late"):
                table = [[arc["edges"][edge][point][quantity][side] for point in row]
                         for row in template["points"]]
                _table(lines, 8, group, template["name"], table, template["slew"], template["load"], NANOSECOND,
                       attributes=(f'sigma_type : "{side}";',))


def _cell(lines, name, cell, kit, slews, loads, templates, lvf=None):
    delay_template, energy_template = templates
    inputs = list(cell["inputs"])
    outputs = list(cell["outputs"])
    supplies = cell["supplies"]
    power = next(pin for pin, kind in supplies.items() if kind == "primary_power")
    ground = next(pin for pin, kind in supplies.items() if kind == "primary_ground")
    states = sorted(cell["leakage"], key=lambda state: state["when"])
    mean_leakage = sum(float(state["power"]) for state in states) / len(states)

    lines += [
        "",
        f"  cell ({_quoted(name)}) {{",
        f"    area : {_number(lef.cell_area(kit, name))};",
        f"    cell_leakage_power : {_number(mean_leakage * NANOWATT)};",
    ]
    for state in states:
        lines += [
            "    leakage_power () {",
            f"      when : {_quoted(state['when'])};",
            f"      value : {_number(float(state['power']) * NANOWATT)};",
            "    }",
        ]

    # Supply pins
    for pin in sorted(supplies):
        lines += [
            f"    pg_pin ({_quoted(pin)}) {{",
            f"      voltage_name : {_quoted(pin)};",
            f"      pg_type : {_quoted(supplies[pin])};",
            "    }",
        ]

    # Input pins
    for pin in inputs:
        rise = float(cell["capacitance"][pin]["rise"])
        fall = float(cell["capacitance"][pin]["fall"])
        lines += [
            f"    pin ({_quoted(pin)}) {{",
            '      direction : "input";',
            f"      related_power_pin : {_quoted(power)};",
            f"      related_ground_pin : {_quoted(ground)};",
            f"      capacitance : {_number(0.5 * (rise + fall) * PICOFARAD)};",
            f"      rise_capacitance : {_number(rise * PICOFARAD)};",
            f"      fall_capacitance : {_number(fall * PICOFARAD)};",
            "    }",
        ]

    # Output pins with their arcs
    for pin in outputs:
        arcs = sorted((arc for arc in cell["arcs"] if arc["output"] == pin),
                      key=lambda arc: (arc["input"], arc.get("when", "")))
        lines += [
            f"    pin ({_quoted(pin)}) {{",
            '      direction : "output";',
            f"      function : {_quoted(cell['function'][pin])};",
            f"      related_power_pin : {_quoted(power)};",
            f"      related_ground_pin : {_quoted(ground)};",
            f"      max_capacitance : {_number(loads[-1] * PICOFARAD)};",
        ]
        for arc in arcs:
            when = arc.get("when", "")
            sdf_cond = arc.get("sdf_cond", "")
            lines += [
                "      timing () {",
                f"        related_pin : {_quoted(arc['input'])};",
                f"        timing_sense : {_quoted(arc['sense'])};",
                '        timing_type : "combinational";',
            ]
            if when:
                lines.append(f"        when : {_quoted(when)};")
            if sdf_cond:
                lines.append(f"        sdf_cond : {_quoted(sdf_cond)};")
            for group in DELAY_TABLES:
                _table(lines, 8, group, delay_template, arc[group], slews, loads, NANOSECOND)
            sigma = (lvf or {}).get("cells", {}).get(name, {}).get((arc["input"], arc["output"], when))
            if sigma is not None:
                _sigma_tables(lines, sigma, lvf["template"])
            lines.append("      }")

        for arc in arcs:
            when = arc.get("when", "")
            lines += [
                "      internal_power () {",
                f"        related_pin : {_quoted(arc['input'])};",
            ]
            if when:
                lines.append(f"        when : {_quoted(when)};")
            for key, group in ENERGY_TABLES.items():
                _table(lines, 8, group, energy_template, arc[key], slews, loads, PICOJOULE)
            lines.append("      }")
        lines.append("    }")

    lines.append("  }")


def _selected(nominal, kit, cells):
    available = _require(nominal, "cells", "nominal")
    if not isinstance(available, dict):
        raise LibertyError("nominal 'cells' is not a mapping")
    if cells is None:
        names = sorted(available)
    else:
        if isinstance(cells, str):
            cells = [cells]
        names = sorted({kit.cell_name(cell) for cell in cells})
        missing = [name for name in names if name not in available]
        if missing:
            raise LibertyError(f"cells not in the nominal results: {missing}")
    if not names:
        raise LibertyError("no cells to write")
    return names


def render_liberty(nominal, kit, cells=None, lvf=None):
    """Liberty text for the nominal results, cells sorted by name.

    lvf holds the template (its slews, loads and the names of its points by
    row), the header comment and, by cell and arc key (input, output, when),
    the sigma entries of each arc that carries LVF.
    """
    vdd, temp = _check_kit(nominal, kit)
    thresholds = _thresholds(nominal)
    slews, loads = _index(nominal)
    shape = (slews.size, loads.size)
    names = _selected(nominal, kit, cells)

    # Check every cell before any text is built
    supplies = {}
    for name in names:
        cell = nominal["cells"][name]
        _check_cell(name, cell, shape)
        for pin, kind in cell["supplies"].items():
            if supplies.setdefault(pin, kind) != kind:
                raise LibertyError(f"supply {pin} is both {supplies[pin]} and {kind}")

    if lvf is not None:
        lvf = _check_lvf(lvf, slews, loads, names, nominal)
    templates = (f"delay_{shape[0]}x{shape[1]}", f"energy_{shape[0]}x{shape[1]}")
    lines = []
    _header(lines, kit, vdd, temp, thresholds, slews, loads, supplies, templates, lvf)
    for name in names:
        _cell(lines, name, nominal["cells"][name], kit, slews, loads, templates, lvf)
    lines.append("}")
    return "\n".join(lines) + "\n"


def write_liberty(nominal, kit, path, cells=None, lvf=None):
    """Write the Liberty file for the nominal results and return its path."""
    text = render_liberty(nominal, kit, cells, lvf)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)

    # Write beside the target and rename, so a reader never sees half a file
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.", suffix=".tmp")
    try:
        with os.fdopen(handle, "w", encoding="utf-8", newline="\n") as stream:
            stream.write(text)
        os.chmod(temporary, 0o644)
        os.replace(temporary, path)
    except BaseException:
        if os.path.exists(temporary):
            os.unlink(temporary)
        raise
    return path
