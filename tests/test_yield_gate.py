"""Release yield gate and its bound"""

import copy
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pandas as pd
import pytest
from scipy.stats import multivariate_normal

from pilot_skew import fit, lvf, models, montecarlo, yield_gate, yields
from pilot_skew.density import SplitNormal
from pilot_skew.montecarlo import FIT_RUN, HELDOUT_RUN
from pilot_skew.yields import YieldError

ROOT = Path(__file__).resolve().parents[1]
COUNT = 200
INV = "sky130_fd_sc_hd__inv_1"
BUF = "sky130_fd_sc_hd__buf_1"
PAIRS = 4
COMPARISONS = PAIRS * len(yields.MODEL_NAMES) * len(fit.QUANTILES) ** 2
ROW = "pilot-skew:yield:sky130hd"
JUST = 1e-6

# known models of the two joint pairs; the cross pairs are independent
SPLIT = {"mu_d": 1.0, "sigma_d": 0.04, "gamma_d": 1.3, "mu_y": 0.1, "sigma_y": 0.3, "gamma_y": 0.8, "rho": -0.6}
NORMAL = {"mu_d": 1.02, "sigma_d": 0.05, "mu_y": -0.2, "sigma_y": 0.4, "rho": 0.5}
LINEAR = {"mu_d": 1.0, "sigma_d": 0.04, "mu_y": 0.1, "sigma_y": 0.3, "rho": -0.6,
          "a_d": 0.5, "b_d": 0.8, "a_y": 2.0, "b_y": -0.8}
LOGARITHMIC = {"mu_d": 1.0, "sigma_d": 0.04, "mu_y": 0.1, "sigma_y": 0.3, "rho": -0.6,
               "a_d": 0.8, "b_d": 1.1, "a_y": 5.0, "b_y": 1.2}
SKEWED = {"mu_d": 1.0, "sigma_d": 0.05, "gamma_d": 1.6, "mu_y": 0.0, "sigma_y": 0.4, "gamma_y": 0.6, "rho": 0.3}
DRAW_SEEDS = {FIT_RUN: 31, HELDOUT_RUN: 32}


# Synthetic release entry

def inv_nominal(nominal, kit):
    """The small nominal results with made-up inv_1 tables and leakage added."""
    data = copy.deepcopy(nominal)
    data["cells"][INV] = {
        "arcs": [{"input": "A", "output": "Y", "when": "",
                  "cell_rise": [[3e-11 * (1 + 0.5 * i) * (1 + 0.3 * j) for j in range(3)] for i in range(3)],
                  "cell_fall": [[2e-11 * (1 + 0.5 * i) * (1 + 0.3 * j) for j in range(3)] for i in range(3)]}],
        "leakage": [{"when": "!A", "power": 1.7e-12}, {"when": "A", "power": 2.9e-13}]}
    return data


def write_run(build, kit, nominal, run_seed):
    """inv_1's both-mode table: rise against A0 from the split normal, fall against A1 from the normal."""
    delays, leakages = yields.nominal_values(kit, INV, nominal)
    point = montecarlo.reference_point(kit, nominal["grid"])
    seed = DRAW_SEEDS[run_seed]
    rise, y0 = SplitNormal(**SPLIT).draw(COUNT, seed)
    covariance = [[NORMAL["sigma_d"] ** 2, NORMAL["rho"] * NORMAL["sigma_d"] * NORMAL["sigma_y"]],
                  [NORMAL["rho"] * NORMAL["sigma_d"] * NORMAL["sigma_y"], NORMAL["sigma_y"] ** 2]]
    fall, y1 = np.random.default_rng(seed).multivariate_normal([NORMAL["mu_d"], NORMAL["mu_y"]], covariance,
                                                               COUNT).T
    references = {f"delay:A_Y:rise:{point}": delays[("A_Y", "rise")],
                  f"delay:A_Y:fall:{point}": delays[("A_Y", "fall")],
                  "leakage:A0": leakages["A0"], "leakage:A1": leakages["A1"]}
    values = dict(zip(references, (rise, fall, np.exp(y0), np.exp(y1))))
    frame = pd.DataFrame({"sample": np.arange(COUNT), "seed": montecarlo.sample_seed(run_seed, np.arange(COUNT)),
                          **{column: references[column] * values[column] for column in references}})
    manifest = {"kit": kit.short, "corner": kit.corner, "cell": INV, "mode": yields.MODE, "run_seed": run_seed,
                "count": COUNT, "reference_point": point, "source_revision": "test", "nominal": references,
                "plan": yields.plan(kit)}
    montecarlo.write_table(montecarlo.table_folder(build, kit, yields.MODE, run_seed, "inv_1"), frame, manifest)


