"""Liberty writer tests"""

import copy
import dataclasses
import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty
from liberty.types import EscapedString

from pilot_skew import heldout, lvf, montecarlo
from pilot_skew import nominal as nominal_module
from pilot_skew.chain import Table, read_library
from pilot_skew.kits import get_kit
from pilot_skew.lef import LefError, cell_area
from pilot_skew.liberty import LVF_GROUPS, LibertyError, write_liberty
from pilot_skew.montecarlo import sample_points

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
READ_SCRIPT = ROOT / "sta" / "read_liberty.tcl"
NAND2 = "sky130_fd_sc_hd__nand2_1"

# An NLDM index of five slews and four loads (s, F), and an LVF template of four slews and three loads on it
WIDE_INDEX = {"slew": [1e-11, 5e-11, 1.5e-10, 2.5e-10, 4.5e-10], "load": [5e-16, 2.5e-15, 4.5e-15, 8.5e-15]}
WIDE_POSITIONS = {"slew": (0, 1, 3, 4), "load": (0, 2, 3)}

# Early delay sigmas of the A arc's rising edge in ps, one row a template slew; every other
# table is this one times its own factor
SIGMAS = ((2.0, 3.0, 5.0), (4.0, 6.0, 9.0), (7.0, 11.0, 16.0), (10.0, 15.0, 23.0))


# Liberty reading

def text(value):
    return value.value if isinstance(value, EscapedString) else str(value)


def read_liberty(path):
    library = parse_liberty(Path(path).read_text())
    assert library.group_name == "library", f"{path} holds a {library.group_name} group"
    return library


def find(group, kind, name=None, **attributes):
    """Child groups of one kind, picked by first argument and attribute text."""
    return [child for child in group.get_groups(kind)
            if (name is None or (child.args and text(child.args[0]) == name))
            and all(key in child and text(child[key]) == value for key, value in attributes.items())]


def one(group, kind, name=None, **attributes):
    found = find(group, kind, name, **attributes)
    assert len(found) == 1, f"expected one {kind} {name or ''} {attributes} in {group.group_name}, found {len(found)}"
    return found[0]


def numbers(value):
    """Every item of a quoted list, refused unless each is a number."""
    return [float(item) for item in text(value).split(",")]


def table(group, kind, **attributes):
    """Values, index_1 and index_2 of one table group."""
    found = one(group, kind, **attributes)
    (index_1,), (index_2,) = found["index_1"], found["index_2"]
    rows = [numbers(row) for row in found["values"]]
    return np.array(rows), np.array(numbers(index_1)), np.array(numbers(index_2))


# Fixtures and helpers

@pytest.fixture
def nominal():
    return json.loads((CASES / "nominal_small.json").read_text())


@pytest.fixture
def sky130():
    return get_kit("sky130hd")


def sg13g2_nominal(nominal):
    converted = copy.deepcopy(nominal)
    cell = converted["cells"].pop(NAND2)
    cell["ports"] = ["A", "B", "VDD", "VSS", "Y"]
    cell["supplies"] = {"VDD": "primary_power", "VSS": "primary_ground"}
    converted["cells"]["sg13g2_nand2_1"] = cell
    converted.update(kit="sg13g2", vdd=1.2)
    return converted


@pytest.fixture(params=["sky130hd", "sg13g2"])
def library_file(request, nominal, tmp_path):
    kit = get_kit(request.param)
    if kit.short == "sg13g2":
        nominal = sg13g2_nominal(nominal)
    path = write_liberty(nominal, kit, tmp_path / f"{kit.liberty_name()}.lib")
    print(f"wrote {path.name}")
    return path


def moved_nominal(nominal, grid, index):
    """nominal_small.json taken onto another grid and index, each table interpolated between its own values."""
    moved = copy.deepcopy(nominal)
    moved["grid"], moved["index"] = copy.deepcopy(grid), copy.deepcopy(index)
    for cell in moved["cells"].values():
        for arc in cell["arcs"]:
            for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_energy",
                        "fall_energy"):
                table = Table(tuple(nominal["index"]["slew"]), tuple(nominal["index"]["load"]),
                              tuple(map(tuple, arc[key])))
                arc[key] = [[table.lookup(slew, load) for load in index["load"]] for slew in index["slew"]]
    return moved


