"""Mapping and timing tests"""

import copy
import json
import os
import re
import shutil
from pathlib import Path

import pytest

from pilot_skew import cli, mapping
from pilot_skew import nominal as nominal_module
from pilot_skew.kits import get_kit
from pilot_skew.liberty import write_liberty
from pilot_skew.mapping import MappingError, map_design, netlist_cells, parse_timing
from pilot_skew.nominal import grid_of

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
ADDER = CASES / "adder4.v"
KITS = ("sky130hd", "sg13g2")
CELLS = ("inv_1", "buf_1", "nand3_1", "nor2_1", "a21oi_1", "mux2_1", "xor2_1")
ADDER_INPUTS = {f"{name}[{bit}]" for name in "ab" for bit in range(4)} | {"cin"}


def built_library(kit):
    """The committed library, which signoff's rebuilt check holds equal to the built one."""
    folder = Path(os.environ.get("PILOT_SKEW_LIBERTY_DIR", ROOT / "liberty"))
    path = folder / f"{kit.short}_{kit.corner}.lib"
    if not path.is_file():
        pytest.fail(f"{path} is missing: point PILOT_SKEW_LIBERTY_DIR at a written library")
    return path


def inverter_library(folder):
    """A one-cell library written from nominal_small.json."""
    nominal = json.loads((CASES / "nominal_small.json").read_text())
    cell = nominal["cells"].pop("sky130_fd_sc_hd__nand2_1")
    arc = copy.deepcopy(cell["arcs"][0])
    arc.update(when="", sdf_cond="")
    cell.update(ports=["A", "VGND", "VNB", "VPB", "VPWR", "Y"], inputs=["A"],
                function={"Y": "!A"}, capacitance={"A": cell["capacitance"]["A"]}, arcs=[arc],
                leakage=[{"when": "!A", "power": 4.41e-13}, {"when": "A", "power": 1.262e-12}])
    nominal["cells"] = {"sky130_fd_sc_hd__inv_1": cell}
    return write_liberty(nominal, get_kit("sky130hd"), Path(folder) / "inverter.lib")


@pytest.fixture(scope="module")
def mapped(tmp_path_factory):
    build = tmp_path_factory.mktemp("build")
    results = {}
    for name in KITS:
        kit = get_kit(name)
        library = built_library(kit)
        print(f"mapping adder4 onto {library}")
        results[name] = map_design(kit, library, ADDER, "adder4", build / kit.short / "paths")
    return build, results


# Adder on the written libraries

@pytest.mark.parametrize("kit_name", KITS)
def test_adder_maps(mapped, kit_name):
    build, results = mapped
    kit = get_kit(kit_name)
    result = results[kit_name]
    print(f"{kit_name}: cells {result['cells']}")

    # Check every cell against the library
    library = mapping.library_cells(result["liberty"])
    assert {kit.cell_name(cell) for cell in CELLS} <= library
    assert set(result["cells"]) <= library
    assert all(count > 0 for count in result["cells"].values())

    # Count the instances of the netlist
    text = Path(result["netlist"]).read_text()
    instances = len(re.findall(r"^  \);$", text, flags=re.M))
    print(f"{kit_name}: {instances} instances in {Path(result['netlist']).name}")
    assert sum(result["cells"].values()) == instances == result["instances"]
    assert "$" not in text

    # Compare the written record
    written = json.loads((build / kit.short / "paths" / "mapping.json").read_text())
    assert written == result
    assert written["kit"] == kit.short and written["top"] == "adder4"
    assert written["versions"]["sta"] and written["versions"]["yosys"].startswith("Yosys")


