"""Monte Carlo sample decks and tables"""

import json
import math
from pathlib import Path

import numpy as np
import pandas as pd
import pytest

from pilot_skew import montecarlo, nominal
from pilot_skew.cells import read_cell
from pilot_skew.kits import get_kit
from pilot_skew.montecarlo import SampleError
from pilot_skew.runner import Job, run_jobs

ROOT = Path(__file__).resolve().parents[1]
POINT_SETS = ("reference", "lvf", "between", "grid")

# added NLDM index positions for the tests of an index that is more than the grid
ADDED = {"slew": (7.5, 8.5), "load": (0.5, 2.5)}


# Seeds

def test_run_seeds_cannot_overlap():
    largest = montecarlo.SEEDS_PER_RUN - 1
    montecarlo.check_run(1, largest)
    last_of_first = montecarlo.sample_seed(1, largest - 1)
    first_of_second = montecarlo.sample_seed(2, 0)
    print(f"  run 1 ends at seed {last_of_first}, run 2 starts at {first_of_second}")
    assert last_of_first < first_of_second

    # one sample more would reach the next run
    with pytest.raises(SampleError, match="reach the seeds of run 2") as error:
        montecarlo.check_run(1, largest + 1)
    print(f"  {largest + 1} samples: {error.value}")


@pytest.mark.parametrize("run_seed, count, message", [
    (0, 10, "run seed 0"), (-1, 10, "run seed -1"), (1, 0, "sample count 0"),
    (2148, 1, "past 2147483647"), (2147, 483_649, "past 2147483647"),
    (1, 2.5, "sample count 2.5")])
def test_bad_run_is_refused(run_seed, count, message):
    with pytest.raises(SampleError, match=message) as error:
        montecarlo.check_run(run_seed, count)
    print(f"  run {run_seed}, count {count}: {error.value}")


def test_last_run_seed_that_fits():
    montecarlo.check_run(2147, 483_648)
    assert montecarlo.sample_seed(2147, 483_647) == montecarlo.LARGEST_SEED


# Points

def test_points_on_and_between_the_lvf_grid():
    # sg13g2 keeps the 3 x 3 template of the first, middle and last positions
    kit = get_kit("sg13g2")
    grid = nominal.grid_of(kit)
    template = montecarlo.sample_points(kit, "lvf", grid)
    between = montecarlo.sample_points(kit, "between", grid)
    print(f"  template {list(template)}, between {list(between)}")
    assert list(template) == ["0_0", "0_5", "0_9", "5_0", "5_5", "5_9", "9_0", "9_5", "9_9"]
    assert template["9_5"] == (grid["slew"][9], grid["load"][5])
    assert list(between) == ["2.5_2.5", "2.5_7", "7_2.5", "7_7"]
    assert montecarlo.reference_point(kit, grid) == "5_5"

    # a between point lies off the grid in both axes, geometrically between neighbours
    slew, load = between["2.5_7"]
    assert slew == pytest.approx(math.sqrt(grid["slew"][2] * grid["slew"][3]), rel=1e-12)
    assert load == grid["load"][7]
    assert grid["slew"][0] < slew < grid["slew"][5]


def test_points_of_a_six_by_six_template():
    kit = get_kit("sky130hd")
    grid = nominal.grid_of(kit)
    template = montecarlo.sample_points(kit, "lvf", grid)
    between = montecarlo.sample_points(kit, "between", grid)
    print(f"  {len(template)} template points, {len(between)} between them")
    assert len(template) == 36 and len(between) == 25
    assert "5_2" in template and "4_2" not in template
    assert list(between)[:5] == ["2.5_1", "2.5_2.5", "2.5_3.5", "2.5_4.5", "2.5_7"]
    assert list(between)[-1] == "8.5_7"

    # the reference point stays the middle of the grid, whatever the template
    assert montecarlo.reference_point(kit, grid) == "5_5"


def committed_plans(kit):
    """Plan digests of the committed LVF and yield entries of a kit, by file."""
    plans = {}
    for folder in ("liberty/lvf", "yield"):
        path = ROOT / folder / f"{kit.short}_{kit.corner}.json"
        plans[folder] = {entry["digests"]["plan"] for entry in json.loads(path.read_text())["cells"].values()}
    return plans


