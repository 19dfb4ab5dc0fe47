"""Corners against the process spread"""

import json
import math

import numpy as np
import pandas as pd
import pytest

from pilot_skew import corners, montecarlo
from pilot_skew.cells import read_cell
from pilot_skew.corners import CornerError
from pilot_skew.kits import KitError, get_kit
from pilot_skew.montecarlo import SampleError
from pilot_skew.runner import Job, run_jobs

DELAY = "delay:A_Y:rise:5_5"
LEAKAGE = "leakage:A0"


# Decks

@pytest.mark.parametrize("kit_name, short", [("sky130hd", "nand3_1"), ("sg13g2", "nor2_1")])
def test_typical_corner_deck_repeats_the_nominal_deck(build, tmp_path, kit_name, short):
    kit = get_kit(kit_name)
    cell = read_cell(kit, kit.cell_name(short))
    points = montecarlo.sample_points(kit, "reference")

    # the mc stage's nominal deck and the three corner decks
    deck, _, columns = montecarlo.sample_deck(kit, cell, build, "nominal", points)
    jobs = [Job("nominal", kit.short, deck, tuple(columns))]
    for corner in corners.CORNERS:
        deck, corner_columns = corners.corner_deck(kit, cell, build, corner)
        assert corner_columns == columns
        jobs.append(Job(corner, kit.short, deck, tuple(columns)))
    results, failures = run_jobs(jobs, tmp_path, workers=3, label="corner decks")
    assert failures == {}

    # tt must agree with the nominal deck to the last printed digit
    for measure in columns:
        assert results["tt"][measure] == results["nominal"][measure], measure
    print(f"  {kit.short} {short}: {len(columns)} values of the tt corner identical to the nominal deck")

    # and ss and ff must move every delay to either side of it
    delays = [measure for measure, column in columns.items() if column.startswith("delay:")]
    for measure in delays:
        assert results["ss"][measure] > results["tt"][measure] > results["ff"][measure], measure
    first = delays[0]
    print(f"  {columns[first]}: ss {results['ss'][first]:.4g}, tt {results['tt'][first]:.4g}, "
          f"ff {results['ff'][first]:.4g}")


def test_corner_deck_names_its_section(build):
    kit = get_kit("sg13g2")
    cell = read_cell(kit, kit.cell_name("inv_1"))
    deck, _ = corners.corner_deck(kit, cell, build, "ff")
    assert deck.splitlines()[0] == "* sg13g2_inv_1 sg13g2 corner ff section mos_ff"
    assert deck.splitlines()[1] == f'.lib "{kit.path(corners.LIBRARIES[kit.short])}" mos_ff'
    assert " mos_tt\n" not in deck
    assert ".option seed" not in deck


def test_unknown_corner_and_kit_fail(build, capsys):
    kit = get_kit("sky130hd")
    cell = read_cell(kit, kit.cell_name("inv_1"))
    with pytest.raises(CornerError, match="unknown corner 'sf'"):
        corners.corner_deck(kit, cell, build, "sf")
    assert corners.main(["--kit", "nokit", "--count", "2", "--build", str(build)]) == 1
    message = capsys.readouterr().err
    print(f"  {message.strip()}")
    assert "unknown kit 'nokit'" in message


def test_section_with_variation_is_refused(tmp_path):
    sky130, ihp = get_kit("sky130hd"), get_kit("sg13g2")
    library = tmp_path / "corners.lib"
    library.write_text(".lib ss\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=1\n.endl ss\n"
                       ".lib mos_ss\n.param a=agauss(0,1,1)\n.include sg13g2_moslv_mod.lib\n.endl mos_ss\n"
                       ".lib mos_ff\n.include sg13g2_moslv_stat.lib\n.include sg13g2_moslv_mod.lib\n.endl mos_ff\n")
    with pytest.raises(KitError, match="expected MC_MM_SWITCH=0 and MC_PR_SWITCH=0"):
        corners.check_section(sky130, library, "ss")
    for section in ("mos_ss", "mos_ff"):
        with pytest.raises(KitError, match="expected only sg13g2_moslv_mod.lib") as error:
            corners.check_section(ihp, library, section)
        print(f"  {section}: {error.value}")
    with pytest.raises(KitError, match="expected one closed section 'ff'"):
        corners.check_section(sky130, library, "ff")


# Statistics

