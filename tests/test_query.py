"""Yield query from the committed release file"""

import copy
import csv
import hashlib
import io
import json
import math
import os
import subprocess
import sys
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

import numpy as np
import pytest
from scipy.stats import multivariate_normal

from pilot_skew import fit, query, yield_gate, yields
from pilot_skew.density import BivariateNormal, SplitNormal
from pilot_skew.kits import get_kit
from pilot_skew.montecarlo import FIT_RUN, HELDOUT_RUN

ROOT = Path(__file__).resolve().parent.parent
KIT = get_kit("sky130hd")
SHORT = "fake2_1"
CELL = KIT.prefix + SHORT
COUNT = 200
PNG_MAGIC = b"\x89PNG\r\n\x1a\n"

# the synthetic pairs: arc, edge, state, nominal delay (s) and leakage (W), the true model and the seeds
PAIRS = (
    ("A_Y", "fall", "A0_B1", 48.7e-12, 33.0e-12,
     SplitNormal(mu_d=1.0, sigma_d=0.04, gamma_d=1.3, mu_y=0.05, sigma_y=0.4, gamma_y=0.8, rho=0.5), 41),
    ("B_Y", "rise", "A0_B1", 61.2e-12, 33.0e-12,
     BivariateNormal(mu_d=1.01, sigma_d=0.05, mu_y=0.0, sigma_y=0.3, rho=-0.4), 43),
)


# Synthetic release file

def draw(model, seed):
    """COUNT samples of D and P = exp(y) from a known model at a fixed seed."""
    if isinstance(model, BivariateNormal):
        matrix = [[model.sigma_d ** 2, model.rho * model.sigma_d * model.sigma_y],
                  [model.rho * model.sigma_d * model.sigma_y, model.sigma_y ** 2]]
        values = np.random.default_rng(seed).multivariate_normal([model.mu_d, model.mu_y], matrix, size=COUNT)
        d, y = values[:, 0], values[:, 1]
    else:
        d, y = model.draw(COUNT, seed)
    return d, np.exp(y)


def model_entry(model):
    if "failure" in model:
        return {"failure": model["failure"]}
    return {"fit": model["fit"], "stderr": model["stderr"], "covariance": model["covariance"],
            "merit": {key: model["merit"][key] for key in yields.MERIT}}


def pair_entry(arc, edge, state, delay, leakage, truth, seed):
    """One pair as the release run writes it, fitted to one draw and counted on another."""
    d, p = draw(truth, seed)
    held_d, held_p = draw(truth, seed + 1000)
    record = fit.fit_pair(d, p)
    d0s, p0s = record["budgets"]["delay"], record["budgets"]["leakage"]
    entry = {"arc": arc, "edge": edge, "state": state, "nominal": {"delay": delay, "leakage": leakage},
             "range": {"delay": [float(d.min()), float(d.max())], "leakage": [float(p.min()), float(p.max())]},
             "budgets": record["budgets"],
             "moments": {"delay": record["delay"], "log_leakage": record["log_leakage"],
                         "correlation": record["correlation"]},
             "models": {name: model_entry(record["models"][name]) for name in yields.MODEL_NAMES},
             "heldout": {"yield": fit.empirical_yield(held_d, held_p, d0s, p0s).tolist()}}
    return entry, np.concatenate([d, p]), np.concatenate([held_d, held_p])


def release_data():
    """A release yield file of one fake cell, generated from synthetic samples by this module."""
    pairs, fitted, held = [], [], []
    for arc, edge, state, delay, leakage, truth, seed in PAIRS:
        entry, fit_values, held_values = pair_entry(arc, edge, state, delay, leakage, truth, seed)
        pairs.append(entry)
        fitted.append(fit_values)
        held.append(held_values)
    digest = hashlib.sha256(b"synthetic samples of tests/test_query.py").hexdigest()
    cell = {"counts": {"fit": COUNT, "heldout": COUNT}, "run_seeds": {"fit": FIT_RUN, "heldout": HELDOUT_RUN},
            "point": "synthetic", "source_revision": "synthetic",
            "digests": {"models": {"synthetic.spice": digest}, "deck": digest, "plan": digest,
                        "ngspice": "synthetic"},
            "samples": {"fit": hashlib.sha256(np.concatenate(fitted).tobytes()).hexdigest(),
                        "heldout": hashlib.sha256(np.concatenate(held).tobytes()).hexdigest()},
            "pairs": pairs}
    data = yields.empty_file(KIT)
    data["cells"][CELL] = cell
    return yields.check_file(data, KIT, "synthetic release file")


