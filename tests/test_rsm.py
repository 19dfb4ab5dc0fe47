"""Response surface from a central composite design"""

import math

import numpy as np
import pytest

from pilot_skew import rsm
from pilot_skew.rsm import MAX_VARIABLES, RsmError

DELAY = "delay:A_Y_B1C1:rise:5_5"
LEAKAGE = "ln_leakage:A0_B1_C1"
VARIABLES = ("XM1_vth0", "XM2_vth0", "XM3_vth0", "XM1_u0", "XM2_u0")

# a quadratic in the first three variables plus linear terms in the last two
TRUTH = {
    DELAY: {
        "constant": 42.0,
        "linear": {"XM1_vth0": 3.0, "XM2_vth0": -2.0, "XM3_vth0": 1.5},
        "squares": {"XM1_vth0": 0.4, "XM2_vth0": -0.25, "XM3_vth0": 0.1},
        "cross": {("XM1_vth0", "XM2_vth0"): 0.3, ("XM1_vth0", "XM3_vth0"): -0.2,
                  ("XM2_vth0", "XM3_vth0"): 0.15},
        "remainder": {"XM1_u0": 0.2, "XM2_u0": -0.1},
    },
    LEAKAGE: {
        "constant": -20.0,
        "linear": {"XM1_vth0": -0.8, "XM2_vth0": 0.5, "XM3_vth0": 1.1},
        "squares": {"XM1_vth0": 0.05, "XM2_vth0": 0.12, "XM3_vth0": -0.07},
        "cross": {("XM1_vth0", "XM2_vth0"): -0.04, ("XM1_vth0", "XM3_vth0"): 0.06,
                  ("XM2_vth0", "XM3_vth0"): 0.02},
        "remainder": {"XM1_u0": 0.3, "XM2_u0": 0.05},
    },
}


def true_value(truth, z):
    value = truth["constant"]
    value += sum(b * z.get(name, 0.0) for name, b in truth["linear"].items())
    value += sum(b * z.get(name, 0.0) ** 2 for name, b in truth["squares"].items())
    value += sum(b * z.get(x, 0.0) * z.get(y, 0.0) for (x, y), b in truth["cross"].items())
    value += sum(s * z.get(name, 0.0) for name, s in truth["remainder"].items())
    return value


def simulate(runs, truth=TRUTH):
    return {label: {response: true_value(t, z) for response, t in truth.items()} for label, z in runs}


def linear_results(runs, effects):
    return {label: {DELAY: 10.0 + sum(effects[name] * value for name, value in z.items())}
            for label, z in runs}


def screened(variables, effects):
    runs = rsm.screening_runs(variables)
    return rsm.screen(variables, runs, linear_results(runs, effects))


# design matrix

def test_textbook_design_for_two_variables():
    runs = rsm.ccrd_runs(["x1", "x2"])
    points = sorted((round(z["x1"], 12), round(z["x2"], 12)) for _, z in runs)
    a = round(2 ** 0.5, 12)
    expected = sorted([(-1, -1), (-1, 1), (1, -1), (1, 1), (-a, 0), (a, 0), (0, -a), (0, a), (0, 0)])
    print(f"  t 2: {len(runs)} runs {points}")
    print(f"  labels {[label for label, _ in runs]}")
    assert len(runs) == 9
    assert points == expected
    alpha = max(abs(z) for _, point in runs for z in point.values())
    print(f"  alpha {alpha!r} against 2^(2/4) {2 ** 0.5!r}")
    assert alpha == pytest.approx(2 ** (2 / 4), abs=1e-12)


@pytest.mark.parametrize("t", [1, 3, 6])
def test_run_count_and_axial_distance(t):
    names = [f"v{i}" for i in range(t)]
    runs = rsm.ccrd_runs(names)
    alpha = max(abs(z) for _, point in runs for z in point.values())
    kinds = [label.split(":")[0] for label, _ in runs]
    count = {kind: kinds.count(kind) for kind in ("factorial", "axial", "centre")}
    print(f"  t {t}: {len(runs)} runs {count}, alpha {alpha:.6f} against {2 ** (t / 4):.6f}")
    assert len(runs) == 2 * t + 2 ** t + 1
    assert count == {"factorial": 2 ** t, "axial": 2 * t, "centre": 1}
    assert alpha == pytest.approx(2 ** (t / 4), abs=1e-12)
    assert len({label for label, _ in runs}) == len(runs)
    if t == 6:
        assert len(runs) == 77 and alpha == pytest.approx(2.828, abs=5e-4)