def synthetic():
    """Five samples whose mean and sigma are easy by hand, and corners off centre."""
    frame = pd.DataFrame({"sample": range(5), "seed": range(1_000_000, 1_000_005),
                          DELAY: [1e-10, 2e-10, 3e-10, 4e-10, 5e-10],
                          "slew:A_Y:rise:5_5": [1e-10] * 5,
                          LEAKAGE: [math.exp(value) for value in (-30.0, -29.0, -28.0, -27.0, -26.0)]})
    results = {"tt": {DELAY: 3e-10, LEAKAGE: math.exp(-28.0), "slew:A_Y:rise:5_5": 1e-10},
               "ss": {DELAY: 3.5e-10, LEAKAGE: math.exp(-28.5), "slew:A_Y:rise:5_5": 1e-10},
               "ff": {DELAY: 2.2e-10, LEAKAGE: math.exp(-27.0), "slew:A_Y:rise:5_5": 1e-10}}
    return frame, results


def test_ratios_against_a_hand_calculation():
    frame, results = synthetic()
    summary = corners.column_summary(frame, results)
    assert list(summary) == [DELAY, LEAKAGE]

    # sigma with ddof 1 is sqrt(10 / 4) of the step, not sqrt(2) (ddof 0)
    delay, leakage = summary[DELAY], summary[LEAKAGE]
    sigma = math.sqrt(2.5)
    print(f"  delay: mean {delay['mean']:.4g}, sigma {delay['sigma']:.4g}, ratios {delay['ss_tt']:.6f}, "
          f"{delay['tt_ff']:.6f}")
    assert delay["mean"] == pytest.approx(3e-10, rel=1e-12)
    assert delay["sigma"] == pytest.approx(sigma * 1e-10, rel=1e-12)
    assert delay["ss_tt"] == pytest.approx(0.5 / sigma, rel=1e-12)
    assert delay["tt_ff"] == pytest.approx(0.8 / sigma, rel=1e-12)
    assert (delay["ss"], delay["tt"], delay["ff"]) == (3.5e-10, 3e-10, 2.2e-10)

    # leakage in ln P throughout, with ss leaking less than tt and ff more
    print(f"  ln P: mean {leakage['mean']:.6f}, sigma {leakage['sigma']:.6f}, ratios {leakage['ss_tt']:.6f}, "
          f"{leakage['tt_ff']:.6f}")
    assert leakage["mean"] == pytest.approx(-28.0, rel=1e-12)
    assert leakage["sigma"] == pytest.approx(sigma, rel=1e-12)
    assert leakage["ss_tt"] == pytest.approx(-0.5 / sigma, rel=1e-12)
    assert leakage["tt_ff"] == pytest.approx(-1.0 / sigma, rel=1e-12)
    assert leakage["tt"] == pytest.approx(-28.0, rel=1e-15)


def drop_sample_column(frame, results):
    return frame.drop(columns=[LEAKAGE]), results


def drop_corner_column(frame, results):
    del results["ff"][DELAY]
    return frame, results


def drop_corner(frame, results):
    del results["ss"]
    return frame, results


def negative_leakage(frame, results):
    results["ss"][LEAKAGE] = -1e-12
    return frame, results


def nan_sample(frame, results):
    frame.loc[2, DELAY] = np.nan
    return frame, results


def constant_samples(frame, results):
    frame[DELAY] = 2e-10
    return frame, results


def empty_results(frame, results):
    return frame, {}


BROKEN = {
    "samples table without a column": (drop_sample_column, "leakage:A0 is missing from the samples table"),
    "corner results without a column": (drop_corner_column, "ff corner results differ from the tt ones in column"),
    "no ss results": (drop_corner, "no ss corner results"),
    "negative leakage": (negative_leakage, "leakage -1e-12 W is not positive"),
    "NaN sample": (nan_sample, "samples delay:A_Y:rise:5_5: nan is not a finite number"),
    "constant samples": (constant_samples, "do not vary"),
    "no corner results": (empty_results, "hold no delay or leakage column"),
}


@pytest.mark.parametrize("label", list(BROKEN))
def test_broken_input_is_refused(label):
    change, message = BROKEN[label]
    frame, results = change(*synthetic())
    with pytest.raises(CornerError, match=message) as error:
        corners.column_summary(frame, results)
    print(f"  {label}: {error.value}")


def test_typical_values_must_equal_the_nominal_run():
    nominal = {DELAY: 3e-10, LEAKAGE: 1e-12}
    corners.check_typical("inv_1", dict(nominal), nominal)
    with pytest.raises(CornerError, match="in 1 values, first leakage:A0: 1.000001e-12 against 1e-12"):
        corners.check_typical("inv_1", {DELAY: 3e-10, LEAKAGE: 1.000001e-12}, nominal)
    with pytest.raises(CornerError, match="differ in their columns, first leakage:A0"):
        corners.check_typical("inv_1", {DELAY: 3e-10}, nominal)


# Process table