def wide_nominal(nominal):
    """nominal_small.json taken onto WIDE_INDEX as its grid and its index."""
    return moved_nominal(nominal, WIDE_INDEX, WIDE_INDEX)


def sigma_factor(quantity, edge, side, related):
    """Factor of one ocv table over SIGMAS, different for every table of both arcs."""
    number = [(name, rise_fall, early_late) for name in LVF_GROUPS for rise_fall in ("rise", "fall")
              for early_late in ("early", "late")].index((quantity, edge, side))
    return 1.0 + 0.25 * number + 0.5 * (related == "B")


def wide_lvf(kit, nominal):
    """LVF of every NAND2 arc on the kit's template, the sigmas SIGMAS times each table's factor."""
    grid = nominal["grid"]
    positions = montecarlo.lvf_positions(kit, grid)
    cells = {}
    for arc in nominal["cells"][NAND2]["arcs"]:
        edges = {}
        for edge in ("rise", "fall"):
            edges[edge] = {}
            for point in sample_points(kit, "lvf", grid):
                i, j = (int(part) for part in point.split("_"))
                value = SIGMAS[positions["slew"].index(i)][positions["load"].index(j)] * 1e-12
                edges[edge][point] = {quantity: {side: value * sigma_factor(quantity, edge, side, arc["input"])
                                                 for side in ("early", "late")} for quantity in LVF_GROUPS}
        cells[(arc["input"], arc["output"], arc["when"])] = {"edges": edges}
    return {"template": {**lvf.template(kit, grid), "points": lvf.template_points(kit, grid)},
            "comment": ["LVF of the Liberty writer's test"], "cells": {NAND2: cells}}


@pytest.fixture
def wide_library(nominal, sky130, tmp_path, monkeypatch):
    """A sky130hd library on WIDE_INDEX whose LVF template is the kit's, patched to four slews and three loads."""
    monkeypatch.setitem(montecarlo.LVF_POSITIONS, "sky130hd", WIDE_POSITIONS)
    wide = wide_nominal(nominal)
    path = write_liberty(wide, sky130, tmp_path / "wide.lib", lvf=wide_lvf(sky130, wide))
    print(f"wrote {path.name} with the LVF template {lvf.template(sky130, wide['grid'])}")
    return path


def run_tool(command, env=None):
    executable = shutil.which(command[0])
    if executable is None:
        pytest.fail(f"{command[0]} is not on PATH")
    print("running:", " ".join(str(part) for part in command))
    result = subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True, timeout=120)
    return result.returncode, (result.stdout + result.stderr).splitlines()


# Cell area

@pytest.mark.parametrize("kit_name, cell, width, height", [
    ("sky130hd", "sky130_fd_sc_hd__nand3_1", 1.84, 2.72),
    ("sg13g2", "sg13g2_nand3_1", 2.4, 3.78),
])
def test_area_from_kit_lef(kit_name, cell, width, height):
    print(f"area of {cell}")
    assert cell_area(get_kit(kit_name), cell) == pytest.approx(width * height, rel=1e-9)


def test_area_missing_cell(sky130):
    print("area of a cell the kit LEF does not hold")
    with pytest.raises(LefError, match="no MACRO"):
        cell_area(sky130, "sky130_fd_sc_hd__nand3_77")


@pytest.mark.parametrize("cell, message", [
    ("garbled_number_1", "garbled SIZE value"),
    ("garbled_form_1", "garbled SIZE"),
    ("missing_size_1", "has no SIZE"),
    ("zero_width_1", "out of range"),
    ("CellKind", "no MACRO"),
    ("absent_1", "no MACRO"),
])
def test_area_bad_lef(sky130, cell, message):
    print(f"area of {cell} in the garbled LEF")
    kit = dataclasses.replace(sky130, lef=str(CASES / "lef_garbled.lef"), prefix="")
    assert cell_area(kit, "good_1") == pytest.approx(1.38 * 2.72)
    with pytest.raises(LefError, match=message):
        cell_area(kit, cell)


