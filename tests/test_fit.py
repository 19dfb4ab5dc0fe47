"""Fits of the joint models of delay and log leakage"""

import json
import math
from types import SimpleNamespace

import numpy as np
import pandas as pd
import pytest
from scipy.stats import multivariate_normal, norm

from pilot_skew import fit
from pilot_skew.fit import (BivariateNormal, FitError, LinearSkewness, LogarithmicSkewness,
                            SplitNormal)

TRUTH = {"mu_d": 1.02, "sigma_d": 0.04, "mu_y": 0.1, "sigma_y": 0.35, "rho": -0.6}
PNG_MAGIC = b"\x89PNG\r\n\x1a\n"


def covariance(sigma_d, sigma_y, rho):
    return [[sigma_d ** 2, rho * sigma_d * sigma_y], [rho * sigma_d * sigma_y, sigma_y ** 2]]


def draw(parameters, samples, seed):
    matrix = covariance(parameters["sigma_d"], parameters["sigma_y"], parameters["rho"])
    values = np.random.default_rng(seed).multivariate_normal(
        [parameters["mu_d"], parameters["mu_y"]], matrix, size=samples)
    return values[:, 0], values[:, 1]


def reference_yield(model, d0, y0):
    matrix = covariance(model.sigma_d, model.sigma_y, model.rho)
    return multivariate_normal([model.mu_d, model.mu_y], matrix).cdf([d0, y0])


def test_independent_yield_is_product_of_marginals():
    model = BivariateNormal(1.0, 0.05, -0.2, 0.4, 0.0)
    for d0, y0 in ((1.03, 0.1), (0.95, -0.6), (1.1, 0.5)):
        expected = norm.cdf((d0 - 1.0) / 0.05) * norm.cdf((y0 + 0.2) / 0.4)
        got = model.yield_at(d0, y0)
        print(f"  rho 0 at D0 {d0}, y0 {y0}: Y {got:.12f}, product {expected:.12f}")
        assert got == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("rho", [-0.6, 0.85])
def test_correlated_yield_matches_scipy(rho):
    model = BivariateNormal(1.0, 0.05, -0.2, 0.4, rho)
    for d0, y0 in ((1.03, 0.1), (0.95, -0.6), (1.0, -0.2), (1.12, -0.9)):
        expected = reference_yield(model, d0, y0)
        got = model.yield_at(d0, y0)
        print(f"  rho {rho} at D0 {d0}, y0 {y0}: Y {got:.10f}, scipy {expected:.10f}")
        assert got == pytest.approx(expected, abs=1e-6)


def test_yield_grows_with_both_budgets():
    model = BivariateNormal(1.0, 0.02, 0.0, 0.8, 0.5)
    d0s = [0.97, 0.99, 1.0, 1.01, 1.03]
    p0s = [0.4, 0.7, 1.0, 1.5, 2.5]
    grid = fit.yield_grid(model, d0s, p0s)
    print("  model Y, rows D0 and columns P0:\n" + np.array2string(grid, precision=4))
    assert grid.shape == (5, 5)
    assert np.all(np.diff(grid, axis=0) > 0)
    assert np.all(np.diff(grid, axis=1) > 0)

    # cross-check one cell with the axes kept apart, so a swap shows
    expected = reference_yield(model, d0s[1], math.log(p0s[3]))
    print(f"  cell (D0 {d0s[1]}, P0 {p0s[3]}): {grid[1, 3]:.8f} against scipy {expected:.8f}")
    assert grid[1, 3] == pytest.approx(expected, abs=1e-6)

    # one sigma on each axis alone gives Phi(1), which catches a factor of 2 in sigma
    one_sigma = norm.cdf(1.0)
    by_delay = fit.yield_grid(model, [1.02], [1e9])[0, 0]
    by_leakage = fit.yield_grid(model, [10.0], [math.exp(0.8)])[0, 0]
    print(f"  one sigma: delay alone {by_delay:.10f}, leakage alone {by_leakage:.10f}, "
          f"Phi(1) {one_sigma:.10f}")
    assert by_delay == pytest.approx(one_sigma, abs=1e-9)
    assert by_leakage == pytest.approx(one_sigma, abs=1e-9)


