"""LVF template study"""

import copy
import json
import math
import shutil
from pathlib import Path

import numpy as np
import pandas as pd
import pytest

from pilot_skew import montecarlo, sigma, template_study
from pilot_skew import nominal as nominal_module
from pilot_skew.kits import get_kit
from pilot_skew.montecarlo import FIT_RUN, sample_seed, table_folder, write_table
from pilot_skew.nominal import grid_of
from pilot_skew.template_study import (FAR, NEAR, SHARE, StudyError, arc_grids, axis_subsets, choose, figures_of,
                                       fit_cell, judge, passes, row_build, row_points, rst_lines, sampling_error,
                                       template_errors, weights)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# Powers of two and three, so interpolation in the index value and in the
# position give clearly different results.
INDEX = {"slew": [2.0 ** i for i in range(10)], "load": [3.0 ** j for j in range(10)]}

# choose tries every template of up to 6 x 6 points, which takes seconds on a
# 10 x 10 index, so its checks run on a 7 x 6 one
SMALL = {"slew": [2.0 ** i for i in range(7)], "load": [3.0 ** j for j in range(6)]}

COUNT = 100

DELAY = ("nand3_1", "A_Y", "delay")


def bilinear(grid, index, slews, loads, i, j):
    """Hand bilinear interpolation in the index values between the template points around (i, j)."""
    def around(values, positions, target):
        if target in positions:
            return target, target, 0.0
        high = next(position for position in positions if position > target)
        low = max(position for position in positions if position < target)
        return low, high, (values[target] - values[low]) / (values[high] - values[low])

    a, b, t = around(index["slew"], slews, i)
    c, d, u = around(index["load"], loads, j)
    return ((1 - t) * (1 - u) * grid[a, c] + t * (1 - u) * grid[b, c]
            + (1 - t) * u * grid[a, d] + t * u * grid[b, d])


def off_points(shape, slews, loads):
    return [(i, j) for i in range(shape[0]) for j in range(shape[1]) if i not in slews or j not in loads]


def bend(values, position, rise):
    """Flat up to the index value at position, then rising linearly by rise to the last value."""
    values = np.asarray(values)
    return 1.0 + rise * np.maximum(0.0, values - values[position]) / (values[-1] - values[position])


def curve(values, depth):
    values = np.asarray(values)
    return 1.0 + depth * (values / values[-1]) ** 2


def valley(base, loads, depth=0.01):
    """base repeated along loads, dropping to depth of itself on the diagonal."""
    grid = np.repeat(np.asarray(base, dtype=float)[:, None], loads, axis=1)
    for position in range(min(grid.shape)):
        grid[position, position] *= depth
    return grid


def every_template(index, grids):
    return {(slews, loads): figures_of(index, grids, slews, loads)
            for slews in axis_subsets(len(index["slew"])) for loads in axis_subsets(len(index["load"]))}


# Interpolation

def test_weights_interpolate_in_index_value():
    print("weights: value shares between template positions 0, 3, 9 of a 2^i index")
    matrix = weights(INDEX["slew"], (0, 3, 9))
    assert matrix.shape == (10, 3)
    assert np.allclose(matrix.sum(axis=1), 1.0, rtol=0, atol=1e-15)

    # unit rows at the template, so a template point keeps its own value exactly
    for column, position in enumerate((0, 3, 9)):
        assert np.array_equal(matrix[position], np.eye(3)[column])

    # first interval, values 1 .. 8
    assert np.allclose(matrix[1], [6 / 7, 1 / 7, 0.0], rtol=0, atol=1e-15)
    assert np.allclose(matrix[2], [4 / 7, 3 / 7, 0.0], rtol=0, atol=1e-15)

    # last interval, values 8 .. 512
    share = (256 - 8) / (512 - 8)
    assert np.allclose(matrix[8], [0.0, 1 - share, share], rtol=0, atol=1e-15)
    print(f"  row 1 {matrix[1].round(4)}, row 8 {matrix[8].round(4)}")


