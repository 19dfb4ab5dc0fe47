"""Bootstrap of the held-out gates"""

import json
import math

import numpy as np
import pandas as pd
import pytest
from scipy.special import ndtr, ndtri

from pilot_skew import bootstrap, gates, lvf, montecarlo
from pilot_skew import nominal as nominal_module
from pilot_skew.bootstrap import (BootstrapError, between_row, between_shape, bilinear_weights, copula_factor,
                                  factor_interval, normal_scores, power_limit, read_chunk, score_correlation,
                                  shift_intervals, split_normal_values, write_chunk)
from pilot_skew.bounds import GENERATOR as BOUNDS_GENERATOR, normal_quantile
from pilot_skew.cells import read_cell
from pilot_skew.chain import Table
from pilot_skew.kits import get_kit
from pilot_skew.montecarlo import read_table, sample_points, sample_seed, state_label, write_table
from pilot_skew.nominal import arc_label, grid_of, index_of, table_value
from pilot_skew.sigma import split_normal_quantile

TRIAL_BOUNDS = {"delay_quantile": 3.0, "slew_quantile": 3.0, "delay_scale": 0.9, "slew_scale": 0.9,
                "yield_both": 0.4, "yield_mismatch": 0.45}
COUNTS = {"mismatch_fit": 50, "mismatch_heldout": 50, "both_fit": 60, "both_heldout": 60, "release": 120}
SEED = 1
GROUPS = {"cell_rise": (1.0e-11, 0.30, 4.0e3), "cell_fall": (0.8e-11, 0.25, 3.0e3),
          "rise_transition": (0.5e-11, 0.20, 6.0e3), "fall_transition": (0.4e-11, 0.18, 5.0e3)}

# a 3 x 3 template and a point off the grid in the last interval of both axes
TEMPLATE = {"slew": [1.0, 2.0, 4.0], "load": [10.0, 20.0, 50.0]}
POINT = (2.5, 44.0)
HAND_WEIGHTS = {(1, 1): 0.75 * 0.2, (1, 2): 0.75 * 0.8, (2, 1): 0.25 * 0.2, (2, 2): 0.25 * 0.8}


# Synthetic inputs

def write_bounds(path, counts, cells, bounds=TRIAL_BOUNDS, comparisons=1000):
    """A bounds file that bounds.read_bounds takes, with the given bound of each class."""
    z = normal_quantile(0.001, comparisons)
    classes = {name: {"bound": bound, "unit": "trial", "largest_standard_error": bound / z, "where": "trial"}
               for name, bound in bounds.items()}
    data = {"generator": BOUNDS_GENERATOR, "source_revision": "trial", "false_alarm": 0.001,
            "comparisons": comparisons, "normal_quantile": z, "cells": cells, "counts": counts,
            "classes": classes}
    path.write_text(json.dumps(data, indent=1))
    return path


def nominal_table(group, index):
    base, slope, load_slope = GROUPS[group]
    return [[base + slope * slew + load_slope * load + 2.0 * math.sqrt(slew * load) for load in index["load"]]
            for slew in index["slew"]]


def synthetic_build(folder, short="inv_1", seed=SEED):
    """Nominal results, fit runs, a release LVF file and trial bounds for one sky130hd cell."""
    kit = get_kit("sky130hd")
    name = kit.cell_name(short)
    cell = read_cell(kit, name)
    index = index_of(kit)
    grid = sample_points(kit, "lvf", grid_of(kit))
    leakage = {state_label(vector): 1e-11 * (1 + number) for number, (vector, _) in enumerate(cell.states())}

    # nominal stage
    arcs = []
    for arc in cell.arcs:
        entry = {"input": arc.input, "output": arc.output, "sense": arc.sense, "when": arc.when,
                 "sdf_cond": arc.sdf_cond}
        entry.update({group: nominal_table(group, index) for group in GROUPS})
        arcs.append(entry)
    nominal = {"kit": kit.short, "corner": kit.corner, "vdd": kit.vdd, "temp": kit.temp, "grid": grid_of(kit),
               "index": index, "cells": {name: {"arcs": arcs}}}
    stage = folder / "build" / kit.short / kit.corner
    stage.mkdir(parents=True)
    (stage / "nominal.json").write_text(json.dumps(nominal))

    # values at each grid point of each arc edge and quantity
    grid_values = {}
    for arc, entry in zip(cell.arcs, arcs):
        for edge in lvf.EDGES:
            for quantity, groups in lvf.QUANTITIES.items():
                for point, (slew, load) in grid.items():
                    grid_values[f"{quantity}:{arc_label(arc)}:{edge}:{point}"] = table_value(
                        entry[groups[edge]], index, slew, load)

    # fit runs, split normal and correlated through a shared draw
    rng = np.random.default_rng(seed)
    for mode, count, points in (("mismatch", COUNTS["mismatch_fit"], list(grid)), ("both", COUNTS["both_fit"], ["5_5"])):
        shared = rng.standard_normal(count)
        rows = {"sample": np.arange(count), "seed": [sample_seed(1, sample) for sample in range(count)]}
        reference = {}
        for column, value in grid_values.items():
            if column.split(":")[-1] not in points:
                continue
            latent = 0.7 * shared + 0.7 * rng.standard_normal(count)
            rows[column] = split_normal_values(latent, value * 0.999, 0.015 * value, 0.02 * value)
            reference[column] = value
        for state, value in leakage.items():
            latent = 0.5 * shared + 0.85 * rng.standard_normal(count)
            rows[f"leakage:{state}"] = value * np.exp(split_normal_values(latent, 0.0, 0.2, 0.5))
            reference[f"leakage:{state}"] = value
        manifest = {"kit": kit.short, "corner": kit.corner, "cell": name, "mode": mode, "run_seed": 1,
                    "count": count, "models": "synthetic", "points": {point: list(grid[point]) for point in points},
                    "reference_point": "5_5", "source_revision": "synthetic", "seconds": 0.0,
                    "nominal": reference}
        write_table(stage / "mc" / f"{mode}_run1" / short, pd.DataFrame(rows), manifest)

    # release LVF file
    entries = []
    for arc in cell.arcs:
        edges = {}
        for edge in lvf.EDGES:
            edges[edge] = {}
            for point in grid:
                edges[edge][point] = {}
                for quantity in lvf.QUANTITIES:
                    value = grid_values[f"{quantity}:{arc_label(arc)}:{edge}:{point}"]
                    edges[edge][point][quantity] = {"nominal": value, "mode": value * 0.999, "left": 0.015 * value,
                                                    "right": 0.02 * value}
        entries.append({"label": arc_label(arc), "input": arc.input, "output": arc.output, "when": arc.when,
                        "edges": edges})
    release = lvf.empty_file(kit, grid_of(kit))
    release["cells"][name] = {"count": COUNTS["release"], "run_seed": 1, "source_revision": "synthetic",
                              "digests": {"models": {"synthetic": "0"}, "deck": "0", "plan": "0", "ngspice": "0"},
                              "verdict": None, "arcs": entries}
    lvf.write_file(lvf.release_path(kit, folder / "lvf"), release)
    bounds = write_bounds(folder / "bounds.json", {kit.short: COUNTS}, [short])
    return {"kit": kit, "short": short, "build": folder / "build", "release": folder / "lvf", "bounds": bounds}