@pytest.mark.parametrize("rho", [-0.995, -0.99, 0.99, 0.995])
def test_bivariate_cdf_near_unit_correlation(rho):
    limits = np.array([-3.0, -1.0, -0.2, 0.0, 0.5, 2.0])
    h, k = np.meshgrid(limits, limits, indexing="ij")
    got = fit.bivariate_cdf(h, k, rho)
    reference = multivariate_normal([0.0, 0.0], [[1.0, rho], [rho, 1.0]])
    expected = np.array([[reference.cdf([a, b]) for b in limits] for a in limits])
    error = np.abs(got - expected).max()
    print(f"  rho {rho}: largest difference from scipy {error:.2e} over {got.size} points")
    assert error < 1e-10

    # check the quadrant value and the reflection identity
    quadrant = 0.25 + math.asin(rho) / (2 * math.pi)
    print(f"  rho {rho}: origin {fit.bivariate_cdf(0.0, 0.0, rho):.15f}, closed form {quadrant:.15f}")
    assert fit.bivariate_cdf(0.0, 0.0, rho) == pytest.approx(quadrant, abs=1e-13)
    reflected = got + fit.bivariate_cdf(h, -k, -rho)
    assert np.allclose(reflected, norm.cdf(h), atol=1e-12, rtol=0)


def test_bivariate_cdf_at_infinities():
    cases = [((np.inf, 0.7), norm.cdf(0.7)), ((-1.3, np.inf), norm.cdf(-1.3)),
             ((np.inf, np.inf), 1.0), ((-np.inf, 0.7), 0.0), ((0.4, -np.inf), 0.0),
             ((np.inf, -np.inf), 0.0)]
    for rho in (-0.99, 0.0, 0.9):
        for (h, k), expected in cases:
            got = fit.bivariate_cdf(h, k, rho)
            print(f"  rho {rho}, h {h}, k {k}: {got}")
            assert got == pytest.approx(expected, abs=1e-15)
    with pytest.raises(FitError):
        fit.bivariate_cdf(0.0, 0.0, 1.0)


def test_likelihood_fit_equals_moments():
    d, y = draw(TRUTH, 2000, seed=11)
    moments = fit.moment_estimates(d, y)
    far = {"mu_d": 0.9, "sigma_d": 0.1, "mu_y": 1.0, "sigma_y": 1.0, "rho": 0.3}
    for label, start in (("the moments", None), ("a distant start", far)):
        result = fit.fit_bivariate_normal(d, y, start=start)
        fitted = result["model"].parameters()
        print(f"  from {label}: {result['message']}")
        print("    fitted  " + ", ".join(f"{k} {v:.6f}" for k, v in fitted.items()))
        print("    moments " + ", ".join(f"{k} {v:.6f}" for k, v in moments.items()))
        assert result["success"]
        for name in ("mu_d", "mu_y"):
            sigma = moments["sigma_" + name[-1]]
            assert abs(fitted[name] - moments[name]) <= 1e-4 * sigma
        for name in ("sigma_d", "sigma_y"):
            assert fitted[name] == pytest.approx(moments[name], rel=1e-4)
        assert fitted["rho"] == pytest.approx(moments["rho"], abs=1e-4)

    # lmfit gives standard errors from the numdifftools Hessian
    print(f"  standard errors {result['stderr']}")
    assert result["stderr"] is not None


def test_standard_errors_from_lmfit_hessian():
    samples = 2000
    d, y = draw(TRUTH, samples, seed=12)
    result = fit.fit_bivariate_normal(d, y)
    fitted, errors = result["model"].parameters(), result["stderr"]
    assert errors is not None

    # compare with the Fisher information of the bivariate normal
    fisher = {"mu_d": fitted["sigma_d"] / math.sqrt(samples),
              "sigma_d": fitted["sigma_d"] / math.sqrt(2 * samples),
              "mu_y": fitted["sigma_y"] / math.sqrt(samples),
              "sigma_y": fitted["sigma_y"] / math.sqrt(2 * samples),
              "rho": (1 - fitted["rho"] ** 2) / math.sqrt(samples)}
    for name in fit.PARAMETERS:
        pull = (fitted[name] - TRUTH[name]) / errors[name]
        print(f"  {name}: fitted {fitted[name]:.5f} +- {errors[name]:.2e} (Fisher {fisher[name]:.2e}),"
              f" truth {TRUTH[name]}, {pull:+.2f} standard errors")
        assert errors[name] == pytest.approx(fisher[name], rel=0.02)
        assert abs(pull) < 4


