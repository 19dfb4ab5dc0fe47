"""Between-points sweep against hand values and a second simulation"""

import json
import math
from pathlib import Path

import pytest

from pilot_skew import chain, models, nominal, sweep
from pilot_skew.cells import read_cell
from pilot_skew.kits import get_kit
from pilot_skew.liberty import write_liberty
from pilot_skew.runner import Job, run_job

CASES = Path(__file__).resolve().parent / "cases"


# Points

def test_points_are_the_middles_of_every_interval():
    index = {"slew": [1e-11, 4e-11, 1.6e-10, 6.4e-10], "load": [1e-15, 9e-15, 8.1e-14]}
    points = sweep.sweep_points(index, {"slew": [0, 1, 2, 3], "load": [0, 1, 2]})
    print(f"  {len(points)} points on a 4 x 3 index")
    assert len(points) == 7 * 5 - 4 * 3

    # middles of each slew interval at every load and load middle, the last interval too
    for i in ("0.5", "1.5", "2.5"):
        for j in ("0", "0.5", "1", "1.5", "2"):
            assert f"{i}_{j}" in points
    for j in ("0.5", "1.5"):
        for i in ("0", "1", "2", "3"):
            assert f"{i}_{j}" in points
    assert not any(name in points for name in ("0_0", "3_2", "1_1"))

    # geometric middles of the index values
    assert points["2.5_2"] == pytest.approx((math.sqrt(1.6e-10 * 6.4e-10), 8.1e-14), rel=1e-14)
    assert points["0_1.5"] == pytest.approx((1e-11, math.sqrt(9e-15 * 8.1e-14)), rel=1e-14)


def test_points_between_added_index_points():
    grid = {"slew": [1e-11, 4e-11, 1.6e-10], "load": [1e-15, 9e-15]}
    points = sweep.sweep_points(grid, {"slew": [0, 1, 1.5, 2], "load": [0, 0.5, 1]})
    print(f"  {len(points)} points: {', '.join(sorted(points))}")
    assert len(points) == 7 * 5 - 4 * 3
    assert {"1.25_0", "1.75_0.25", "0.5_0.75", "2_0.75"} <= set(points)
    assert not any(name in points for name in ("1.5_0.5", "1_0.5", "1.5_0", "2_1"))

    # a middle of two added points is the geometric middle of their values
    low, high = math.sqrt(4e-11 * 1.6e-10), 1.6e-10
    assert points["1.75_0"][0] == pytest.approx(math.sqrt(low * high), rel=1e-14)
    assert points["0_0.25"][1] == pytest.approx(math.sqrt(1e-15 * math.sqrt(1e-15 * 9e-15)), rel=1e-14)


def test_points_of_the_grid_reach_the_slowest_interval():
    kit = get_kit("sky130hd")
    grid = nominal.grid_of(kit)
    points = sweep.sweep_points(grid, {axis: list(range(10)) for axis in grid})
    slew, load = points["8.5_2.5"]
    print(f"  sky130hd 8.5_2.5 at {slew * 1e9:.4f} ns, {load * 1e15:.3f} fF")
    assert slew == pytest.approx(1.1355e-9, rel=1e-4) and load == pytest.approx(2.8406e-15, rel=1e-4)
    assert len(points) == 19 * 19 - 10 * 10


# Bound

@pytest.mark.parametrize("reference, error, misses", [
    (100e-12, 4.99e-12, False), (100e-12, 5.01e-12, True), (100e-12, -5.01e-12, True),
    (20e-12, 1.99e-12, False), (20e-12, 2.01e-12, True), (50e-12, 2.01e-12, False),
    (-30e-12, 2.01e-12, True), (-60e-12, -2.99e-12, False),
])
def test_bound_is_five_percent_or_two_picoseconds(reference, error, misses):
    item = sweep.judge(reference + error, reference)
    print(f"  {reference * 1e12:.0f} ps off by {error * 1e12:+.2f} ps: {item['share']:.3f} of "
          f"{item['bound'] * 1e12:.2f} ps")
    assert (item["share"] > 1) == misses
    assert item["error"] == pytest.approx(error, rel=1e-9)


@pytest.mark.parametrize("library, reference", [(float("nan"), 1e-11), (1e-11, float("inf")), (None, 1e-11),
                                                ("12p", 1e-11)])
