"""Nominal measurements against second simulations"""

import dataclasses

import numpy as np
import pytest

from pilot_skew import models, nominal
from pilot_skew.cells import read_cell
from pilot_skew.kits import get_kit
from pilot_skew.runner import Job, RunError, run_job, run_jobs


@pytest.mark.parametrize("kit_name", ["sky130hd", "sg13g2"])
def test_leakage_holds_at_a_tenth_of_the_gmin(kit_name, build, tmp_path):
    kit = get_kit(kit_name)
    cell = read_cell(kit, kit.cell_name("nand3_1"))
    jobs = []
    for label, gmin in (("base", 1e-17), ("tenth", 1e-18)):
        deck, states = nominal.leakage_deck(kit, cell, build, gmin=gmin)
        jobs.append(Job(label, kit.short, deck, tuple(f"p_{s['tag']}" for s in states)))
    results, failures = run_jobs(jobs, tmp_path, label=f"{kit_name} gmin")
    assert failures == {}
    for state in states:
        name = f"p_{state['tag']}"
        base, tenth = results["base"][name], results["tenth"][name]
        print(f"  {kit_name} {state['when']}: {base:.4g} W, {tenth:.4g} W at a tenth of the gmin")
        assert base > 0
        assert abs(base - tenth) <= 0.02 * tenth


def test_leakage_snapshot_fallback_fails(build, tmp_path):
    # mismatch sample 4 of run 1 in IHP nand3_1, whose A1_B0_C0 operating point fails
    # Newton at an abstol of 1e-19 A
    kit = get_kit("sg13g2")
    cell = read_cell(kit, kit.cell_name("nand3_1"))
    tight = dataclasses.replace(kit, leakage_abstol=1e-19)
    jobs = []
    for label, variant in (("tight", tight), ("kit", kit)):
        deck, states = nominal.leakage_deck(variant, cell, build, mode="mismatch", seed=1000004)
        jobs.append(Job(label, kit.short, deck, tuple(f"p_{s['tag']}" for s in states)))
    results, failures = run_jobs(jobs, tmp_path, label="sg13g2 abstol")
    print(f"  abstol 1e-19: {failures.get('tight')}")
    assert "tight" in failures and "Transient op started" in failures["tight"]

    # the kit's own abstol converges, and the state leaks like the nominal cell
    assert "kit" not in failures
    nominal_deck, _ = nominal.leakage_deck(kit, cell, build)
    reference, reference_failures = run_jobs([Job("nominal", kit.short, nominal_deck,
                                                  tuple(f"p_{s['tag']}" for s in states))],
                                             tmp_path / "nominal", label="sg13g2 nominal")
    assert reference_failures == {}
    for state in states:
        name = f"p_{state['tag']}"
        ratio = results["kit"][name] / reference["nominal"][name]
        print(f"  {state['when']}: {results['kit'][name]:.4g} W, {ratio:.3f} of nominal")
        assert 0.5 < ratio < 2.0


def hand_deck(kit, build, input_rises, load, slew):
    """An inverter edge written out by hand, integrating the supply current."""
    vdd = kit.vdd
    ramp = slew / 0.6
    low, high = (0, vdd) if input_rises else (vdd, 0)
    if kit.short == "sky130hd":
        dut = "x1 a 0 0 vdd vdd y sky130_fd_sc_hd__inv_1"
    else:
        dut = "x1 y a vdd 0 sg13g2_inv_1"
    return f"""* inv_1 {kit.short} hand energy deck
{models.model_lines(kit, build)}
.include "{kit.path(kit.netlist)}"
.temp {kit.temp}
vsupply vdd 0 {vdd}
va a 0 pwl(0 {low} 50p {low} {50e-12 + ramp} {high})
cl y 0 {load}
{dut}
.control
tran 0.5p 6n
meas tran charge integ i(vsupply) from=50p to=6n
echo "seed_echo = 0"
.endc
.end
"""