@pytest.mark.parametrize("kit_name", ["sky130hd", "sg13g2"])
def test_points_stay_on_the_grid_when_the_index_gains_points(monkeypatch, kit_name):
    kit = get_kit(kit_name)
    before = {where: montecarlo.sample_points(kit, where) for where in POINT_SETS}
    plans = {where: montecarlo.plan_digest(points) for where, points in before.items()}

    # the committed entries were sampled on these points
    committed = committed_plans(kit)
    print(f"  {kit.short}: committed plans {committed}")
    assert committed["liberty/lvf"] == {plans["lvf"]}
    assert committed["yield"] == {plans["reference"]}

    # add index points between grid points on both axes
    monkeypatch.setitem(nominal.ADDED, kit.short, ADDED)
    index = nominal.index_of(kit)
    print(f"  {kit.short}: index of {len(index['slew'])} slews and {len(index['load'])} loads")
    assert (len(index["slew"]), len(index["load"])) == (12, 12)
    for where in POINT_SETS:
        after = montecarlo.sample_points(kit, where)
        assert after == before[where] and list(after) == list(before[where])
        assert montecarlo.plan_digest(after) == plans[where]
    assert montecarlo.reference_point(kit) == "5_5"
    assert montecarlo.lvf_positions(kit) == montecarlo.LVF_POSITIONS[kit.short]

    # the index handed over where the grid is meant no longer fits the template
    with pytest.raises(SampleError, match="must rise from 0 to 11, the ends of the grid"):
        montecarlo.sample_points(kit, "lvf", index)


def test_reference_point_of_sky130hd():
    kit = get_kit("sky130hd")
    (name, (slew, load)), = montecarlo.sample_points(kit, "reference").items()
    print(f"  {name}: {slew * 1e12:.1f} ps, {load * 1e15:.2f} fF")
    assert name == "5_5"
    assert f"{slew * 1e12:.1f} {load * 1e15:.2f}" == "161.8 16.14"


def test_template_positions_must_keep_both_ends(monkeypatch):
    kit = get_kit("sky130hd")
    for positions in ((1, 5, 9), (0, 5, 8), (0, 5, 5, 9), (0,)):
        monkeypatch.setitem(montecarlo.LVF_POSITIONS, "sky130hd", {"slew": positions, "load": (0, 9)})
        with pytest.raises(SampleError, match="must rise from 0 to 9"):
            montecarlo.sample_points(kit, "lvf")
    monkeypatch.delitem(montecarlo.LVF_POSITIONS, "sky130hd")
    with pytest.raises(SampleError, match="has no LVF template"):
        montecarlo.sample_points(kit, "lvf")


def test_index_value_between_positions():
    values = [1.0, 2.0, 8.0, 9.0, 30.0]
    cases = {0: 1.0, 4: 30.0, 0.5: math.sqrt(2.0), 1.5: 4.0, 3.5: math.sqrt(270.0),
             3.25: 9.0 ** 0.75 * 30.0 ** 0.25}
    for position, expected in cases.items():
        got = montecarlo.value_at(values, position)
        print(f"  position {position}: {got:.6g}, expected {expected:.6g}")
        assert got == pytest.approx(expected, rel=1e-12)


def test_unknown_point_set_and_mode_fail(build):
    kit = get_kit("sg13g2")
    with pytest.raises(SampleError, match="unknown point set"):
        montecarlo.sample_points(kit, "corners")
    with pytest.raises(SampleError, match="unknown mode 'process_mm'"):
        montecarlo.run_stage(kit, ["nand3_1"], build, "process_mm", 1, 2)
    with pytest.raises(SampleError, match="mismatch mode only"):
        montecarlo.run_stage(kit, ["nand3_1"], build, "both", 1, 2, between=True)


# Decks