def test_template_errors_match_hand_bilinear():
    slews, loads = (0, 3, 9), (0, 5, 9)
    print(f"template_errors: hand bilinear interpolation on template {slews} x {loads}")
    grid = np.random.default_rng(11).uniform(1.0, 2.0, (10, 10))
    corners = grid[np.ix_((0, 9), (0, 9))].ravel()
    assert len(set(corners)) == 4

    # hand errors everywhere, exactly zero on the template
    hand = np.array([[bilinear(grid, INDEX, slews, loads, i, j) / grid[i, j] - 1.0 for j in range(10)]
                     for i in range(10)])
    assert np.all(hand[np.ix_(slews, loads)] == 0.0)

    # two columns, the second its own grid
    other = 3.0 - grid[::-1]
    other_hand = np.array([[bilinear(other, INDEX, slews, loads, i, j) / other[i, j] - 1.0 for j in range(10)]
                           for i in range(10)])
    errors = template_errors(np.array([grid, other]), INDEX, slews, loads)
    points = off_points((10, 10), slews, loads)
    assert errors.shape == (2, 100 - 9) == (2, len(points))
    assert np.allclose(errors[0], [hand[point] for point in points], rtol=1e-12, atol=1e-15)
    assert np.allclose(errors[1], [other_hand[point] for point in points], rtol=1e-12, atol=1e-15)

    # off both axes in the first and in the last interval, and off one axis only
    for point in ((1, 2), (8, 7), (8, 5), (3, 7)):
        value = errors[0][points.index(point)]
        print(f"  point {point}: error {value:+.6f}, hand {hand[point]:+.6f}")
        assert value == pytest.approx(hand[point], rel=1e-12, abs=1e-15)

    # interpolation in position would give another value here
    t, u = 1 / 3, 2 / 5
    by_position = ((1 - t) * (1 - u) * grid[0, 0] + t * (1 - u) * grid[3, 0]
                   + (1 - t) * u * grid[0, 5] + t * u * grid[3, 5]) / grid[1, 2] - 1.0
    assert abs(by_position - hand[1, 2]) > 1e-3


def test_exactly_bilinear_grid_takes_two_by_two():
    print("choose: a grid bilinear in the index values takes the 2 x 2 template")
    slew, load = np.meshgrid(SMALL["slew"], SMALL["load"], indexing="ij")
    grid = 2.0 + 0.3 * slew + 0.01 * load + 0.002 * slew * load
    errors = template_errors(grid[None], SMALL, (0, 6), (0, 5))
    assert errors.size == 7 * 6 - 4
    assert np.max(np.abs(errors)) < 1e-12

    chosen, figures, reach = choose(SMALL, {DELAY: grid[None]})
    print(f"  chosen {chosen}, figures {figures}")
    assert chosen == {"slew": [0, 6], "load": [0, 5]}
    within, largest = figures[DELAY]
    assert within == 1.0 and largest < 1e-12
    assert reach[DELAY]["met"] and reach[DELAY]["within"] == 1.0 and reach[DELAY]["largest"] < 1e-12


def test_bend_keeps_its_position():
    print("choose: a bend at slew position 2 keeps position 2")
    grid = np.outer(bend(SMALL["slew"], 2, 100.0), 1.0 + np.asarray(SMALL["load"]) / SMALL["load"][-1])
    chosen, figures, reach = choose(SMALL, {DELAY: grid[None]})
    print(f"  chosen {chosen}, figures {figures}")
    assert chosen == {"slew": [0, 2, 6], "load": [0, 5]}
    assert figures[DELAY][1] < 1e-12
    assert reach[DELAY]["met"]

    # without position 2 the bend is missed by far
    _, largest = judge(template_errors(grid[None], SMALL, (0, 1, 3, 6), (0, 5)))
    assert largest > FAR