def test_garbled_values_fail(library, reference):
    with pytest.raises(sweep.SweepError, match="finite"):
        sweep.judge(library, reference)


def test_worst_takes_the_largest_share_in_either_order():
    small, large = {"share": 0.5, "point": "a"}, {"share": 0.7, "point": "b"}
    assert sweep.worst([small, large])["point"] == "b"
    assert sweep.worst([large, small])["point"] == "b"
    assert sweep.worst([{"share": 0.7, "point": "c"}, large])["point"] == "c"
    with pytest.raises(sweep.SweepError):
        sweep.worst([])


# Library values

def _library_arc():
    """An arc whose tables' corners all differ, on a 2 x 3 index in ns and pF."""
    slews, loads = (0.01, 0.1), (0.001, 0.01, 0.1)
    delay = chain.Table(slews, loads, ((0.010, 0.020, 0.070), (0.030, 0.050, 0.110)))
    slew = chain.Table(slews, loads, ((0.015, 0.025, 0.090), (0.040, 0.060, 0.130)))
    tables = {"cell_rise": delay, "cell_fall": delay, "rise_transition": slew, "fall_transition": slew}
    return chain.Arc("A", "Y", "", tables, {})


def test_library_value_is_bilinear_off_the_grid_and_in_the_last_interval():
    arc = _library_arc()
    points = {"mid": (0.04e-9, 0.004e-12), "last": (0.07e-9, 0.05e-12)}

    # bilinear by hand: slew share 1/3 and load share 1/3 at mid; 2/3 and 4/9 at last
    hand = {"mid": (2 / 3) * (2 / 3) * 0.010 + (2 / 3) * (1 / 3) * 0.020 + (1 / 3) * (2 / 3) * 0.030
            + (1 / 3) * (1 / 3) * 0.050,
            "last": (1 / 3) * (5 / 9) * 0.020 + (1 / 3) * (4 / 9) * 0.070 + (2 / 3) * (5 / 9) * 0.050
            + (2 / 3) * (4 / 9) * 0.110}
    values = {}
    for name in points:
        for edge in "rf":
            values[f"d_{name}_{edge}"] = hand[name] * 1e-9
            values[f"t_{name}_{edge}"] = 1e-11
    items = sweep.judge_arc(arc, values, points, "hand arc")
    for item in items:
        if item["quantity"] == "delay":
            print(f"  {item['point']} {item['edge']}: {item['library_value'] * 1e12:.4f} ps, "
                  f"hand {hand[item['point']] * 1e3:.4f} ps")
            assert item["error"] == pytest.approx(0, abs=1e-20)
    assert len(items) == 8


def test_missing_table_or_measure_fails():
    arc = _library_arc()
    points = {"mid": (0.04e-9, 0.004e-12)}
    values = {f"{kind}_mid_{edge}": 1e-11 for kind in "dt" for edge in "rf"}
    del arc.tables["fall_transition"]
    with pytest.raises(sweep.SweepError, match="fall_transition"):
        sweep.judge_arc(arc, values, points, "hand arc")
    arc = _library_arc()
    del values["t_mid_f"]
    with pytest.raises(sweep.SweepError, match="t_mid_f"):
        sweep.judge_arc(arc, values, points, "hand arc")


def test_a_table_off_the_build_index_fails():
    table = _library_arc().tables["cell_rise"]
    sweep.check_index(table, {"slew": [1e-11, 1e-10], "load": [1e-15, 1e-14, 1e-13]}, "hand arc")
    with pytest.raises(sweep.SweepError, match="not this build's NLDM index"):
        sweep.check_index(table, {"slew": [1e-11, 1e-10], "load": [1e-15, 1.1e-14, 1e-13]}, "hand arc")
    with pytest.raises(sweep.SweepError, match="not this build's NLDM index"):
        sweep.check_index(table, {"slew": [1e-11, 1e-10, 1e-9], "load": [1e-15, 1e-14, 1e-13]}, "hand arc")


# Stage