@pytest.mark.parametrize("kit_name, short", [("sky130hd", "nand3_1"), ("sg13g2", "nor2_1")])
def test_sample_deck_repeats_the_arc_and_leakage_decks(build, tmp_path, kit_name, short):
    kit = get_kit(kit_name)
    cell = read_cell(kit, kit.cell_name(short))
    grid = nominal.grid_of(kit)
    template = montecarlo.sample_points(kit, "lvf", grid)
    points = {name: template[name] for name in ("5_5", "9_0", "0_9", "5_9")}
    corners = {axis: [values[position] for position in (0, 5, 9)] for axis, values in grid.items()}
    run_seed, sample = 1, 5
    seed = montecarlo.sample_seed(run_seed, sample)

    # one deck an arc and a leakage deck in each mode
    jobs = []
    for mode, job_seed in (("nominal", None), ("mismatch", seed)):
        for number, arc in enumerate(cell.arcs):
            deck = nominal.arc_deck(kit, cell, arc, corners, build, mode=mode, seed=job_seed)
            jobs.append(Job(f"arc{number}_{mode}", kit.short, deck, ("d_0_0_r",), seed=job_seed))
        deck, _ = nominal.leakage_deck(kit, cell, build, mode=mode, seed=job_seed)
        jobs.append(Job(f"leakage_{mode}", kit.short, deck, ("p_0",), seed=job_seed))
    deck, _, columns = montecarlo.sample_deck(kit, cell, build, "nominal", points)
    jobs.append(Job("sample_nominal", kit.short, deck, tuple(columns)))
    print(f"  {kit.short} {short}: {len(jobs)} decks")
    results, failures = run_jobs(jobs, tmp_path, label="single decks")
    assert failures == {}

    # the sample deck, whose transients end early from the nominal measures
    deck, deck_seed, _ = montecarlo.sample_deck(kit, cell, build, "mismatch", points, run_seed, sample,
                                                nominal=results["sample_nominal"])
    sampled, failures = run_jobs([Job("sample_mismatch", kit.short, deck, tuple(columns), seed=deck_seed)],
                                 tmp_path, label="sample deck")
    assert failures == {}
    results.update(sampled)

    # every value must agree to the last printed digit
    positions = {name: tuple(int(part) for part in name.split("_")) for name in points}
    for mode in ("nominal", "mismatch"):
        sample_values = results[f"sample_{mode}"]
        compared = 0
        for number, arc in enumerate(cell.arcs):
            single = results[f"arc{number}_{mode}"]
            for point_number, (slew, load) in enumerate(positions.values()):
                tag = f"{corners['slew'].index(grid['slew'][slew])}_{corners['load'].index(grid['load'][load])}"
                for edge in ("r", "f"):
                    for kind in ("d", "t"):
                        assert sample_values[f"{kind}_{number}_{point_number}_{edge}"] == single[f"{kind}_{tag}_{edge}"]
                        compared += 1
        leakage = results[f"leakage_{mode}"]
        for name in (key for key in leakage if key.startswith("p_")):
            assert sample_values[name] == leakage[name]
            compared += 1
        print(f"  {mode}: {compared} values identical")
    assert results["sample_mismatch"]["d_0_0_r"] != results["sample_nominal"]["d_0_0_r"]


def test_sample_deck_needs_the_nominal_measures(build):
    kit = get_kit("sky130hd")
    cell = read_cell(kit, kit.cell_name("inv_1"))
    points = montecarlo.sample_points(kit, "reference")
    with pytest.raises(SampleError, match="needs the nominal deck's measures"):
        montecarlo.sample_deck(kit, cell, build, "mismatch", points, 1, 0)


def test_deck_columns_name_every_arc_edge_point_and_state(build):
    kit = get_kit("sky130hd")
    cell = read_cell(kit, kit.cell_name("nand3_1"))
    points = montecarlo.sample_points(kit, "lvf")
    _, _, columns = montecarlo.sample_deck(kit, cell, build, "nominal", points)
    measures = {name: 1e-10 for name in columns}
    deck, seed, columns = montecarlo.sample_deck(kit, cell, build, "mismatch", points, 2, 17, nominal=measures)
    print(f"  {len(columns)} columns, seed {seed}")
    assert seed == 2_000_017
    assert ".option seed=2000017" in deck
    assert len([c for c in columns.values() if c.startswith("delay:")]) == 3 * 2 * len(points)
    assert len([c for c in columns.values() if c.startswith("leakage:")]) == 8
    assert "delay:A_Y_B1C1:fall:5_2" in columns.values()
    assert "leakage:A0_B1_C1" in columns.values()
    assert len(set(columns.values())) == len(columns)


# Stage and table