def test_worst_error_breaks_a_tie_in_both_orders():
    print("choose: equal sizes go to the smaller worst error, whether it is tried first or last")
    index = {"slew": [float(i) for i in range(7)], "load": SMALL["load"]}
    row = 1.0 + 5.0 * (np.arange(7) / 6) ** 2
    for values, expected in ((row, [0, 2, 6]), (row[::-1], [0, 4, 6])):
        grids = {DELAY: np.repeat(values[:, None], 6, axis=1)[None]}
        chosen, figures, reach = choose(index, grids)
        candidates = {middle: figures_of(index, grids, (0, middle, 6), (0, 5))[DELAY]
                      for middle in range(1, 6)}
        passing = {middle: largest for middle, (within, largest) in candidates.items() if passes(within, largest)}
        print(f"  chosen {chosen['slew']}, passing 3 x 2 worst errors {passing}")
        assert len(passing) == 2
        assert chosen == {"slew": expected, "load": [0, 5]}
        assert figures[DELAY][1] == min(passing.values())
        assert not passes(*figures_of(index, grids, (0, 6), (0, 5))[DELAY])
        assert reach[DELAY]["met"]


def test_two_arcs_in_both_orders():
    print("choose: two arcs with unequal errors, in both dict orders")
    first = np.array([np.outer(bend(SMALL["slew"], 2, 100.0), curve(SMALL["load"], depth))
                      for depth in (0.1, 0.05)])
    second = np.array([np.outer(curve(SMALL["slew"], depth), bend(SMALL["load"], 3, 100.0))
                       for depth in (0.3, 0.2)])
    keys = (DELAY, ("xor2_1", "A_X", "slew"))
    results = []
    for grids in ({keys[0]: first, keys[1]: second}, {keys[1]: second, keys[0]: first}):
        chosen, figures, reach = choose(SMALL, grids)
        print(f"  order {list(grids)}: chosen {chosen}, figures {figures}")
        results.append((chosen, figures, reach))
        assert all(reach[key]["met"] for key in keys)

        # each arc's figures are its own at the chosen template
        for key, grid in grids.items():
            assert figures[key] == judge(template_errors(grid, SMALL, chosen["slew"], chosen["load"]))
            assert passes(*figures[key])

    assert results[0] == results[1]
    chosen, figures, _ = results[0]
    assert chosen == {"slew": [0, 2, 6], "load": [0, 3, 5]}
    assert figures[keys[0]][1] != figures[keys[1]][1]
    assert 0 < figures[keys[0]][1] < figures[keys[1]][1]

    # the smaller template that the first arc alone passes loses to the one both pass
    alone = figures_of(SMALL, {keys[0]: first, keys[1]: second}, (0, 2, 6), (0, 5))
    assert passes(*alone[keys[0]]) and not passes(*alone[keys[1]])


def test_unmet_group_beside_a_met_one():
    print("choose: a diagonal valley that no template meets beside a bend that 3 x 2 meets, in both dict orders")
    met = np.outer(bend(SMALL["slew"], 2, 100.0), 1.0 + np.asarray(SMALL["load"]) / SMALL["load"][-1])[None]
    unmet = valley(np.ones(7), 6)[None]
    keys = (("nand3_1", "B_Y", "slew"), DELAY)
    grids = {keys[0]: unmet, keys[1]: met}

    # hand search over every template
    tried = every_template(SMALL, grids)
    assert len(tried) == 31 * 16
    assert not any(passes(*figures[keys[0]]) for figures in tried.values())
    sizes = {len(slews) * len(loads) for (slews, loads), figures in tried.items() if passes(*figures[keys[1]])}
    smallest = [(slews, loads) for (slews, loads), figures in tried.items()
                if passes(*figures[keys[1]]) and len(slews) * len(loads) == min(sizes)]
    assert smallest == [((0, 2, 6), (0, 5))]
    best = {"within": max(figures[keys[0]][0] for figures in tried.values()),
            "largest": min(figures[keys[0]][1] for figures in tried.values()), "met": False}

    results = []
    for order in (grids, {keys[1]: met, keys[0]: unmet}):
        chosen, figures, reach = choose(SMALL, order)
        print(f"  order {list(order)}: chosen {chosen}, unmet best {reach[keys[0]]}")
        results.append((chosen, figures, reach))

    assert results[0] == results[1]
    chosen, figures, reach = results[0]
    assert chosen == {"slew": [0, 2, 6], "load": [0, 5]}
    assert figures == tried[((0, 2, 6), (0, 5))]
    assert passes(*figures[keys[1]]) and not passes(*figures[keys[0]])

    # the unmet group's best figures, each over all templates
    assert reach[keys[0]] == best
    assert reach[keys[0]]["largest"] > FAR
    assert reach[keys[0]]["largest"] < figures[keys[0]][1]
    assert reach[keys[0]]["within"] > figures[keys[0]][0]
    assert reach[keys[1]]["met"] and reach[keys[1]]["within"] == 1.0 and reach[keys[1]]["largest"] < 1e-12

    # the unmet group does not move the choice
    assert choose(SMALL, {keys[1]: met})[0] == chosen