@pytest.fixture(scope="module", autouse=True)
def pinned_template():
    """Pin sky130hd's LVF template to three slews and three loads, which the point names below are on.

    The template study chooses each kit's template, and these tests must not follow it.
    """
    with pytest.MonkeyPatch.context() as patch:
        patch.setitem(montecarlo.LVF_POSITIONS, "sky130hd", {"slew": (0, 5, 9), "load": (0, 5, 9)})
        yield


@pytest.fixture(scope="module")
def synthetic(tmp_path_factory):
    inputs = synthetic_build(tmp_path_factory.mktemp("bootstrap"))
    inputs["truth"] = bootstrap.build_truth(inputs["kit"], inputs["short"], inputs["build"], COUNTS,
                                            inputs["release"])
    return inputs


def fake_record(truth, number, value=1.0):
    return {"replicate": number, "cpu_seconds": 0.1,
            "worst": {name: {"value": value, "where": "trial"} for name in gates.CLASSES},
            "left_out": {library: [] for library in bootstrap.LIBRARIES},
            "unfitted": {run: [] for run in bootstrap.RUNS},
            "factors": {library: {unit: [0.5, 2.0] for unit in truth.units} for library in bootstrap.LIBRARIES},
            "median_yield": {run: {pair: 0.01 for pair in truth.pairs} for run in bootstrap.RUNS}}


# Copula

def test_copula_reproduces_correlation():
    correlation = np.array([[1.0, 0.6, -0.3], [0.6, 1.0, 0.2], [-0.3, 0.2, 1.0]])
    rows = copula_factor(correlation)
    count = 20000
    latent = np.random.default_rng(3).standard_normal((count, rows.shape[1])) @ rows.T
    measured = np.corrcoef(latent, rowvar=False)

    # four standard errors (1 - rho^2) / sqrt(n) of each coefficient
    limit = 4.0 * (1.0 - correlation ** 2) / math.sqrt(count) + 1e-12
    assert np.all(np.abs(measured - correlation) <= limit)
    assert np.allclose(np.std(latent, axis=0), 1.0, atol=0.02)


def test_copula_keeps_unit_diagonal_when_rank_deficient():
    values = np.random.default_rng(5).standard_normal((5, 8))
    correlation = score_correlation(values, [f"c{i}" for i in range(8)])
    assert np.linalg.matrix_rank(correlation) <= 4
    rows = copula_factor(correlation)
    assert rows.shape[1] <= 4
    assert np.allclose(np.diag(rows @ rows.T), 1.0, atol=1e-12)

    # a matrix with a negative eigenvalue still gives a unit diagonal and a valid correlation
    indefinite = np.array([[1.0, 0.9, -0.9], [0.9, 1.0, 0.9], [-0.9, 0.9, 1.0]])
    assert np.min(np.linalg.eigvalsh(indefinite)) < 0
    rows = copula_factor(indefinite)
    assert np.allclose(np.diag(rows @ rows.T), 1.0, atol=1e-12)
    assert np.min(np.linalg.eigvalsh(rows @ rows.T)) > -1e-12