@pytest.fixture(scope="module")
def release(kit, nominal, tmp_path_factory):
    """A build with inv_1's synthetic runs, and the yield file of its entry fitted by cell_entry."""
    build = tmp_path_factory.mktemp("release")
    own = inv_nominal(nominal, kit)
    models.prepare(kit, build)
    (build / kit.short / kit.corner).mkdir(parents=True, exist_ok=True)
    (build / kit.short / kit.corner / "nominal.json").write_text(json.dumps(own))
    for run_seed in (FIT_RUN, HELDOUT_RUN):
        write_run(build, kit, own, run_seed)
    entry = yields.cell_entry(kit, "inv_1", build, own, yields.digests(kit, build), "test", {"cpu_seconds": 0.0}, 1)
    failed = [(pair["edge"], pair["state"], name) for pair in entry["pairs"]
              for name, model in pair["models"].items() if "failure" in model]
    print(f"  inv_1: {len(entry['pairs'])} pairs, failed fits {failed}")
    assert len(entry["pairs"]) == PAIRS and not failed
    data = yields.empty_file(kit)
    data["cells"][INV] = entry
    return {"build": build, "nominal": own, "data": yields.check_file(data, kit, "release")}


@pytest.fixture
def folder(kit, release, tmp_path):
    """A yield folder holding the release file."""
    path = yields.yield_path(kit, tmp_path / "yield")
    lvf.write_file(path, release["data"])
    return path.parent


def bounds_data(bound, cells=(INV,), counts=None):
    z = yield_gate.normal_quantile(yield_gate.FALSE_ALARM, COMPARISONS)
    return {"generator": yield_gate.GENERATOR, "source_revision": "test", "false_alarm": yield_gate.FALSE_ALARM,
            "comparisons": COMPARISONS, "normal_quantile": z, "cells": {"sky130hd": list(cells)},
            "counts": {"sky130hd": counts or {"fit": COUNT, "heldout": COUNT}},
            "class": {"bound": bound, "unit": yield_gate.UNIT, "largest_standard_error": bound / z,
                      "where": "test"}}


def gate(kit, release, folder, bound, rows=(), record=False, bounds=None):
    """run_gate against a bounds file of bound and a pending list of rows, both in folder's parent."""
    bounds_path = folder.parent / "yield_bounds.json"
    lvf.write_file(bounds_path, bounds or bounds_data(bound))
    pending_path = folder.parent / "pending"
    pending_path.write_text("# open items\n" + "".join(f"{key}  left out: {reason}\n" for key, reason in rows))
    return yield_gate.run_gate(kit, release["build"], bounds_path, folder, record=record, pending_path=pending_path)


@pytest.fixture(scope="module")
def ranked(kit, release):
    """Every judged pair model, largest |error| first."""
    judged = yield_gate.judge(kit, release["data"], 1.0)
    return sorted(judged, key=lambda item: -abs(item["error"]))


def place(item):
    return f"{item['cell']} {item['arc']} {item['edge']} / {item['state']} {item['model']}"


# Gate

def test_model_just_past_the_bound_fails_and_just_inside_passes(kit, release, folder, ranked, capsys):
    top, second = ranked[0], ranked[1]
    print(f"  worst {place(top)} {top['error']:+.5f}, next {place(second)} {second['error']:+.5f}")
    assert len(ranked) == PAIRS * len(yields.MODEL_NAMES)
    assert abs(second["error"]) < abs(top["error"]) * (1 - JUST)

    with pytest.raises(YieldError) as error:
        gate(kit, release, folder, abs(top["error"]) * (1 - JUST))
    lines = [line for line in str(error.value).splitlines() if "FAIL" in line]
    print(f"  just past: {lines}")
    assert len(lines) == 1 and place(top) in lines[0] and f"{top['error']:+.3g}" in lines[0]

    judged = gate(kit, release, folder, abs(top["error"]) * (1 + JUST))
    output = capsys.readouterr().out
    print(f"  just inside: {output.splitlines()[-1]}")
    assert len(judged) == len(ranked) and all(item["pass"] for item in judged)
    assert "0 past it" in output