# Units and table layout

def test_values_in_liberty_units(nominal, sky130, tmp_path):
    print("writing nominal_small.json and reading the numbers back")
    library = read_liberty(write_liberty(nominal, sky130, tmp_path / "small.lib"))
    assert text(library["time_unit"]) == "1ns"
    assert text(library["leakage_power_unit"]) == "1nW"
    assert [text(value) for value in library["capacitive_load_unit"]] == ["1", "pf"]

    cell = one(library, "cell")
    output = one(cell, "pin", direction="output")
    timing = one(output, "timing", related_pin="A")
    power = one(output, "internal_power", related_pin="A")

    # Hand-converted numbers catch a factor of 1000 in any conversion
    print("checking one delay, load, energy and leakage by hand")
    cell_rise, slews, loads = table(timing, "cell_rise")
    assert cell_rise[1, 2] == pytest.approx(0.1505, rel=1e-7)          # 1.505e-10 s
    assert slews[1] == pytest.approx(0.1, rel=1e-7)                    # 1e-10 s
    assert loads[2] == pytest.approx(0.03, rel=1e-7)                   # 3e-14 F
    rise_power, _, _ = table(power, "rise_power")
    assert rise_power[2, 1] == pytest.approx(0.003923, rel=1e-7)       # 3.923e-15 J
    leakage = one(cell, "leakage_power", when="A&B")
    assert float(leakage["value"]) == pytest.approx(0.008036, rel=1e-7)   # 8.036e-12 W
    pin_a = one(cell, "pin", "A")
    assert float(pin_a["rise_capacitance"]) == pytest.approx(0.002371, rel=1e-7)

    # Compare every table with the input
    print("checking every table against the input")
    source = nominal["cells"][NAND2]
    for arc in source["arcs"]:
        timing = one(output, "timing", related_pin=arc["input"], when=arc["when"])
        power = one(output, "internal_power", related_pin=arc["input"], when=arc["when"])
        assert text(timing["sdf_cond"]) == arc["sdf_cond"]
        assert text(timing["timing_sense"]) == arc["sense"]
        assert text(timing["timing_type"]) == "combinational"
        for group, key, group_node, scale in [
            ("cell_rise", "cell_rise", timing, 1e9),
            ("cell_fall", "cell_fall", timing, 1e9),
            ("rise_transition", "rise_transition", timing, 1e9),
            ("fall_transition", "fall_transition", timing, 1e9),
            ("rise_power", "rise_energy", power, 1e12),
            ("fall_power", "fall_energy", power, 1e12),
        ]:
            values, slews, loads = table(group_node, group)
            np.testing.assert_allclose(values, np.array(arc[key]) * scale, rtol=1e-7)
            np.testing.assert_allclose(slews, np.array(nominal["index"]["slew"]) * 1e9, rtol=1e-7)
            np.testing.assert_allclose(loads, np.array(nominal["index"]["load"]) * 1e12, rtol=1e-7)

    # Leakage, capacitance, area
    print("checking leakage, capacitance and area")
    states = {state["when"]: state["power"] for state in source["leakage"]}
    for group in find(cell, "leakage_power"):
        assert float(group["value"]) == pytest.approx(states.pop(text(group["when"])) * 1e9, rel=1e-7)
    assert not states
    mean = np.mean([state["power"] for state in source["leakage"]]) * 1e9
    assert float(cell["cell_leakage_power"]) == pytest.approx(mean, rel=1e-7)
    for pin in find(cell, "pin", direction="input"):
        rise = source["capacitance"][text(pin.args[0])]["rise"] * 1e12
        fall = source["capacitance"][text(pin.args[0])]["fall"] * 1e12
        assert float(pin["rise_capacitance"]) == pytest.approx(rise, rel=1e-7)
        assert float(pin["fall_capacitance"]) == pytest.approx(fall, rel=1e-7)
        assert float(pin["capacitance"]) == pytest.approx(0.5 * (rise + fall), rel=1e-7)
        assert text(pin["related_power_pin"]) == "VPWR"
        assert text(pin["related_ground_pin"]) == "VGND"
    assert float(cell["area"]) == pytest.approx(1.38 * 2.72, rel=1e-9)
    assert float(output["max_capacitance"]) == pytest.approx(0.03, rel=1e-7)
    assert text(output["function"]) == "!(A&B)"