def write_samples(folder, count, run_seed=1, mode="process"):
    frame = pd.DataFrame({"sample": range(count),
                          "seed": [montecarlo.sample_seed(run_seed, sample) for sample in range(count)],
                          DELAY: np.linspace(1e-10, 2e-10, count)})
    manifest = {"mode": mode, "run_seed": run_seed, "count": count, "reference_point": "5_5"}
    montecarlo.write_table(folder, frame, manifest)


def test_process_table_must_be_the_run_asked_for(tmp_path):
    kit = get_kit("sg13g2")
    folder = montecarlo.table_folder(tmp_path, kit, "process", 1, "inv_1")
    with pytest.raises(SampleError, match="samples.json missing"):
        corners.process_table(tmp_path, kit, "inv_1", 3)

    write_samples(folder, 3)
    frame, _ = corners.process_table(tmp_path, kit, "inv_1", 3)
    assert len(frame) == 3
    with pytest.raises(CornerError, match=r"count 3 \(expected 200\)") as error:
        corners.process_table(tmp_path, kit, "inv_1", 200)
    print(f"  {error.value}")

    # a garbled table fails as the mc stage's reader says
    table = folder / montecarlo.TABLE
    table.write_text(table.read_text()[:-20])
    with pytest.raises(SampleError, match="differs from the table its manifest describes"):
        corners.process_table(tmp_path, kit, "inv_1", 3)


# Ranges and sentence

def summary_cells(delay_ratios, leakage_ratios):
    entry = {"tt": 0.0, "ss": 0.0, "ff": 0.0, "mean": 0.0, "sigma": 1.0}
    cells = {"inv_1": {}}
    for number, (ss_tt, tt_ff) in enumerate(delay_ratios):
        cells["inv_1"][f"delay:A_Y_{number}:rise:5_5"] = {**entry, "ss_tt": ss_tt, "tt_ff": tt_ff}
    for number, (ss_tt, tt_ff) in enumerate(leakage_ratios):
        cells["inv_1"][f"leakage:A{number}"] = {**entry, "ss_tt": ss_tt, "tt_ff": tt_ff}
    return cells


def test_span_in_both_orders():
    assert corners.span([1.5, 7.25, 3.0]) == (1.5, 7.25)
    assert corners.span([7.25, 1.5, 3.0]) == (1.5, 7.25)
    assert corners.span([3.0, 7.25, 1.5]) == (1.5, 7.25)
    with pytest.raises(CornerError, match="no ratio"):
        corners.span([])


@pytest.mark.parametrize("sizes, expected", [
    ([2.5, 3.5], "near"), ([3.5, 2.5], "near"), ([5.0, 9.0], "outside"), ([9.0, 5.0], "outside"),
    ([0.5, 1.5], "inside"), ([1.5, 0.5], "inside"), ([3.0, 5.0], "mixed"), ([5.0, 3.0], "mixed"),
    ([1.0, 3.0], "mixed"), ([3.0, 1.0], "mixed"), ([1.0, 5.0], "mixed"), ([5.0, 1.0], "mixed")])
def test_placement_in_both_orders(sizes, expected):
    place, text = corners.placement(sizes)
    print(f"  {sizes}: {place}, {text}")
    assert place == expected
    if place == "mixed":
        assert text == f"{sum(2 <= size <= 4 for size in sizes)} of 2 ratios within 2 to 4 sigmas"


def test_sentence_takes_sizes_and_ranges_in_either_order():
    first = summary_cells([(6.0, 9.5), (8.25, 4.5)], [(-5.0, -12.0)])
    second = summary_cells([(8.25, 4.5), (6.0, 9.5)], [(-12.0, -5.0)])
    for cells in (first, second):
        sentence = corners.kit_sentence("sky130hd", cells)
        print(f"  {sentence}")
        assert sentence == ("In sky130hd ss and ff lie 4.5 to 9.5 process sigmas from tt in delay, all beyond "
                            "4 sigmas, and 5.0 to 12.0 in ln leakage, all beyond 4 sigmas, so its process "
                            "section `mc` spreads much less than the corners and cannot stand for die-to-die "
                            "variation.")

    # delay decides before leakage
    cases = {((2.9, 3.1), (-3.5, -2.5)): "`mos_tt_stat` can stand for die-to-die variation.",
             ((2.9, 3.1), (-3.5, -4.5)): "can stand for die-to-die variation in delay but not in leakage",
             ((1.9, 3.1), (-3.5, -2.5)): "1 of 2 ratios within 2 to 4 sigmas",
             ((1.5, 1.0), (-3.5, -2.5)): "spreads much more than the corners"}
    for (delay, leakage), expected in cases.items():
        sentence = corners.kit_sentence("sg13g2", summary_cells([delay], [leakage]))
        print(f"  {sentence}")
        assert expected in sentence


# Results file