def test_merit_of_matching_and_wrong_models():
    d, y = draw(TRUTH, 5000, seed=14)
    right = fit.fit_bivariate_normal(d, y)["model"]
    wrong = BivariateNormal(TRUTH["mu_d"] + 0.04, 0.02, TRUTH["mu_y"], 0.7, 0.6)
    good, bad = fit.figures_of_merit(right, d, y), fit.figures_of_merit(wrong, d, y)
    for label, merit in (("fitted", good), ("wrong", bad)):
        print(f"  {label} model over {merit['bins']} bins: R2 {merit['r2']:.4f}, "
              f"RMSE {merit['rmse']:.4f}, SSE {merit['sse']:.2f}")
    assert good["bins"] == 18 * 18 == len(good["errors"])
    assert good["r2"] > 0.9
    assert bad["r2"] < 0
    assert bad["sse"] > 10 * good["sse"]


def test_merit_on_a_hand_computed_histogram():
    # place 20 samples on a 3 x 3 grid of unit bins over [0, 3] x [0, 3]
    counts = np.array([[2, 0, 1], [3, 8, 2], [0, 1, 3]])
    centres = np.array([0.5, 1.5, 2.5])
    d, y = [0.0, 3.0], [0.0, 3.0]
    remaining = counts.copy()
    remaining[0, 0] -= 1
    remaining[2, 2] -= 1
    for i in range(3):
        for j in range(3):
            d += [centres[i]] * remaining[i, j]
            y += [centres[j]] * remaining[i, j]
    flat = SimpleNamespace(pdf=lambda a, b: np.full(np.broadcast(a, b).shape, 0.05))

    histogram = fit.histogram_density(d, y)
    assert histogram["bins_per_axis"] == 3
    assert np.allclose(histogram["density"], counts / 20)

    # density 0.05 everywhere against counts / 20 in unit bins
    merit = fit.figures_of_merit(flat, d, y)
    sse = 0.1525
    sst = 0.23 - 1 / 9
    print(f"  SSE {merit['sse']:.6f} ({sse}), RMSE {merit['rmse']:.6f}, R2 {merit['r2']:.6f}")
    assert merit["sse"] == pytest.approx(sse, rel=1e-12)
    assert merit["rmse"] == pytest.approx(math.sqrt(sse / 9), rel=1e-12)
    assert merit["r2"] == pytest.approx(1 - sse / sst, rel=1e-12)
    assert merit["errors"][4] == pytest.approx(0.05 - 0.4)


def test_bins_per_axis_at_exact_cubes():
    cases = {1: 1, 8: 2, 9: 3, 27: 3, 28: 4, 1000: 10, 1001: 11}
    for samples, expected in cases.items():
        print(f"  {samples} samples: {fit.bins_per_axis(samples)} bins per axis")
        assert fit.bins_per_axis(samples) == expected


def test_budgets_and_empirical_yield():
    d, y = draw(TRUTH, 400, seed=15)
    p = np.exp(y)
    d0s, p0s = fit.budget_grid(d, p)
    assert np.allclose(d0s, np.quantile(d, [0.1, 0.25, 0.5, 0.75, 0.9]))
    empirical = fit.empirical_yield(d, p, d0s, p0s)
    single = np.mean((d <= d0s[2]) & (p <= p0s[4]))
    print(f"  empirical Y at median D0 and 90 % P0: {empirical[2, 4]:.4f}")
    assert empirical[2, 4] == single


def frame_and_nominal(samples=200, seed=21):
    rng = np.random.default_rng(seed)
    columns, nominal = {"sample": np.arange(samples), "seed": np.full(samples, seed)}, {}
    for arc in ("A_Y_B1_C1", "B_Y_A1_C1"):
        for edge in ("rise", "fall"):
            for point in ("0_0", "5_5"):
                for kind, nominal_value in (("delay", 40e-12), ("slew", 60e-12)):
                    name = f"{kind}:{arc}:{edge}:{point}"
                    nominal[name] = nominal_value
                    columns[name] = nominal_value * (1 + 0.05 * rng.standard_normal(samples))
    for state in ("A0_B1_C1", "A1_B1_C1"):
        name = f"leakage:{state}"
        nominal[name] = 2e-12
        columns[name] = 2e-12 * np.exp(0.4 * rng.standard_normal(samples))
    return pd.DataFrame(columns), nominal