def test_library_header(nominal, sky130, tmp_path):
    print("checking the library header")
    path = write_liberty(nominal, sky130, tmp_path / "small.lib")
    library = read_liberty(path)
    assert [text(value) for value in library.args] == [sky130.liberty_name()]
    assert text(library["delay_model"]) == "table_lookup"
    assert text(library["current_unit"]) == "1mA"
    assert text(library["voltage_unit"]) == "1V"
    assert text(library["pulling_resistance_unit"]) == "1kohm"
    for edge in ("rise", "fall"):
        assert float(library[f"input_threshold_pct_{edge}"]) == 50
        assert float(library[f"output_threshold_pct_{edge}"]) == 50
        assert float(library[f"slew_lower_threshold_pct_{edge}"]) == 20
        assert float(library[f"slew_upper_threshold_pct_{edge}"]) == 80
    assert float(library["slew_derate_from_library"]) == 1
    assert float(library["nom_voltage"]) == pytest.approx(1.8)
    assert float(library["nom_temperature"]) == pytest.approx(25.0)
    assert float(library["default_max_transition"]) <= 0.5 * (1 + 1e-9)
    conditions = one(library, "operating_conditions")
    assert [text(value) for value in conditions.args] == [text(library["default_operating_conditions"])]
    assert float(conditions["voltage"]) == pytest.approx(1.8)

    # Supplies
    voltages = {}
    for pin, level in library.get_attributes("voltage_map"):
        voltages[text(pin)] = float(level)
    assert voltages == {"VPWR": 1.8, "VPB": 1.8, "VGND": 0.0, "VNB": 0.0}
    cell = one(library, "cell")
    kinds = {text(pin.args[0]): text(pin["pg_type"]) for pin in find(cell, "pg_pin")}
    assert kinds == nominal["cells"][NAND2]["supplies"]
    assert all(text(pin["voltage_name"]) == text(pin.args[0]) for pin in find(cell, "pg_pin"))

    # Templates
    delay = one(library, "lu_table_template")
    assert text(delay["variable_1"]) == "input_net_transition"
    assert text(delay["variable_2"]) == "total_output_net_capacitance"
    energy = one(library, "power_lut_template")
    assert text(energy["variable_2"]) == "total_output_net_capacitance"

    # Read the comment from the text, because liberty-parser drops comments
    comment = re.search(r"/\*(.*?)\*/", path.read_text(), flags=re.S).group(1)
    assert "pilot-skew" in comment and "ngspice" in comment
    assert "50 %" in comment and "20 %" in comment and "80 %" in comment


# Cell selection and order

def test_cell_selection_and_order(nominal, sky130, tmp_path):
    print("checking cell order and the cells option")
    original = nominal["cells"][NAND2]
    shuffled = copy.deepcopy(original)
    shuffled["arcs"].reverse()
    shuffled["leakage"].reverse()
    nominal["cells"] = {"sky130_fd_sc_hd__nand2_2": shuffled, NAND2: original}

    both = write_liberty(nominal, sky130, tmp_path / "both.lib")
    cells = find(read_liberty(both), "cell")
    names = [text(cell.args[0]) for cell in cells]
    assert names == [NAND2, "sky130_fd_sc_hd__nand2_2"]

    # Arc and state order must not change the cell, name and area aside
    bodies = []
    for cell in cells:
        body = copy.deepcopy(cell)
        body.args = []
        del body["area"]
        bodies.append(str(body))
    assert bodies[0] == bodies[1]
    again = write_liberty(nominal, sky130, tmp_path / "again.lib")
    assert again.read_text() == both.read_text()

    only = write_liberty(nominal, sky130, tmp_path / "only.lib", cells=["sky130_fd_sc_hd__nand2_2"])
    assert [text(cell.args[0]) for cell in find(read_liberty(only), "cell")] == ["sky130_fd_sc_hd__nand2_2"]
    assert NAND2 not in only.read_text()

    with pytest.raises(LibertyError, match="not in the nominal"):
        write_liberty(nominal, sky130, tmp_path / "none.lib", cells=["sky130_fd_sc_hd__nand3_1"])
    assert not (tmp_path / "none.lib").exists()