def test_worst_takes_the_largest_magnitude_in_either_order():
    items = [{"cell": INV, "arc": "A_Y", "error": value} for value in (0.05, -0.08, 0.02)]
    for order in (items, items[::-1]):
        assert yield_gate.worst(order)["error"] == -0.08
    items[0]["error"] = 0.09
    for order in (items, items[::-1]):
        assert yield_gate.worst(order)["error"] == 0.09

    # a tie keeps the first
    tied = [{"cell": INV, "arc": "first", "error": 0.06}, {"cell": INV, "arc": "second", "error": -0.06}]
    assert yield_gate.worst(tied)["arc"] == "first"
    assert yield_gate.worst(tied[::-1])["arc"] == "second"
    for garbled in ([], [{"cell": INV, "arc": "A_Y", "error": float("nan")}]):
        with pytest.raises(YieldError):
            yield_gate.worst(garbled)


def test_judge_takes_each_grid_worst_in_either_order(kit, monkeypatch):
    small_first, large_first = np.zeros((5, 5)), np.zeros((5, 5))
    small_first[0, 1], small_first[3, 4] = 0.03, -0.07
    large_first[0, 1], large_first[3, 4] = -0.07, 0.03
    other = np.full((5, 5), 0.01)
    other[2, 2] = 0.04
    grids = {"A0": {"split normal": small_first, "bivariate normal": other},
             "A1": {"bivariate normal": other, "split normal": large_first}}
    monkeypatch.setattr(yield_gate, "pair_errors", lambda pair: grids[pair["state"]])
    pairs = [{"arc": "A_Y", "edge": "fall", "state": state} for state in ("A0", "A1")]
    for order in (pairs, pairs[::-1]):
        judged = yield_gate.judge(kit, {"cells": {INV: {"pairs": order}}}, 0.05)
        found = {(item["state"], item["model"]): (item["error"], item["d0_quantile"], item["p0_quantile"],
                                                  item["pass"]) for item in judged}
        print(f"  states {[pair['state'] for pair in order]}: {found}")
        assert found == {("A0", "split normal"): (-0.07, 0.75, 0.90, False),
                         ("A0", "bivariate normal"): (0.04, 0.50, 0.50, True),
                         ("A1", "bivariate normal"): (0.04, 0.50, 0.50, True),
                         ("A1", "split normal"): (-0.07, 0.10, 0.25, False)}

        # first of two equal worst errors
        top = yield_gate.worst(judged)
        assert (top["state"], top["error"]) == (order[0]["state"], -0.07)


def test_recorded_miss_is_listed_and_needs_its_pending_row(kit, release, folder, ranked, capsys):
    top = ranked[0]
    bound = abs(top["error"]) * (1 - JUST)
    gate(kit, release, folder, bound, rows=[(ROW, "one recorded miss")], record=True)
    record = yield_gate.read_misses(kit, folder)
    print(f"  recorded {[(miss['cell'], miss['state'], miss['model']) for miss in record['misses']]}")
    assert yield_gate.misses_path(kit, folder).exists()
    assert [(miss["cell"], miss["arc"], miss["edge"], miss["state"], miss["model"]) for miss in record["misses"]] \
        == [(top["cell"], top["arc"], top["edge"], top["state"], top["model"])]
    capsys.readouterr()

    # listed, with its row
    gate(kit, release, folder, bound, rows=[(ROW, "one recorded miss")])
    output = capsys.readouterr().out
    listed = [line for line in output.splitlines() if line.startswith("listed miss: ")]
    print(f"  with the row: {listed}")
    assert len(listed) == 1 and place(top) in listed[0]
    assert "FAIL" not in output

    # without the row
    with pytest.raises(YieldError) as error:
        gate(kit, release, folder, bound)
    print(f"  without the row: {error.value}")
    assert f"signoff/pending has no row {ROW}" in str(error.value)
    assert "FAIL" not in str(error.value)


def test_pending_row_without_a_miss_fails(kit, release, folder, ranked):
    with pytest.raises(YieldError) as error:
        gate(kit, release, folder, abs(ranked[0]["error"]) * (1 + JUST), rows=[(ROW, "no miss")])
    print(f"  {error.value}")
    assert f"signoff/pending row {ROW} stands, but no model misses" in str(error.value)