def test_cell_records():
    frame, nominal = frame_and_nominal()
    records = fit.fit_cell(frame, nominal, "5_5")
    first = records[0]["models"]
    print(f"  {len(records)} records, first: {records[0]['arc']} {records[0]['edge']} "
          f"{records[0]['state']}, R2 " + ", ".join(f"{name} {entry['merit']['r2']:.3f}"
                                                    for name, entry in first.items()))
    assert list(first) == [cls.name for cls in fit.MODELS]
    assert len(records) == 2 * 2 * 2
    assert {(r["arc"], r["edge"], r["state"]) for r in records} == {
        (arc, edge, state) for arc in ("A_Y_B1_C1", "B_Y_A1_C1") for edge in ("rise", "fall")
        for state in ("A0_B1_C1", "A1_B1_C1")}
    record = records[0]
    expected = frame["delay:A_Y_B1_C1:rise:5_5"] / nominal["delay:A_Y_B1_C1:rise:5_5"]
    assert record["delay"]["mean"] == pytest.approx(expected.mean())
    for entry in record["models"].values():
        assert np.array(entry["yield_model"]).shape == (5, 5)
    assert np.array(record["yield_samples"]).shape == (5, 5)
    json.dumps(records)


def garble(change):
    frame, nominal = frame_and_nominal()
    change(frame, nominal)
    return frame, nominal


def set_value(frame, column, row, value):
    frame.loc[row, column] = value


def add_column(frame, nominal, column, value):
    frame[column] = value
    nominal[column] = value


GARBLED = {
    "missing delay column": (lambda f, n: f.pop("delay:B_Y_A1_C1:fall:5_5"),
                             "samples have no column delay:B_Y_A1_C1:fall:5_5"),
    "missing nominal column": (lambda f, n: n.pop("leakage:A1_B1_C1"),
                               "nominal run has no column leakage:A1_B1_C1"),
    "NaN delay": (lambda f, n: set_value(f, "delay:A_Y_B1_C1:rise:5_5", 7, np.nan),
                  "delay:A_Y_B1_C1:rise:5_5 holds a NaN"),
    "infinite leakage": (lambda f, n: set_value(f, "leakage:A0_B1_C1", 3, np.inf),
                         "leakage:A0_B1_C1 holds a NaN or infinite"),
    "zero leakage sample": (lambda f, n: set_value(f, "leakage:A1_B1_C1", 9, 0.0),
                            "leakage:A1_B1_C1 holds a non-positive"),
    "negative nominal leakage": (lambda f, n: n.update({"leakage:A0_B1_C1": -1e-12}),
                                 "leakage:A0_B1_C1 has a non-positive nominal"),
    "zero nominal delay at the point": (lambda f, n: n.update({"delay:A_Y_B1_C1:fall:5_5": 0.0}),
                                        "delay:A_Y_B1_C1:fall:5_5 has a non-positive nominal"),
    "flat delay": (lambda f, n: set_value(f, "delay:B_Y_A1_C1:rise:5_5", slice(None), 40e-12),
                   "delay:B_Y_A1_C1:rise:5_5 against leakage:A0_B1_C1: D has no spread"),
    "flat leakage": (lambda f, n: set_value(f, "leakage:A1_B1_C1", slice(None), 3e-12),
                     "against leakage:A1_B1_C1: y has no spread"),
    "unknown edge": (lambda f, n: add_column(f, n, "delay:A_Y_B1_C1:up:5_5", 40e-12),
                     "delay:A_Y_B1_C1:up:5_5 is not named"),
}


@pytest.mark.parametrize("label", list(GARBLED))
def test_garbled_input_fails(label):
    change, message = GARBLED[label]
    frame, nominal = garble(change)
    with pytest.raises(FitError) as error:
        fit.fit_cell(frame, nominal, "5_5", models=(BivariateNormal,))
    print(f"  {label}: {error.value}")
    assert message in str(error.value)


def test_point_without_delay_fails():
    frame, nominal = frame_and_nominal()
    with pytest.raises(FitError, match="9_9") as error:
        fit.fit_cell(frame, nominal, "9_9", models=(BivariateNormal,))
    print(f"  point 9_9: {error.value}")