# Readers

def test_opensta_reads_clean(library_file):
    environment = dict(os.environ, LIBERTY_FILE=str(library_file))
    code, lines = run_tool(["sta", "-no_init", "-no_splash", "-exit", str(READ_SCRIPT)], environment)
    print("\n".join(lines))
    problems = [line for line in lines if "Warning" in line or "Error" in line]
    assert not problems, problems
    assert code == 0
    assert any(line.startswith("read_liberty: 1 cells") for line in lines)


def test_opensta_reads_an_lvf_template_of_four_slews_and_three_loads(wide_library):
    library = read_liberty(wide_library)
    slews = [WIDE_INDEX["slew"][i] * 1e9 for i in WIDE_POSITIONS["slew"]]
    loads = [WIDE_INDEX["load"][j] * 1e12 for j in WIDE_POSITIONS["load"]]

    # the template is named from its size and lies on the kit's positions
    template = one(library, "lu_table_template", "lvf_4x3")
    print(f"  lvf_4x3: index_1 {text(template['index_1'][0])}, index_2 {text(template['index_2'][0])}")
    assert numbers(template["index_1"][0]) == pytest.approx(slews, rel=1e-12)
    assert numbers(template["index_2"][0]) == pytest.approx(loads, rel=1e-12)
    assert text(template["variable_1"]) == "input_net_transition"
    assert text(template["variable_2"]) == "total_output_net_capacitance"

    # check every ocv table's template, indices and values
    output = one(one(library, "cell"), "pin", direction="output")
    checked = 0
    for timing in find(output, "timing"):
        related = text(timing["related_pin"])
        for quantity, groups in LVF_GROUPS.items():
            for edge, group in groups.items():
                for side in ("early", "late"):
                    values, index_1, index_2 = table(timing, group, sigma_type=side)
                    assert text(one(timing, group, sigma_type=side).args[0]) == "lvf_4x3"
                    assert index_1 == pytest.approx(slews, rel=1e-12)
                    assert index_2 == pytest.approx(loads, rel=1e-12)
                    expected = np.array(SIGMAS) * 1e-3 * sigma_factor(quantity, edge, side, related)
                    np.testing.assert_allclose(values, expected, rtol=1e-12)
                    checked += 1
    print(f"  {checked} ocv tables of 4 x 3 values match")
    assert checked == 16

    environment = dict(os.environ, LIBERTY_FILE=str(wide_library))
    code, lines = run_tool(["sta", "-no_init", "-no_splash", "-exit", str(READ_SCRIPT)], environment)
    print("\n".join(lines))
    problems = [line for line in lines if "Warning" in line or "Error" in line]
    assert not problems, problems
    assert code == 0
    assert any(line.startswith("read_liberty: 1 cells") for line in lines)


# An NLDM index with points added between grid points

# grid positions that sky130hd's NLDM index gains in these tests, and the kit's
# template as the template study chose it (LVF template, sky130hd)
ADDED = {"slew": (7.5, 8.5), "load": (0.5, 2.5)}
TEMPLATE_POSITIONS = {"slew": (0, 5, 6, 7, 8, 9), "load": (0, 2, 3, 4, 5, 9)}


def point_sigma(point, quantity, edge, side, related):
    """A sigma of its own at every grid point 'i_j' and in every table, in s."""
    i, j = (int(part) for part in point.split("_"))
    return (1.0 + i + 0.01 * (1 + j)) * 1e-12 * sigma_factor(quantity, edge, side, related)