def test_record_of_a_pair_that_no_longer_misses_fails(kit, release, folder, ranked):
    top = ranked[0]
    rows = [(ROW, "one recorded miss")]
    gate(kit, release, folder, abs(top["error"]) * (1 - JUST), rows=rows, record=True)
    with pytest.raises(YieldError) as error:
        gate(kit, release, folder, abs(top["error"]) * (1 + JUST), rows=rows)
    print(f"  {error.value}")
    assert f"the record lists {INV} {top['arc']} {top['edge']} / {top['state']} {top['model']}, " \
           f"which no longer misses; remove it" in str(error.value)


def test_stale_entry_stops_the_gate(kit, release, folder, tmp_path):
    build = tmp_path / "build"
    models.prepare(kit, build)
    moved = copy.deepcopy(release["nominal"])
    moved["cells"][INV]["leakage"][0]["power"] *= 1 + 2e-6
    (build / kit.short / kit.corner).mkdir(parents=True)
    (build / kit.short / kit.corner / "nominal.json").write_text(json.dumps(moved))
    with pytest.raises(YieldError) as error:
        gate(kit, {**release, "build": build}, folder, 1.0)
    print(f"  {error.value}")
    assert "committed yield entry is stale (nominal leakage of A0" in str(error.value)


# Bounds

@pytest.mark.parametrize("case, cells, counts, message", [
    ("a cell more", (INV, BUF), None, "the yield file's cells differ from the bounds' cells"),
    ("another cell", (BUF,), None, "the yield file's cells differ from the bounds' cells"),
    ("no cells", (), None, "cells must map each kit"),
    ("fit count above", (INV,), {"fit": COUNT + 1, "heldout": COUNT}, f"fit count {COUNT} differs from the bounds' "
                                                                       f"{COUNT + 1}"),
    ("held-out count below", (INV,), {"fit": COUNT, "heldout": COUNT - 1}, f"heldout count {COUNT} differs from the "
                                                                           f"bounds' {COUNT - 1}"),
])
def test_bounds_of_other_cells_or_counts_are_refused(kit, release, folder, case, cells, counts, message):
    bounds = bounds_data(1.0, cells, counts)
    if not cells:
        bounds["cells"] = {}
    with pytest.raises(YieldError) as error:
        gate(kit, release, folder, 1.0, bounds=bounds)
    print(f"  {case}: {error.value}")
    assert message in str(error.value)


@pytest.mark.parametrize("case, kits, message", [("cells and counts", ("sg13g2", "sg13g2"), "cells differ"),
                                                  ("counts", ("sky130hd", "sg13g2"), "name the same kits")])
def test_bounds_of_another_kit_are_refused(kit, release, folder, case, kits, message):
    bounds = bounds_data(1.0)
    bounds["cells"] = {kits[0]: bounds["cells"]["sky130hd"]}
    bounds["counts"] = {kits[1]: bounds["counts"]["sky130hd"]}
    with pytest.raises(YieldError) as error:
        gate(kit, release, folder, 1.0, bounds=bounds)
    print(f"  {case} of {kits}: {error.value}")
    assert message in str(error.value)


def _class(data):
    return data["class"]


GARBLED_BOUNDS = {
    "bound above z times the error": (lambda data: _class(data).update(bound=_class(data)["bound"] * 1.01),
                                      "is not 4.7"),
    "bound below z times the error": (lambda data: _class(data).update(bound=_class(data)["bound"] * 0.99),
                                      "is not 4.7"),
    "error of another z": (lambda data: _class(data).update(largest_standard_error=0.1), "is not 4.7"),
    "wrong generator": (lambda data: data.update(generator="make bounds"), "generator is 'make bounds'"),
    "quantile of other comparisons": (lambda data: data.update(comparisons=COMPARISONS + 1),
                                      "normal_quantile is not that of its false alarm and comparisons"),
    "comparisons as a float": (lambda data: data.update(comparisons=float(COMPARISONS)), "comparison count"),
    "false alarm of 0": (lambda data: data.update(false_alarm=0.0), "false-alarm rate 0.0"),
    "negative bound": (lambda data: _class(data).update(bound=-_class(data)["bound"]), "is not a positive"),
    "bound as text": (lambda data: _class(data).update(bound="0.2"), "is not a positive"),
    "no largest error": (lambda data: _class(data).pop("largest_standard_error"), "largest_standard_error: None"),
    "class as a list": (lambda data: data.update({"class": [0.2]}), "class is not a mapping"),
    "19 held-out samples": (lambda data: data["counts"]["sky130hd"].update(heldout=19), "heldout 19 is not a count"),
    "count as text": (lambda data: data["counts"]["sky130hd"].update(fit="200"), "fit '200' is not a count"),
    "counts of no kit": (lambda data: data.update(counts={}), "counts must map each kit"),
    "counts of another kit than the cells": (
        lambda data: data.update(counts={"sg13g2": data["counts"]["sky130hd"]}), "name the same kits"),
    **{f"no {key}": ((lambda key: lambda data: data.pop(key))(key), f"no '{key}'")
       for key in ("generator", "source_revision", "false_alarm", "comparisons", "normal_quantile", "cells",
                   "counts", "class")},
}