def test_unmet_worst_error_breaks_a_tie_in_both_orders():
    print("choose: of two 3 x 2 templates that meet the met group, the smaller worst error of the unmet one wins")
    index = {"slew": [float(i) for i in range(7)], "load": SMALL["load"]}
    row = 1.0 + 5.0 * (np.arange(7) / 6) ** 2
    keys = (("xor2_1", "A_X_B0", "delay"), DELAY)

    # the met group favours the first middle position, the unmet valley on a ridge the second
    for values, ridge, middles in ((row, 2, (2, 3)), (row[::-1], 4, (4, 3))):
        base = np.ones(7)
        base[ridge] = 10.0
        met = np.repeat(values[:, None], 6, axis=1)[None]
        unmet = valley(base, 6)[None]
        grids = {keys[0]: unmet, keys[1]: met}
        tried = every_template(index, grids)
        assert not any(passes(*figures[keys[0]]) for figures in tried.values())
        meeting = {template: figures for template, figures in tried.items() if passes(*figures[keys[1]])}
        smallest = min(len(slews) * len(loads) for slews, loads in meeting)
        tied = {template for template in meeting if len(template[0]) * len(template[1]) == smallest}
        assert tied == {((0, middle, 6), (0, 5)) for middle in middles}
        favoured, other = (tried[((0, middle, 6), (0, 5))] for middle in middles)
        print(f"  middles {middles}: met worst {favoured[keys[1]][1]:.4f} and {other[keys[1]][1]:.4f}, "
              f"unmet worst {favoured[keys[0]][1]:.1f} and {other[keys[0]][1]:.1f}")
        assert favoured[keys[1]][1] < other[keys[1]][1]
        assert other[keys[0]][1] < favoured[keys[0]][1]

        for order in (grids, {keys[1]: met, keys[0]: unmet}):
            chosen, figures, reach = choose(index, order)
            print(f"  order {list(order)}: chosen {chosen['slew']}")
            assert chosen == {"slew": [0, middles[1], 6], "load": [0, 5]}
            assert figures == other
            assert not reach[keys[0]]["met"] and reach[keys[1]]["met"]


def test_arc_grids_key_each_quantity():
    print("arc_grids: one group an arc's delay or slew, columns rise early, rise late, fall early, fall late")

    # each column a constant that names its edge, quantity and side
    def fitted(edge, quantity):
        number = 10 * ("rise", "fall").index(edge) + ("delay", "slew").index(quantity)
        return {"grid": {"early": np.full((3, 2), number + 0.25), "late": np.full((3, 2), number + 0.75)},
                "failures": []}

    arcs = {label: {edge: {quantity: fitted(edge, quantity) for quantity in ("slew", "delay")}
                    for edge in ("fall", "rise")} for label in ("A_Y", "B_Y")}
    grids = arc_grids({"nand3_1": arcs, "xor2_1": {"A_X": arcs["A_Y"]}})
    print(f"  groups {sorted(grids)}")
    assert sorted(grids) == [(cell, label, quantity) for cell, label in
                             (("nand3_1", "A_Y"), ("nand3_1", "B_Y"), ("xor2_1", "A_X"))
                             for quantity in ("delay", "slew")]
    for (_, _, quantity), grid in grids.items():
        assert grid.shape == (4, 3, 2)
        offset = ("delay", "slew").index(quantity)
        assert [float(column[0, 0]) for column in grid] == [offset + 0.25, offset + 0.75,
                                                             10 + offset + 0.25, 10 + offset + 0.75]

    # an arc without its slew columns
    del arcs["B_Y"]["fall"]["slew"]
    with pytest.raises(KeyError):
        arc_grids({"nand3_1": arcs})


