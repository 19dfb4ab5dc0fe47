"""CI projection"""

import json

import pytest

from pilot_skew import benchmark, fit
from pilot_skew.runner import RunError

STEPS = {"kit": 60.0, "nominal": 120.0, "liberty and paths": 6.0, "sweep": 240.0, "heldout": 12.0,
         "release yield gate": 9.0, "tests": 300.0, "signoff": 90.0}
CELLS = ["nand3_1", "xor2_1"]

# CPU seconds of one fit at 50 and at 200 samples
FIT_SECONDS = {"bivariate normal": (0.01, 0.012), "split normal": (0.012, 0.02),
               "linear skewness": (0.1, 0.15), "logarithmic skewness": (0.09, 0.11)}
HISTOGRAM_SECONDS = (0.15, 0.2)


def deck(cpu):
    return {"cpu": cpu, "wall": cpu, "transients": 1}


def costs(mismatch=2.0):
    cells = {short: {"mismatch": deck(mismatch), "mismatch held-out": deck(1.5 * mismatch),
                     "both": deck(0.5), "process": deck(0.6)}
             for short in CELLS}
    return {"decks": {"sky130hd": cells, "sg13g2": cells}}


def fit_costs():
    failures = [{"seed": 1, "failure": "test"}]
    models = {name: {"integration": {"routine": "test", "cpu": 0.001},
                     "fit": {str(count): {"cpu": cpu, "fits": 10, "failures": failures}
                             for count, cpu in zip((50, 200), seconds)}}
              for name, seconds in FIT_SECONDS.items()}
    histogram = {str(count): {"cpu": cpu, "histograms": 10}
                 for count, cpu in zip((50, 200), HISTOGRAM_SECONDS)}
    return {"counts": [50, 200], "repeats": 10, "models": models, "histogram": histogram}


def test_projection_adds_every_line():
    lines = benchmark.projection(costs(), fit_costs(), STEPS, CELLS, 50, 200)
    named = {line: minutes for line, minutes, _ in lines}
    sources = {line: source for line, _, source in lines}
    total, table = benchmark.projection_table(lines)
    print(table)

    # mismatch runs from the deck costs: 2 kits x 2 cells x 50 samples x 2 s, and 1.5 times that held out
    expected = {
        "mismatch fit run, 50 samples a cell": 2 * 2 * 50 * 2.0 / 60,
        "mismatch held-out run with the between points, 50 samples": 2 * 2 * 50 * 3.0 / 60,
        "both mode, fit and held-out runs, 200 samples each": 2 * 2 * 2 * 200 * 0.5 / 60,
        "tests": 5.0,
        "between-points sweep of every table of both kits": 4.0,
        "held-out gates and sentinels of both kits": 0.2,
        "release Y gate of every committed cell of both kits, with the stale check": 0.15,
    }

    # fits of 2 kits x (48 nand3_1 + 32 xor2_1) pairs in each mode
    pairs = 2 * (48 + 32)
    for name, (mismatch, both) in FIT_SECONDS.items():
        expected[f"{name} fits, {pairs} pairs at 50 and at 200 samples"] = pairs * (mismatch + both) / 60
    expected[f"error histograms of 4 models, {pairs} pairs in each of two modes"] = pairs * 0.35 / 60
    for line, minutes in expected.items():
        print(f"  {line}: {named[line]:.4f} core-minutes, expected {minutes:.4f}")
        assert named[line] == pytest.approx(minutes)

    # every model line counts its failed fits
    source = sources[f"linear skewness fits, {pairs} pairs at 50 and at 200 samples"]
    print(f"  source of the linear skewness line: {source}")
    assert source == "measured fits, 2 of 20 did not converge"
    print(f"  total {total:.4f}, sum of lines {sum(named.values()):.4f}, {len(lines)} lines")
    assert total == pytest.approx(sum(named.values()))
    assert len(lines) == 19


def write_measures(build, mismatch):
    folder = build / "benchmark"
    folder.mkdir(parents=True, exist_ok=True)
    for name, value in (("mc", costs(mismatch)), ("fits", fit_costs()), ("stages", STEPS)):
        (folder / f"{name}.json").write_text(json.dumps({"revision": "test", "started": "now", name: value}))


def total_for(mismatch):
    lines = benchmark.projection(costs(mismatch), fit_costs(), STEPS, CELLS, 50, 200)
    return benchmark.projection_table(lines)[0]


def test_budget_just_past_the_limit_fails(tmp_path):
    # find the deck cost that lands the total on the budget, then step past it
    low, high = 0.0, 100.0
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if total_for(middle) < benchmark.BUDGET_CORE_MINUTES else (low, middle)
    under, over = low * 0.999, low * 1.001
    print(f"  totals {total_for(under):.3f} and {total_for(over):.3f} core-minutes")
    arguments = ["projection", "--build", str(tmp_path), "--mismatch-count", "50", "--both-count", "200"]
    write_measures(tmp_path, under)
    assert benchmark.main(arguments) == 0
    write_measures(tmp_path, over)
    assert benchmark.main(arguments) == 1


@pytest.mark.parametrize("measure", ["mc", "fits", "stages"])
def test_missing_measure_fails(tmp_path, capsys, measure):
    write_measures(tmp_path, 1.0)
    (tmp_path / "benchmark" / f"{measure}.json").unlink()
    assert benchmark.main(["projection", "--build", str(tmp_path)]) == 1
    error = capsys.readouterr().err
    print(f"  without {measure}.json: {error.strip()}")
    assert f"{measure}.json missing" in error


def test_missing_step_fails():
    steps = dict(STEPS)
    del steps["signoff"]
    with pytest.raises(RunError, match="signoff"):
        benchmark.projection(costs(), fit_costs(), steps, CELLS, 50, 200)
    steps = dict(STEPS)
    del steps["sweep"]
    with pytest.raises(RunError, match="sweep"):
        benchmark.projection(costs(), fit_costs(), steps, CELLS, 50, 200)


def test_missing_model_cost_is_refused(tmp_path, capsys):
    write_measures(tmp_path, 1.0)
    path = tmp_path / "benchmark" / "fits.json"
    measured = json.loads(path.read_text())
    del measured["fits"]["models"]["logarithmic skewness"]["fit"]["200"]
    path.write_text(json.dumps(measured))
    assert benchmark.main(["projection", "--build", str(tmp_path)]) == 1
    error = capsys.readouterr().err
    print(f"  without the logarithmic skewness fit at 200 samples: {error.strip()}")
    assert "no logarithmic skewness fit cost at 200 samples" in error


def test_fits_measure_feeds_the_projection(tmp_path):
    write_measures(tmp_path, 1.0)
    assert benchmark.main(["fits", "--build", str(tmp_path), "--repeats", "1"]) == 0
    measured = json.loads((tmp_path / "benchmark" / "fits.json").read_text())
    print(f"  measured models {sorted(measured['fits']['models'])} at counts {measured['fits']['counts']}")
    assert sorted(measured["fits"]["models"]) == sorted(cls.name for cls in fit.MODELS)

    # the projection must read the file; its total depends on the machine, so it is not judged
    lines = benchmark.projection(costs(1.0), measured["fits"], STEPS, ["nand3_1", "xor2_1"], 50, 200)
    names = [line for line, _, _ in lines]
    print("\n".join(names))
    for cls in fit.MODELS:
        assert f"{cls.name} fits, 160 pairs at 50 and at 200 samples" in names