@pytest.mark.parametrize("case", list(GARBLED_BOUNDS))
def test_garbled_bounds_fail(case, tmp_path):
    change, message = GARBLED_BOUNDS[case]
    data = bounds_data(0.2)
    yield_gate.check_bounds(copy.deepcopy(data))
    change(data)
    path = tmp_path / "yield_bounds.json"
    lvf.write_file(path, data)
    with pytest.raises(YieldError) as error:
        yield_gate.read_bounds(path)
    print(f"  {case}: {error.value}")
    assert message in str(error.value)


@pytest.mark.parametrize("case, text, message", [("absent", None, "missing: run make yield-bounds"),
                                                 ("not JSON", "{\"class\": ", "not readable JSON")])
def test_unreadable_bounds_fail(case, text, message, tmp_path):
    path = tmp_path / "yield_bounds.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(YieldError) as error:
        yield_gate.read_bounds(path)
    print(f"  {case}: {error.value}")
    assert message in str(error.value)


def test_derived_bound_is_z_times_the_largest_standard_error_and_reads_no_held_out_y(kit, release, folder):
    errors = []
    for pair in release["data"]["cells"][INV]["pairs"]:
        for name, model in pair["models"].items():
            found = yield_gate.standard_errors(name, model, pair["budgets"]["delay"], pair["budgets"]["leakage"],
                                               COUNT)
            errors.append((float(found.max()), f"sky130hd inv_1 {pair['arc']} {pair['edge']} / {pair['state']} "
                                               f"{name}"))
    largest, where = max(errors)

    # held-out Y all one half
    data = copy.deepcopy(release["data"])
    for pair in data["cells"][INV]["pairs"]:
        pair["heldout"]["yield"] = np.full((5, 5), 0.5).tolist()
    lvf.write_file(yields.yield_path(kit, folder), data)
    bounds = yield_gate.check_bounds(yield_gate.derive([kit], folder), "derived")
    z = yield_gate.normal_quantile(yield_gate.FALSE_ALARM, COMPARISONS)
    print(f"  bound {bounds['class']['bound']:.5f} = {z:.4f} x {largest:.5f} at {where}")
    assert bounds["comparisons"] == COMPARISONS and bounds["normal_quantile"] == z
    assert bounds["class"]["largest_standard_error"] == largest and bounds["class"]["where"] == where
    assert bounds["class"]["bound"] == pytest.approx(z * largest, rel=1e-12)
    assert bounds["cells"] == {"sky130hd": [INV]} and bounds["counts"] == {"sky130hd": {"fit": COUNT, "heldout": COUNT}}


# Standard error by hand

