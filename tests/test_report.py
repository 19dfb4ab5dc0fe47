"""Report figures"""

import functools
import json
import shutil
from pathlib import Path

import numpy as np
import pandas as pd
import pytest

from pilot_skew import fit, montecarlo, report
from pilot_skew.kits import get_kit
from pilot_skew.project import source_revision
from pilot_skew.report import (ReportError, arc_errors, fit_lines, heldout_lines, largest_yield_error,
                               main, model_ratios, pooled_figures, sample_statistics, sentinel_lines,
                               statistics_report)


def item(name, table, measured):
    return {"name": name, "status": "pass", "text": "", "table_ps": table, "ngspice_ps": [measured]}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_arc_is_picked_in_either_order(order):
    items = [item("c1/tt/delay/A-Y/rise", 100.0, 101.0),
             item("c1/tt/slew/A-Y/fall/between", 50.0, 52.0)][::order]
    worst = arc_errors({"checks": {"arcs": {"items": items}}})
    print(f"  order {order}: {worst}")
    error_pct, error_ps, where = worst["c1"]
    assert where == "slew/A-Y/fall/between"
    assert error_pct == pytest.approx(2 / 52 * 100)
    assert error_ps == pytest.approx(2.0)


def test_report_without_arcs_fails():
    with pytest.raises(ReportError):
        arc_errors({"checks": {}})


def test_item_without_ngspice_value_fails():
    with pytest.raises(ReportError):
        arc_errors({"checks": {"arcs": {"items": [item("c1/tt/delay/A-Y/rise", 1.0, 1.0) | {"ngspice_ps": []}]}}})


# Statistics report

CASES = Path(__file__).parent / "cases"
HELDOUT = CASES / "report_heldout"
SENTINELS = CASES / "report_sentinels" / "sentinels.json"
BOOTSTRAP = HELDOUT / "bootstrap.json"
KIT = "sky130hd"
COUNT = 40
POINT = "5_5"
SAMPLES_REVISION = "1a2b3c4"
FIT_REVISION = "5d6e7f8"

NAMES = [cls.name for cls in fit.MODELS]
NORMAL = NAMES[0]

# nominal value, mean and sigma of each measure, rise and fall far apart
DELAYS = {"rise": (40e-12, 41e-12, 2e-12), "fall": (30e-12, 29.5e-12, 3e-12)}
LEAKAGES = {"A0": (2e-12, 0.3), "A1": (5e-12, 0.1)}


def sample_frame(run_seed):
    rng = np.random.default_rng(run_seed)
    columns = {"sample": np.arange(COUNT), "seed": [montecarlo.sample_seed(run_seed, sample)
                                                    for sample in range(COUNT)]}
    nominal = {}
    shared = rng.standard_normal(COUNT)
    for point in ("0_0", POINT):
        for edge, (value, mean, sigma) in DELAYS.items():
            name = f"delay:A_Y:{edge}:{point}"
            nominal[name] = value
            columns[name] = mean + sigma * (0.6 * shared + 0.8 * rng.standard_normal(COUNT))
    for state, (value, sigma) in LEAKAGES.items():
        name = f"leakage:{state}"
        nominal[name] = value
        columns[name] = value * np.exp(sigma * (rng.standard_normal(COUNT) - 0.5 * shared))
    return pd.DataFrame(columns), nominal


def skewed_by_hand(pair, index):
    """Add the skewed models to a bivariate normal record, with figures moved by hand."""
    normal = pair["models"][NORMAL]
    for step, name in enumerate(NAMES[1:], start=1):
        gain = 1.0 - 0.1 * step
        merit = dict(normal["merit"], r2=1.0 - (1.0 - normal["merit"]["r2"]) * gain,
                     rmse=normal["merit"]["rmse"] * gain, sse=normal["merit"]["sse"] * gain ** 2)
        grid = np.clip(np.array(normal["yield_model"]) + 0.001 * step * (index + 1), 0.0, 1.0)
        pair["models"][name] = {**normal, "merit": merit, "yield_model": grid.tolist()}
    return pair


def write_fit(build, kit, pairs, order=1):
    _, manifest = montecarlo.read_table(montecarlo.table_folder(build, kit, "mismatch", 1, "inv_1"))
    records = pairs[::order]
    record = {"kit": kit.short, "corner": kit.corner, "cell": manifest["cell"], "mode": "mismatch",
              "run_seed": 1, "count": COUNT, "point": POINT, "samples_revision": manifest["source_revision"],
              "source_revision": FIT_REVISION, "models": NAMES, "binning": fit.BINNING,
              "budgets": fit.BUDGETS, "skewness": fit.SKEWNESS, "seconds": 0.1,
              "summary": fit.summary(records), "pairs": records}
    folder = fit.fit_folder(build, kit, "mismatch", 1)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "inv_1.json").write_text(json.dumps(record))