@pytest.mark.parametrize("kit_name", ["sky130hd", "sg13g2"])
def test_energy_edges_against_hand_deck(kit_name, build, tmp_path):
    kit = get_kit(kit_name)
    cell = read_cell(kit, kit.cell_name("inv_1"))
    slew, load = 50e-12, 50e-15
    index = {"slew": [slew], "load": [load]}
    arc = cell.arcs[0]
    values = run_job(Job("table", kit.short, nominal.arc_deck(kit, cell, arc, index, build),
                         ("d_0_0_r",)), tmp_path)
    tables = nominal.arc_tables(kit, cell, arc, values, index)

    # supply energy of each output edge, from a deck written by hand
    supplied = {}
    for edge, input_rises in (("rise", False), ("fall", True)):
        result = run_job(Job(f"hand_{edge}", kit.short, hand_deck(kit, build, input_rises, load, slew),
                             ("charge",)), tmp_path)
        supplied[edge] = -kit.vdd * result["charge"]
    switched = load * kit.vdd ** 2
    print(f"  {kit_name}: hand deck supplies {supplied['rise'] * 1e15:.3f} fJ on the rise, "
          f"{supplied['fall'] * 1e15:.3f} fJ on the fall, CV2 is {switched * 1e15:.3f} fJ")

    # the rising output draws about CV2 from the supply, the falling one far less
    assert 0.9 * switched < supplied["rise"] < 1.3 * switched
    assert abs(supplied["fall"]) < 0.2 * switched

    # the tables hold the same energy less the load's CV2 on the rise
    internal_rise = tables["rise_energy"][0][0]
    internal_fall = tables["fall_energy"][0][0]
    print(f"  {kit_name}: tables give {internal_rise * 1e15:.3f} fJ rise and {internal_fall * 1e15:.3f} fJ fall")
    assert abs(internal_rise + switched - supplied["rise"]) < 0.01 * switched
    assert abs(internal_fall - supplied["fall"]) < 0.01 * switched


@pytest.mark.parametrize("rises, level, settled", [
    (True, 1.8 * 0.991, True), (True, 1.8 * 0.989, False),
    (False, 1.8 * 0.009, True), (False, 1.8 * 0.011, False),
])
def test_output_must_settle(rises, level, settled):
    kit = get_kit("sky130hd")
    values = {"v_0_0_r": level}
    if settled:
        nominal.check_settled(kit, values, "0_0_r", rises)
    else:
        with pytest.raises(RunError, match="from its rail"):
            nominal.check_settled(kit, values, "0_0_r", rises)


def test_missing_final_level_fails():
    with pytest.raises(RunError, match="final output"):
        nominal.check_settled(get_kit("sg13g2"), {}, "0_0_f", False)


def test_point_timing_follows_slew_and_load():
    short = nominal.point_timing(10e-12, 1e-15)
    long = nominal.point_timing(1e-9, 100e-15)
    assert short[0] == pytest.approx(10e-12 / 0.6)
    assert long[1] > short[1]
    assert long[2] > short[2]
    assert 0.5e-12 <= short[2] and long[2] <= 50e-12


def test_points_of_a_negative_arc():
    kit = get_kit("sg13g2")
    cell = read_cell(kit, kit.cell_name("nand3_1"))
    index = {"slew": [1e-11, 1e-10], "load": [1e-15, 1e-14, 1e-13]}
    points = nominal.arc_points(kit, cell.arcs[0], index)
    assert len(points) == 12
    for point in points:
        assert (point["input_edge"] == "rise") == (point["output_edge"] == "fall")
        assert point["tag"].endswith("_r" if point["output_edge"] == "rise" else "_f")
    assert {p["tag"] for p in points} >= {"0_0_r", "1_2_f"}


def test_model_lines_reject_unknown_mode(build):
    kit = get_kit("sky130hd")
    with pytest.raises(Exception, match="mode"):
        models.model_lines(kit, build, "nokit-mode")


def test_model_lines_need_kit_stage(tmp_path):
    kit = get_kit("sky130hd")
    with pytest.raises(Exception, match="kit stage"):
        models.model_lines(kit, tmp_path, "nominal")


@pytest.mark.parametrize("kit_name", ["sky130hd", "sg13g2"])
def test_xor2_arcs_of_opposite_sense(kit_name, build, tmp_path):
    kit = get_kit(kit_name)
    cell = read_cell(kit, kit.cell_name("xor2_1"))
    index = {"slew": [nominal.index_of(kit)["slew"][3]], "load": [nominal.index_of(kit)["load"][3]]}
    arcs = {arc.when: arc for arc in cell.arcs_of("A")}
    assert sorted(arcs) == ["!B", "B"]

    # a rising A must end high with B low and low with B high
    jobs = [Job(f"xor2_{'b1' if when == 'B' else 'b0'}", kit.short,
                nominal.arc_deck(kit, cell, arc, index, build), ("v_0_0_r", "v_0_0_f"))
            for when, arc in arcs.items()]
    results, failures = run_jobs(jobs, tmp_path, label=f"{kit_name} xor2")
    assert failures == {}
    for when, arc in arcs.items():
        points = {point["input_edge"]: point for point in nominal.arc_points(kit, arc, index)}
        tag = points["rise"]["tag"]
        level = results[f"xor2_{'b1' if when == 'B' else 'b0'}"][f"v_{tag}"]
        print(f"  {kit_name} xor2_1 A rising with {when}: output ends at {level:.3f} V ({arc.sense})")
        assert (level > kit.vdd / 2) == (arc.sense == "positive_unate")
    assert {arc.sense for arc in arcs.values()} == {"positive_unate", "negative_unate"}