@pytest.fixture
def added_index(nominal, sky130, monkeypatch):
    """nominal_small.json on sky130hd's grid and on its index with ADDED, and LVF on the kit's own template."""
    monkeypatch.setitem(montecarlo.LVF_POSITIONS, "sky130hd", TEMPLATE_POSITIONS)
    monkeypatch.setitem(nominal_module.ADDED, "sky130hd", ADDED)
    grid, index = nominal_module.grid_of(sky130), nominal_module.index_of(sky130)
    moved = moved_nominal(nominal, grid, index)
    cells = {}
    for arc in moved["cells"][NAND2]["arcs"]:
        edges = {edge: {point: {quantity: {side: point_sigma(point, quantity, edge, side, arc["input"])
                                           for side in ("early", "late")} for quantity in LVF_GROUPS}
                        for point in sample_points(sky130, "lvf", grid)} for edge in ("rise", "fall")}
        cells[(arc["input"], arc["output"], arc["when"])] = {"edges": edges}
    data = {"template": {**lvf.template(sky130, grid), "points": lvf.template_points(sky130, grid)},
            "comment": ["LVF of the Liberty writer's test"], "cells": {NAND2: cells}}
    return moved, data


def test_sigma_tables_are_named_on_the_grid_of_an_index_with_added_points(added_index, sky130, tmp_path):
    moved, data = added_index
    print(f"  index of {len(moved['index']['slew'])} slews and {len(moved['index']['load'])} loads, "
          f"template points {data['template']['points'][-1]}")
    assert (len(moved["index"]["slew"]), len(moved["index"]["load"])) == (12, 12)
    library = read_liberty(write_liberty(moved, sky130, tmp_path / "added.lib", lvf=data))

    # the NLDM tables hold every index point, and the template the grid's own points
    slews = [moved["grid"]["slew"][i] * 1e9 for i in TEMPLATE_POSITIONS["slew"]]
    loads = [moved["grid"]["load"][j] * 1e12 for j in TEMPLATE_POSITIONS["load"]]
    template = one(library, "lu_table_template", "lvf_6x6")
    assert numbers(template["index_1"][0]) == pytest.approx(slews, rel=1e-7)
    assert numbers(template["index_2"][0]) == pytest.approx(loads, rel=1e-7)
    output = one(one(library, "cell"), "pin", direction="output")
    checked = 0
    for timing in find(output, "timing"):
        related = text(timing["related_pin"])
        assert table(timing, "cell_rise")[0].shape == (12, 12)

        # every ocv table read back holds the sigma of its grid point at each place
        for quantity, groups in LVF_GROUPS.items():
            for edge, group in groups.items():
                for side in ("early", "late"):
                    values, index_1, index_2 = table(timing, group, sigma_type=side)
                    assert index_1 == pytest.approx(slews, rel=1e-7) and index_2 == pytest.approx(loads, rel=1e-7)
                    expected = [[point_sigma(f"{i}_{j}", quantity, edge, side, related) * 1e9
                                 for j in TEMPLATE_POSITIONS["load"]] for i in TEMPLATE_POSITIONS["slew"]]
                    np.testing.assert_allclose(values, expected, rtol=1e-7)
                    checked += 1
    print(f"  {checked} ocv tables of 6 x 6 values match their grid points")
    assert checked == 16


def _points_dropped(template, index):
    del template["points"]


def _points_short(template, index):
    template["points"] = template["points"][:-1]


def _point_twice(template, index):
    template["points"][1][0] = template["points"][0][0]


def _point_unnamed(template, index):
    template["points"][2][3] = 5


def _slew_off_the_index(template, index):
    template["slew"][1] *= 1.001


def _points_on_the_index(template, index):
    # the template's positions on the NLDM index, as the writer named the points before the grid
    template["points"] = [[f"{index['slew'].index(slew)}_{index['load'].index(load)}" for load in template["load"]]
                          for slew in template["slew"]]


TEMPLATE_DAMAGE = {
    "no point names": (_points_dropped, "lvf template: missing 'points'"),
    "a row of names short": (_points_short, "must name each of its 6 x 6 points"),
    "a name twice": (_point_twice, "name a point twice"),
    "a name not text": (_point_unnamed, "must name each of its 6 x 6 points"),
    "a slew off the index": (_slew_off_the_index, "is not a rising subset of the NLDM index"),
    "names of index positions": (_points_on_the_index, "missing '0_6'"),
}