@pytest.fixture(scope="module")
def small_build(tmp_path_factory):
    """A build of inv_1 with a fit run and a held-out run in the mismatch mode."""
    build = tmp_path_factory.mktemp("statistics")
    kit = get_kit(KIT)
    (build / KIT).mkdir()
    shutil.copy(CASES / "stats_audit.json", build / KIT / "audit.json")

    # write both runs through the stage's own writer
    for run_seed in (1, 2):
        frame, nominal = sample_frame(run_seed)
        manifest = {"kit": KIT, "corner": kit.corner, "cell": kit.cell_name("inv_1"), "mode": "mismatch",
                    "run_seed": run_seed, "count": COUNT,
                    "points": {"0_0": [1e-11, 5e-16], POINT: [1.6e-10, 1.6e-14]},
                    "reference_point": POINT, "source_revision": SAMPLES_REVISION, "seconds": 1.0,
                    "nominal": nominal}
        montecarlo.write_table(montecarlo.table_folder(build, kit, "mismatch", run_seed, "inv_1"),
                               frame, manifest)

    # fit the bivariate normal of the fit run and make up the other models
    frame, manifest = montecarlo.read_table(montecarlo.table_folder(build, kit, "mismatch", 1, "inv_1"))
    nominal = manifest["nominal"]
    pairs = []
    for edge in DELAYS:
        delay = f"delay:A_Y:{edge}:{POINT}"
        for state in LEAKAGES:
            leakage = f"leakage:{state}"
            record = fit.fit_pair(frame[delay] / nominal[delay], frame[leakage] / nominal[leakage],
                                  models=fit.MODELS[:1])
            pairs.append(skewed_by_hand({"arc": "A_Y", "edge": edge, "state": state, **record}, len(pairs)))
    write_fit(build, kit, pairs)

    # add the held-out gates
    (build / KIT / "tt" / "heldout").mkdir(parents=True)
    shutil.copy(HELDOUT / "gates.json", build / KIT / "tt" / "heldout" / "gates.json")
    print(f"small build at {build}: {len(pairs)} pairs, the bivariate normal fitted")
    return build, kit, pairs


def copy_build(small_build, tmp_path):
    build, kit, pairs = small_build
    shutil.copytree(build, tmp_path / "build")
    return tmp_path / "build", kit, pairs