def write_folder(folder, data, misses=None):
    folder.mkdir(parents=True, exist_ok=True)
    yields.yield_path(KIT, folder).write_text(json.dumps(data, indent=1) + "\n")
    if misses is not None:
        record = yield_gate.empty_misses(KIT)
        for (arc, edge, state), model, error in misses:
            record["misses"].append({"cell": CELL, "arc": arc, "edge": edge, "state": state, "model": model,
                                     "error": error, "bound": 0.1, "revision": "synthetic",
                                     "bounds_revision": "synthetic"})
        yield_gate.check_misses(record, KIT, "synthetic misses")
        yield_gate.misses_path(KIT, folder).write_text(json.dumps(record, indent=1) + "\n")
    return folder


@pytest.fixture(scope="module")
def data():
    return release_data()


@pytest.fixture(scope="module")
def folder(data, tmp_path_factory):
    return write_folder(tmp_path_factory.mktemp("yield"), data)


# Running the query

def run(folder, *arguments):
    """Exit status, stdout and stderr of the query."""
    out, err = io.StringIO(), io.StringIO()
    with redirect_stdout(out), redirect_stderr(err):
        status = query.main(["--folder", str(folder), *arguments])
    return status, out.getvalue(), err.getvalue()


def budget(pair, d0, p0):
    """Arguments for a normalised budget, written in seconds and watts to every digit."""
    return ["--d0", f"{d0 * pair['nominal']['delay']!r}s", "--p0", f"{p0 * pair['nominal']['leakage']!r}W"]


def filters(pair):
    return ["--arc", pair["arc"], "--edge", pair["edge"], "--state", pair["state"]]


def csv_answer(folder, *arguments):
    status, out, err = run(folder, "--kit", "sky130hd", "--cell", SHORT, "--format", "csv", *arguments)
    assert status == 0, err
    rows = list(csv.DictReader(io.StringIO(out)))
    assert rows and list(rows[0]) == list(query.COLUMNS)
    return rows


def model_rows(rows, pair):
    return {row["model"]: row for row in rows
            if (row["arc"], row["edge"], row["state"]) == (pair["arc"], pair["edge"], pair["state"])}


# Y and its standard error

@pytest.mark.parametrize("row, column", [(0, 4), (2, 2), (3, 1)])
def test_grid_budget_gives_the_gate_grid_y_and_the_stored_held_out_y(data, folder, row, column):
    for pair in data["cells"][CELL]["pairs"]:
        d0, p0 = pair["budgets"]["delay"][row], pair["budgets"]["leakage"][column]
        rows = model_rows(csv_answer(folder, *budget(pair, d0, p0), *filters(pair)), pair)
        stored = pair["heldout"]["yield"][row][column]
        for name, model in pair["models"].items():
            found = rows[name]
            assert found["status"] == "ok"
            expected = yield_gate.model_yield(name, model["fit"], pair["budgets"]["delay"],
                                              pair["budgets"]["leakage"])[row, column]
            print(f"  {pair['arc']} {pair['edge']} {name} at q{fit.QUANTILES[row]} q{fit.QUANTILES[column]}: "
                  f"query {float(found['y']):.12f}, grid {expected:.12f}, held-out {found['heldout_y']}")
            assert float(found["y"]) == pytest.approx(expected, abs=1e-10)
            assert float(found["heldout_y"]) == stored

        # the text form prints the same held-out value
        status, out, _ = run(folder, "--kit", "sky130hd", "--cell", SHORT, *budget(pair, d0, p0),
                             *filters(pair))
        assert status == 0
        assert f"held-out Y: {stored:.6g} ({round(stored * COUNT)} of {COUNT} samples" in out