def test_screening_runs_put_the_centre_first():
    runs = rsm.screening_runs(["a", "b"])
    for label, z in runs:
        print(f"  {label}: {z}")
    assert [z for _, z in runs] == [{"a": 0, "b": 0}, {"a": -1, "b": 0}, {"a": 1, "b": 0},
                                    {"a": 0, "b": -1}, {"a": 0, "b": 1}]
    for bad in ([], ["a", "b", "a"]):
        with pytest.raises(RsmError) as error:
            rsm.screening_runs(bad)
        print(f"  {bad} refused: {error.value}")


# recovery of a known surface

def test_known_quadratic_is_recovered():
    runs = rsm.screening_runs(VARIABLES)
    screening = rsm.screen(VARIABLES, runs, simulate(runs))
    print(f"  scores {screening.scores}")
    for name in TRUTH[DELAY]["squares"]:
        curvature = screening.curvatures[DELAY][name]
        square = TRUTH[DELAY]["squares"][name]
        print(f"  {name} delay curvature {curvature:.12f}, twice the square {2 * square}")
        assert curvature == pytest.approx(2 * square, abs=1e-9)

    chosen = rsm.choose(screening.scores, limit=3)
    print(f"  chosen {chosen}")
    assert set(chosen) == set(TRUTH[DELAY]["linear"])

    design = rsm.ccrd_runs(chosen)
    surface = rsm.fit_surface(chosen, design, simulate(design), screening)
    for response, truth in TRUTH.items():
        fitted = surface.responses[response]
        cross = {frozenset(pair): b for pair, b in fitted.cross.items()}
        print(f"  {response}: constant {fitted.constant:.12f} against {truth['constant']}, "
              f"rms {fitted.rms:.2e}")
        assert fitted.constant == pytest.approx(truth["constant"], abs=1e-9)
        for part in ("linear", "squares", "remainder"):
            print(f"    {part} {fitted_part(fitted, part)} against {truth[part]}")
            assert set(getattr(fitted, part)) == set(truth[part])
            for name, b in truth[part].items():
                assert getattr(fitted, part)[name] == pytest.approx(b, abs=1e-9)
        for pair, b in truth["cross"].items():
            print(f"    cross {pair} {cross[frozenset(pair)]:.12f} against {b}")
            assert cross[frozenset(pair)] == pytest.approx(b, abs=1e-9)
        assert fitted.rms < 1e-9

        # mean, variance and remainder share by hand
        mean = truth["constant"] + sum(truth["squares"].values())
        remainder = sum(s * s for s in truth["remainder"].values())
        variance = (sum(b * b for b in truth["linear"].values())
                    + 2 * sum(b * b for b in truth["squares"].values())
                    + sum(b * b for b in truth["cross"].values()) + remainder)
        print(f"    share {fitted.remainder_share:.9f} against {remainder / variance:.9f}")
        assert fitted.mean == pytest.approx(mean, abs=1e-9)
        assert fitted.variance == pytest.approx(variance, abs=1e-9)
        assert fitted.remainder_share == pytest.approx(remainder / variance, abs=1e-12)

    # predicted moments within five standard errors
    predicted = rsm.predict(surface, 100_000, seed=20240)
    for response, truth in TRUTH.items():
        values = predicted[response]
        fitted = surface.responses[response]
        deviations = values - values.mean()
        variance = np.mean(deviations ** 2)
        mean_error = math.sqrt(variance / values.size)
        variance_error = math.sqrt((np.mean(deviations ** 4) - variance ** 2) / values.size)
        print(f"  {response}: mean {values.mean():.5f} against {fitted.mean:.5f} (se {mean_error:.5f}), "
              f"variance {variance:.5f} against {fitted.variance:.5f} (se {variance_error:.5f})")
        assert abs(values.mean() - fitted.mean) < 5 * mean_error
        assert abs(variance - fitted.variance) < 5 * variance_error


def fitted_part(fitted, part):
    return {name: round(b, 12) for name, b in getattr(fitted, part).items()}