def test_statistics_match_numpy(small_build):
    build, kit, _ = small_build
    text = statistics_report(build, KIT, BOOTSTRAP, SENTINELS)
    for run_seed in (1, 2):
        frame, _ = sample_frame(run_seed)
        statistics = sample_statistics(*montecarlo.read_table(
            montecarlo.table_folder(build, kit, "mismatch", run_seed, "inv_1")))
        rows = text.splitlines()
        for edge, (nominal, _, _) in DELAYS.items():
            values = frame[f"delay:A_Y:{edge}:{POINT}"].to_numpy()

            # recompute from the central moments
            mean = values.sum() / COUNT
            second = ((values - mean) ** 2).sum() / COUNT
            third = ((values - mean) ** 3).sum() / COUNT
            sigma, skewness = second ** 0.5, third / second ** 1.5
            entry = statistics["delay"][("A_Y", edge)]
            print(f"  run {run_seed} {edge}: mean {mean * 1e12:.3f} ps, sigma {sigma * 1e12:.3f} ps, "
                  f"skewness {skewness:.3f}")
            assert entry["mean"] == pytest.approx(mean, rel=1e-12)
            assert entry["sigma"] == pytest.approx(sigma, rel=1e-12)
            assert entry["skewness"] == pytest.approx(skewness, rel=1e-9)
            assert entry["relative"] == pytest.approx(sigma / nominal, rel=1e-12)

            # find the printed row
            row, = [row for row in rows if row.startswith(f"| A_Y | {edge} | mismatch | {run_seed} |")]
            assert row.endswith(f"| {mean * 1e12:.3f} | {sigma * 1e12:.3f} | "
                                f"{sigma / nominal * 100:.2f} % | {skewness:.3f} |"), row

        # check ln P of one state and its correlation with the rise delay
        logarithm = np.log(frame["leakage:A0"].to_numpy() / LEAKAGES["A0"][0])
        delay = frame[f"delay:A_Y:rise:{POINT}"].to_numpy()
        covariance = np.mean((delay - delay.mean()) * (logarithm - logarithm.mean()))
        assert statistics["leakage"]["A0"]["sigma"] == pytest.approx(logarithm.std(), rel=1e-12)
        assert statistics["correlation"][("A_Y", "rise", "A0")] == pytest.approx(
            covariance / (delay.std() * logarithm.std()), rel=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_r2_pair_is_named_in_either_order(small_build, tmp_path, order):
    build, kit, pairs = copy_build(small_build, tmp_path)
    values = [pair["models"][NORMAL]["merit"]["r2"] for pair in pairs]
    assert len(set(values)) == len(values)
    worst = min(pairs, key=lambda pair: pair["models"][NORMAL]["merit"]["r2"])
    write_fit(build, kit, pairs, order)
    text = statistics_report(build, KIT, BOOTSTRAP, SENTINELS)
    row, = [line for line in text.splitlines() if line.startswith(f"| {NORMAL} | R2 |")]
    print(f"  order {order}: {row}, first pair R2 {pairs[::order][0]['models'][NORMAL]['merit']['r2']:.3f}")
    assert row.endswith(f"| {min(values):.3f} | A_Y {worst['edge']}, {worst['state']} |")

    # check that the Y grid is that pair's, every model in order
    entry = " / ".join([f"{worst['models'][name]['yield_model'][2][2]:.3f}" for name in NAMES]
                       + [f"{worst['yield_samples'][2][2]:.3f}"])
    print(f"  middle entry of the Y grid: {entry}")
    assert entry in text.split(f"Y of the pair with the worst {NORMAL} R2")[1]


# Hand-made model records

def hand_pair(state, figures, grids=None):
    """A pair of A_Y rise with (R2, RMSE, SSE) of each model in order, None for a failed fit."""
    samples = [[0.1, 0.2], [0.3, 0.6]]
    models = {}
    for name, values in zip(NAMES, figures):
        if values is None:
            models[name] = {"failure": "made to fail"}
        else:
            r2, rmse, sse = values
            models[name] = {"merit": {"r2": r2, "rmse": rmse, "sse": sse},
                            "yield_model": (grids or {}).get(name, samples)}
    return {"arc": "A_Y", "edge": "rise", "state": state, "yield_samples": samples, "models": models,
            "budgets": {"quantiles": [0.25, 0.75], "delay": [0.9, 1.1], "leakage": [0.5, 2.0]}}


def hand_fits(pairs):
    record = {"source_revision": FIT_REVISION, "samples_revision": SAMPLES_REVISION,
              "binning": fit.BINNING, "budgets": fit.BUDGETS, "models": NAMES,
              "summary": fit.summary(pairs), "pairs": pairs}
    return {("mismatch", 1): {"inv_1": record}}


# R2, RMSE and SSE of the bivariate normal and of the skewed models (all alike) in three pairs
NORMAL_FIGURES = [(0.50, 2.0, 20.0), (0.80, 4.0, 60.0), (0.60, 3.0, 40.0)]
SKEWED_FIGURES = [(0.90, 1.5, 10.0), (0.70, 3.0, 50.0), (0.95, 2.4, 36.0)]


@pytest.mark.parametrize("order", [1, -1])
def test_ratios_against_the_bivariate_normal(order):
    pairs = [hand_pair(f"S{index}", [normal] + [skewed] * 3)
             for index, (normal, skewed) in enumerate(zip(NORMAL_FIGURES, SKEWED_FIGURES))][::order]

    # median R2 0.9 against 0.6; RMSE ratios 0.75, 0.75 and 0.8; SSE ratios 0.5, 0.83 and 0.9
    ratios = model_ratios(pairs, "linear skewness", NORMAL)
    figures = pooled_figures(pairs, "linear skewness")
    print(f"  order {order}: {ratios}, {figures}")
    assert ratios["compared"] == 3
    assert ratios["r2"] == pytest.approx(0.9 / 0.6)
    assert ratios["rmse"] == pytest.approx((1 - 0.75) * 100)
    assert ratios["sse"] == pytest.approx((1 - 50.0 / 60.0) * 100)
    assert figures["r2"] == (0.9, 0.7) and figures["rmse"] == (2.4, 3.0) and figures["sse"] == (36.0, 50.0)

    # find the printed row
    text = "\n".join(fit_lines(hand_fits(pairs)))
    row = "| linear skewness | 3 of 3 | 0.900 | 0.700 | 2.4 | 3 | 36 | 50 | 3 | 1.500 (23.3) | 25.0 % | 16.7 % |"
    print(f"  {row}")
    assert row in text
    assert f"| {NORMAL} | 3 of 3 | 0.600 | 0.500 | 3 | 4 | 40 | 60 | - |" in text
    assert "Every model converged on every pair" in text


def test_failed_fit_is_left_out_and_listed():
    pairs = [hand_pair(f"S{index}", [normal] + [skewed] * 3)
             for index, (normal, skewed) in enumerate(zip(NORMAL_FIGURES, SKEWED_FIGURES))]

    # fail linear skewness on a pair whose bivariate normal R2 would move the median to 0.55
    pairs.append(hand_pair("S3", [(0.10, 9.0, 90.0), (0.2, 8.0, 80.0), None, (0.2, 8.0, 80.0)]))
    ratios = model_ratios(pairs, "linear skewness", NORMAL)
    print(f"  linear skewness against {NORMAL} over {ratios['compared']} pairs: {ratios}")
    assert ratios["compared"] == 3
    assert ratios["r2"] == pytest.approx(0.9 / 0.6)
    text = "\n".join(fit_lines(hand_fits(pairs)))
    assert "| linear skewness | 3 of 4 | 0.900 | 0.700 | 2.4 | 3 | 36 | 50 | 3 | 1.500 (23.3) |" in text
    assert "| split normal | 4 of 4 | 0.800 | 0.200 |" in text
    assert "One fit did not converge" in text
    assert "| mismatch | 1 | inv_1 | A_Y | rise | S3 | linear skewness | made to fail |" in text
    assert "The models were fitted on 4 (bivariate normal), 4 (split normal), 3 (linear skewness)" in text


@pytest.mark.parametrize("order", [1, -1])
def test_largest_yield_error(order):
    # dY of 0.02, 0.06, 0.01 and 0.05 in S0, and of -0.09 at the second D0 and first P0 in S1
    grids = [[[0.12, 0.26], [0.31, 0.55]], [[0.10, 0.20], [0.21, 0.60]]]
    pairs = [hand_pair(f"S{index}", [(0.5, 1.0, 1.0)] * 4, {"linear skewness": grid})
             for index, grid in enumerate(grids)][::order]
    largest = largest_yield_error([("inv_1", pair) for pair in pairs], "linear skewness")
    print(f"  order {order}: {largest['value']:.3f} at {largest['pair']['state']} "
          f"row {largest['row']} column {largest['column']}")
    assert largest["value"] == pytest.approx(0.09)
    assert (largest["pair"]["state"], largest["row"], largest["column"]) == ("S1", 1, 0)
    assert largest_yield_error([("inv_1", pair) for pair in pairs], NORMAL)["value"] == 0
    text = "\n".join(fit_lines(hand_fits(pairs)))
    assert "| linear skewness | 0.090 | inv_1 | A_Y rise, S1 | 1.1000 (75 %) | 0.5 (25 %) |" in text


def drop_section(build, mode):
    path = build / KIT / "audit.json"
    audit = json.loads(path.read_text())
    audit["sections"] = {name: body for name, body in audit["sections"].items() if body["mode"] != mode}
    path.write_text(json.dumps(audit))


def change_fit(build, change):
    path = build / KIT / "tt" / "fit" / "mismatch_run1" / "inv_1.json"
    record = json.loads(path.read_text())
    change(record)
    path.write_text(json.dumps(record))


def swap_worst_pair(record):
    worst = record["summary"][NORMAL]["r2"]
    other = next(pair for pair in record["pairs"] if pair["state"] != worst["state"])
    worst.update(edge=other["edge"], state=other["state"])


def truncate_table(build):
    table = build / KIT / "tt" / "mc" / "mismatch_run2" / "inv_1" / montecarlo.TABLE
    text = table.read_text()
    table.write_text(text[:-60])


FAULTS = {
    "missing audit": (lambda build: (build / KIT / "audit.json").unlink(), "audit.json missing"),
    "audit without the mode": (lambda build: drop_section(build, "mismatch"), "covers no mismatch section"),
    "fit without samples": (lambda build: shutil.rmtree(build / KIT / "tt" / "mc" / "mismatch_run1"),
                            "inv_1.json has no samples table.*samples.csv missing"),
    "fit run without fit": (lambda build: (build / KIT / "tt" / "fit" / "mismatch_run1" / "inv_1.json")
                            .unlink(), "inv_1.json missing: run the fit stage"),
    "summary naming another pair": (lambda build: change_fit(build, swap_worst_pair),
                                    "summary differs from the one of its pairs"),
    "summary with a fit more": (lambda build: change_fit(build, lambda record: record["summary"]
                                                         ["linear skewness"].update(fitted=5)),
                                "summary differs from the one of its pairs"),
    "pair without a model": (lambda build: change_fit(build, lambda record: record["pairs"][1]["models"]
                                                      .pop("logarithmic skewness")),
                             "A_Y rise against A1 holds neither a logarithmic skewness fit"),
    "other models": (lambda build: change_fit(build, lambda record: record.update(models=NAMES[:3])),
                     "models is .* expected"),
    "truncated table": (truncate_table, "differs from the table its manifest describes"),
    "no runs": (lambda build: shutil.rmtree(build / KIT / "tt"), "holds no Monte Carlo run"),
}


@pytest.mark.parametrize("label", list(FAULTS))
def test_missing_or_garbled_input_fails(small_build, tmp_path, label):
    build, _, _ = copy_build(small_build, tmp_path)
    change, message = FAULTS[label]
    change(build)
    with pytest.raises(ReportError, match=message) as error:
        statistics_report(build, KIT, BOOTSTRAP, SENTINELS)
    print(f"  {label}: {error.value}")


def test_report_names_runs_and_revisions(small_build, tmp_path, monkeypatch):
    build, _, _ = small_build
    text = statistics_report(build, KIT, BOOTSTRAP, SENTINELS)
    print(f"  report of {len(text.splitlines())} lines on {source_revision()}")
    assert f"| mismatch | 1 | fit | inv_1 | {COUNT} | {SAMPLES_REVISION} | {FIT_REVISION} |" in text
    assert f"| mismatch | 2 | held-out | inv_1 | {COUNT} | {SAMPLES_REVISION} | not fitted |" in text
    assert f"on source revision {source_revision()}, " in text
    assert "The build holds no process run and no both run." in text
    assert "split normal not fitted: no split normal fits\n\n## Sentinels" in text
    assert text.rstrip().endswith("sigma not positive")

    # write it from the command line, which has no option for the bootstrap or sentinel summaries
    monkeypatch.setattr(report, "statistics_report",
                        functools.partial(statistics_report, bootstrap_path=BOOTSTRAP, sentinels_path=SENTINELS))
    monkeypatch.chdir(tmp_path)
    assert main([str(build), "--statistics", "--kit", KIT]) == 0
    written = (tmp_path / "reports" / f"{KIT}_tt.md").read_text()
    assert written.startswith("# Statistics of sky130_fd_sc_hd (tt)")


# Response surface records

def surface_record(**changes):
    statistics = {"mean": 1.01, "sigma": 0.02, "skewness": 0.3, "q01": 0.96, "q50": 1.0, "q99": 1.06}
    samples = {"mean": 1.0, "sigma": 0.025, "skewness": 0.1, "q01": 0.95, "q50": 0.99, "q99": 1.07}
    pairs = [{"delay": "delay:A_Y:rise:5_5", "leakage": f"leakage:{state}", "largest_difference": value}
             for state, value in (("A0", 0.04), ("A1", 0.09), ("A2", 0.02))]
    record = {"kit": KIT, "cell": "sky130_fd_sc_hd__inv_1", "mode": "mismatch", "point": POINT,
              "variables": ["XN0:delvto", "XP0:delvto"], "chosen": ["XN0:delvto", "XP0:delvto"],
              "decks": {"nominal": 1, "screening": 5, "ccrd": 9, "total": 15},
              "monte_carlo": {"run_seed": 1, "count": 50}, "predictions": 1000, "prediction_seed": 1,
              "responses": {"delay:A_Y:rise:5_5": {"predicted": statistics, "monte_carlo": samples,
                                                   "ks": 0.125, "linear_only_share": 0.0}},
              "pairs": pairs, "source_revision": FIT_REVISION}
    record.update(changes)
    return record


def write_surface(build, record):
    folder = build / KIT / "tt" / "rsm" / "mismatch"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "inv_1.json").write_text(json.dumps(record))