def test_figures_json_rows():
    print("_figures_json: sorted rows with the quantity, and the best figures only for the chosen template")
    figures = {("xor2_1", "A_X_B0", "delay"): (0.9, 0.74), ("nand3_1", "A_Y", "slew"): (SHARE, FAR),
               DELAY: (0.987654, 0.123456)}
    reach = {("xor2_1", "A_X_B0", "delay"): {"within": 0.96, "largest": 0.58, "met": False},
             ("nand3_1", "A_Y", "slew"): {"within": 0.99, "largest": 0.14, "met": True},
             DELAY: {"within": 1.0, "largest": 0.0612345, "met": True}}
    rows = template_study._figures_json(figures)
    assert [(row["cell"], row["arc"], row["quantity"]) for row in rows] == sorted(figures)
    assert all("best" not in row for row in rows)
    assert [row["passes"] for row in rows] == [True, True, False]
    assert (rows[0]["within"], rows[0]["largest"]) == (0.9877, 0.1235)

    rows = template_study._figures_json(figures, reach)
    for row in rows:
        print(f"  {row}")
    assert [row["best"] for row in rows] == [{"within": 1.0, "largest": 0.0612, "met": True},
                                             {"within": 0.99, "largest": 0.14, "met": True},
                                             {"within": 0.96, "largest": 0.58, "met": False}]

    # a group without its best figures
    del reach[DELAY]
    with pytest.raises(KeyError):
        template_study._figures_json(figures, reach)


# Limits

def limit_errors():
    """100 errors, 95 exactly at NEAR and 5 misses up to exactly FAR, signs alternating."""
    within = [NEAR if number % 2 else -NEAR for number in range(95)]
    return np.array(within + [FAR, -FAR, 0.4, -0.45, 0.31])


def test_judge_at_the_limits():
    print(f"judge/passes: share {SHARE} and largest {FAR} pass, one step past either fails")
    errors = limit_errors()
    within, largest = judge(errors)
    print(f"  at the limits: within {within}, largest {largest}")
    assert (within, largest) == (SHARE, FAR)
    assert passes(within, largest)

    # one more miss, just past NEAR
    missed = errors.copy()
    missed[0] = math.nextafter(NEAR, 1.0)
    within, largest = judge(missed)
    print(f"  one more miss: within {within}")
    assert within == pytest.approx(0.94) and largest == FAR
    assert not passes(within, largest)

    # largest just past FAR
    far = errors.copy()
    far[95] = math.nextafter(FAR, 1.0)
    within, largest = judge(far)
    print(f"  largest {largest!r}")
    assert within == SHARE and largest > FAR
    assert not passes(within, largest)

    assert passes(SHARE, FAR)
    assert not passes(math.nextafter(SHARE, 0.0), FAR)
    assert not passes(SHARE, math.nextafter(FAR, 1.0))


def test_judge_counts_nan_as_miss():
    print("judge: a NaN error (a failed fit) counts as a miss and fails the arc")
    errors = limit_errors()
    errors[1] = np.nan
    within, largest = judge(errors)
    print(f"  within {within}, largest {largest}")
    assert within == pytest.approx(0.94)
    assert largest == math.inf
    assert not passes(within, largest)

    # a share of 0.95 with one NaN among 20 small errors still fails
    errors = np.full(20, 0.01)
    errors[7] = np.nan
    within, largest = judge(errors)
    assert within == SHARE and not passes(within, largest)

    within, largest = judge(np.full(10, np.nan))
    assert within == 0.0 and not passes(within, largest)


@pytest.mark.filterwarnings("ignore:Mean of empty slice")
@pytest.mark.filterwarnings("ignore:invalid value encountered")
def test_judge_refuses_no_errors():
    print("judge: no errors at all is refused")
    with pytest.raises(ValueError):
        judge(np.array([]))