@pytest.mark.parametrize("case", list(TEMPLATE_DAMAGE))
def test_lvf_template_without_its_point_names_is_refused(added_index, sky130, tmp_path, case):
    moved, data = added_index
    damage, message = TEMPLATE_DAMAGE[case]
    data = copy.deepcopy(data)
    damage(data["template"], moved["index"])
    target = tmp_path / "damaged.lib"
    with pytest.raises(LibertyError, match=message) as error:
        write_liberty(moved, sky130, target, lvf=data)
    print(f"  {case}: {error.value}")
    assert not target.exists()


# Worked by hand on SIGMAS in ns at template slews 0.01, 0.05, 0.25, 0.45 ns and loads 0.0005,
# 0.0045, 0.0085 pF, as OpenSTA interpolates between the index values
WIDE_LOOKUPS = {
    # fractions 1/2 and 1/2 between 0.004, 0.006, 0.007 and 0.011
    "off grid, inner slew interval": (0.15, 0.0025, 0.007),
    # fractions 3/4 and 3/4: 1/16 * 0.011 + 3/16 * 0.016 + 3/16 * 0.015 + 9/16 * 0.023
    "off grid, last interval of both": (0.4, 0.0075, 0.0194375),
}


def test_gate_lookup_of_the_written_lvf_tables(wide_library):
    arc = [arc for arc in read_library(wide_library)[NAND2].arcs if arc.input == "A"][0]
    early = arc.sigmas[("ocv_sigma_cell_rise", "early")]
    print(f"  A rise early delay sigma: slews {early.slews}, loads {early.loads}")
    for case, (slew, load, expected) in WIDE_LOOKUPS.items():
        value = early.lookup(slew, load)
        print(f"  {case}: ({slew}, {load}) gives {value:.8g} ns, by hand {expected}")
        assert value == pytest.approx(expected, rel=1e-12)

    # a template point gives the stored value exactly, the last corner included
    for slew, load, row, column in ((0.25, 0.0045, 2, 1), (0.45, 0.0085, 3, 2)):
        value = early.lookup(slew, load)
        print(f"  template point ({slew}, {load}): {value!r}, stored {early.values[row][column]!r}")
        assert value == early.values[row][column] == SIGMAS[row][column] * 1e-3

    # the held-out gate reads the same tables in seconds and farads
    tables = heldout.arc_tables(arc, "wide library A_Y_B1")
    found = tables[("delay", "rise")]["early"].lookup(0.4e-9, 0.0075e-12)
    print(f"  held-out gate at (0.4 ns, 0.0075 pF): {found:.8g} s")
    assert found == pytest.approx(0.0194375e-9, rel=1e-12)


def test_yosys_reads_clean(library_file):
    code, lines = run_tool(["yosys", "-p", f"read_liberty -lib {library_file}"])
    problems = [line for line in lines if "ERROR" in line]
    assert not problems, problems
    assert code == 0
    assert any("Imported 1 cell types" in line for line in lines)


def test_sg13g2_supplies(nominal, tmp_path):
    print("checking the sg13g2 supplies")
    kit = get_kit("sg13g2")
    library = read_liberty(write_liberty(sg13g2_nominal(nominal), kit, tmp_path / "sg13g2.lib"))
    supplies = [(text(pin), text(level)) for pin, level in library.get_attributes("voltage_map")]
    assert supplies == [("VDD", "1.2"), ("VSS", "0")]
    pins = find(one(library, "cell"), "pin")
    assert pins and {text(pin["related_power_pin"]) for pin in pins} == {"VDD"}


# Errors

def _drop_table(cell):
    del cell["arcs"][0]["cell_fall"]


def _drop_row(cell):
    cell["arcs"][1]["rise_transition"].pop()


def _drop_column(cell):
    for row in cell["arcs"][0]["fall_energy"]:
        row.pop()


def _ragged(cell):
    cell["arcs"][0]["cell_rise"][2].append(1e-10)


def _nan(cell):
    cell["arcs"][1]["cell_rise"][1][1] = float("nan")