def hand_deck(kit, build, slew, load):
    """nand2_1 A rising with B high, its falling output measured by hand at a fine step."""
    ramp = slew / 0.6
    vdd = kit.vdd
    return f"""* nand2_1 sky130hd hand sweep deck
{models.model_lines(kit, build)}
.include "{kit.path(kit.netlist)}"
.temp {kit.temp}
vsupply vdd 0 {vdd}
vb b 0 {vdd}
va a 0 pwl(0 0 50p 0 {50e-12 + ramp} {vdd})
cl y 0 {load}
x1 a b 0 0 vdd vdd y sky130_fd_sc_hd__nand2_1
.control
tran 0.2p {100e-12 + 2 * ramp + 2e-9}
meas tran delay trig v(a) val={vdd / 2} rise=1 targ v(y) val={vdd / 2} fall=1
meas tran slew trig v(y) val={0.8 * vdd} fall=1 targ v(y) val={0.2 * vdd} fall=1
echo "seed_echo = 0"
.endc
.end
"""


def test_stage_on_a_small_library_against_a_hand_deck(tmp_path, monkeypatch):
    kit = get_kit("sky130hd")
    data = json.loads((CASES / "nominal_small.json").read_text())
    monkeypatch.setitem(nominal.GRID, "sky130hd", data["index"])
    monkeypatch.setitem(nominal.ADDED, "sky130hd", {"slew": (), "load": ()})
    models.prepare(kit, tmp_path)
    write_liberty(data, kit, tmp_path / "liberty" / "sky130hd_tt.lib")

    report = sweep.run_stage(kit, ["nand2_1"], tmp_path, workers=4)
    assert report["points"] == 5 * 5 - 3 * 3
    arcs = report["libraries"]["sky130hd_tt.lib"]["sky130_fd_sc_hd__nand2_1"]
    assert sorted(arcs) == ["A_Y_B1", "B_Y_A1"]
    assert sorted(arcs["A_Y_B1"]) == ["delay_fall", "delay_rise", "slew_fall", "slew_rise"]
    for miss in report["misses"]:
        assert miss["share"] > 1 and abs(miss["error"]) > miss["bound"]
    shares = [item["share"] for tables in arcs.values() for item in tables.values()]
    assert report["misses"] or max(shares) <= 1
    assert json.loads((tmp_path / "sky130hd" / "tt" / "sweep.json").read_text())["points"] == 16
    for line in sweep.summary_lines(report):
        print(f"  {line}")

    # the sweep's own ngspice value at a between point against a hand deck
    slew, load = sweep.sweep_points(data["index"], {"slew": [0, 1, 2], "load": [0, 1, 2]})["1.5_0.5"]
    hand = run_job(Job("hand", kit.short, hand_deck(kit, tmp_path, slew, load), ("delay", "slew")), tmp_path / "hand")
    jobs, plan = sweep.sweep_jobs(kit, [read_cell(kit, kit.cell_name("nand2_1"))], tmp_path,
                                  data["index"], {"1.5_0.5": (slew, load)})
    arc_jobs = [job for job, (_, arc, _, _) in zip(jobs, plan) if arc.input == "A"]
    own = run_job(arc_jobs[0], tmp_path / "own")
    for quantity, measure in (("delay", "d_1p5_0p5_f"), ("slew", "t_1p5_0p5_f")):
        print(f"  {quantity} at 1.5_0.5: sweep {own[measure] * 1e12:.3f} ps, hand {hand[quantity] * 1e12:.3f} ps")
        assert own[measure] == pytest.approx(hand[quantity], rel=5e-3, abs=0.1e-12)


def test_stage_fails_without_a_library(tmp_path, monkeypatch):
    kit = get_kit("sky130hd")
    data = json.loads((CASES / "nominal_small.json").read_text())
    monkeypatch.setitem(nominal.GRID, "sky130hd", data["index"])
    monkeypatch.setitem(nominal.ADDED, "sky130hd", {"slew": (), "load": ()})
    with pytest.raises(sweep.SweepError, match="missing"):
        sweep.run_stage(kit, ["nand2_1"], tmp_path, workers=1)


def test_stage_fails_on_a_library_without_the_cell(tmp_path, monkeypatch):
    kit = get_kit("sky130hd")
    data = json.loads((CASES / "nominal_small.json").read_text())
    monkeypatch.setitem(nominal.GRID, "sky130hd", data["index"])
    monkeypatch.setitem(nominal.ADDED, "sky130hd", {"slew": (), "load": ()})
    write_liberty(data, kit, tmp_path / "liberty" / "sky130hd_tt.lib")
    with pytest.raises(sweep.SweepError, match="no cell sky130_fd_sc_hd__inv_1"):
        sweep.run_stage(kit, ["inv_1"], tmp_path, workers=1)


# Report