def test_surface_section_gives_each_figure(tmp_path):
    write_surface(tmp_path, surface_record())
    kit = get_kit(KIT)
    text = "\n".join(report.surface_lines(report.read_surfaces(tmp_path, kit)))
    row = ("| delay:A_Y:rise:5_5 | 1.01 / 1 | 0.02 / 0.025 | 0.3 / 0.1 | 0.96 / 0.95 | 1 / 0.99 | "
           "1.06 / 1.07 | 0.125 | 0.000 |")
    print(f"  {row}")
    assert row in text
    assert "It took 15 decks (1 nominal, 5 screening, 9 CCRD) against 50 Monte Carlo samples" in text
    assert "is 0.090 (delay:A_Y:rise:5_5 against leakage:A1)" in text


def test_surface_record_without_a_field_fails(tmp_path):
    record = surface_record()
    del record["decks"]
    write_surface(tmp_path, record)
    with pytest.raises(ReportError, match="lacks decks") as error:
        report.read_surfaces(tmp_path, get_kit(KIT))
    print(f"  {error.value}")


# Held-out gates

def heldout_build(tmp_path):
    """A build holding only the hand-written gates, with a copy of the bootstrap summary beside it."""
    folder = tmp_path / "build" / KIT / "tt" / "heldout"
    folder.mkdir(parents=True)
    shutil.copy(HELDOUT / "gates.json", folder / "gates.json")
    shutil.copy(BOOTSTRAP, tmp_path / "bootstrap.json")
    return tmp_path / "build", folder / "gates.json", tmp_path / "bootstrap.json"