def _infinite_leakage(cell):
    cell["leakage"][2]["power"] = float("inf")


def _no_arcs(cell):
    cell["arcs"] = []


@pytest.mark.parametrize("damage, message", [
    pytest.param(_drop_table, "missing 'cell_fall'", id="missing_table"),
    pytest.param(_drop_row, "does not match the index", id="missing_row"),
    pytest.param(_drop_column, "does not match the index", id="missing_column"),
    pytest.param(_ragged, "not a numeric table|does not match", id="ragged"),
    pytest.param(_nan, "non-finite", id="nan"),
    pytest.param(_infinite_leakage, "non-finite", id="infinite_leakage"),
    pytest.param(_no_arcs, "no timing arcs", id="no_arcs"),
])
def test_errors_leave_no_file(nominal, sky130, tmp_path, damage, message):
    print(f"checking that {damage.__name__.strip('_')} raises LibertyError")
    target = tmp_path / "small.lib"
    damaged = copy.deepcopy(nominal)
    damage(damaged["cells"][NAND2])
    with pytest.raises(LibertyError, match=message):
        write_liberty(damaged, sky130, target)
    assert list(tmp_path.iterdir()) == []

    # A good file from before must stay as it was
    write_liberty(nominal, sky130, target)
    before = target.read_text()
    with pytest.raises(LibertyError):
        write_liberty(damaged, sky130, target)
    assert target.read_text() == before
    assert list(tmp_path.iterdir()) == [target]


def test_kit_mismatch(nominal, tmp_path):
    print("checking that results of another kit are refused")
    with pytest.raises(LibertyError, match="not 'sg13g2'"):
        write_liberty(nominal, get_kit("sg13g2"), tmp_path / "wrong.lib")
    assert list(tmp_path.iterdir()) == []


def test_one_input_cell(nominal, sky130, tmp_path):
    print("checking a one-input cell beside nand2_1")
    inverter = copy.deepcopy(nominal["cells"][NAND2])
    arc = inverter["arcs"][0]
    arc.update(when="", sdf_cond="")
    inverter.update(
        ports=["A", "VGND", "VNB", "VPB", "VPWR", "Y"], inputs=["A"], function={"Y": "!A"},
        capacitance={"A": inverter["capacitance"]["A"]}, arcs=[arc],
        leakage=[{"when": "!A", "power": 4.41e-13}, {"when": "A", "power": 1.262e-12}],
    )
    nominal["cells"]["sky130_fd_sc_hd__inv_1"] = inverter
    path = write_liberty(nominal, sky130, tmp_path / "two.lib")

    cell = one(read_liberty(path), "cell", "sky130_fd_sc_hd__inv_1")
    output = one(cell, "pin", direction="output")
    timing = one(output, "timing")
    assert "when" not in timing and "sdf_cond" not in timing
    assert "when" not in one(output, "internal_power")

    environment = dict(os.environ, LIBERTY_FILE=str(path))
    code, lines = run_tool(["sta", "-no_init", "-no_splash", "-exit", str(READ_SCRIPT)], environment)
    assert not [line for line in lines if "Warning" in line or "Error" in line], lines
    assert code == 0
    assert any(line.startswith("read_liberty: 2 cells") for line in lines)


@pytest.mark.parametrize("kit_name", ["sky130hd", "sg13g2"])
def test_committed_xor2_arcs_of_both_senses(kit_name):
    kit = get_kit(kit_name)
    library = read_liberty(ROOT / "liberty" / f"{kit.short}_{kit.corner}.lib")
    cell = find(library, "cell", kit.cell_name("xor2_1"))
    assert len(cell) == 1
    pin = one(cell[0], "pin", "X")
    arcs = {(text(timing["related_pin"]), text(timing["when"])): text(timing["timing_sense"])
            for timing in find(pin, "timing")}
    print(f"  {kit_name} xor2_1 arcs: {arcs}")
    assert arcs == {("A", "!B"): "positive_unate", ("A", "B"): "negative_unate",
                    ("B", "!A"): "positive_unate", ("B", "A"): "negative_unate"}
