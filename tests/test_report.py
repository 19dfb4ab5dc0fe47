"""Report figures"""

import json
import shutil
from pathlib import Path

import numpy as np
import pandas as pd
import pytest

from pilot_skew import fit, montecarlo
from pilot_skew.kits import get_kit
from pilot_skew.report import (ReportError, arc_errors, main, sample_statistics, source_revision,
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
KIT = "sky130hd"
COUNT = 40
POINT = "5_5"
SAMPLES_REVISION = "1a2b3c4"
FIT_REVISION = "5d6e7f8"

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


def write_fit(build, kit, pairs, order=1):
    _, manifest = montecarlo.read_table(montecarlo.table_folder(build, kit, "mismatch", 1, "inv_1"))
    records = pairs[::order]
    record = {"kit": kit.short, "corner": kit.corner, "cell": manifest["cell"], "mode": "mismatch",
              "run_seed": 1, "count": COUNT, "point": POINT, "samples_revision": manifest["source_revision"],
              "source_revision": FIT_REVISION, "model": "bivariate normal", "binning": fit.BINNING,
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

    # fit the fit run
    frame, manifest = montecarlo.read_table(montecarlo.table_folder(build, kit, "mismatch", 1, "inv_1"))
    pairs = fit.fit_cell(frame, manifest["nominal"], POINT)
    write_fit(build, kit, pairs)
    print(f"small build at {build}: {len(pairs)} pairs fitted")
    return build, kit, pairs


def copy_build(small_build, tmp_path):
    build, kit, pairs = small_build
    shutil.copytree(build, tmp_path / "build")
    return tmp_path / "build", kit, pairs


def test_statistics_match_numpy(small_build):
    build, kit, _ = small_build
    text = statistics_report(build, KIT)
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
    values = [pair["merit"]["r2"] for pair in pairs]
    assert len(set(values)) == len(values)
    worst = min(pairs, key=lambda pair: pair["merit"]["r2"])
    write_fit(build, kit, pairs, order)
    text = statistics_report(build, KIT)
    row = [line for line in text.splitlines() if line.startswith("| R2 |")]
    print(f"  order {order}: {row[0]}, first pair R2 {pairs[::order][0]['merit']['r2']:.3f}")
    assert row[0].endswith(f"| {worst['merit']['r2']:.3f} | A_Y {worst['edge']}, {worst['state']} |")

    # check that the Y grid is that pair's
    grid = f"{worst['yield_model'][2][2]:.3f} / {worst['yield_samples'][2][2]:.3f}"
    assert grid in text.split("Y of the worst R2 pair")[1]


def drop_section(build, mode):
    path = build / KIT / "audit.json"
    audit = json.loads(path.read_text())
    audit["sections"] = {name: body for name, body in audit["sections"].items() if body["mode"] != mode}
    path.write_text(json.dumps(audit))


def swap_worst_pair(build):
    path = build / KIT / "tt" / "fit" / "mismatch_run1" / "inv_1.json"
    record = json.loads(path.read_text())
    worst = record["summary"]["r2"]
    other = next(pair for pair in record["pairs"] if pair["state"] != worst["state"])
    worst.update(edge=other["edge"], state=other["state"])
    path.write_text(json.dumps(record))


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
    "summary naming another pair": (swap_worst_pair, "summary differs from the one of its pairs"),
    "truncated table": (truncate_table, "differs from the table its manifest describes"),
    "no runs": (lambda build: shutil.rmtree(build / KIT / "tt"), "holds no Monte Carlo run"),
}


@pytest.mark.parametrize("label", list(FAULTS))
def test_missing_or_garbled_input_fails(small_build, tmp_path, label):
    build, _, _ = copy_build(small_build, tmp_path)
    change, message = FAULTS[label]
    change(build)
    with pytest.raises(ReportError, match=message) as error:
        statistics_report(build, KIT)
    print(f"  {label}: {error.value}")


def test_report_names_runs_and_revisions(small_build, tmp_path, monkeypatch):
    build, _, _ = small_build
    text = statistics_report(build, KIT)
    print(f"  report of {len(text.splitlines())} lines on {source_revision()}")
    assert f"| mismatch | 1 | fit | inv_1 | {COUNT} | {SAMPLES_REVISION} | {FIT_REVISION} |" in text
    assert f"| mismatch | 2 | held-out | inv_1 | {COUNT} | {SAMPLES_REVISION} | not fitted |" in text
    assert f"on source revision {source_revision()}, " in text
    assert "The build holds no process run and no both run." in text

    # write it from the command line
    monkeypatch.chdir(tmp_path)
    assert main([str(build), "--statistics", "--kit", KIT]) == 0
    written = (tmp_path / "reports" / f"{KIT}_tt.md").read_text()
    assert written.startswith("# Statistics of sky130_fd_sc_hd (tt)")
