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

from pilot_skew.kits import get_kit
from pilot_skew.lef import LefError, cell_area
from pilot_skew.liberty import LibertyError, write_liberty

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
READ_SCRIPT = ROOT / "sta" / "read_liberty.tcl"
NAND2 = "sky130_fd_sc_hd__nand2_1"
TOKEN = re.compile(r'"[^"]*"|[{}();:,]|[^\s{}();:,"]+')


# Liberty reader for the checks

class Group:
    def __init__(self, kind, args):
        self.kind = kind
        self.args = args
        self.attributes = {}
        self.complex = {}
        self.groups = []

    def find(self, kind, **attributes):
        return [group for group in self.groups if group.kind == kind
                and all(group.attributes.get(key) == value for key, value in attributes.items())]

    def one(self, kind, **attributes):
        found = self.find(kind, **attributes)
        assert len(found) == 1, f"expected one {kind} {attributes} in {self.kind}, found {len(found)}"
        return found[0]

    def table(self, kind):
        group = self.one(kind)
        rows = [[float(value) for value in row.split(",")] for row in group.complex["values"]]
        index_1 = [float(value) for value in group.complex["index_1"][0].split(",")]
        index_2 = [float(value) for value in group.complex["index_2"][0].split(",")]
        return np.array(rows), np.array(index_1), np.array(index_2)


def _unquote(token):
    return token[1:-1] if token.startswith('"') else token


def _parse_body(tokens, position, group):
    while tokens[position] != "}":
        name = tokens[position]
        position += 1
        if tokens[position] == ":":
            group.attributes[name] = _unquote(tokens[position + 1])
            assert tokens[position + 2] == ";", f"missing ';' after {name}"
            position += 3
            continue

        assert tokens[position] == "(", f"unexpected token after {name}"
        args = []
        position += 1
        while tokens[position] != ")":
            if tokens[position] != ",":
                args.append(_unquote(tokens[position]))
            position += 1
        position += 1
        if tokens[position] == "{":
            child = Group(name, args)
            position = _parse_body(tokens, position + 1, child)
            group.groups.append(child)
        else:
            assert tokens[position] == ";", f"missing ';' after {name}"
            group.complex[name] = args
            position += 1
    return position + 1