def change_json(path, change):
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))


def test_heldout_rows_give_each_class(tmp_path):
    build, _, bootstrap = heldout_build(tmp_path)
    lines = heldout_lines(build, get_kit(KIT), bootstrap)
    text = "\n".join(lines)
    print(f"  {len(lines)} lines")

    # find every class row in order
    rows = ["| delay quantile (held-out sigma) | 416 | -2.345 | sky130hd sample sky130_fd_sc_hd__nand3_1 "
            "B_Y_A1C1 rise delay quantile at 7_7 k=-2 | 3.182 | 0 | 2.871 |",
            "| slew quantile (held-out sigma) | 418 | +3.587 | sky130hd main sky130_fd_sc_hd__nand3_1 "
            "C_Y_A1B1 fall slew quantile at 7_2.5 k=+2 | 3.498 | 2 | 2.934 |",
            "| delay scale (ln of the spread ratio) | 16 | +0.912 | sky130hd sample sky130_fd_sc_hd__nand3_1 "
            "B_Y_A1C1 rise delay scale | 0.820 | 3 | 0.413 |",
            "| slew scale (ln of the spread ratio) | 15 | -0.861 | sky130hd sample sky130_fd_sc_hd__xor2_1 "
            "A_X_B0 fall slew scale | 0.824 | 1 | 0.387 |",
            "| Y of the both run (probability) | 1975 | +0.119 | sky130hd both sky130_fd_sc_hd__nand3_1 B_Y_A1C1 "
            "fall A0_B1_C1 yield at D0 1.004 (q0.5) P0 1.213 (q0.75) | 0.287 | 0 | 0.177 |",
            "| Y of the mismatch run (probability) | 2000 | -0.244 | sky130hd mismatch sky130_fd_sc_hd__nand3_1 "
            "C_Y_A1B1 rise A1_B0_C1 yield at D0 0.9913 (q0.25) P0 2.776 (q0.9) | 0.506 | 0 | 0.331 |"]
    for row in rows:
        print(f"  {row[:40]}...{row[-30:]}")
        assert row in lines
    assert lines.index(rows[0]) + 5 == lines.index(rows[-1])
    assert "without running a replicate again" not in text

    # check the runs, revisions and bootstrap named above the table
    for part in ("Y of nand3_1 and xor2_1", "(run seed 2) on source revision 9f8e7d6",
                 "mismatch run of 50 samples", "both run of 200 samples", "(source revision 2c3d4e5)",
                 "false-alarm rate of 0.001", "The bootstrap of nand3_1 (1000 replicates)"):
        assert part in text, part