def test_axis_subsets_of_ten():
    print("axis_subsets(10): 163 rising sets from 0 to 9 of 2 to 6 positions")
    subsets = axis_subsets(10)
    assert len(subsets) == 163 == sum(math.comb(8, count) for count in range(5))
    assert len(set(subsets)) == 163
    for subset in subsets:
        assert subset[0] == 0 and subset[-1] == 9
        assert 2 <= len(subset) <= 6
        assert all(low < high for low, high in zip(subset, subset[1:]))
    assert (0, 9) in subsets and (0, 5, 9) in subsets and (0, 1, 2, 3, 4, 9) in subsets
    assert (0, 1, 2, 3, 4, 5, 9) not in subsets


# Samples

def column_nominal(quantity, edge, row, load):
    scale = (1.5 if quantity == "slew" else 1.0) * (1.2 if edge == "fall" else 1.0)
    return 1e-10 * (1 + row) * (1 + 0.1 * load) * scale


def write_row(build, kit, row, count=COUNT, drop=None, points=None):
    """One slew row's samples of inv_1, each column a split normal about its own nominal value."""
    rng = np.random.default_rng(100 + row)
    points = points or row_points(kit, row)
    rows = {"sample": np.arange(count), "seed": [sample_seed(FIT_RUN, sample) for sample in range(count)]}
    nominal = {}
    for quantity in ("delay", "slew"):
        for edge in ("rise", "fall"):
            for load in range(len(grid_of(kit)["load"])):
                column = f"{quantity}:A_Y:{edge}:{row}_{load}"
                if column == drop:
                    continue
                value = column_nominal(quantity, edge, row, load)
                rows[column] = sigma.split_normal_quantile(rng.random(count), value, 0.03 * value, 0.05 * value)
                nominal[column] = value
    manifest = {"kit": kit.short, "corner": kit.corner, "cell": kit.cell_name("inv_1"), "mode": "mismatch",
                "run_seed": FIT_RUN, "count": count, "models": "synthetic",
                "points": {name: list(value) for name, value in points.items()},
                "reference_point": montecarlo.reference_point(kit), "plan": "synthetic",
                "source_revision": "synthetic", "seconds": 10.0, "nominal": nominal}
    folder = table_folder(row_build(build, row), kit, "mismatch", FIT_RUN, "inv_1")
    write_table(folder, pd.DataFrame(rows), manifest)
    return folder


@pytest.fixture(scope="module")
def sky130():
    return get_kit("sky130hd")


@pytest.fixture
def samples(tmp_path, sky130):
    build = tmp_path / "study"
    for row in range(len(grid_of(sky130)["slew"])):
        write_row(build, sky130, row)
    return build


def test_rows_stay_on_the_grid_when_the_index_gains_points(sky130, monkeypatch):
    before = {row: row_points(sky130, row) for row in range(10)}
    monkeypatch.setitem(nominal_module.ADDED, "sky130hd", {"slew": (7.5, 8.5), "load": (0.5, 2.5)})
    print(f"  index of {len(nominal_module.index_of(sky130)['slew'])} slews, grid of 10")
    for row, points in before.items():
        assert row_points(sky130, row) == points
        assert list(points) == [f"{row}_{load}" for load in range(10)]


def test_fit_cell_reads_every_row(samples, sky130):
    print("fit_cell: ten synthetic slew rows of inv_1")
    arcs, revisions, seconds = fit_cell(sky130, "inv_1", samples, COUNT)
    assert list(arcs) == ["A_Y"]
    assert revisions == ["synthetic"] and seconds == pytest.approx(100.0)
    for edge in ("rise", "fall"):
        for quantity in ("delay", "slew"):
            fitted = arcs["A_Y"][edge][quantity]
            grid = fitted["grid"]
            expected = np.array([[column_nominal(quantity, edge, row, load) for load in range(10)]
                                 for row in range(10)])
            assert fitted["failures"] == []
            assert np.array_equal(grid["nominal"], expected)
            assert np.all(grid["early"] > 0) and np.all(grid["late"] > 0)

            # the draws' sigmas are 3 % and 5 % of nominal
            early, late = (np.median(grid[side] / expected) for side in ("early", "late"))
            print(f"  {edge} {quantity}: median early {early:.4f}, late {late:.4f} of nominal")
            assert 0.024 < early < 0.036 and 0.042 < late < 0.058