def test_sample_count_limit():
    d, y = draw(TRUTH, 20, seed=16)
    record = fit.fit_pair(d, np.exp(y))
    print("  pair of 20 samples: " + ", ".join(
        f"{name} {entry['merit']['r2']:.3f}" if "merit" in entry else f"{name} {entry['failure']}"
        for name, entry in record["models"].items()))
    with pytest.raises(FitError, match="19 samples"):
        fit.fit_pair(d[:19], np.exp(y[:19]))

    # repeat through a cell frame
    frame, nominal = frame_and_nominal()
    records = fit.fit_cell(frame.head(20), nominal, "5_5", models=(BivariateNormal,))
    print(f"  20 samples: {len(records)} records")
    with pytest.raises(FitError, match="19 samples") as error:
        fit.fit_cell(frame.head(19), nominal, "5_5", models=(BivariateNormal,))
    print(f"  19 samples: {error.value}")


def merit_record(arc, r2, rmse, sse, failure=None):
    entry = {"failure": failure} if failure else {"merit": {"r2": r2, "rmse": rmse, "sse": sse}}
    return {"arc": arc, "edge": "rise", "state": "A0", "models": {"split normal": entry}}


@pytest.mark.parametrize("order", [1, -1])
def test_summary_picks_the_worst_in_either_order(order):
    records = [merit_record("low_r2", 0.42, 0.3, 2.0), merit_record("high_rmse", 0.80, 0.9, 0.5),
               merit_record("high_sse", 0.97, 0.1, 7.0),
               merit_record("unfitted", None, None, None, "did not converge")][::order]
    result = fit.summary(records)["split normal"]
    print(f"  order {order}: {result}")
    for key, arc, worst, median in (("r2", "low_r2", 0.42, 0.80), ("rmse", "high_rmse", 0.9, 0.3),
                                    ("sse", "high_sse", 7.0, 2.0)):
        assert result[key]["arc"] == arc
        assert result[key]["worst"] == worst
        assert result[key]["median"] == median
    assert (result["pairs"], result["fitted"]) == (4, 3)
    assert result["failed"] == [{"arc": "unfitted", "edge": "rise", "state": "A0",
                                 "failure": "did not converge"}]


def test_summary_of_a_model_that_fitted_nothing():
    result = fit.summary([merit_record("only", None, None, None, "reached its limit")])["split normal"]
    print(f"  {result}")
    assert result["fitted"] == 0 and result["r2"] is None


def test_error_histograms_are_one_png(tmp_path):
    path = tmp_path / "errors.png"
    errors = {cls.name: np.random.default_rng(3).normal(size=100) for cls in fit.MODELS}
    errors["logarithmic skewness"] = None
    fit.write_error_histograms(errors, path, "A_Y rise / A0")
    head = path.read_bytes()[:8]
    print(f"  wrote {path.stat().st_size} bytes, header {head!r}")
    assert head == PNG_MAGIC


# Skewed models

SPLIT_TRUTH = {"mu_d": 1.0, "sigma_d": 0.04, "gamma_d": 1.3, "mu_y": 0.1, "sigma_y": 0.3,
               "gamma_y": 0.8, "rho": -0.6}
LINEAR_TRUTH = {"mu_d": 1.0, "sigma_d": 0.04, "mu_y": 0.1, "sigma_y": 0.3, "rho": -0.6,
                "a_d": 0.5, "b_d": 0.8, "a_y": 2.0, "b_y": -0.8}
LOGARITHMIC_TRUTH = {"mu_d": 1.0, "sigma_d": 0.04, "mu_y": 0.1, "sigma_y": 0.3, "rho": -0.6,
                     "a_d": 0.8, "b_d": 1.1, "a_y": 5.0, "b_y": 1.2}
TRUTHS = {SplitNormal: SPLIT_TRUTH, LinearSkewness: LINEAR_TRUTH, LogarithmicSkewness: LOGARITHMIC_TRUTH}