def test_prediction_pairs_the_responses():
    truth = {DELAY: TRUTH[DELAY], LEAKAGE: negated(TRUTH[DELAY])}
    runs = rsm.screening_runs(VARIABLES)
    screening = rsm.screen(VARIABLES, runs, simulate(runs, truth))
    chosen = rsm.choose(screening.scores, limit=3)
    design = rsm.ccrd_runs(chosen)
    surface = rsm.fit_surface(chosen, design, simulate(design, truth), screening)
    first = rsm.predict(surface, 1000, seed=7)
    again = rsm.predict(surface, 1000, seed=7)
    largest = np.max(np.abs(first[DELAY] + first[LEAKAGE]))
    print(f"  largest |delay + negated delay| over 1000 draws {largest:.2e}")
    assert largest < 1e-9
    assert np.array_equal(first[DELAY], again[DELAY])


def negated(truth):
    return {part: (-value if part == "constant" else {k: -b for k, b in value.items()})
            for part, value in truth.items()}


def test_all_variables_chosen_leave_no_remainder():
    variables = VARIABLES[:3]
    truth = {DELAY: {**TRUTH[DELAY], "remainder": {}}}
    runs = rsm.screening_runs(variables)
    screening = rsm.screen(variables, runs, simulate(runs, truth))
    chosen = rsm.choose(screening.scores)
    design = rsm.ccrd_runs(chosen)
    fitted = rsm.fit_surface(chosen, design, simulate(design, truth), screening).responses[DELAY]
    print(f"  chosen {chosen}, remainder {fitted.remainder}, share {fitted.remainder_share}")
    assert len(chosen) == 3 and fitted.remainder == {} and fitted.remainder_share == 0.0


# screening rank and choice

@pytest.mark.parametrize("order", [1, -1])
def test_screening_ranks_unequal_effects(order):
    variables = ["p", "q", "r", "s"][::order]
    effects = {"p": 3.0, "q": 0.5, "r": 2.0, "s": 1.0}
    swapped = {**effects, "p": 0.5, "q": 3.0}
    for case, expected in ((effects, ("p", "r")), (swapped, ("q", "r"))):
        scores = screened(variables, case).scores
        chosen = rsm.choose(scores, limit=2)
        print(f"  variables {variables}, effects {case}: scores "
              f"{ {name: round(score, 4) for name, score in scores.items()} }, chosen {chosen}")
        assert chosen == expected


def test_shares_ignore_a_flat_response():
    runs = rsm.screening_runs(["p", "q"])
    results = {label: {DELAY: 1.0 + 2.0 * z["p"] + 1.0 * z["q"], LEAKAGE: -3.0} for label, z in runs}
    screening = rsm.screen(["p", "q"], runs, results)
    print(f"  flat shares {screening.shares[LEAKAGE]}, scores {screening.scores}")
    assert screening.shares[LEAKAGE] == {"p": 0.0, "q": 0.0}
    assert screening.scores["p"] == pytest.approx(0.8) and screening.scores["q"] == pytest.approx(0.2)


@pytest.mark.parametrize("order", [1, -1])
def test_ties_go_to_the_lower_name(order):
    variables = ["m", "n", "k"][::order]
    scores = screened(variables, {"m": 1.0, "n": -1.0, "k": 0.25}).scores
    chosen = rsm.choose(scores, limit=1)
    print(f"  variables {variables}: scores {scores}, chosen {chosen}")
    assert scores["m"] == scores["n"]
    assert chosen == ("m",)


def test_counts_above_the_limit_are_refused():
    scores = {f"v{i}": float(i) for i in range(8)}
    print(f"  limit {MAX_VARIABLES}: {rsm.choose(scores)}")
    assert rsm.choose(scores) == ("v7", "v6", "v5", "v4", "v3", "v2")
    for limit in (MAX_VARIABLES + 1, 0):
        with pytest.raises(RsmError) as error:
            rsm.choose(scores, limit=limit)
        print(f"  choose with limit {limit} refused: {error.value}")
    with pytest.raises(RsmError) as error:
        rsm.ccrd_runs([f"v{i}" for i in range(MAX_VARIABLES + 1)])
    print(f"  CCRD of {MAX_VARIABLES + 1} variables refused: {error.value}")


# faulty results

def faulty_screening(fault):
    runs = rsm.screening_runs(VARIABLES)
    results = simulate(runs)
    fault(results)
    return runs, results