def missing_row(build, kit):
    shutil.rmtree(table_folder(row_build(build, 4), kit, "mismatch", FIT_RUN, "inv_1"))


def short_row(build, kit):
    write_row(build, kit, 7, count=COUNT - 5)


def missing_column(build, kit):
    write_row(build, kit, 6, drop="delay:A_Y:rise:6_3")


def garbled_table(build, kit):
    table = table_folder(row_build(build, 2), kit, "mismatch", FIT_RUN, "inv_1") / montecarlo.TABLE
    table.write_text(table.read_text()[:-200])


@pytest.mark.parametrize("damage, pattern", [
    (missing_row, r"inv_1 slew row 4: .*missing"),
    (short_row, rf"slew7/.*{COUNT - 5} samples, the study takes {COUNT}"),
    (missing_column, r"no column delay:A_Y:rise:6_3"),
    (garbled_table, r"inv_1 slew row 2: .*truncated or edited"),
], ids=["missing", "count", "column", "garbled"])
def test_fit_cell_refuses_bad_rows(samples, sky130, damage, pattern):
    print(f"fit_cell: a {damage.__name__.replace('_', ' ')} fails")
    damage(samples, sky130)
    with pytest.raises(StudyError, match=pattern) as raised:
        fit_cell(sky130, "inv_1", samples, COUNT)
    print(f"  {raised.value}")


def test_row_done_needs_the_whole_row(samples, sky130):
    print("_row_done: a row is whole only with the study's count and the row's own points")
    points = row_points(sky130, 3)
    assert template_study._row_done(sky130, "inv_1", samples, 3, COUNT, points)
    assert not template_study._row_done(sky130, "inv_1", samples, 3, COUNT + 1, points)
    assert not template_study._row_done(sky130, "inv_1", samples, 3, COUNT, row_points(sky130, 4))
    assert not template_study._row_done(sky130, "inv_1", samples, 10, COUNT, points)
    garbled_table(samples, sky130)
    assert not template_study._row_done(sky130, "inv_1", samples, 2, COUNT, row_points(sky130, 2))


# Sampling error

def test_sampling_error_near_normal_theory():
    count, mode, left, right = 100, 1e-10, 3e-12, 5e-12
    print(f"sampling_error: split normal ({left:g}, {right:g}) at {count} samples against 1/sqrt(2n)")
    nominal = mode * 1.002
    early, late = sigma.sigmas({"mode": mode, "left": left, "right": right}, nominal)
    grid = {name: np.full((3, 3), value) for name, value in
            (("nominal", nominal), ("mode", mode), ("left", left), ("right", right), ("early", early), ("late", late))}
    study = {"inv_1": {"A_Y": {"rise": {"delay": {"grid": grid, "failures": []}}}}}
    result = sampling_error(study, count, replicates=100, seed=5)
    theory = 1 / math.sqrt(2 * count)
    print(f"  {result}, normal theory {theory:.4f}")
    for side in ("early", "late"):
        assert 0.5 * theory < result[side]["median"] <= result[side]["largest"] < 3.0 * theory


# Document

def table_cells(line, rule):
    """Split a table line at the column spans of its rule."""
    spans, start = [], 0
    for width in (len(part) for part in rule.split("  ")):
        spans.append((start, start + width))
        start += width + 2
    return [line[begin:end].strip() for begin, end in spans]