def test_off_grid_budget_has_no_held_out_y(data, folder):
    pair = data["cells"][CELL]["pairs"][0]
    d0 = 0.5 * (pair["budgets"]["delay"][1] + pair["budgets"]["delay"][2])
    rows = model_rows(csv_answer(folder, *budget(pair, d0, pair["budgets"]["leakage"][2])), pair)
    assert {row["heldout_y"] for row in rows.values()} == {""}
    status, out, _ = run(folder, "--kit", "sky130hd", "--cell", SHORT,
                         *budget(pair, d0, pair["budgets"]["leakage"][2]), *filters(pair))
    assert status == 0 and "held-out Y: the budget is not on the pair's 5 x 5 budget grid" in out


def bivariate_scipy(parameters, d0, y0):
    sigma_d, sigma_y, rho = parameters["sigma_d"], parameters["sigma_y"], parameters["rho"]
    matrix = [[sigma_d ** 2, rho * sigma_d * sigma_y], [rho * sigma_d * sigma_y, sigma_y ** 2]]
    return float(multivariate_normal([parameters["mu_d"], parameters["mu_y"]], matrix).cdf([d0, y0]))


@pytest.mark.parametrize("d0, p0", [(1.03, 1.4), (0.97, 0.8)])
def test_bivariate_normal_y_is_scipy_cdf_and_its_error_the_delta_method(data, folder, d0, p0):
    pair = data["cells"][CELL]["pairs"][1]
    model = pair["models"]["bivariate normal"]
    found = model_rows(csv_answer(folder, *budget(pair, d0, p0), *filters(pair)), pair)["bivariate normal"]
    expected = bivariate_scipy(model["fit"], d0, math.log(p0))

    # differentiate scipy's CDF over each parameter with a step of 1e-4 of its standard error
    covariance = np.asarray(model["covariance"])
    slope = []
    for index, name in enumerate(BivariateNormal.PARAMETERS):
        step = 1e-4 * math.sqrt(covariance[index, index])
        sides = [bivariate_scipy({**model["fit"], name: model["fit"][name] + sign * step}, d0, math.log(p0))
                 for sign in (1.0, -1.0)]
        slope.append((sides[0] - sides[1]) / (2.0 * step))
    slope = np.array(slope)
    error = math.sqrt(slope @ covariance @ slope)
    print(f"  D0 {d0}, P0 {p0}: Y {float(found['y']):.10f}, scipy {expected:.10f}; "
          f"standard error {float(found['standard_error']):.6g}, independent {error:.6g}")
    assert float(found["y"]) == pytest.approx(expected, abs=1e-10)
    assert float(found["standard_error"]) == pytest.approx(error, rel=1e-3)


# Units

@pytest.mark.parametrize("larger, smaller", [("1s", "1000ms"), ("1ms", "1000us"), ("1us", "1000ns"),
                                             ("1ns", "1000ps"), ("1ps", "1000fs")])
def test_time_units_meet_at_each_boundary(larger, smaller):
    assert query.parse_time(larger) == pytest.approx(query.parse_time(smaller), rel=1e-12)
    below = smaller.replace("1000", "999")
    assert query.parse_time(below) == pytest.approx(0.999 * query.parse_time(larger), rel=1e-12)


@pytest.mark.parametrize("larger, smaller", [("1W", "1000mW"), ("1mW", "1000uW"), ("1uW", "1000nW"),
                                             ("1nW", "1000pW"), ("1pW", "1000fW"), ("1fW", "1000aW")])
def test_power_units_meet_at_each_boundary(larger, smaller):
    assert query.parse_power(larger) == pytest.approx(query.parse_power(smaller), rel=1e-12)
    below = smaller.replace("1000", "999")
    assert query.parse_power(below) == pytest.approx(0.999 * query.parse_power(larger), rel=1e-12)