def test_normal_scores_refuse_bad_columns():
    # ranks 4, 1 and 2.5 twice of four samples
    assert np.allclose(normal_scores([[3.0], [1.0], [2.0], [2.0]])[:, 0], [ndtri(0.875), ndtri(0.125), 0.0, 0.0])
    with pytest.raises(BootstrapError, match="NaN"):
        normal_scores([[1.0, 2.0], [np.nan, 3.0]])
    with pytest.raises(BootstrapError, match="column b has no spread"):
        score_correlation([[1.0, 2.0], [3.0, 2.0], [2.0, 2.0]], ["a", "b"])
    with pytest.raises(BootstrapError, match="not symmetric"):
        copula_factor([[1.0, 0.5], [0.4, 1.0]])


@pytest.mark.parametrize("left, right", [(0.6, 1.4), (1.4, 0.6)])
def test_split_normal_values_follow_the_quantile_function(left, right):
    latent = np.linspace(-4.0, 4.0, 33)
    expected = split_normal_quantile(ndtr(latent), 1.0, left, right)
    assert np.allclose(split_normal_values(latent, 1.0, left, right), expected, rtol=0, atol=1e-9)

    # check the far tails, where ndtr rounds to 1, against each side's own form
    far = np.array([-30.0, -9.0, 9.0, 30.0])
    values = split_normal_values(far, 1.0, left, right)
    lower = split_normal_quantile(ndtr(far[:2]), 1.0, left, right)
    upper = split_normal_quantile(ndtr(-far[2:]), 1.0, left, right, upper=True)
    print(f"  left {left}, right {right}: {values}")
    assert np.all(np.isfinite(values))
    assert list(values) == list(lower) + list(upper)
    assert values[0] < 1.0 - left * 29.0 and values[1] < 1.0 - left * 8.0
    assert values[2] > 1.0 + right * 8.0 and values[3] > 1.0 + right * 29.0


# Between points

def test_between_weights_match_a_hand_bilinear():
    weights = bilinear_weights(TEMPLATE, *POINT)
    for place in np.ndindex(3, 3):
        assert weights[place] == pytest.approx(HAND_WEIGHTS.get(place, 0.0), abs=1e-15)

    # on a table whose corners all differ the weights give lookup's value
    values = np.array([[3.0, 5.0, 11.0], [7.0, 13.0, 17.0], [19.0, 23.0, 29.0]])
    table = Table(tuple(TEMPLATE["slew"]), tuple(TEMPLATE["load"]), tuple(map(tuple, values)))
    hand = 0.15 * 13.0 + 0.6 * 17.0 + 0.05 * 23.0 + 0.2 * 29.0
    assert table.lookup(*POINT) == pytest.approx(hand, rel=1e-14)
    assert float(np.sum(weights * values)) == pytest.approx(hand, rel=1e-14)


def test_between_latent_and_marginal_match_a_hand_calculation():
    weights = bilinear_weights(TEMPLATE, *POINT).ravel()
    rows = np.random.default_rng(11).standard_normal((9, 4))
    rows /= np.linalg.norm(rows, axis=1)[:, None]
    correlation = rows @ rows.T

    # latent: weighted sum of the four neighbours over its own standard deviation
    draws = np.random.default_rng(12).standard_normal((6, 4))
    latents = draws @ rows.T
    neighbours = [4, 5, 7, 8]
    hand_weights = [0.15, 0.6, 0.05, 0.2]
    variance = sum(hand_weights[a] * hand_weights[b] * correlation[neighbours[a], neighbours[b]]
                   for a in range(4) for b in range(4))
    hand = sum(weight * latents[:, column] for weight, column in zip(hand_weights, neighbours)) / math.sqrt(variance)
    assert np.allclose(draws @ between_row(rows, weights), hand, rtol=0, atol=1e-12)

    # marginal: spreads combined, the mode's offset from the nominal combined about the point's own nominal
    modes = np.array([1.0, 2.0, 3.0, 4.5, 5.5, 6.5, 7.0, 8.5, 9.5])
    nominals = modes + np.array([0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9])
    lefts = np.arange(1.0, 10.0) / 10.0
    rights = np.arange(1.0, 10.0) / 7.0
    shape = between_shape(weights, np.column_stack([modes, lefts, rights]), nominals, 20.0)
    assert shape[0] == pytest.approx(20.0 - (0.15 * 0.5 + 0.6 * 0.6 + 0.05 * 0.8 + 0.2 * 0.9), rel=1e-14)
    assert shape[1] == pytest.approx(0.15 * 0.5 + 0.6 * 0.6 + 0.05 * 0.8 + 0.2 * 0.9, rel=1e-14)
    assert shape[2] == pytest.approx((0.15 * 5 + 0.6 * 6 + 0.05 * 8 + 0.2 * 9) / 7.0, rel=1e-14)


# Power

def judged(scale=1.0):
    """judge_points on two points with unequal sigmas and skewed held-out samples."""
    points = {"a": (1.0, 10.0), "b": (4.0, 50.0)}
    nominal = Table((1.0, 4.0), (10.0, 50.0), ((10.0, 10.5), (11.0, 12.0)))
    early = Table((1.0, 4.0), (10.0, 50.0), ((0.2 * scale, 0.2 * scale), (0.2 * scale, 0.35 * scale)))
    late = Table((1.0, 4.0), (10.0, 50.0), ((0.3 * scale, 0.3 * scale), (0.3 * scale, 0.5 * scale)))
    rng = np.random.default_rng(21)
    samples = {"a": 10.0 + 0.25 * rng.standard_normal(400), "b": 12.0 + 0.4 * rng.standard_exponential(400) - 0.3}
    return gates.judge_points({"nominal": nominal, "early": early, "late": late}, samples, points)