def _sweep(first, second):
    item = lambda share, point: {"share": share, "error": -share * 1e-12, "ngspice": 40e-12, "point": point}
    return {"libraries": {"kit_tt.lib": {"cell": {"A_Y": {"delay_fall": item(first, "8.5_2.5"),
                                                             "slew_rise": item(second, "9_2.5")}}}}}


@pytest.mark.parametrize("first, second, point", [(0.7, 0.4, "delay_fall/A_Y/8.5_2.5"),
                                                  (0.4, 0.7, "slew_rise/A_Y/9_2.5")])
def test_report_takes_the_worst_share_in_either_order(first, second, point):
    from pilot_skew.report import sweep_worst
    share, error, reference, where = sweep_worst(_sweep(first, second), "kit_tt.lib")["cell"]
    assert (share, where) == (0.7, point)
    assert error / reference == pytest.approx(-0.7e-12 / 40e-12)


def test_report_refuses_sweep_results_without_the_library():
    from pilot_skew.report import ReportError, sweep_worst
    with pytest.raises(ReportError, match="lack"):
        sweep_worst(_sweep(0.7, 0.4), "other_tt.lib")
    with pytest.raises(ReportError, match="lack"):
        sweep_worst({"libraries": {"kit_tt.lib": {"cell": {"A_Y": {"delay_fall": {"share": 1}}}}}}, "kit_tt.lib")


# The slowest slew interval of sky130hd

def test_issue_points_miss_on_the_grid_and_pass_on_the_index(build, tmp_path):
    kit = get_kit("sky130hd")
    cell = read_cell(kit, kit.cell_name("inv_1"))
    grid, index = nominal.grid_of(kit), nominal.index_of(kit)
    at = lambda i, j: (nominal.grid_value(grid["slew"], i), nominal.grid_value(grid["load"], j))
    names = ["8_2", "8_3", "9_2", "9_3", "8.5_3", "8.5_2.5", "8.75_2.5", "9_2.5"]
    points = {sweep.tag(name): at(*(float(part) for part in name.split("_"))) for name in names}
    deck = nominal.arc_deck(kit, cell, cell.arcs[0], index, build, points=points)
    values = run_job(Job("issue", kit.short, deck, tuple(f"d_{tag}_f" for tag in points)), tmp_path)
    fall = {name: values[f"d_{sweep.tag(name)}_f"] for name in names}

    # bilinear between the grid's points and between the index's, in ns and pF as the library holds them
    def table(slews, loads):
        rows = tuple(tuple(fall[f"{i:g}_{j:g}"] * 1e9 for j in loads) for i in slews)
        return chain.Table(tuple(at(i, 0)[0] * 1e9 for i in slews), tuple(at(0, j)[1] * 1e12 for j in loads), rows)

    on_grid, on_index = table((8, 9), (2, 3)), table((8.5, 9), (2.5, 3))
    assert {8.5, 9} <= {i for i in nominal.index_positions(kit)["slew"]}
    assert {2.5, 3} <= {j for j in nominal.index_positions(kit)["load"]}
    for name in ("8.5_2.5", "8.75_2.5", "9_2.5"):
        slew, load = points[sweep.tag(name)]
        coarse = sweep.judge(sweep.lookup(on_grid, slew, load), fall[name])
        fine = sweep.judge(sweep.lookup(on_index, slew, load), fall[name])
        print(f"  inv_1 A fall at {name}: ngspice {fall[name] * 1e12:.2f} ps, grid {coarse['share']:.2f} "
              f"and index {fine['share']:.2f} of the bound")
        assert coarse["share"] > 1
        assert fine["share"] < 1


def test_library_arc_must_be_the_only_one_of_its_pins_and_when():
    from types import SimpleNamespace
    arc = SimpleNamespace(input="A", output="Y", when="B")
    one, other = _library_arc(), _library_arc()
    one.when, other.when = "B", "!B"
    cell = chain.Cell("cell", {"A": {}, "B": {}}, {"Y": "!(A&B)"}, [one, other])
    assert sweep.library_arc(cell, arc, "cell") is one
    with pytest.raises(sweep.SweepError, match="0 library arcs of cell match A to Y when 'A'"):
        sweep.library_arc(cell, SimpleNamespace(input="A", output="Y", when="A"), "cell")
    cell.arcs.append(one)
    with pytest.raises(sweep.SweepError, match="2 library arcs"):
        sweep.library_arc(cell, arc, "cell")