def read_liberty(path):
    text = Path(path).read_text()
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S).replace("\\\n", " ")
    tokens = TOKEN.findall(text) + ["}"]
    top = Group("file", [])
    _parse_body(tokens, 0, top)
    return top.one("library")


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
    assert library.attributes["time_unit"] == "1ns"
    assert library.attributes["leakage_power_unit"] == "1nW"
    assert library.complex["capacitive_load_unit"] == ["1", "pf"]

    cell = library.one("cell")
    output = cell.one("pin", direction="output")
    timing = output.one("timing", related_pin="A")
    power = output.one("internal_power", related_pin="A")

    # Hand-converted numbers catch a factor of 1000 in any conversion
    print("checking one delay, load, energy and leakage by hand")
    cell_rise, slews, loads = timing.table("cell_rise")
    assert cell_rise[1, 2] == pytest.approx(0.1505, rel=1e-7)          # 1.505e-10 s
    assert slews[1] == pytest.approx(0.1, rel=1e-7)                    # 1e-10 s
    assert loads[2] == pytest.approx(0.03, rel=1e-7)                   # 3e-14 F
    rise_power, _, _ = power.table("rise_power")
    assert rise_power[2, 1] == pytest.approx(0.003923, rel=1e-7)       # 3.923e-15 J
    leakage = cell.one("leakage_power", when="A&B")
    assert float(leakage.attributes["value"]) == pytest.approx(0.008036, rel=1e-7)   # 8.036e-12 W
    pin_a = [pin for pin in cell.find("pin") if pin.args == ["A"]][0]
    assert float(pin_a.attributes["rise_capacitance"]) == pytest.approx(0.002371, rel=1e-7)

    # Compare every table with the input
    print("checking every table against the input")
    source = nominal["cells"][NAND2]
    for arc in source["arcs"]:
        timing = output.one("timing", related_pin=arc["input"], when=arc["when"])
        power = output.one("internal_power", related_pin=arc["input"], when=arc["when"])
        assert timing.attributes["sdf_cond"] == arc["sdf_cond"]
        assert timing.attributes["timing_sense"] == arc["sense"]
        assert timing.attributes["timing_type"] == "combinational"
        for group, key, group_node, scale in [
            ("cell_rise", "cell_rise", timing, 1e9),
            ("cell_fall", "cell_fall", timing, 1e9),
            ("rise_transition", "rise_transition", timing, 1e9),
            ("fall_transition", "fall_transition", timing, 1e9),
            ("rise_power", "rise_energy", power, 1e12),
            ("fall_power", "fall_energy", power, 1e12),
        ]:
            values, slews, loads = group_node.table(group)
            np.testing.assert_allclose(values, np.array(arc[key]) * scale, rtol=1e-7)
            np.testing.assert_allclose(slews, np.array(nominal["index"]["slew"]) * 1e9, rtol=1e-7)
            np.testing.assert_allclose(loads, np.array(nominal["index"]["load"]) * 1e12, rtol=1e-7)

    # Leakage, capacitance, area
    print("checking leakage, capacitance and area")
    states = {state["when"]: state["power"] for state in source["leakage"]}
    for group in cell.find("leakage_power"):
        assert float(group.attributes["value"]) == pytest.approx(states.pop(group.attributes["when"]) * 1e9, rel=1e-7)
    assert not states
    mean = np.mean([state["power"] for state in source["leakage"]]) * 1e9
    assert float(cell.attributes["cell_leakage_power"]) == pytest.approx(mean, rel=1e-7)
    for pin in cell.find("pin", direction="input"):
        rise = source["capacitance"][pin.args[0]]["rise"] * 1e12
        fall = source["capacitance"][pin.args[0]]["fall"] * 1e12
        assert float(pin.attributes["rise_capacitance"]) == pytest.approx(rise, rel=1e-7)
        assert float(pin.attributes["fall_capacitance"]) == pytest.approx(fall, rel=1e-7)
        assert float(pin.attributes["capacitance"]) == pytest.approx(0.5 * (rise + fall), rel=1e-7)
        assert pin.attributes["related_power_pin"] == "VPWR"
        assert pin.attributes["related_ground_pin"] == "VGND"
    assert float(cell.attributes["area"]) == pytest.approx(1.38 * 2.72, rel=1e-9)
    assert float(output.attributes["max_capacitance"]) == pytest.approx(0.03, rel=1e-7)
    assert output.attributes["function"] == "!(A&B)"