# Parameters of the recovery test (2000 samples, seed 31) that lie more than one
# standard error from the truth. About a third of the pulls of a correct fit do.
KNOWN_MISSES = {
    ("split normal", "mu_y"): 1.26,
    ("linear skewness", "sigma_d"): -1.07,
    ("linear skewness", "rho"): 1.28,
    ("linear skewness", "a_d"): -1.15,
    ("logarithmic skewness", "mu_y"): 1.07,
    ("logarithmic skewness", "a_y"): -1.14,
    ("logarithmic skewness", "b_y"): -1.30,
}


@pytest.mark.parametrize("cls", list(TRUTHS))
def test_fit_recovers_a_known_model(cls):
    truth = TRUTHS[cls]
    d, y = cls(**truth).draw(2000, seed=31)
    result = fit.fit_skewed(cls, d, y)
    fitted, errors = result["model"].parameters(), result["stderr"]
    print(f"  {cls.name}: {result['evaluations']} evaluations, {result['restarts']} restarts")
    misses = set()
    for name, value in truth.items():
        pull = (fitted[name] - value) / errors[name]
        listed = (cls.name, name) in KNOWN_MISSES
        print(f"    {name}: fitted {fitted[name]:.5f} +- {errors[name]:.2e}, truth {value}, "
              f"{pull:+.2f} standard errors{' (listed miss)' if listed else ''}")
        if abs(pull) > 1:
            misses.add((cls.name, name))

        # a pull of four or more means a wrong error or a wrong parameter
        assert abs(pull) < 4
    unlisted = {miss for miss in misses if miss not in KNOWN_MISSES}
    assert not unlisted, f"misses not in KNOWN_MISSES: {unlisted}"


def test_standard_errors_follow_the_bivariate_normal_at_unit_factors():
    d, y = draw(TRUTH, 2000, seed=12)
    split = fit.fit_skewed(SplitNormal, d, y)
    plain = fit.fit_bivariate_normal(d, y)
    print(f"  split normal factors {split['model'].parameters()['gamma_d']:.4f}, "
          f"{split['model'].parameters()['gamma_y']:.4f}")
    for name in ("sigma_d", "sigma_y", "rho"):
        print(f"  {name}: split normal {split['stderr'][name]:.3e}, bivariate normal "
              f"{plain['stderr'][name]:.3e}")

    # the factors correlate with the modes, whose errors therefore grow, but not with
    # the sigmas and rho
    for name in ("sigma_d", "sigma_y", "rho"):
        assert split["stderr"][name] == pytest.approx(plain["stderr"][name], rel=0.02)
    assert split["stderr"]["mu_d"] > plain["stderr"]["mu_d"]


def split_samples(gamma, count, seed):
    """D from a split normal of factor gamma (any value) and an independent normal y."""
    rng = np.random.default_rng(seed)
    left, right = 0.04 / gamma, 0.04 * gamma
    upper = rng.random(count) < right / (left + right)
    d = 1.0 + np.abs(rng.standard_normal(count)) * np.where(upper, right, -left)
    return d, 0.3 * rng.standard_normal(count)


def test_factor_at_its_limit_fails_the_pair():
    # a factor of 5.5 lies past the clamp at 5, one of 4.5 inside it
    d, y = split_samples(5.5, 4000, seed=41)
    with pytest.raises(FitError, match="gamma_d reached its limit") as error:
        fit.fit_skewed(SplitNormal, d, y)
    print(f"  factor 5.5: {error.value}")
    d, y = split_samples(4.5, 4000, seed=41)
    result = fit.fit_skewed(SplitNormal, d, y)
    print(f"  factor 4.5: fitted {result['model'].parameters()['gamma_d']:.3f} "
          f"+- {result['stderr']['gamma_d']:.3f}")
    assert abs(result["model"].parameters()["gamma_d"] - 4.5) < 4 * result["stderr"]["gamma_d"]


def test_unfinished_fit_fails(monkeypatch):
    d, y = LinearSkewness(**LINEAR_TRUTH).draw(400, seed=42)
    monkeypatch.setattr(fit, "RESTARTS", 0)
    monkeypatch.setattr(fit, "MAX_ITERATIONS", 2)
    with pytest.raises(FitError, match="scoring step") as error:
        fit.fit_skewed(LinearSkewness, d, y)
    print(f"  two iterations: {error.value}")
    monkeypatch.undo()
    result = fit.fit_skewed(LinearSkewness, d, y)
    print(f"  full fit: {result['evaluations']} evaluations")