@pytest.fixture(scope="module")
def small_run(tmp_path_factory):
    from pilot_skew import models

    build = tmp_path_factory.mktemp("mc")
    kit = get_kit("sg13g2")
    models.prepare(kit, build)
    montecarlo.run_stage(kit, ["inv_1"], build, "mismatch", 1, 3, workers=4)
    return kit, build


def test_stage_writes_a_table_that_reads_back(small_run):
    kit, build = small_run
    frame, manifest = montecarlo.read_table(montecarlo.table_folder(build, kit, "mismatch", 1, "inv_1"))
    print(f"  {len(frame)} rows, {len(frame.columns)} columns, seeds {frame['seed'].tolist()}")
    assert frame["seed"].tolist() == [1_000_000, 1_000_001, 1_000_002]
    assert manifest["reference_point"] == "5_5"
    assert set(manifest["nominal"]) == set(frame.columns) - {"sample", "seed"}
    assert frame["delay:A_Y:fall:5_5"].nunique() == 3


def copy_table(small_run, tmp_path):
    import shutil

    kit, build = small_run
    source = montecarlo.table_folder(build, kit, "mismatch", 1, "inv_1")
    target = tmp_path / "inv_1"
    shutil.copytree(source, target)
    return target


def rewrite_manifest(folder, change):
    path = folder / montecarlo.MANIFEST
    manifest = json.loads(path.read_text())
    change(manifest)
    path.write_text(json.dumps(manifest))


def truncate(folder):
    table = folder / montecarlo.TABLE
    text = table.read_text()
    table.write_text(text[: len(text) - 40])


def edit_value(folder):
    table = folder / montecarlo.TABLE
    lines = table.read_text().splitlines()
    fields = lines[2].split(",")
    fields[3] = "1e-9"
    lines[2] = ",".join(fields)
    table.write_text("\n".join(lines) + "\n")


def nan_with_matching_digest(folder):
    frame = pd.read_csv(folder / montecarlo.TABLE)
    frame.iloc[1, 4] = np.nan
    frame.to_csv(folder / montecarlo.TABLE, index=False)
    digest = montecarlo.file_digest(folder / montecarlo.TABLE)
    rewrite_manifest(folder, lambda manifest: manifest.update(sha256=digest))


def dropped_row_with_matching_digest(folder):
    frame = pd.read_csv(folder / montecarlo.TABLE).drop(index=1)
    frame.to_csv(folder / montecarlo.TABLE, index=False)
    digest = montecarlo.file_digest(folder / montecarlo.TABLE)
    rewrite_manifest(folder, lambda manifest: manifest.update(sha256=digest, rows=2))


GARBLED = {
    "truncated table": (truncate, "differs from the table its manifest describes"),
    "edited value": (edit_value, "differs from the table its manifest describes"),
    "missing table": (lambda folder: (folder / montecarlo.TABLE).unlink(), "samples.csv missing"),
    "missing manifest": (lambda folder: (folder / montecarlo.MANIFEST).unlink(), "run the mc stage first"),
    "garbled manifest": (lambda folder: (folder / montecarlo.MANIFEST).write_text("{rows: 3"), "not readable"),
    "NaN under a matching digest": (nan_with_matching_digest, "not a finite number"),
    "dropped sample under a matching digest": (dropped_row_with_matching_digest, "2 rows, the manifest says 3"),
    "failed samples listed": (lambda folder: rewrite_manifest(
        folder, lambda manifest: manifest.update(failures=[{"seed": 1_000_001, "error": "meas failed"}])),
        "1 decks failed, first seed 1000001"),
}


@pytest.mark.parametrize("label", list(GARBLED))
def test_garbled_table_is_refused(small_run, tmp_path, label):
    change, message = GARBLED[label]
    folder = copy_table(small_run, tmp_path)
    montecarlo.read_table(folder)
    change(folder)
    with pytest.raises(SampleError, match=message) as error:
        montecarlo.read_table(folder)
    print(f"  {label}: {error.value}")