def test_power_rows_give_ranges_and_single_values(tmp_path):
    build, _, bootstrap = heldout_build(tmp_path)
    lines = heldout_lines(build, get_kit(KIT), bootstrap)

    # give a single value where both ends round alike to 3 digits
    rows = ["| sigma factor, main library | 2.31 to 2.87 | 0.27 to 0.332 |",
            "| sigma factor, sample library | 2.46 | 0.283 to 0.314 |",
            "| Y shift, both run | +0.204 to +0.274 | -0.219 |",
            "| Y shift, mismatch run | +0.247 | -0.221 to -0.303 |"]
    for row in rows:
        print(f"  {row}")
    start = lines.index(rows[0])
    assert lines[start:start + 4] == rows
    assert any(line.startswith("With power 0.99 the LVF gates catch a sigma of one arc edge of nand3_1 ")
               for line in lines)


def test_not_judged_entries_are_listed(tmp_path):
    build, gates, bootstrap = heldout_build(tmp_path)
    lines = heldout_lines(build, get_kit(KIT), bootstrap)
    listed = lines[lines.index("Not judged:") + 2:-1]
    print(f"  {listed}")
    assert listed == ["- sample sky130_fd_sc_hd__xor2_1 B_X_A0: not judged (no LVF)",
                      "- both sky130_fd_sc_hd__nand3_1 A_Y_B1C1 fall / A1_B1_C0: split normal not fitted: "
                      "no split normal fits"]

    # drop the list when everything was judged
    change_json(gates, lambda data: data.update(not_judged=[]))
    lines = heldout_lines(build, get_kit(KIT), bootstrap)
    print(f"  everything judged: last line {lines[-2]!r}")
    assert "Not judged:" not in lines
    assert lines[-2] == "| Y shift, mismatch run | +0.247 | -0.221 to -0.303 |"


def garble(path):
    path.write_text(path.read_text()[:-40])


def heldout_classes(data):
    return data["kits"][KIT]["classes"] if "kits" in data else data["classes"]