@pytest.mark.parametrize("kit_name", KITS)
def test_adder_timing(mapped, kit_name):
    build, results = mapped
    result = results[kit_name]
    worst = result["worst_path"]
    print(f"{kit_name}: {worst['start']} to {worst['end']} at {worst['arrival_ns']} ns, "
          f"slew {result['input_slew_ns']} ns, load {result['output_load_pf']} pF")
    assert worst["start"] in ADDER_INPUTS and "input port" in worst["start_kind"]
    assert worst["end"] in ("sum[3]", "cout") and "output port" in worst["end_kind"]
    assert 0.0 < worst["arrival_ns"] < 10.0
    assert worst["arrival_ns"] == max(path["arrival_ns"] for path in result["paths"])
    assert {path["end"] for path in result["paths"]} == {"sum[0]", "sum[1]", "sum[2]", "sum[3]", "cout"}

    # Search the log for complaints
    log = (Path(result["netlist"]).parent / "sta.log").read_text()
    assert not [line for line in log.splitlines() if "Warning" in line or "Error" in line]
    grid = grid_of(get_kit(kit_name))
    assert result["input_slew_ns"] in [slew * 1e9 for slew in grid["slew"]]
    assert result["output_load_pf"] in [load * 1e12 for load in grid["load"]]


@pytest.mark.parametrize("kit_name", KITS)
def test_stated_conditions_stay_on_the_grid_when_the_index_gains_points(kit_name, monkeypatch):
    kit = get_kit(kit_name)
    grid = grid_of(kit)
    before = mapping.stated_conditions(kit)
    assert before == (grid["slew"][4] * 1e9, grid["load"][4] * 1e12)

    # added points move the middle of the index, never the stated slew and load
    monkeypatch.setitem(nominal_module.ADDED, kit.short, {"slew": (7.5, 8.5), "load": (0.5, 2.5)})
    index = nominal_module.index_of(kit)
    middle = (index["slew"][(len(index["slew"]) - 1) // 2] * 1e9, index["load"][(len(index["load"]) - 1) // 2] * 1e12)
    print(f"  {kit.short}: {before[0]:.4g} ns and {before[1]:.4g} pF, the index's middle {middle}")
    assert middle != before
    assert mapping.stated_conditions(kit) == before


def test_mapping_lines(mapped):
    build, results = mapped
    print("writing the report lines")
    lines = mapping.mapping_lines(build, KITS)
    print("\n".join(lines))
    text = "\n".join(lines)
    for name, result in results.items():
        assert get_kit(name).library in text
        for cell, count in result["cells"].items():
            assert f"| {cell} | {count} |" in lines
        assert f"{result['worst_path']['arrival_ns']:.4f} ns" in text
        assert Path(result["liberty"]).name in text


def test_paths_stage(mapped, tmp_path):
    print("running the paths stage for sg13g2")
    kit = get_kit("sg13g2")
    (tmp_path / "liberty").mkdir()
    shutil.copy(built_library(kit), tmp_path / "liberty")
    assert cli.main(["paths", "--kit", "sg13g2", "--build", str(tmp_path)]) == 0
    written = json.loads((tmp_path / "sg13g2" / "paths" / "mapping.json").read_text())
    assert written["cells"] == mapped[1]["sg13g2"]["cells"]


def test_paths_stage_without_library(tmp_path, capsys):
    print("running the paths stage with no written library")
    assert cli.main(["paths", "--kit", "sky130hd", "--build", str(tmp_path)]) == 1
    assert "sky130hd_tt.lib is missing" in capsys.readouterr().err


# Failures of the flow

def test_missing_library(tmp_path):
    print("mapping onto a missing library")
    with pytest.raises(MappingError, match="Liberty file .*absent.lib is missing"):
        map_design(get_kit("sky130hd"), tmp_path / "absent.lib", ADDER, "adder4", tmp_path)


def test_missing_verilog(tmp_path):
    print("mapping a missing Verilog file")
    library = inverter_library(tmp_path)
    with pytest.raises(MappingError, match="Verilog file .*absent.v is missing"):
        map_design(get_kit("sky130hd"), library, tmp_path / "absent.v", "adder4", tmp_path)


def test_garbled_verilog(tmp_path):
    print("mapping mapping_garbled.v over an earlier record")
    library = inverter_library(tmp_path)
    (tmp_path / "mapping.json").write_text("{}")
    with pytest.raises(MappingError, match="yosys exited with status 1(.|\n)*syntax error"):
        map_design(get_kit("sky130hd"), library, CASES / "mapping_garbled.v", "adder4", tmp_path)
    assert not (tmp_path / "mapping.json").exists()


def test_library_cells(tmp_path):
    library = inverter_library(tmp_path)
    cells = mapping.library_cells(library)
    print(f"cells of {library.name}: {sorted(cells)}")
    assert cells == {"sky130_fd_sc_hd__inv_1"}


def line_of(text, part):
    return text[:text.index(part)].count("\n") + 1


# Damage to the inverter library, and the message it must raise
GARBLED_LIBRARIES = {
    "a missing colon": (
        lambda text: text.replace('direction : "input";', 'direction "input";', 1),
        lambda text: f"cannot parse .* at line {line_of(text, 'direction')}:"),
    "a cut-off file": (lambda text: text[:len(text) // 2], lambda text: "cannot parse .* at line"),
    "a word before the library": (
        lambda text: "junk " + text,
        lambda text: f"cannot parse .* at line {line_of(text, 'library (')}:"),
    "two libraries": (lambda text: text + text,
                      lambda text: "cannot parse .*exactly one top group"),
    "a cell group as the top": (lambda text: 'cell ("lone") { area : 1; }\n',
                                lambda text: "holds a cell group, not a library"),
    "no cells": (lambda text: 'library ("empty") { time_unit : "1ns"; }\n',
                 lambda text: "holds no cells"),
    "a cell of two names": (
        lambda text: text.replace('cell ("sky130_fd_sc_hd__inv_1")',
                                  'cell ("sky130_fd_sc_hd__inv_1", "other")', 1),
        lambda text: "a cell group has 2 names"),
    "bytes that are not text": (lambda text: "\udcff", lambda text: "cannot parse"),
}


@pytest.mark.parametrize("case", list(GARBLED_LIBRARIES))
def test_garbled_library_fails(tmp_path, case):
    damage, message = GARBLED_LIBRARIES[case]
    text = inverter_library(tmp_path).read_text()
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(damage(text), errors="surrogateescape")
    with pytest.raises(MappingError, match=message(text)) as error:
        mapping.library_cells(garbled)
    print(f"{case}: {error.value}")


def test_missing_library_cells(tmp_path):
    print("reading the cells of a missing library")
    with pytest.raises(MappingError, match="Liberty file .*absent.lib is missing"):
        mapping.library_cells(tmp_path / "absent.lib")


def test_garbled_library_over_an_earlier_record(tmp_path):
    print("mapping onto a garbled library over an earlier record")
    library = tmp_path / "garbled.lib"
    library.write_text(inverter_library(tmp_path).read_text().replace("{", "(", 3))
    (tmp_path / "mapping.json").write_text("{}")
    with pytest.raises(MappingError, match="cannot parse .*garbled.lib"):
        map_design(get_kit("sky130hd"), library, ADDER, "adder4", tmp_path)
    assert not (tmp_path / "mapping.json").exists()


def test_library_too_small(tmp_path):
    print("mapping onto a library with only an inverter")
    library = inverter_library(tmp_path)
    with pytest.raises(MappingError, match="yosys exited(.|\n)*only 1 cell classes"):
        map_design(get_kit("sky130hd"), library, ADDER, "adder4", tmp_path)
    assert not (tmp_path / "mapping.json").exists()


def test_tools_missing(tmp_path, monkeypatch):
    print("mapping with no tools on PATH")
    library = inverter_library(tmp_path)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MappingError, match="yosys is not on PATH"):
        map_design(get_kit("sky130hd"), library, ADDER, "adder4", tmp_path)


# Netlist reader

@pytest.fixture
def netlist():
    return (CASES / "mapping_netlist.v").read_text()


def test_netlist_counts(netlist):
    print("counting the cells of mapping_netlist.v")
    counts = netlist_cells(netlist, "half_adder")
    assert counts == {"sky130_fd_sc_hd__inv_1": 2, "sky130_fd_sc_hd__nor2_1": 1,
                      "sky130_fd_sc_hd__xor2_1": 1}
    kit = get_kit("sky130hd")
    names = {kit.cell_name(cell) for cell in CELLS}
    mapping.check_cells(counts, names, kit)

    # Refuse another kit's cells
    with pytest.raises(MappingError, match="do not belong to kit sg13g2"):
        mapping.check_cells(counts, names, get_kit("sg13g2"))


@pytest.mark.parametrize("old, new, message", [
    ("sky130_fd_sc_hd__nor2_1 _5_", "\\$_AND_  _5_", "unmapped internal cells"),
    ("sky130_fd_sc_hd__nor2_1 _5_", "\\$lut  _5_", "unmapped internal cells"),
    ("sky130_fd_sc_hd__nor2_1 _5_", "sky130_fd_sc_hd__and2_1 _5_", "not in the library"),
    ("  wire _1_;", "  wire _1_;\n  assign carry = a & b;", "unmapped logic"),
    ("    .B(b),", "    .B(b)) oops", "cannot parse"),
    ("module half_adder", "module other", "expected only half_adder"),
])
def test_netlist_problems(netlist, old, new, message):
    print(f"checking a netlist with '{new.strip()}'")
    assert old in netlist
    kit = get_kit("sky130hd")
    with pytest.raises(MappingError, match=message):
        counts = netlist_cells(netlist.replace(old, new, 1), "half_adder")
        mapping.check_cells(counts, {kit.cell_name(cell) for cell in CELLS}, kit)


# Timing report reader

@pytest.fixture
def listing():
    return (CASES / "mapping_timing.txt").read_text()


def blocks(text):
    return ["Startpoint:" + part for part in text.split("Startpoint:")[1:]]


def test_timing_worst_either_order(listing):
    first, second = blocks(listing)
    for order, text in (("as written", first + second), ("reversed", second + first)):
        print(f"parsing the listing {order}")
        timing = parse_timing(text)
        assert [path["arrival_ns"] for path in timing["paths"]] == (
            [0.7, 0.9] if order == "as written" else [0.9, 0.7])
        assert timing["worst"] == {"start": "cin", "start_kind": "input port clocked by virtual_clock",
                                   "end": "cout", "end_kind": "output port clocked by virtual_clock",
                                   "arrival_ns": 0.9}


@pytest.mark.parametrize("old, new, message", [
    ("Path Type: max\n", "Path Type: max\nWarning: adder4.v line 3, module sky130_fd_sc_hd__xor2_1 not found.\n",
     "OpenSTA reported"),
    ("Path Type: max\n", "Path Type: max\nError: cannot open file.\n", "OpenSTA reported"),
    ("data arrival time", "arrival", "no data arrival time"),
    ("0.9000   data arrival time", "O.9000   data arrival time", "cannot parse arrival"),
    ("0.9000   data arrival time", "nan   data arrival time", "cannot parse arrival"),
    ("0.9000   data arrival time", "0.0000   data arrival time", "not a positive time"),
    ("-0.9000   data arrival time", "-0.8000   data arrival time", "lists arrival times"),
    ("Endpoint: cout (output port clocked by virtual_clock)", "Endpoint:", "cannot parse"),
    ("Startpoint: a[0] (input port clocked by virtual_clock)", "Startpoint: a[0] (input port",
     "cannot parse"),
])
def test_timing_problems(listing, old, new, message):
    print(f"parsing a listing with '{new.strip()}'")
    assert old in listing
    damaged = listing.replace(old, new) if new == "arrival" else listing.replace(old, new, 1)
    with pytest.raises(MappingError, match=message):
        parse_timing(damaged)


def test_timing_empty():
    print("parsing a listing with no paths")
    with pytest.raises(MappingError, match="no path"):
        parse_timing("No paths found.\n")