def test_factor_clamped_over_all_mass_has_no_information():
    d, y = LinearSkewness(**LINEAR_TRUTH).draw(200, seed=43)
    moments = fit.moment_estimates(d, y)

    # a D factor of 10 everywhere is clamped to 5, so a_d and b_d carry no information
    vector = [0.0, 1.0, 0.0, 1.0, moments["rho"], 0.0, 10.0, 0.0, 1.0]
    with pytest.raises(FitError, match="Fisher information is not positive definite") as error:
        fit._curvature(LinearSkewness, np.array(vector), d, y, moments)
    print(f"  clamped factor: {error.value}")


def test_failed_model_is_listed_without_figures(monkeypatch):
    d, y = draw(TRUTH, 200, seed=44)
    monkeypatch.setattr(fit, "RESTARTS", 0)
    monkeypatch.setattr(fit, "MAX_ITERATIONS", 1)
    record = fit.fit_pair(d, np.exp(y), models=(BivariateNormal, LinearSkewness))
    entries = record["models"]
    print(f"  {', '.join(f'{name}: {sorted(entry)}' for name, entry in entries.items())}")
    assert "merit" in entries["bivariate normal"]
    assert set(entries["linear skewness"]) == {"failure"}


def test_yield_grid_of_each_model():
    budgets_d, budgets_p = [0.97, 1.0, 1.04], [0.8, 1.1, 1.6]
    for cls, truth in TRUTHS.items():
        model = cls(**truth)
        grid = fit.yield_grid(model, budgets_d, budgets_p)
        single = [[model.yield_at(d0, math.log(p0)) for p0 in budgets_p] for d0 in budgets_d]
        print(f"  {cls.name}: Y at the middle budgets {grid[1, 1]:.6f}")
        assert np.allclose(grid, single, atol=1e-9)
        assert np.all(np.diff(grid, axis=0) > 0) and np.all(np.diff(grid, axis=1) > 0)


# Fit stage

def write_run(build, kit, count=60):
    """A both fit run of one arc edge and one leakage state at the kit's reference point."""
    from pilot_skew.montecarlo import reference_point, sample_seed, table_folder, write_table

    point = reference_point(kit)
    rng = np.random.default_rng(4)
    latent = rng.standard_normal((count, 2))
    delay, leakage = f"delay:A_Y:rise:{point}", "leakage:A0"
    frame = pd.DataFrame({"sample": np.arange(count), "seed": [sample_seed(1, sample) for sample in range(count)],
                          delay: 1e-10 * (1 + 0.03 * latent[:, 0]),
                          leakage: 1e-9 * np.exp(0.4 * (-0.6 * latent[:, 0] + 0.8 * latent[:, 1]))})
    manifest = {"kit": kit.short, "corner": kit.corner, "cell": kit.cell_name("inv_1"), "mode": "both",
                "run_seed": 1, "count": count, "reference_point": point, "source_revision": "test",
                "nominal": {delay: 1e-10, leakage: 1e-9}}
    write_table(table_folder(build, kit, "both", 1, "inv_1"), frame, manifest)


def test_fit_stage_fits_one_model_without_plots(tmp_path, kit):
    write_run(tmp_path, kit)
    fit.run_stage(kit, ["inv_1"], tmp_path, "both", 1, (SplitNormal,), plots=False)
    folder = fit.fit_folder(tmp_path, kit, "both", 1)
    data = json.loads((folder / "inv_1.json").read_text())
    print(f"  models {data['models']}, files {sorted(path.name for path in folder.iterdir())}")
    assert data["models"] == ["split normal"] and list(data["pairs"][0]["models"]) == ["split normal"]
    assert sorted(path.name for path in folder.iterdir()) == ["inv_1.json"]

    # with plots each pair has its histogram
    fit.run_stage(kit, ["inv_1"], tmp_path, "both", 1, (SplitNormal,))
    assert [path.name for path in (folder / "inv_1").iterdir()] == ["A_Y_rise_A0.png"]


def test_fit_command_refuses_an_unknown_model(tmp_path, capsys):
    from pilot_skew import cli

    arguments = ["fit", "--kit", "sky130hd", "--cells", "inv_1", "--build", str(tmp_path), "--mode", "both"]
    assert cli.main(arguments + ["--model", "nokit model"]) == 1
    assert "no joint model named nokit model" in capsys.readouterr().err