HELDOUT_FAULTS = {
    "missing gates": (lambda gates, bootstrap: gates.unlink(), "gates.json missing: run the heldout stage"),
    "missing bootstrap": (lambda gates, bootstrap: bootstrap.unlink(),
                          "bootstrap.json missing: run make bootstrap"),
    "garbled gates": (lambda gates, bootstrap: garble(gates), "gates.json: not readable JSON"),
    "garbled bootstrap": (lambda gates, bootstrap: garble(bootstrap), "bootstrap.json: not readable JSON"),
    "gates not a mapping": (lambda gates, bootstrap: gates.write_text("[]"), "lack a field"),
    "gates without a class": (lambda gates, bootstrap: change_json(
        gates, lambda data: heldout_classes(data).pop("slew_scale")), "lack the classes slew_scale"),
    "bootstrap without a class": (lambda gates, bootstrap: change_json(
        bootstrap, lambda data: heldout_classes(data).pop("delay_quantile")), "lack the classes delay_quantile"),
    "bootstrap without the mismatch Y class": (lambda gates, bootstrap: change_json(
        bootstrap, lambda data: heldout_classes(data).pop("yield_mismatch")), "lack the classes yield_mismatch"),
    "gates without the both Y class": (lambda gates, bootstrap: change_json(
        gates, lambda data: heldout_classes(data).pop("yield_both")), "lack the classes yield_both"),
    "bootstrap with one Y class": (lambda gates, bootstrap: change_json(
        bootstrap, lambda data: heldout_classes(data).update({"yield": {
            **heldout_classes(data).pop("yield_mismatch"),
            "runs": {"both": heldout_classes(data).pop("yield_both")}}})),
        "lack the classes yield_both, yield_mismatch"),
    "bootstrap without the kit": (lambda gates, bootstrap: change_json(
        bootstrap, lambda data: data.update(kits={"sg13g2": data["kits"][KIT]})), "lack a field .*sky130hd"),
    "bootstrap without power": (lambda gates, bootstrap: change_json(
        bootstrap, lambda data: data["kits"][KIT].pop("power")), "lack a field .*power"),
}

HELDOUT_FAULTS["gates without not_judged"] = (lambda gates, bootstrap: change_json(
    gates, lambda data: data.pop("not_judged")), "not_judged")
HELDOUT_FAULTS["gates of another kit"] = (lambda gates, bootstrap: change_json(
    gates, lambda data: data.update(kit="nokit")), "are of nokit")
HELDOUT_FAULTS["bootstrap of other bounds"] = (lambda gates, bootstrap: change_json(
    bootstrap, lambda data: data["kits"][KIT]["bounds"].update(source_revision="0000000")),
    "confirmed the bounds of source revision 0000000")


@pytest.mark.parametrize("label", list(HELDOUT_FAULTS))
def test_missing_or_garbled_heldout_input_fails(tmp_path, label):
    build, gates, bootstrap = heldout_build(tmp_path)
    change, message = HELDOUT_FAULTS[label]
    change(gates, bootstrap)
    no_rows = tmp_path / "pending"
    no_rows.write_text("pilot-skew:other    not built: another item\n")
    with pytest.raises(ReportError, match=message) as error:
        heldout_lines(build, get_kit(KIT), bootstrap, no_rows)
    print(f"  {label}: {error.value}")


def test_bootstrap_of_earlier_bounds_is_printed_as_such_with_its_row(tmp_path):
    build, gates, bootstrap = heldout_build(tmp_path)
    change_json(bootstrap, lambda data: data["kits"][KIT]["bounds"].update(source_revision="0000000"))
    rows = tmp_path / "pending"
    rows.write_text("pilot-skew:bootstrap    not built: the bootstrap of the current bounds\n")
    text = "\n".join(heldout_lines(build, get_kit(KIT), bootstrap, rows))
    print(f"  {text.splitlines()[2][-260:]}")
    assert "confirmed the bounds of source revision 0000000 and has not been run on these" in text
    assert "pilot-skew:bootstrap in signoff/pending" in text

    # the row alone changes nothing when the bootstrap is of the gates' own bounds
    build, gates, bootstrap = heldout_build(tmp_path / "own")
    assert "has not been run on these" not in "\n".join(heldout_lines(build, get_kit(KIT), bootstrap, rows))

    # a garbled list fails
    rows.write_text("no key here\n")
    with pytest.raises(ReportError, match="cannot read the open items list"):
        heldout_lines(build, get_kit(KIT), bootstrap, rows)


def test_null_percentile_and_unreached_power_are_printed(tmp_path):
    build, gates, bootstrap = heldout_build(tmp_path)
    change_json(bootstrap, lambda data: heldout_classes(data)["yield_both"].update(p99=None))
    change_json(bootstrap, lambda data: data["kits"][KIT]["power"]["sigma_factors"]["main"]["above"].update(
        largest=None))
    text = "\n".join(heldout_lines(build, get_kit(KIT), bootstrap))
    print(text)
    assert "| not finite |" in text
    assert "to not reached |" in text