def results_data():
    frame, results = synthetic()
    return {"kit": "sg13g2", "corner": "tt", "generator": corners.GENERATOR, "count": 5, "run_seed": 1,
            "source_revision": "abc1234", "sections": {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff"},
            "process_section": "mos_tt_stat", "reference_point": "5_5", "slew": 2.16e-10, "load": 1.73e-14,
            "cells": {"inv_1": corners.column_summary(frame, results)}}


def test_results_file_reads_back_one_line_a_column(tmp_path):
    data = results_data()
    text = corners.compact_text(data)
    print(text)
    assert len(text.splitlines()) == 6
    path = tmp_path / "sg13g2_tt.json"
    path.write_text(text)
    assert corners.read_results(path) == data


def without_sigma(data):
    del data["cells"]["inv_1"][DELAY]["sigma"]


def text_ratio(data):
    data["cells"]["inv_1"][LEAKAGE]["tt_ff"] = "-0.63"


def without_revision(data):
    del data["source_revision"]


def without_load(data):
    del data["load"]


def slew_column(data):
    data["cells"]["inv_1"]["slew:A_Y:rise:5_5"] = dict(data["cells"]["inv_1"][DELAY])


GARBLED = {
    "no sigma": (without_sigma, "inv_1 delay:A_Y:rise:5_5 has no number 'sigma'"),
    "ratio as text": (text_ratio, "inv_1 leakage:A0 has no number 'tt_ff'"),
    "no source revision": (without_revision, "no 'source_revision'"),
    "no load": (without_load, "no 'load'"),
    "a slew column": (slew_column, "neither a delay nor a leakage"),
}


@pytest.mark.parametrize("label", list(GARBLED))
def test_garbled_results_are_refused(tmp_path, label):
    change, message = GARBLED[label]
    data = results_data()
    change(data)
    path = tmp_path / "sg13g2_tt.json"
    path.write_text(json.dumps(data))
    with pytest.raises(CornerError, match=message) as error:
        corners.read_results(path)
    print(f"  {label}: {error.value}")


def test_missing_or_unreadable_results_file(tmp_path):
    path = tmp_path / "sky130hd_tt.json"
    with pytest.raises(CornerError, match="missing: run make corners"):
        corners.read_results(path)
    path.write_text('{"kit": "sky130hd", "cells": {')
    with pytest.raises(CornerError, match="not readable JSON"):
        corners.read_results(path)


def test_report_lines():
    data = results_data()
    lines = corners.corner_lines({"sg13g2": data})
    text = "\n".join(lines)
    print(text)
    assert lines[0] == "## Process spread against the corners"
    assert "| inv_1 | delay A_Y rise | 300.00 ps | 158.114 ps | 0.32 | 0.51 |" in lines
    assert "| inv_1 | ln P A0 | -28.000 | 1.5811 | -0.32 | -0.63 |" in lines
    assert "source revision abc1234" in text and "`mos_tt_stat`" in text
    assert ("In sg13g2 ss and ff lie 0.3 to 0.5 process sigmas from tt in delay, all short of 2 sigmas, "
            "and 0.3 to 0.6 in ln leakage, all short of 2 sigmas, so its process section `mos_tt_stat` "
            "spreads much more than the corners") in text
    with pytest.raises(CornerError, match="given as sky130hd are of kit sg13g2"):
        corners.corner_lines({"sky130hd": data})
    with pytest.raises(CornerError, match="no corner results"):
        corners.corner_lines({})


# Stage

def test_stage_writes_the_comparison(tmp_path):
    kit = get_kit("sg13g2")
    build, folder = tmp_path / "build", tmp_path / "corners"
    data = corners.run(kit, ["inv_1"], build, 3, workers=3, folder=folder)
    written = corners.read_results(folder / "sg13g2_tt.json")
    assert written == json.loads(json.dumps(data))
    assert written["count"] == 3 and written["run_seed"] == montecarlo.FIT_RUN
    assert written["generator"] == "make corners" and written["source_revision"]

    # the tt values are the process run's nominal ones, the mean and sigma its samples'
    frame, manifest = corners.process_table(build, kit, "inv_1", 3)
    columns = written["cells"]["inv_1"]
    print(f"  columns {list(columns)}")
    assert sorted(columns) == ["delay:A_Y:fall:5_5", "delay:A_Y:rise:5_5", "leakage:A0", "leakage:A1"]
    for column, entry in columns.items():
        values = frame[column].to_numpy()
        if column.startswith("leakage:"):
            values = np.log(values)
            assert entry["tt"] == math.log(manifest["nominal"][column])
        else:
            assert entry["tt"] == manifest["nominal"][column]
        assert entry["mean"] == pytest.approx(values.mean(), rel=1e-12)
        assert entry["sigma"] == pytest.approx(values.std(ddof=1), rel=1e-12)