def misses(result, quantile_bound, scale_bound):
    return bool(np.any(np.abs(result["errors"]) > quantile_bound) or abs(result["scale"]) > scale_bound)


@pytest.mark.parametrize("quantile_bound, scale_bound", [(3.0, 0.9), (3.0, 0.2), (1.5, 0.9)])
def test_factor_interval_holds_exactly_the_factors_that_pass(quantile_bound, scale_bound):
    low, high = factor_interval(judged(), quantile_bound, scale_bound)
    assert low < 1.0 < high
    assert not misses(judged(low * (1 + 1e-9)), quantile_bound, scale_bound)
    assert not misses(judged(high * (1 - 1e-9)), quantile_bound, scale_bound)
    assert misses(judged(low * (1 - 1e-6)), quantile_bound, scale_bound)
    assert misses(judged(high * (1 + 1e-6)), quantile_bound, scale_bound)


def test_factor_interval_is_empty_when_no_factor_passes():
    assert factor_interval(judged(), 0.05, 0.9) == []
    assert factor_interval(judged(), 3.0, 0.9) != []


def test_power_limit_on_a_hand_case_in_both_orders():
    intervals = [[0.5, 1.2], [0.8, 1.5], [0.9, 1.1]]
    for order in (intervals, intervals[::-1]):
        assert power_limit(order, 1.0, 1, power=0.99) == 1.5
        assert power_limit(order, 1.0, 1, power=0.6) == 1.2
        assert power_limit(order, 1.0, -1, power=0.99) == 0.5
        assert power_limit(order, 1.0, -1, power=0.6) == 0.8

    # a replicate that misses at 1 and passes above it is caught again only past 1.2
    for order in ([[0.5, 1.2], [1.3, 2.0]], [[1.3, 2.0], [0.5, 1.2]]):
        assert power_limit(order, 1.0, 1, power=0.99) == 1.2

    # one replicate with no passing factor is caught everywhere
    assert power_limit([[], [0.5, 1.2]], 1.0, 1, power=0.99) == 1.2
    assert power_limit([[], []], 1.0, 1, power=0.99) == 1.0
    assert power_limit([], 1.0, 1) is None


def test_smallest_shift_caught_on_a_hand_case_in_both_orders():
    errors = [0.1, -0.2, 0.3]
    for order in (errors, errors[::-1]):
        intervals = shift_intervals(order, 0.45)
        assert power_limit(intervals, 0.0, 1, power=0.99) == pytest.approx(0.65)
        assert power_limit(intervals, 0.0, -1, power=0.99) == pytest.approx(-0.75)
        assert power_limit(intervals, 0.0, 1, power=0.6) == pytest.approx(0.35)
        assert power_limit(intervals, 0.0, -1, power=0.6) == pytest.approx(-0.55)


@pytest.mark.parametrize("both, mismatch", [(0.3, 0.45), (0.45, 0.3)])
def test_shift_caught_takes_the_bound_of_its_own_run(synthetic, both, mismatch):
    truth = synthetic["truth"]
    records = [fake_record(truth, number) for number in range(10)]
    shifts = bootstrap.power_figures(truth, records, {**TRIAL_BOUNDS, "yield_both": both,
                                                      "yield_mismatch": mismatch})["yield_shifts"]
    print(f"  both {both}, mismatch {mismatch}: {shifts}")
    for run, bound in (("both", both), ("mismatch", mismatch)):
        assert shifts[run]["raise"]["smallest"] == pytest.approx(bound - 0.01, rel=1e-12)
        assert shifts[run]["lower"]["largest"] == pytest.approx(bound + 0.01, rel=1e-12)


# Truth

def test_truth_reads_no_held_out_run(synthetic, monkeypatch):
    read = []
    original = bootstrap.read_table

    def recording(folder):
        read.append(str(folder))
        return original(folder)

    monkeypatch.setattr(bootstrap, "read_table", recording)
    truth = bootstrap.build_truth(synthetic["kit"], synthetic["short"], synthetic["build"], COUNTS,
                                  synthetic["release"])
    assert truth.digest == synthetic["truth"].digest
    assert read and not any("_run2" in folder for folder in read)


def test_truth_on_an_index_with_added_points_keeps_its_grid_columns(synthetic, tmp_path, monkeypatch):
    monkeypatch.setitem(nominal_module.ADDED, "sky130hd", {"slew": (7.5, 8.5), "load": (0.5, 2.5)})
    inputs = synthetic_build(tmp_path)
    truth = bootstrap.build_truth(inputs["kit"], inputs["short"], inputs["build"], COUNTS, inputs["release"])
    base = synthetic["truth"]
    table = truth.nominal_tables[("A_Y", "rise", "delay")]
    print(f"  nominal tables of {len(table.slews)} x {len(table.loads)}, {len(truth.grid)} template points")
    assert (len(table.slews), len(table.loads)) == (12, 12)

    # the template's columns, their nominal values and the reference point are those of the grid alone
    assert truth.points == base.points and truth.grid == base.grid and truth.reference == base.reference == "5_5"
    assert truth.nominal_values == base.nominal_values
    assert truth.mismatch.columns == base.mismatch.columns
    assert np.array_equal(truth.mismatch.shapes, base.mismatch.shapes)