def test_rst_lines_table():
    print("rst_lines: one table row an arc, failing arcs named")
    data = json.loads((CASES / "template_study_entry.json").read_text())
    lines = rst_lines(data)
    text = "\n".join(lines)
    assert lines[:2] == ["sky130hd", "--------"]
    assert "* input slew 0.01, 0.1, 1.5 ns" in lines
    assert "* output load 0.0005, 0.05, 0.26 pF" in lines
    assert "These columns had no split normal fit" in text and "xor2_1 A_X_B0 rise delay at 3_2" in text

    # groups that no template meets, whatever the chosen template passes
    unmet = [line for line in lines if line.startswith("No template")]
    print(f"  {unmet}")
    assert len(unmet) == 1
    assert unmet[0].startswith("No template of at most 6 x 6 points meets the limits for the delay, slew of "
                               "these arcs: nand3_1 B_Y slew, xor2_1 A_X_B0 delay. ")
    assert "A_Y" not in unmet[0] and "B_Y delay" not in unmet[0] and "A_X_B0 slew" not in unmet[0]

    # table between its rules, with the 3 x 3 figures looked up by arc and quantity
    rules = [number for number, line in enumerate(lines) if line.startswith("=====")]
    assert len(rules) == 3
    rule = lines[rules[0]]
    assert lines[rules[1]] == lines[rules[2]] == rule
    assert table_cells(lines[rules[0] + 1], rule) == ["cell", "arc", "quantity", "3 x 3 worst", "3 x 3 within",
                                                      "chosen worst", "chosen within", "meets", "best worst",
                                                      "best within"]
    rows = [table_cells(line, rule) for line in lines[rules[1] + 1:rules[2]]]
    for row in rows:
        print(f"  {' '.join(row)}")
    assert rows == [["nand3_1", "A_Y", "delay", "42%", "90%", "12%", "98%", "yes", "6%", "100%"],
                    ["nand3_1", "A_Y", "slew", "47%", "88%", "26%", "97%", "yes", "14%", "99%"],
                    ["nand3_1", "B_Y", "delay", "55%", "86%", "44%", "96%", "yes", "21%", "98%"],
                    ["nand3_1", "B_Y", "slew", "80%", "70%", "61%", "93%", "no", "52%", "94%"],
                    ["xor2_1", "A_X_B0", "delay", "95%", "81%", "74%", "90%", "no", "58%", "96%"],
                    ["xor2_1", "A_X_B0", "slew", "35%", "93%", "21%", "100%", "yes", "9%", "100%"]]

    # one quantity unmet
    slew_only = copy.deepcopy(data)
    slew_only["kits"]["sky130hd"]["chosen"]["arcs"][4]["best"]["met"] = True
    unmet = [line for line in rst_lines(slew_only) if line.startswith("No template")]
    assert unmet[0].startswith("No template of at most 6 x 6 points meets the limits for the slew of these arcs: "
                               "nand3_1 B_Y slew. ")

    # no unmet sentence when some template meets every group, even one the chosen template fails
    met = copy.deepcopy(data)
    for arc in met["kits"]["sky130hd"]["chosen"]["arcs"]:
        arc["best"]["met"] = True
    assert not any(line.startswith("No template") for line in rst_lines(met))

    # an entry without the best figures or without a group's 3 x 3 figures
    missing_best = copy.deepcopy(data)
    del missing_best["kits"]["sky130hd"]["chosen"]["arcs"][2]["best"]
    with pytest.raises(KeyError):
        rst_lines(missing_best)
    missing_old = copy.deepcopy(data)
    del missing_old["kits"]["sky130hd"]["old"]["arcs"][3]
    with pytest.raises(KeyError):
        rst_lines(missing_old)


def test_committed_template_is_the_study_choice():
    """montecarlo.LVF_POSITIONS holds the template that the committed study chose for each kit it covers.

    The study's positions are on the grid it sampled, which must be the kit's grid.
    """
    study = json.loads((template_study.OUTPUT).read_text())
    for kit_name, entry in study["kits"].items():
        chosen = {axis: tuple(values) for axis, values in entry["chosen"]["positions"].items()}
        print(f"  {kit_name}: study {chosen}, code {montecarlo.LVF_POSITIONS[kit_name]}")
        assert montecarlo.LVF_POSITIONS[kit_name] == chosen
        assert entry["index"] == grid_of(get_kit(kit_name))