def test_standard_error_of_a_bivariate_normal_matches_a_hand_calculation(release):
    pairs = release["data"]["cells"][INV]["pairs"]
    pair = [pair for pair in pairs if (pair["edge"], pair["state"]) == ("fall", "A1")][0]
    model = pair["models"]["bivariate normal"]
    d0, p0 = pair["budgets"]["delay"][2], pair["budgets"]["leakage"][2]
    names = ("mu_d", "sigma_d", "mu_y", "sigma_y", "rho")
    covariance = np.asarray(model["covariance"])

    def cdf(values):
        mu_d, sigma_d, mu_y, sigma_y, rho = values
        matrix = [[sigma_d ** 2, rho * sigma_d * sigma_y], [rho * sigma_d * sigma_y, sigma_y ** 2]]
        return float(multivariate_normal.cdf([d0, np.log(p0)], [mu_d, mu_y], matrix, abseps=1e-12, releps=1e-12))

    # central differences, 1e-4 standard errors a step
    centre = np.array([model["fit"][name] for name in names])
    slope = np.zeros(len(names))
    for number in range(len(names)):
        step = np.zeros(len(names))
        step[number] = 1e-4 * np.sqrt(covariance[number, number])
        slope[number] = (cdf(centre + step) - cdf(centre - step)) / (2 * step[number])
    value = cdf(centre)
    fitted = float(slope @ covariance @ slope)
    by_hand = np.sqrt(value * (1 - value) / COUNT + fitted)

    found = yield_gate.standard_errors("bivariate normal", model, pair["budgets"]["delay"],
                                       pair["budgets"]["leakage"], COUNT)[2, 2]
    print(f"  Y {value:.5f}, binomial {value * (1 - value) / COUNT:.4e}, fitted {fitted:.4e}, "
          f"by hand {by_hand:.6f}, gate {found:.6f}")
    assert fitted > 0.3 * value * (1 - value) / COUNT
    assert found == pytest.approx(by_hand, rel=1e-5)
    assert found ** 2 - value * (1 - value) / COUNT == pytest.approx(fitted, rel=1e-4)


# Faults

FAULT_SCRIPT = """
import json, sys
import pilot_skew
from pilot_skew import yield_gate
cases = json.load(sys.stdin)
found = [yield_gate.model_yield(case["model"], case["parameters"], case["d0s"], case["p0s"]).tolist()
         for case in cases]
print(json.dumps({"package": pilot_skew.__file__, "yields": found}))
"""


def fault_cases():
    """Each model with known parameters on the budget grid of a skewed split normal draw."""
    d, y = SplitNormal(**SKEWED).draw(COUNT, 41)
    d0s, p0s = (values.tolist() for values in fit.budget_grid(d, np.exp(y)))
    known = {"bivariate normal": NORMAL, "split normal": SKEWED, "linear skewness": LINEAR,
             "logarithmic skewness": LOGARITHMIC}
    return [{"model": name, "parameters": parameters, "d0s": d0s, "p0s": p0s} for name, parameters in known.items()]


def faulty_yields(name, cases, tmp_path):
    """Y of each case by a copy of the package with tests/faults/NAME.patch applied, in a process of its own."""
    project = tmp_path / "project"
    shutil.copytree(ROOT / "pilot_skew", project / "pilot_skew", ignore=shutil.ignore_patterns("__pycache__"))
    if shutil.which("patch") is None:
        pytest.fail("patch is not on PATH")
    applied = subprocess.run(["patch", "-p1", "--batch", "--forward", "-d", str(project), "-i",
                              str(ROOT / "tests" / "faults" / f"{name}.patch")], capture_output=True, text=True)
    print(f"  {name}: {applied.stdout.strip()}")
    assert applied.returncode == 0, applied.stdout + applied.stderr
    result = subprocess.run([sys.executable, "-c", FAULT_SCRIPT], cwd=project, input=json.dumps(cases),
                            env={**os.environ, "PYTHONPATH": str(project)}, capture_output=True, text=True,
                            timeout=300)
    assert result.returncode == 0, result.stderr
    found = json.loads(result.stdout.splitlines()[-1])
    assert Path(found["package"]).resolve().is_relative_to(project.resolve()), found["package"]
    return [np.asarray(grid) for grid in found["yields"]]


def fault_moves(name, tmp_path):
    cases = fault_cases()
    faulty = faulty_yields(name, cases, tmp_path)
    moves = {}
    for case, grid in zip(cases, faulty):
        clean = yield_gate.model_yield(case["model"], case["parameters"], case["d0s"], case["p0s"])
        moves[case["model"]] = float(np.max(np.abs(grid - clean)))
    print(f"  largest moves of Y: {moves}")
    return moves


def test_split_normal_swap_fault_moves_the_split_normal_yield(tmp_path):
    moves = fault_moves("split_normal_swap", tmp_path)
    assert moves["split normal"] > 0.05
    assert all(moves[name] < 1e-12 for name in yields.MODEL_NAMES if name != "split normal")


def test_linear_leakage_fault_moves_every_model_yield(tmp_path):
    moves = fault_moves("linear_leakage", tmp_path)
    assert all(moves[name] > 0.05 for name in yields.MODEL_NAMES)