@pytest.mark.parametrize("text, value", [("200ps", 200e-12), ("1.5ns", 1.5e-9), ("0.2ns", 0.2e-9),
                                         ("150e-12s", 150e-12), ("0.3us", 0.3e-6), (" 200 ps ", 200e-12),
                                         (".5ns", 0.5e-9), ("2E-10s", 2e-10), ("3\u00b5s", 3e-6)])
def test_times_as_written(text, value):
    assert query.parse_time(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text, value", [("40pW", 40e-12), ("1.2nW", 1.2e-9), ("3mW", 3e-3), ("7aW", 7e-18),
                                         ("2.5e-11W", 2.5e-11), ("5\u00b5W", 5e-6)])
def test_powers_as_written(text, value):
    assert query.parse_power(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("option, text", [("--p0", "12qW"), ("--d0", "ps"), ("--d0", "1.2.3ns"),
                                          ("--d0", "-5ps"), ("--d0", "0ps"), ("--d0", "nan ps"),
                                          ("--d0", "inf ps"), ("--d0", "200"), ("--d0", "200PS"),
                                          ("--d0", "1e999ps"), ("--d0", "2ns5"), ("--d0", "40pW"),
                                          ("--p0", "200ps"), ("--p0", "0pW"), ("--p0", "-1nW"), ("--p0", "")])
def test_garbled_budgets_fail(folder, option, text):
    arguments = {"--d0": "200ps", "--p0": "40pW", option: text}
    status, out, err = run(folder, "--kit", "sky130hd", "--cell", SHORT,
                           *[part for pair in arguments.items() for part in pair])
    print(f"  {option} {text!r}: {err.strip()}")
    assert status == 1 and not out
    assert repr(text) in err and "unit" in err


# Names

@pytest.mark.parametrize("arguments, names", [
    (["--kit", "nokit", "--cell", SHORT], ["unknown kit 'nokit'", "sky130hd", "sg13g2"]),
    (["--kit", "sky130hd", "--cell", "nosuch_1"], ["nosuch_1", "cells with committed models: fake2_1"]),
    (["--kit", "sky130hd", "--cell", "nand3_1"], ["nand3_1", "cells with committed models: fake2_1"]),
    (["--kit", "sky130hd", "--cell", SHORT, "--arc", "C_Y"], ["no arc 'C_Y'", "A_Y, B_Y"]),
    (["--kit", "sky130hd", "--cell", SHORT, "--edge", "up"], ["edge 'up'", "rise or fall"]),
    (["--kit", "sky130hd", "--cell", SHORT, "--state", "A1_B1"], ["no state 'A1_B1'", "A0_B1"]),
    (["--kit", "sky130hd", "--cell", SHORT, "--arc", "A_Y", "--edge", "rise"],
     ["no pair", "A_Y fall / A0_B1; B_Y rise / A0_B1"]),
    (["--kit", "sky130hd", "--cell", SHORT, "--format", "xml"], ["invalid choice", "usage"]),
])
def test_unknown_names_fail_naming_what_exists(folder, arguments, names):
    status, out, err = run(folder, *arguments, "--d0", "50ps", "--p0", "40pW")
    print(f"  {' '.join(arguments)}: {err.strip()}")
    assert status == 1 and not out
    for name in names:
        assert name in err


def test_other_kit_without_a_file_fails(folder):
    status, out, err = run(folder, "--kit", "ihp-sg13g2", "--cell", "nand3_1", "--d0", "50ps",
                           "--p0", "40pW")
    assert status == 1 and not out
    assert "no committed yield file" in err and "sg13g2_tt.json" in err


def test_short_and_full_cell_names_agree(folder):
    answers = [run(folder, "--kit", "sky130", "--cell", cell, "--d0", "50ps", "--p0", "40pW")
               for cell in (SHORT, CELL)]
    assert answers[0][0] == 0 and answers[0] == answers[1]
    assert "A_Y fall / A0_B1" in answers[0][1] and "B_Y rise / A0_B1" in answers[0][1]


# Committed file

def test_missing_committed_file_fails(tmp_path):
    status, out, err = run(tmp_path, "--kit", "sky130hd", "--cell", SHORT, "--d0", "50ps",
                           "--p0", "40pW")
    assert status == 1 and not out
    assert "no committed yield file" in err and str(yields.yield_path(KIT, tmp_path)) in err


def _drop_nominal(data):
    del data["cells"][CELL]["pairs"][0]["nominal"]


def _wrong_generator(data):
    data["generator"] = "by hand"


def _negative_variance(data):
    data["cells"][CELL]["pairs"][1]["models"]["split normal"]["covariance"][0][0] = -1.0


@pytest.mark.parametrize("change, message", [(_drop_nominal, "no nominal values"),
                                             (_wrong_generator, "generator is 'by hand'"),
                                             (_negative_variance, "negative variance")])
def test_garbled_committed_file_fails(data, tmp_path, change, message):
    garbled = copy.deepcopy(data)
    change(garbled)
    write_folder(tmp_path, garbled)
    status, out, err = run(tmp_path, "--kit", "sky130hd", "--cell", SHORT, "--d0", "50ps",
                           "--p0", "40pW")
    print(f"  {err.strip()}")
    assert status == 1 and not out and message in err


def test_unreadable_committed_file_fails(tmp_path):
    tmp_path.joinpath(yields.yield_path(KIT, tmp_path).name).write_text('{"cells": ')
    status, out, err = run(tmp_path, "--kit", "sky130hd", "--cell", SHORT, "--d0", "50ps",
                           "--p0", "40pW")
    assert status == 1 and not out and "not readable JSON" in err


def test_garbled_misses_file_fails(data, tmp_path):
    write_folder(tmp_path, data)
    yield_gate.misses_path(KIT, tmp_path).write_text(json.dumps({"generator": "by hand"}))
    status, out, err = run(tmp_path, "--kit", "sky130hd", "--cell", SHORT, "--d0", "50ps",
                           "--p0", "40pW")
    assert status == 1 and not out and "generator is 'by hand'" in err


# Release gate's verdicts

def test_refused_model_is_not_printed_as_a_y(data, tmp_path):
    pair = data["cells"][CELL]["pairs"][0]
    key = (pair["arc"], pair["edge"], pair["state"])
    write_folder(tmp_path, data, misses=[(key, "split normal", 0.61)])
    d0, p0 = pair["budgets"]["delay"][2], pair["budgets"]["leakage"][2]
    rows = model_rows(csv_answer(tmp_path, *budget(pair, d0, p0)), pair)
    refused = rows["split normal"]
    assert (refused["status"], refused["y"], refused["standard_error"], refused["best"]) == ("refused", "", "",
                                                                                          "no")
    assert float(refused["recorded_error"]) == 0.61
    assert all(rows[name]["status"] == "ok" and rows[name]["y"] for name in rows if name != "split normal")

    # the same pair of the other arc is not refused
    other = model_rows(csv_answer(tmp_path, *budget(pair, d0, p0)), data["cells"][CELL]["pairs"][1])
    assert other["split normal"]["status"] == "ok"

    status, out, _ = run(tmp_path, "--kit", "sky130hd", "--cell", SHORT, *budget(pair, d0, p0),
                         *filters(pair))
    line = next(line for line in out.splitlines() if line.strip().startswith("split normal"))
    print(f"  {line.strip()}")
    assert status == 0 and "refused" in line and "+0.610" in line and "Y =" not in line


def test_failed_fit_is_printed_as_not_fitted(data, tmp_path):
    changed = copy.deepcopy(data)
    pair = changed["cells"][CELL]["pairs"][0]
    pair["models"]["linear skewness"] = {"failure": "the Fisher information is not positive definite"}
    write_folder(tmp_path, changed)
    rows = model_rows(csv_answer(tmp_path, "--d0", "50ps", "--p0", "40pW"), pair)
    assert rows["linear skewness"]["status"] == "not fitted" and rows["linear skewness"]["y"] == ""
    assert rows["linear skewness"]["reason"] == "the Fisher information is not positive definite"
    status, out, _ = run(tmp_path, "--kit", "sky130hd", "--cell", SHORT, "--d0", "50ps",
                         "--p0", "40pW", *filters(pair))
    assert status == 0 and "not fitted: the Fisher information is not positive definite" in out


def best_of(folder, pair):
    d0, p0 = pair["budgets"]["delay"][2], pair["budgets"]["leakage"][2]
    rows = model_rows(csv_answer(folder, *budget(pair, d0, p0), *filters(pair)), pair)
    chosen = [name for name, row in rows.items() if row["best"] == "yes"]
    assert len(chosen) == 1
    return chosen[0], {name: float(row["grid_error"]) for name, row in rows.items() if row["grid_error"]}


@pytest.mark.parametrize("first, second", [("bivariate normal", "logarithmic skewness"),
                                           ("logarithmic skewness", "bivariate normal")])
def test_best_model_follows_the_smaller_grid_error_in_both_orders(data, tmp_path, first, second):
    changed = copy.deepcopy(data)
    pair = changed["cells"][CELL]["pairs"][0]
    d0s, p0s = pair["budgets"]["delay"], pair["budgets"]["leakage"]

    # make the held-out Y the first model's own Y, to whole samples
    grid = yield_gate.model_yield(first, pair["models"][first]["fit"], d0s, p0s)
    pair["heldout"]["yield"] = (np.round(grid * COUNT) / COUNT).tolist()
    errors = {name: float(np.max(np.abs(values))) for name, values in yield_gate.pair_errors(pair).items()}
    print(f"  held-out Y from {first}: worst grid errors " + ", ".join(f"{k} {v:.4f}" for k, v in errors.items()))
    assert errors[first] < errors[second] and min(errors, key=errors.get) == first
    write_folder(tmp_path, changed)
    chosen, found = best_of(tmp_path, pair)
    assert chosen == first
    assert found == pytest.approx(errors, abs=1e-12)

    # refuse the best model, and the next smallest error wins
    write_folder(tmp_path, changed, misses=[((pair["arc"], pair["edge"], pair["state"]), first, 0.5)])
    chosen, _ = best_of(tmp_path, pair)
    assert chosen == min((name for name in errors if name != first), key=errors.get)


def test_best_model_takes_the_first_of_a_tie():
    assert query.best_model({"split normal": 0.02, "bivariate normal": 0.02, "linear skewness": 0.03}) == \
        "bivariate normal"
    assert query.best_model({}) is None


# Extrapolation

def warned(folder, pair, d0, p0):
    status, out, _ = run(folder, "--kit", "sky130hd", "--cell", SHORT, *budget(pair, d0, p0),
                         *filters(pair))
    assert status == 0
    rows = model_rows(csv_answer(folder, *budget(pair, d0, p0), *filters(pair)), pair)
    flags = {row["extrapolating"] for row in rows.values()}
    assert len(flags) == 1
    text = "so the models are extrapolating" in out
    assert text == (flags == {"yes"})
    return text


@pytest.mark.parametrize("axis, end", [("delay", 0), ("delay", 1), ("leakage", 0), ("leakage", 1)])
def test_extrapolation_warning_just_outside_the_range_and_not_just_inside(data, folder, axis, end):
    pair = data["cells"][CELL]["pairs"][0]
    middle = {"delay": pair["budgets"]["delay"][2], "leakage": pair["budgets"]["leakage"][2]}
    edge = pair["range"][axis][end]
    outward = 1e-6 if end else -1e-6
    for factor, expected in ((1.0 + outward, True), (1.0 - outward, False), (1.0, False)):
        values = {**middle, axis: edge * factor}
        found = warned(folder, pair, values["delay"], values["leakage"])
        print(f"  {axis} at {factor:.7f} of the range's {('low', 'high')[end]} end: warning {found}")
        assert found == expected


# Output forms

def test_csv_parses_with_a_row_per_pair_and_model(data, folder):
    rows = csv_answer(folder, "--d0", "50ps", "--p0", "40pW")
    assert len(rows) == len(PAIRS) * len(yields.MODEL_NAMES)
    for row in rows:
        assert (row["kit"], row["cell"]) == ("sky130hd", CELL)
        assert float(row["d0_s"]) == pytest.approx(50e-12) and float(row["p0_w"]) == pytest.approx(40e-12)
        assert row["status"] in query.STATUSES and row["best"] in ("yes", "no")
        assert 0.0 <= float(row["y"]) <= 1.0 and float(row["standard_error"]) > 0
    for pair in data["cells"][CELL]["pairs"]:
        assert sum(row["best"] == "yes" for row in model_rows(rows, pair).values()) == 1


def test_plot_writes_a_png_of_one_pair(data, folder, tmp_path):
    pair = data["cells"][CELL]["pairs"][0]
    path = tmp_path / "contours.png"
    status, out, err = run(folder, "--kit", "sky130hd", "--cell", SHORT, "--d0", "55ps", "--p0", "40pW",
                           *filters(pair), "--plot", str(path))
    assert status == 0, err
    assert path.read_bytes()[:8] == PNG_MAGIC and path.stat().st_size > 10000
    assert f"wrote {path}" in out


def test_plot_of_more_than_one_pair_fails(folder, tmp_path):
    path = tmp_path / "contours.png"
    status, out, err = run(folder, "--kit", "sky130hd", "--cell", SHORT, "--d0", "55ps", "--p0", "40pW",
                           "--plot", str(path))
    assert status == 1 and not out and not path.exists()
    assert "exactly one pair" in err and "A_Y fall / A0_B1; B_Y rise / A0_B1" in err


def test_default_folder_is_the_projects_yield_folder():
    options = query.parser().parse_args(["--kit", "sky130hd", "--cell", SHORT, "--d0", "1ns", "--p0", "1nW"])
    assert Path(options.folder) == ROOT / "yield" == yields.FOLDER


@pytest.mark.parametrize("command", [[sys.executable, "-m", "pilot_skew.cli", "yield"],
                                     [str(Path(sys.executable).parent / "pilot-skew"), "yield"]])
def test_commands_run_from_an_empty_folder_without_build_or_kits(data, folder, tmp_path, command):
    work = tmp_path / "empty"
    work.mkdir()
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    environment["PYTHONPATH"] = str(ROOT)
    pair = data["cells"][CELL]["pairs"][1]
    result = subprocess.run(command + ["--kit", "sky130hd", "--cell", SHORT, "--d0", "62ps", "--p0", "30pW",
                                       *filters(pair), "--folder", str(folder), "--plot", "plot.png"],
                            cwd=work, env=environment, capture_output=True, text=True, timeout=300)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    assert "B_Y rise / A0_B1" in result.stdout and "best model by the release gate" in result.stdout
    assert sorted(path.name for path in work.iterdir()) == ["plot.png"]


def test_plot_without_a_best_model_or_a_folder_fails(data, tmp_path):
    pair = data["cells"][CELL]["pairs"][0]
    key = (pair["arc"], pair["edge"], pair["state"])
    refused = write_folder(tmp_path / "yield", data, misses=[(key, name, 0.3) for name in yields.MODEL_NAMES])
    path = tmp_path / "contours.png"
    status, out, err = run(refused, "--kit", "sky130hd", "--cell", SHORT, "--d0", "55ps", "--p0", "40pW",
                           *filters(pair), "--plot", str(path))
    assert status == 1 and not out and not path.exists()
    assert "no model is judged best" in err

    # a plot into a folder that does not exist
    path = tmp_path / "missing" / "contours.png"
    status, out, err = run(refused, "--kit", "sky130hd", "--cell", SHORT, "--d0", "55ps", "--p0", "40pW",
                           *filters(data["cells"][CELL]["pairs"][1]), "--plot", str(path))
    assert status == 1 and not out and "cannot write the plot" in err