def test_split_bootstrap_is_named(tmp_path):
    build, _, bootstrap = heldout_build(tmp_path)
    change_json(bootstrap, lambda data: data["kits"][KIT].update(
        split_yield={"bounds_source_revision": "1b2c3d4", "yield_bound": 0.5056, "source_revision": "2c3d4e5"}))
    text = "\n".join(heldout_lines(build, get_kit(KIT), bootstrap))
    print(text)
    assert ("Its replicates were judged against the bounds of source revision 1b2c3d4, with one Y bound of 0.506 "
            "for both runs, and each run's Y figures were taken from them without running a replicate again.") in text

    # a split record without its revision fails
    change_json(bootstrap, lambda data: data["kits"][KIT]["split_yield"].pop("bounds_source_revision"))
    with pytest.raises(ReportError, match="bounds_source_revision"):
        heldout_lines(build, get_kit(KIT), bootstrap)


def test_bootstrap_path_may_be_a_string(tmp_path):
    build, _, bootstrap = heldout_build(tmp_path)
    lines = heldout_lines(build, get_kit(KIT), str(bootstrap))
    print(f"  {len(lines)} lines from {bootstrap}")
    assert lines[0] == "## Held-out gates"


# Sentinels

def sentinel_build(tmp_path):
    build, gates, _ = heldout_build(tmp_path)
    shutil.copy(SENTINELS, tmp_path / "sentinels.json")
    return build, gates, tmp_path / "sentinels.json"


def test_sentinel_rows_give_result_threshold_and_simulated_rates(tmp_path):
    build, _, power = sentinel_build(tmp_path)
    lines = sentinel_lines(build, get_kit(KIT), power)
    text = "\n".join(lines)
    print(text)
    rows = ["| swap: late less early sigma against the held-out quantile asymmetry, over 302 sigma pairs (main 144, "
            "sample 144, both 14) | z -2.500 | z below -3.090 | pass | 0.0000 | 0.0125 |",
            "| linear leakage: tail Y of nand3_1 A0_B1_C1 (ln P spread 0.774) at P0 0.2894 | model Y 0.0228, "
            "held-out 10 of 200, probability 0.0213 | two-sided probability below 0.001, or a pair without a fit "
            "| pass | 0.0010 | 0.9170 (0.0120 by the probability, 0.9160 without a fit) |"]
    for row in rows:
        assert row in lines
    for part in ("1000 replicates", "(50 mismatch and 200 both samples a seed, 400 in the release fit)",
                 "source revision 1a2b3c4", "about 57 times every CI count", "about 1600 times the both count",
                 "- sky130_fd_sc_hd__xor2_1 delay:B_X_A1:fall:5_5: sigma not positive"):
        assert part in text, part


def test_failed_sentinel_and_unfitted_pairs_are_shown(tmp_path):
    build, gates, power = sentinel_build(tmp_path)
    change_json(gates, lambda data: data["sentinels"]["swap"].update({"z": -4.2, "pass": False}))
    change_json(gates, lambda data: data["sentinels"]["linear_leakage"].update(
        {"pass": False, "unfitted": ["A_Y_B1C1 rise: gamma_y reached its limit (5)"] * 3}))
    text = "\n".join(sentinel_lines(build, get_kit(KIT), power))
    assert "| z -4.200 | z below -3.090 | FAIL |" in text
    assert "| 3 pairs without a fit | two-sided probability below 0.001, or a pair without a fit | FAIL |" in text


SENTINEL_FAULTS = {
    "missing power": (lambda gates, power: power.unlink(), "sentinels.json missing: run make sentinel-power"),
    "garbled power": (lambda gates, power: garble(power), "sentinels.json: not readable JSON"),
    "gates without sentinels": (lambda gates, power: change_json(gates, lambda data: data.pop("sentinels")),
                                "sentinel results of sky130hd lack a field"),
    "power without the kit": (lambda gates, power: change_json(power, lambda data: data.update(kits={})),
                              "lack a field .*sky130hd"),
    "power of other cells": (lambda gates, power: change_json(
        power, lambda data: data["kits"][KIT].update(cells=["nand3_1"])), "simulated for nand3_1"),
}


@pytest.mark.parametrize("label", list(SENTINEL_FAULTS))
def test_missing_or_garbled_sentinel_input_fails(tmp_path, label):
    build, gates, power = sentinel_build(tmp_path)
    change, message = SENTINEL_FAULTS[label]
    change(gates, power)
    with pytest.raises(ReportError, match=message) as error:
        sentinel_lines(build, get_kit(KIT), power)
    print(f"  {label}: {error.value}")