@pytest.mark.parametrize("fault, message", [
    (lambda results: results.pop("high:XM2_vth0"), "high:XM2_vth0"),
    (lambda results: results["low:XM1_u0"].update({LEAKAGE: float("nan")}), "low:XM1_u0"),
    (lambda results: results["low:XM1_u0"].update({DELAY: float("inf")}), DELAY),
    (lambda results: results["high:XM3_vth0"].pop(LEAKAGE), LEAKAGE),
    (lambda results: results["centre"].update({DELAY: "garbled"}), "garbled"),
    (lambda results: results.update({"extra": dict(results["centre"])}), "extra"),
], ids=["missing run", "NaN", "infinite", "lacking response", "not a number", "not asked for"])
def test_faulty_screening_fails(fault, message):
    runs, results = faulty_screening(fault)
    with pytest.raises(RsmError) as error:
        rsm.screen(VARIABLES, runs, results)
    print(f"  refused: {error.value}")
    assert message in str(error.value)


def test_screening_without_a_run_for_a_variable_fails():
    runs = [run for run in rsm.screening_runs(VARIABLES) if run[0] != "low:XM1_u0"]
    results = simulate(runs)
    with pytest.raises(RsmError) as error:
        rsm.screen(VARIABLES, runs, results)
    print(f"  refused: {error.value}")
    assert "XM1_u0" in str(error.value)


@pytest.mark.parametrize("fault, message", [
    (lambda results: results.pop("centre"), "centre"),
    (lambda results: results["axial:high:XM1_vth0"].update({DELAY: float("nan")}), "axial:high:XM1_vth0"),
    (lambda results: results["factorial:+-+"].pop(LEAKAGE), LEAKAGE),
], ids=["missing run", "NaN", "lacking response"])
def test_faulty_ccrd_fails(fault, message):
    runs = rsm.screening_runs(VARIABLES)
    screening = rsm.screen(VARIABLES, runs, simulate(runs))
    chosen = ("XM1_vth0", "XM2_vth0", "XM3_vth0")
    design = rsm.ccrd_runs(chosen)
    results = simulate(design)
    fault(results)
    with pytest.raises(RsmError) as error:
        rsm.fit_surface(chosen, design, results, screening)
    print(f"  refused: {error.value}")
    assert message in str(error.value)


def test_too_few_ccrd_runs_fail():
    runs = rsm.screening_runs(VARIABLES)
    screening = rsm.screen(VARIABLES, runs, simulate(runs))
    chosen = ("XM1_vth0", "XM2_vth0", "XM3_vth0")
    design = [run for run in rsm.ccrd_runs(chosen) if not run[0].startswith("factorial")]
    with pytest.raises(RsmError) as error:
        rsm.fit_surface(chosen, design, simulate(design), screening)
    print(f"  refused: {error.value}")


# comparison with Monte Carlo

def test_compare_by_hand():
    predicted = [3.0, 1.0, 5.0, 2.0, 4.0]
    samples = [1.0, 5.0, 1.0, 1.0]
    record = rsm.compare(predicted, samples)
    print(f"  {record}")
    expected_predicted = {"mean": 3.0, "sigma": math.sqrt(2.0), "skewness": 0.0,
                          "q01": 1.04, "q50": 3.0, "q99": 4.96}
    expected_samples = {"mean": 2.0, "sigma": math.sqrt(3.0), "skewness": 6.0 / 3.0 ** 1.5,
                        "q01": 1.0, "q50": 1.0, "q99": 4.88}
    for key, value in expected_predicted.items():
        assert record["predicted"][key] == pytest.approx(value, abs=1e-12)
    for key, value in expected_samples.items():
        assert record["monte_carlo"][key] == pytest.approx(value, abs=1e-12)

    # KS distance of identical and disjoint samples
    same = rsm.compare(predicted, list(reversed(predicted)))["ks"]
    apart = rsm.compare(predicted, [x + 10.0 for x in predicted])["ks"]
    print(f"  KS identical {same}, disjoint {apart}")
    assert same == 0.0 and apart == 1.0

    for bad in ([], [1.0, float("nan")]):
        with pytest.raises(RsmError) as error:
            rsm.compare(predicted, bad)
        print(f"  samples {bad} refused: {error.value}")


def test_yield_grid_by_hand():
    d = [1.0, 2.0, 3.0, 4.0]
    p = [4.0, 2.0, 1.0, 3.0]
    grid = rsm.yield_grid(d, p, [2.0, 4.0], [2.0, 3.0])
    print(f"  rows D0 2 and 4, columns P0 2 and 3:\n{grid}")
    assert np.array_equal(grid, [[0.25, 0.25], [0.5, 0.75]])
    with pytest.raises(RsmError) as error:
        rsm.yield_grid(d, p[:3], [2.0], [2.0])
    print(f"  unpaired refused: {error.value}")