@pytest.fixture
def earlier():
    return {"kit": "sky130hd", "corner": "tt", "vdd": 1.8, "temp": 25.0, "thresholds": {},
            "grid": {"slew": [1.0], "load": [2.0]}, "index": {"slew": [1.0], "load": [2.0]},
            "cells": {"a": {"arcs": "old a"}, "b": {"arcs": "old b"}}}


def test_merge_replaces_only_rerun_cells(earlier):
    new = {**earlier, "cells": {"b": {"arcs": "new b"}}}
    result = nominal.merged(earlier, new, ["b"])
    print(f"  merged cells: {result['cells']}")
    assert result["cells"] == {"a": {"arcs": "old a"}, "b": {"arcs": "new b"}}


@pytest.mark.parametrize("key, value", [("index", {"slew": [1.0], "load": [3.0]}),
                                        ("grid", {"slew": [1.0], "load": [3.0]}),
                                        ("vdd", 1.62), ("kit", "nokit")])
def test_merge_refuses_other_settings(earlier, key, value):
    new = {**earlier, key: value, "cells": {"b": {}}}
    with pytest.raises(RunError, match=key):
        nominal.merged(earlier, new, ["b"])


def test_merge_refuses_empty_results(earlier):
    with pytest.raises(RunError, match="no cells"):
        nominal.merged({**earlier, "cells": {}}, earlier, ["a"])


def test_merge_needs_earlier_results(build, tmp_path):
    kit = get_kit("sky130hd")
    folder = tmp_path / "empty"
    models.prepare(kit, folder)
    with pytest.raises(RunError, match="nothing to merge"):
        nominal.characterise(kit, [kit.cell_name("inv_1")], folder, merge=True)


# Grid and index

@pytest.mark.parametrize("kit_name", ["sky130hd", "sg13g2"])
def test_grid_is_geometric_between_the_range_ends(kit_name):
    kit = get_kit(kit_name)
    for axis, values in nominal.grid_of(kit).items():
        expected = np.geomspace(values[0], values[-1], len(values))
        print(f"  {kit_name} {axis}: {len(values)} points, worst {np.max(np.abs(values / expected - 1)):.2g} off")
        assert len(values) == 10
        np.testing.assert_allclose(values, expected, rtol=1e-14, atol=0)


def test_index_adds_geometric_middles(monkeypatch):
    kit = get_kit("sky130hd")
    monkeypatch.setitem(nominal.ADDED, "sky130hd", {"slew": (8.5, 7.25), "load": (0.5,)})
    grid, index = nominal.grid_of(kit), nominal.index_of(kit)
    assert len(index["slew"]) == 12 and len(index["load"]) == 11
    assert index["slew"][:8] == grid["slew"][:8]
    assert index["slew"][8] == pytest.approx(grid["slew"][7] ** 0.75 * grid["slew"][8] ** 0.25, rel=1e-15)
    assert index["slew"][10] == pytest.approx((grid["slew"][8] * grid["slew"][9]) ** 0.5, rel=1e-15)
    assert index["load"][1] == pytest.approx((grid["load"][0] * grid["load"][1]) ** 0.5, rel=1e-15)
    assert all(low < high for values in index.values() for low, high in zip(values, values[1:]))

    # a grid point is found on the index by value, and its table entry with it
    assert nominal.index_position(index["slew"], grid["slew"][9]) == 11
    table = [[10 * i + j for j in range(11)] for i in range(12)]
    assert nominal.table_value(table, index, grid["slew"][8], grid["load"][1]) == 92


@pytest.mark.parametrize("added", [(8.0,), (8.5, 8.5), (9.5,), (-0.5,)])
def test_index_refuses_added_points_on_or_off_the_grid(monkeypatch, added):
    monkeypatch.setitem(nominal.ADDED, "sky130hd", {"slew": added, "load": ()})
    with pytest.raises(ValueError):
        nominal.index_of(get_kit("sky130hd"))


def test_index_position_refuses_a_value_off_the_index():
    values = [1e-11, 2e-11, 4e-11]
    assert nominal.index_position(values, 2e-11 * (1 + 1e-12)) == 1
    with pytest.raises(ValueError, match="not a point"):
        nominal.index_position(values, 2e-11 * (1 + 1e-8))
