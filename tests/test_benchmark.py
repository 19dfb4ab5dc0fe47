"""CI projection"""

import json

import pytest

from pilot_skew import benchmark
from pilot_skew.runner import RunError

STEPS = {"kit": 60.0, "nominal": 120.0, "liberty and paths": 6.0, "tests": 300.0, "signoff": 90.0}


def deck(cpu):
    return {"cpu": cpu, "wall": cpu, "transients": 1}


def costs(mismatch=2.0):
    cells = {short: {"mismatch": deck(mismatch), "mismatch held-out": deck(1.5 * mismatch),
                     "both": deck(0.5), "process": deck(0.6)}
             for short in ("nand3_1", "xor2_1")}
    return {"decks": {"sky130hd": cells, "sg13g2": cells},
            "fits": {"50": {"fit": 0.02, "plot": 0.07}, "200": {"fit": 0.03, "plot": 0.07}}}


def test_projection_adds_every_line():
    lines = benchmark.projection(costs(), STEPS, ["nand3_1", "xor2_1"], 50, 200)
    named = {line: minutes for line, minutes, _ in lines}
    total, table = benchmark.projection_table(lines)
    print(table)

    # mismatch runs from the deck costs: 2 kits x 2 cells x 50 samples x 2 s, and 1.5 times that held out
    assert named["mismatch fit run, 50 samples a cell"] == pytest.approx(2 * 2 * 50 * 2.0 / 60)
    assert named["mismatch held-out run with 4 between points, 50 samples"] == pytest.approx(2 * 2 * 50 * 3.0 / 60)
    assert named["both mode, fit and held-out runs, 200 samples each"] == pytest.approx(2 * 2 * 2 * 200 * 0.5 / 60)
    assert named["tests"] == pytest.approx(5.0)
    assert total == pytest.approx(sum(named.values()))
    assert len(lines) == 15


def write_measures(build, mismatch):
    folder = build / "benchmark"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "mc.json").write_text(json.dumps({"revision": "test", "started": "now", "mc": costs(mismatch)}))
    (folder / "stages.json").write_text(json.dumps({"revision": "test", "started": "now", "stages": STEPS}))


def total_for(mismatch):
    lines = benchmark.projection(costs(mismatch), STEPS, ["nand3_1", "xor2_1"], 50, 200)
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


def test_missing_measure_fails(tmp_path):
    write_measures(tmp_path, 1.0)
    (tmp_path / "benchmark" / "stages.json").unlink()
    assert benchmark.main(["projection", "--build", str(tmp_path)]) == 1


def test_missing_step_fails():
    steps = dict(STEPS)
    del steps["signoff"]
    with pytest.raises(RunError, match="signoff"):
        benchmark.projection(costs(), steps, ["nand3_1", "xor2_1"], 50, 200)