def test_failed_measure_fails_the_cell(tmp_path, monkeypatch):
    from pilot_skew import models

    kit = get_kit("sky130hd")
    models.prepare(kit, tmp_path)

    # end every sample's transient before the output can cross, so each delay measure fails
    monkeypatch.setattr(montecarlo, "sample_stop", lambda ramp, stop, step, delay, slew: 0.3 * ramp)
    with pytest.raises(SampleError) as error:
        montecarlo.run_stage(kit, ["inv_1"], tmp_path, "mismatch", 1, 2, workers=3)
    message = str(error.value)
    print(f"  {message.splitlines()[0]} ... {len(message.splitlines())} lines")
    assert "inv_1: 2 of 2 samples failed" in message
    assert "seed 1000000:" in message and "seed 1000001:" in message

    # the cell has no table, and its manifest lists every failed seed
    folder = montecarlo.table_folder(tmp_path, kit, "mismatch", 1, "inv_1")
    assert not (folder / montecarlo.TABLE).exists()
    manifest = json.loads((folder / montecarlo.MANIFEST).read_text())
    assert [entry["seed"] for entry in manifest["failures"]] == [1_000_000, 1_000_001]
    with pytest.raises(SampleError, match="2 decks failed, first seed 1000000"):
        montecarlo.read_table(folder)


def test_failed_nominal_deck_fails_the_cell(tmp_path, monkeypatch):
    from pilot_skew import models

    kit = get_kit("sg13g2")
    models.prepare(kit, tmp_path)

    # end the nominal deck's transients too early
    def short_timing(slew, load):
        ramp, stop, step = nominal.point_timing(slew, load)
        return ramp, nominal.START + 0.3 * ramp, step

    monkeypatch.setattr(montecarlo, "point_timing", short_timing)
    with pytest.raises(SampleError, match="inv_1: the nominal deck failed, so none of its 2 samples ran") as error:
        montecarlo.run_stage(kit, ["inv_1"], tmp_path, "both", 1, 2, workers=2)
    print(f"  {str(error.value).splitlines()[1]}")
    folder = montecarlo.table_folder(tmp_path, kit, "both", 1, "inv_1")
    with pytest.raises(SampleError, match="1 decks failed, first the nominal deck"):
        montecarlo.read_table(folder)


def test_sample_stop_follows_the_nominal_measures():
    ramp, stop, step = nominal.point_timing(1e-9, 50e-15)
    delay, slew = 300e-12, 400e-12
    short = montecarlo.sample_stop(ramp, stop, step, delay, slew)
    expected = nominal.START + 1.5 * (ramp / 2 + delay + slew) + 20e-12
    print(f"  nominal deck stops at {stop * 1e9:.2f} ns, a sample at {short * 1e9:.2f} ns")
    assert short == pytest.approx(expected)

    # never longer than the nominal deck, never so short that the step changes
    assert montecarlo.sample_stop(ramp, stop, step, 50e-9, 50e-9) == stop
    ramp, stop, step = nominal.point_timing(10e-12, 260e-15)
    assert montecarlo.sample_stop(ramp, stop, step, 1e-12, 1e-12) == pytest.approx(100 * step)


def test_process_mode_moves_the_reference_point(tmp_path):
    from pilot_skew import models

    kit = get_kit("sky130hd")
    models.prepare(kit, tmp_path)
    montecarlo.run_stage(kit, ["inv_1"], tmp_path, "process", 3, 2, workers=3)
    frame, manifest = montecarlo.read_table(montecarlo.table_folder(tmp_path, kit, "process", 3, "inv_1"))
    delays = frame["delay:A_Y:rise:5_5"].tolist()
    print(f"  process run 3: points {list(manifest['points'])}, seeds {frame['seed'].tolist()}, "
          f"A rise {delays} against nominal {manifest['nominal']['delay:A_Y:rise:5_5']}")
    assert list(manifest["points"]) == ["5_5"]
    assert frame["seed"].tolist() == [3_000_000, 3_000_001]
    assert delays[0] != delays[1]
    assert manifest["models"].endswith(" mc")


def test_stage_commands_refuse_bad_requests(tmp_path, capsys):
    from pilot_skew import cli

    common = ["--kit", "sg13g2", "--cells", "inv_1", "--build", str(tmp_path)]
    assert cli.main(["mc"] + common) == 1
    assert "needs --count" in capsys.readouterr().err
    assert cli.main(["mc", "--count", "1000000"] + common) == 1
    assert "reach the seeds of run 2" in capsys.readouterr().err
    assert cli.main(["fit", "--run-seed", "2"] + common) == 1
    message = capsys.readouterr().err
    print(f"  fit without samples: {message.strip().splitlines()[-1]}")
    assert "samples.json missing" in message