def test_truth_refuses_counts_other_than_the_bounds(synthetic):
    with pytest.raises(BootstrapError, match="holds 50 samples, the bounds were set for 51"):
        bootstrap.build_truth(synthetic["kit"], synthetic["short"], synthetic["build"],
                              {**COUNTS, "mismatch_fit": 51}, synthetic["release"])
    with pytest.raises(BootstrapError, match="release fit holds 120 samples"):
        bootstrap.build_truth(synthetic["kit"], synthetic["short"], synthetic["build"],
                              {**COUNTS, "release": 400}, synthetic["release"])


def test_truth_fails_on_a_missing_run(synthetic, tmp_path):
    inputs = synthetic_build(tmp_path)
    (inputs["build"] / "sky130hd" / "tt" / "mc" / "both_run1" / "inv_1" / "samples.json").unlink()
    with pytest.raises(BootstrapError, match="samples.json missing"):
        bootstrap.build_truth(inputs["kit"], "inv_1", inputs["build"], COUNTS, inputs["release"])


def test_truth_fails_where_no_split_normal_fits(tmp_path):
    inputs = synthetic_build(tmp_path)

    # a half normal log leakage, whose likelihood rises to the end of the mode's range
    folder = inputs["build"] / "sky130hd" / "tt" / "mc" / "mismatch_run1" / "inv_1"
    frame, manifest = read_table(folder)
    half = np.abs(np.random.default_rng(3).standard_normal(len(frame)))
    frame["leakage:A1"] = manifest["nominal"]["leakage:A1"] * np.exp(0.3 * half)
    write_table(folder, frame, {key: value for key, value in manifest.items()
                                if key not in ("rows", "columns", "sha256")})
    with pytest.raises(BootstrapError, match="mismatch run 1 leakage:A1: the likelihood rises"):
        bootstrap.build_truth(inputs["kit"], "inv_1", inputs["build"], COUNTS, inputs["release"])


def test_truth_between_points_sit_on_the_nominal_tables(synthetic):
    truth = synthetic["truth"]
    heldout = truth.heldout
    for point in ("2.5_2.5", "7_7"):
        column = f"delay:A_Y:rise:{point}"
        shape = heldout.shapes[heldout.columns.index(column)]
        nominal = truth.nominal_tables[("A_Y", "rise", "delay")].lookup(*truth.points[point])
        assert shape[0] == pytest.approx(nominal * 0.999, rel=1e-9)
        assert shape[1] == pytest.approx(0.015 * nominal, rel=0.05)
    assert np.allclose(np.linalg.norm(heldout.rows, axis=1), 1.0)


# Chunks

def test_chunk_with_other_settings_is_refused(synthetic, tmp_path):
    truth = synthetic["truth"]
    settings = bootstrap.chunk_settings(truth, TRIAL_BOUNDS, 0, 2)
    path = tmp_path / "chunk_0000.json"
    write_chunk(path, settings, [fake_record(truth, 0), fake_record(truth, 1)])
    assert len(read_chunk(path, settings, truth)) == 2
    for other in ({**settings, "truth": "0" * 64}, {**settings, "counts": {**COUNTS, "release": 121}},
                  bootstrap.chunk_settings(truth, {**TRIAL_BOUNDS, "yield_both": 0.39}, 0, 2),
                  bootstrap.chunk_settings(truth, TRIAL_BOUNDS, 0, 3)):
        with pytest.raises(BootstrapError, match="other settings"):
            read_chunk(path, other, truth)