def test_library_header(nominal, sky130, tmp_path):
    print("checking the library header")
    path = write_liberty(nominal, sky130, tmp_path / "small.lib")
    library = read_liberty(path)
    attributes = library.attributes
    assert library.args == [sky130.liberty_name()]
    assert attributes["delay_model"] == "table_lookup"
    assert attributes["current_unit"] == "1mA"
    assert attributes["voltage_unit"] == "1V"
    assert attributes["pulling_resistance_unit"] == "1kohm"
    for edge in ("rise", "fall"):
        assert float(attributes[f"input_threshold_pct_{edge}"]) == 50
        assert float(attributes[f"output_threshold_pct_{edge}"]) == 50
        assert float(attributes[f"slew_lower_threshold_pct_{edge}"]) == 20
        assert float(attributes[f"slew_upper_threshold_pct_{edge}"]) == 80
    assert float(attributes["slew_derate_from_library"]) == 1
    assert float(attributes["nom_voltage"]) == pytest.approx(1.8)
    assert float(attributes["nom_temperature"]) == pytest.approx(25.0)
    assert float(attributes["default_max_transition"]) <= 0.5 * (1 + 1e-9)
    conditions = library.one("operating_conditions")
    assert conditions.args == [attributes["default_operating_conditions"]]
    assert float(conditions.attributes["voltage"]) == pytest.approx(1.8)

    # Supplies
    voltages = {}
    text = path.read_text()
    for pin, level in re.findall(r'voltage_map \("(\w+)", ([^)]+)\);', text):
        voltages[pin] = float(level)
    assert voltages == {"VPWR": 1.8, "VPB": 1.8, "VGND": 0.0, "VNB": 0.0}
    cell = library.one("cell")
    kinds = {pin.args[0]: pin.attributes["pg_type"] for pin in cell.find("pg_pin")}
    assert kinds == nominal["cells"][NAND2]["supplies"]
    assert all(pin.attributes["voltage_name"] == pin.args[0] for pin in cell.find("pg_pin"))

    # Templates and the comment
    delay = library.one("lu_table_template")
    assert delay.attributes["variable_1"] == "input_net_transition"
    assert delay.attributes["variable_2"] == "total_output_net_capacitance"
    energy = library.one("power_lut_template")
    assert energy.attributes["variable_2"] == "total_output_net_capacitance"
    comment = re.search(r"/\*(.*?)\*/", text, flags=re.S).group(1)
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
    names = [cell.args[0] for cell in read_liberty(both).find("cell")]
    assert names == [NAND2, "sky130_fd_sc_hd__nand2_2"]

    # Arc and state order must not change the text
    bodies = re.split(r'\n  cell \("\w+"\) \{\n', both.read_text())[1:]
    bodies = [re.sub(r"area : .*\n", "", body).rstrip("}\n") for body in bodies]
    assert bodies[0] == bodies[1]
    again = write_liberty(nominal, sky130, tmp_path / "again.lib")
    assert again.read_text() == both.read_text()

    only = write_liberty(nominal, sky130, tmp_path / "only.lib", cells=["sky130_fd_sc_hd__nand2_2"])
    assert [cell.args[0] for cell in read_liberty(only).find("cell")] == ["sky130_fd_sc_hd__nand2_2"]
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


def test_yosys_reads_clean(library_file):
    code, lines = run_tool(["yosys", "-p", f"read_liberty -lib {library_file}"])
    problems = [line for line in lines if "ERROR" in line]
    assert not problems, problems
    assert code == 0
    assert any("Imported 1 cell types" in line for line in lines)


def test_sg13g2_supplies(nominal, tmp_path):
    print("checking the sg13g2 supplies")
    kit = get_kit("sg13g2")
    text = write_liberty(sg13g2_nominal(nominal), kit, tmp_path / "sg13g2.lib").read_text()
    assert re.findall(r'voltage_map \("(\w+)", ([^)]+)\);', text) == [("VDD", "1.2"), ("VSS", "0")]
    assert 'related_power_pin : "VDD";' in text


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

    cell = [group for group in read_liberty(path).find("cell") if group.args == ["sky130_fd_sc_hd__inv_1"]][0]
    timing = cell.one("pin", direction="output").one("timing")
    assert "when" not in timing.attributes and "sdf_cond" not in timing.attributes
    assert "when" not in cell.one("pin", direction="output").one("internal_power").attributes

    environment = dict(os.environ, LIBERTY_FILE=str(path))
    code, lines = run_tool(["sta", "-no_init", "-no_splash", "-exit", str(READ_SCRIPT)], environment)
    assert not [line for line in lines if "Warning" in line or "Error" in line], lines
    assert code == 0
    assert any(line.startswith("read_liberty: 2 cells") for line in lines)


@pytest.mark.parametrize("kit_name", ["sky130hd", "sg13g2"])
def test_committed_xor2_arcs_of_both_senses(kit_name):
    kit = get_kit(kit_name)
    library = read_liberty(ROOT / "liberty" / f"{kit.short}_{kit.corner}.lib")
    cell = [group for group in library.find("cell") if group.args == [kit.cell_name("xor2_1")]]
    assert len(cell) == 1
    pin = [group for group in cell[0].find("pin") if group.args == ["X"]][0]
    arcs = {(timing.attributes["related_pin"], timing.attributes["when"]): timing.attributes["timing_sense"]
            for timing in pin.find("timing")}
    print(f"  {kit_name} xor2_1 arcs: {arcs}")
    assert arcs == {("A", "!B"): "positive_unate", ("A", "B"): "negative_unate",
                    ("B", "!A"): "positive_unate", ("B", "A"): "negative_unate"}