def test_garbled_or_truncated_chunk_fails(synthetic, tmp_path):
    truth = synthetic["truth"]
    settings = bootstrap.chunk_settings(truth, TRIAL_BOUNDS, 0, 2)
    path = tmp_path / "chunk_0000.json"
    write_chunk(path, settings, [fake_record(truth, 0), fake_record(truth, 1)])
    text = path.read_text()

    path.write_text(text[: len(text) // 2])
    with pytest.raises(BootstrapError, match="not readable JSON"):
        read_chunk(path, settings, truth)

    write_chunk(path, settings, [fake_record(truth, 0)])
    with pytest.raises(BootstrapError, match="holds 1 records, not 2"):
        read_chunk(path, settings, truth)

    record = fake_record(truth, 1)
    record["worst"]["yield_mismatch"]["value"] = float("nan")
    write_chunk(path, settings, [fake_record(truth, 0), record])
    with pytest.raises(BootstrapError, match="worst yield_mismatch"):
        read_chunk(path, settings, truth)

    record = fake_record(truth, 1)
    record["worst"]["yield"] = record["worst"].pop("yield_both")
    write_chunk(path, settings, [fake_record(truth, 0), record])
    with pytest.raises(BootstrapError, match="worst values must cover"):
        read_chunk(path, settings, truth)

    record = fake_record(truth, 1)
    del record["factors"]["main"][truth.units[0]]
    write_chunk(path, settings, [fake_record(truth, 0), record])
    with pytest.raises(BootstrapError, match="factors main must cover"):
        read_chunk(path, settings, truth)

    write_chunk(path, settings, [fake_record(truth, 1), fake_record(truth, 0)])
    with pytest.raises(BootstrapError, match="out of order"):
        read_chunk(path, settings, truth)


def test_finished_chunk_is_skipped_on_resume(synthetic, tmp_path, monkeypatch, capsys):
    truth = synthetic["truth"]
    made = []

    def counted(truth, bounds, number):
        made.append(number)
        return fake_record(truth, number, value=float(number))

    monkeypatch.setattr(bootstrap, "replicate", counted)
    jobs = {"sky130hd": (truth, TRIAL_BOUNDS, tmp_path)}
    first = bootstrap.run_chunks(jobs, 5, workers=1, chunk=2)
    assert made == [0, 1, 2, 3, 4]
    assert sorted(path.name for path in tmp_path.iterdir()) == ["chunk_0000.json", "chunk_0001.json",
                                                                "chunk_0002.json"]

    # remove the middle chunk; the others are read back, not made again
    (tmp_path / "chunk_0001.json").unlink()
    made.clear()
    second = bootstrap.run_chunks(jobs, 5, workers=1, chunk=2)
    assert made == [2, 3]
    assert second == first
    output = capsys.readouterr().out
    assert "chunk 1/3 already done, skipped" in output and "chunk 3/3 already done, skipped" in output


def test_replicate_that_judged_nothing_counts_as_a_miss(synthetic, tmp_path):
    truth = synthetic["truth"]
    records = [fake_record(truth, number, value=0.1 * (number + 1)) for number in range(4)]
    records[2]["worst"]["delay_scale"] = {"value": None, "where": bootstrap.NOTHING_JUDGED}
    section = bootstrap.summarise(truth, records, bootstrap.read_bounds(synthetic["bounds"]), synthetic["bounds"])
    scale = section["classes"]["delay_scale"]
    assert scale["unjudged"] == 1 and scale["p99"] is None and scale["under"] is False
    assert scale["largest"]["replicate"] == 2

    # the other classes take the order statistic at or above each rank
    quantile = section["classes"]["delay_quantile"]
    assert quantile["p50"] == pytest.approx(0.3) and quantile["p99"] == pytest.approx(0.4)
    assert quantile["unjudged"] == 0 and quantile["under"] is True


@pytest.mark.parametrize("name", ["yield_both", "yield_mismatch"])
@pytest.mark.parametrize("share, under", [(1 - 1e-9, True), (1.0, True), (1 + 1e-9, False)])
def test_99th_percentile_just_inside_and_just_past_the_bound(synthetic, name, share, under):
    truth = synthetic["truth"]
    bound = TRIAL_BOUNDS[name]
    values = [0.1, bound * share, 0.3, -0.2]
    for order in (values, values[::-1]):
        records = [fake_record(truth, number, value=value) for number, value in enumerate(order)]
        section = bootstrap.summarise(truth, records, bootstrap.read_bounds(synthetic["bounds"]),
                                      synthetic["bounds"])
        entry = section["classes"][name]
        assert entry["bound"] == bound
        assert entry["p99"] == pytest.approx(bound * share, rel=1e-12) and entry["under"] is under
        assert entry["largest"]["replicate"] == order.index(bound * share)


def test_extent_picks_the_smallest_and_largest_in_both_orders():
    values = {"A_Y rise delay": 2.5, "A_Y fall delay": 2.25, "A_Y rise slew": None, "A_Y fall slew": 2.75}
    for order in (list(values.items()), list(values.items())[::-1]):
        extent = bootstrap._extent(dict(order))
        assert (extent["smallest"], extent["smallest_at"]) == (2.25, "A_Y fall delay")
        assert (extent["largest"], extent["largest_at"]) == (2.75, "A_Y fall slew")
    assert bootstrap._extent({"A_Y rise delay": None})["smallest"] is None


# Summary with one Y class

SINGLE_BOUND = 0.5


def y_records(truth, count=200, seed=4):
    """Replicates whose median-budget Y errors spread 0.05 in the both run and 0.1 in the mismatch run."""
    rng = np.random.default_rng(seed)
    records = []
    for number in range(count):
        record = fake_record(truth, number, value=rng.uniform(0.1, 0.8))
        for run, spread in (("both", 0.05), ("mismatch", 0.1)):
            errors = rng.normal(0.0, spread, len(truth.pairs))
            record["median_yield"][run] = dict(zip(truth.pairs, errors.tolist()))
            record["worst"][gates.yield_class(run)] = {"value": float(-1.1 * np.max(np.abs(errors))),
                                                       "where": f"{run} trial"}
        records.append(record)
    return records


def trial_bounds(tmp_path, name, both, mismatch):
    path = write_bounds(tmp_path / name, {"sky130hd": COUNTS}, ["inv_1"],
                        {**TRIAL_BOUNDS, "yield_both": both, "yield_mismatch": mismatch})
    return path, bootstrap.read_bounds(path)


def single_section(truth, records, tmp_path):
    """The section that make bootstrap wrote with one Y class for both runs, before the split."""
    path, data = trial_bounds(tmp_path, "single.json", SINGLE_BOUND, SINGLE_BOUND)
    section = bootstrap.summarise(truth, records, data, path)
    runs = {}
    for run in bootstrap.RUNS:
        entry = section["classes"].pop(gates.yield_class(run))
        runs[run] = {key: entry[key] for key in ("p50", "p99", "p99_9", "unjudged")}
    either = [max(abs(record["worst"][gates.yield_class(run)]["value"]) for run in bootstrap.RUNS)
              for record in records]
    single = bootstrap._percentiles(either)
    section["classes"]["yield"] = {**single, "bound": SINGLE_BOUND, "unit": "probability",
                                   "under": single["p99"] <= SINGLE_BOUND, "runs": runs}
    section["bounds"]["source_revision"] = "single"
    return section


@pytest.mark.parametrize("both, mismatch", [(0.36, 0.42), (0.42, 0.36)])
def test_split_equals_a_summary_at_the_per_run_bounds(synthetic, tmp_path, both, mismatch):
    truth = synthetic["truth"]
    records = y_records(truth)
    old = single_section(truth, records, tmp_path)
    path, data = trial_bounds(tmp_path, "split.json", both, mismatch)
    split = bootstrap.split_section(old, data, path)
    expected = json.loads(json.dumps(bootstrap.summarise(truth, records, data, path)))
    print(f"  both {both}, mismatch {mismatch}: shifts {split['power']['yield_shifts']}")

    # each run's percentiles, bound and verdict, and the shifts caught at its own bound
    assert list(split["classes"]) == list(gates.CLASSES)
    for name in gates.YIELD_CLASSES.values():
        found = split["classes"][name]
        for key in ("p50", "p99", "p99_9", "unjudged", "bound", "unit", "under"):
            assert found[key] == expected["classes"][name][key], (name, key)
    for run in bootstrap.RUNS:
        for direction in ("raise", "lower"):
            found, wanted = split["power"]["yield_shifts"][run][direction], \
                expected["power"]["yield_shifts"][run][direction]
            for key in ("smallest", "largest"):
                assert found[key] == pytest.approx(wanted[key], rel=1e-12)
            assert (found["smallest_at"], found["largest_at"]) == (wanted["smallest_at"], wanted["largest_at"])
    assert split["power"]["sigma_factors"] == expected["power"]["sigma_factors"]
    assert split["bounds"] == expected["bounds"]
    assert split["split_yield"]["bounds_source_revision"] == "single"
    assert split["split_yield"]["yield_bound"] == SINGLE_BOUND


@pytest.mark.parametrize("run", ["both", "mismatch"])
def test_split_refuses_a_bound_just_below_the_largest_error(synthetic, tmp_path, run):
    truth = synthetic["truth"]
    records = y_records(truth)
    old = single_section(truth, records, tmp_path)
    largest = old["classes"]["yield"]["runs"][run]["p99_9"]
    for share, passes in ((1 + 1e-9, True), (1.0, False), (1 - 1e-9, False)):
        bounds = {"both": 0.45, "mismatch": 0.45, run: largest * share}
        path, data = trial_bounds(tmp_path, "split.json", bounds["both"], bounds["mismatch"])
        if passes:
            assert bootstrap.split_section(old, data, path)["classes"][gates.yield_class(run)]["under"] is True
        else:
            with pytest.raises(BootstrapError, match=f"largest Y error of the {run} run") as caught:
                bootstrap.split_section(old, data, path)
            print(f"  {share}: {caught.value}")


def test_split_refuses_a_moved_lvf_bound_or_a_summary_it_cannot_split(synthetic, tmp_path):
    truth = synthetic["truth"]
    records = y_records(truth)
    old = single_section(truth, records, tmp_path)
    path, data = trial_bounds(tmp_path, "split.json", 0.4, 0.45)

    # an LVF bound may move by rounding alone
    for share, passes in ((1 + 0.5e-12, True), (1 + 2e-12, False), (1 - 2e-12, False)):
        moved = json.loads(json.dumps(old))
        moved["classes"]["slew_scale"]["bound"] *= share
        if passes:
            bootstrap.split_section(moved, data, path)
        else:
            with pytest.raises(BootstrapError, match="the slew_scale bound moved"):
                bootstrap.split_section(moved, data, path)

    def changed(change):
        section = json.loads(json.dumps(old))
        change(section)
        return section

    cases = {
        "already split": (bootstrap.split_section(old, data, path), "no single Y class"),
        "without the runs": (changed(lambda section: section["classes"]["yield"].pop("runs")),
                             "percentiles of each run"),
        "one run only": (changed(lambda section: section["classes"]["yield"]["runs"].pop("both")),
                         "percentiles of each run"),
        "a replicate without Y": (changed(lambda section: section["classes"]["yield"]["runs"]["mismatch"].update(
            unjudged=1, p99_9=None)), "judged no Y of the mismatch run"),
        "a NaN percentile": (changed(lambda section: section["classes"]["yield"]["runs"]["both"].update(
            p50=float("nan"))), "Y both p50"),
        "2000 replicates": (changed(lambda section: section.update(replicates=2000)), "is not their largest"),
    }
    for label, (section, message) in cases.items():
        with pytest.raises(BootstrapError, match=message) as caught:
            bootstrap.split_section(section, data, path)
        print(f"  {label}: {caught.value}")
    assert bootstrap.split_section(changed(lambda section: section.update(replicates=1000)), data, path)


def test_split_command_rewrites_the_summary(synthetic, tmp_path, capsys):
    truth = synthetic["truth"]
    records = y_records(truth)
    output = tmp_path / "bootstrap.json"
    bootstrap.write_summary(output, {"sky130hd": single_section(truth, records, tmp_path)})
    path, data = trial_bounds(tmp_path, "split.json", 0.4, 0.45)
    arguments = ["--split-yield", "--bounds", str(path), "--output", str(output)]
    assert bootstrap.main(arguments) == 0
    printed = capsys.readouterr().out
    print(printed)
    section = json.loads(output.read_text())["kits"]["sky130hd"]
    assert section == json.loads(json.dumps(bootstrap.split_section(
        single_section(truth, records, tmp_path), data, path)))
    assert "sky130hd yield_both: 50 %" in printed and "sky130hd yield_mismatch: 50 %" in printed

    # split only once, and refuse a missing, garbled or foreign summary
    assert bootstrap.main(arguments) == 1
    assert "no single Y class" in capsys.readouterr().err
    for text, message in ((None, "missing: run make bootstrap"), ('{"generator": "make bootstrap", "kits": ',
                                                                   "not readable JSON"),
                          ('{"generator": "make bounds", "kits": {}}', "is not a bootstrap summary")):
        if text is None:
            output.unlink()
        else:
            output.write_text(text)
        assert bootstrap.main(arguments) == 1
        assert message in capsys.readouterr().err
    with pytest.raises(SystemExit):
        bootstrap.main(["--bounds", str(path)])


# End to end

def test_tiny_run_writes_every_field(synthetic, tmp_path):
    output = tmp_path / "bootstrap.json"
    sections = bootstrap.run(["sky130hd"], "inv_1", 4, synthetic["build"], synthetic["bounds"], output,
                             workers=2, release=synthetic["release"], work=tmp_path / "work", chunk=2)
    data = json.loads(output.read_text())
    assert data["generator"] == "make bootstrap" and data["power"] == 0.99
    section = data["kits"]["sky130hd"]
    assert section == json.loads(json.dumps(sections["sky130hd"]))
    assert section["replicates"] == 4 and section["seeds"]["replicates"] == [0, 3]
    assert section["truth"]["digest"] == synthetic["truth"].digest
    for key in ("release", "mismatch_fit", "both_fit", "nominal"):
        assert len(section["truth"][key]["sha256"]) == 64
    for name, bound in TRIAL_BOUNDS.items():
        entry = section["classes"][name]
        assert entry["bound"] == bound
        assert 0 <= entry["p50"] <= entry["p99"] <= entry["p99_9"]
        assert entry["under"] == (entry["p99"] <= bound)
    for run, name in gates.YIELD_CLASSES.items():
        assert section["classes"][name]["largest"]["where"].startswith(f"{run} ")
    for library in ("main", "sample"):
        figures = section["power"]["sigma_factors"][library]
        assert figures["above"]["smallest"] >= 1.0 and figures["below"]["largest"] <= 1.0
        assert figures["above"]["smallest_at"] in synthetic["truth"].units
        assert section["failed_fits"]["lvf_arcs_left_out"][library]["count"] >= 0
    for run in ("both", "mismatch"):
        shifts = section["power"]["yield_shifts"][run]
        assert shifts["raise"]["smallest"] >= 0 and shifts["lower"]["smallest"] >= 0
        assert shifts["raise"]["largest_at"] in synthetic["truth"].pairs
    assert section["cpu_seconds"]["per_replicate"] > 0

    # a worker's replicate equals the same replicate made here
    chunk = json.loads((tmp_path / "work" / "sky130hd" / "tt" / "bootstrap" / "inv_1" / "chunk_0001.json").read_text())
    here = bootstrap.replicate(synthetic["truth"], TRIAL_BOUNDS, 3)
    there = chunk["records"][1]
    assert {key: value for key, value in there.items() if key != "cpu_seconds"} == \
        json.loads(json.dumps({key: value for key, value in here.items() if key != "cpu_seconds"}))

    # a second kit's section is merged beside the first
    bootstrap.write_summary(output, {"sg13g2": {"trial": True}})
    assert sorted(json.loads(output.read_text())["kits"]) == ["sg13g2", "sky130hd"]


def test_garbled_summary_is_refused(tmp_path):
    path = tmp_path / "bootstrap.json"
    path.write_text('{"generator": "make bootstrap", "kits": ')
    with pytest.raises(BootstrapError, match="not readable JSON"):
        bootstrap.write_summary(path, {"sky130hd": {}})


def test_missing_bounds_or_cell_fails_clearly(synthetic, tmp_path, capsys):
    arguments = ["--kit", "sky130hd", "--cell", "inv_1", "--replicates", "4", "--build", str(synthetic["build"]),
                 "--release", str(synthetic["release"]), "--output", str(tmp_path / "bootstrap.json"),
                 "--work", str(tmp_path / "work")]
    assert bootstrap.main(arguments + ["--bounds", str(tmp_path / "missing.json")]) == 1
    assert "missing.json missing: run make bounds" in capsys.readouterr().err

    other = write_bounds(tmp_path / "bounds.json", {"sky130hd": COUNTS}, ["nand3_1"])
    assert bootstrap.main(arguments + ["--bounds", str(other)]) == 1
    assert "set for cells nand3_1, not inv_1" in capsys.readouterr().err
    assert not (tmp_path / "bootstrap.json").exists() and not (tmp_path / "work").exists()


def test_class_over_its_bound_fails_the_run(monkeypatch, capsys):
    sections = {"sg13g2": {"classes": {name: {"under": name != "slew_scale"} for name in gates.CLASSES}}}
    monkeypatch.setattr(bootstrap, "run", lambda *arguments, **options: sections)
    assert bootstrap.main(["--kit", "sg13g2"]) == 1
    assert "over the bound in sg13g2 slew_scale" in capsys.readouterr().err
