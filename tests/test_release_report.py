"""Release yield report"""

import copy
import json
import math
import re

import numpy as np
import pytest

from pilot_skew import corners, fit, release_report, yield_gate, yields
from pilot_skew.corners import CornerError
from pilot_skew.kits import get_kit
from pilot_skew.release_report import ReleaseReportError
from pilot_skew.yields import MODEL_NAMES, YieldError

KIT = get_kit("sky130hd")
COUNT = 120

# fake cells of the kit, each pair with its own leakage skew
CELLS = {"inv_1": {"arcs": (("A_Y", "rise"), ("A_Y", "fall")), "states": {"A0": 0.15, "A1": -0.05}},
         "nand3_1": {"arcs": (("A_Y_B1C1", "fall"),), "states": {"A0_B0_C0": 0.3, "A1_B1_C1": 0.0}}}


# Synthetic release file

def draw(run_seed, number, bend, count=COUNT):
    """Normalised delay and leakage of one pair, with ln P bent by a square term."""
    generator = np.random.default_rng([run_seed, number])
    z = generator.standard_normal((count, 2))
    d = 1.0 + 0.04 * z[:, 0]
    y = 0.3 * (0.6 * z[:, 0] + 0.8 * z[:, 1]) + bend * z[:, 1] ** 2
    return d, np.exp(y)


def model_entry(model):
    if "failure" in model:
        return {"failure": model["failure"]}
    return {"fit": model["fit"], "stderr": model["stderr"], "covariance": model["covariance"],
            "merit": {key: model["merit"][key] for key in yields.MERIT}}


def cell_entry(plan, first):
    pairs = []
    for number, ((arc, edge), (state, bend)) in enumerate(
            ((arc, state) for arc in plan["arcs"] for state in plan["states"].items()), first):
        d, p = draw(1, number, bend)
        held_d, held_p = draw(2, number, bend)
        record = fit.fit_pair(d, p)
        pairs.append({
            "arc": arc, "edge": edge, "state": state,
            "nominal": {"delay": 1.2e-10, "leakage": 5e-11},
            "range": {"delay": [float(d.min()), float(d.max())], "leakage": [float(p.min()), float(p.max())]},
            "budgets": record["budgets"],
            "moments": {"delay": record["delay"], "log_leakage": record["log_leakage"],
                        "correlation": record["correlation"]},
            "models": {name: model_entry(record["models"][name]) for name in MODEL_NAMES},
            "heldout": {"yield": fit.empirical_yield(held_d, held_p, record["budgets"]["delay"],
                                                     record["budgets"]["leakage"]).tolist()},
        })
    return {"counts": {"fit": COUNT, "heldout": COUNT}, "run_seeds": {"fit": 1, "heldout": 2}, "point": "5_5",
            "source_revision": "abc1234", "samples_revision": "abc1234",
            "samples": {"fit": "a" * 64, "heldout": "b" * 64},
            "digests": {"models": {"sky130.lib.spice": "c" * 64}, "deck": "d" * 64, "plan": "e" * 64,
                        "ngspice": "ngspice-45"},
            "pairs": pairs}


def write_json(path, data):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data))
    return path


@pytest.fixture(scope="module")
def release(tmp_path_factory):
    """A yield folder of two fake cells and a bound file derived from it."""
    folder = tmp_path_factory.mktemp("release")
    data = yields.empty_file(KIT)
    first = 0
    for short, plan in CELLS.items():
        data["cells"][KIT.cell_name(short)] = cell_entry(plan, first)
        first += 10
    yields.check_file(data, KIT, "synthetic yield file")
    write_json(yields.yield_path(KIT, folder / "yield"), data)
    bounds = yield_gate.check_bounds(yield_gate.derive([KIT], folder / "yield"), "derived bounds")
    write_json(folder / "doc" / "yield_bounds.json", bounds)
    return {"folder": folder, "yield": folder / "yield", "bounds": folder / "doc" / "yield_bounds.json",
            "data": data, "bounds_data": bounds}


def arguments(release, tmp_path, **changes):
    values = {"--kit": KIT.short, "--output-folder": str(tmp_path / "reports"),
              "--yield-folder": str(release["yield"]), "--bounds": str(release["bounds"]),
              "--corners-folder": str(tmp_path / "corners")}
    values.update(changes)
    return [text for key, value in values.items() for text in (key, value)]


def section(text, title):
    """The lines of one section, up to the next heading of its level or above."""
    lines = text.splitlines()
    start = lines.index(title)
    level = title.split(" ")[0]
    end = next((index for index in range(start + 1, len(lines))
                if lines[index].startswith("#") and len(lines[index].split(" ")[0]) <= len(level)), len(lines))
    return lines[start:end]


def table_rows(lines):
    """Table rows below the header and rule, as lists of cells."""
    rows = [line for line in lines if line.startswith("| ")]
    return [[cell.strip() for cell in row.strip("|").split("|")] for row in rows[1:]]


# Whole report

def test_report_from_the_committed_files(release, tmp_path, capsys):
    assert release_report.main(arguments(release, tmp_path)) == 0
    out = capsys.readouterr().out
    path = tmp_path / "reports" / "sky130hd_tt_release.md"
    text = path.read_text()
    print(text)
    assert f"wrote {path}" in out
    assert "sky130hd: read " in out and "2 cells with 6 pairs, 5 not run" in out
    assert "sky130hd inv_1: Y of " in out and "sky130hd nand3_1: Y of " in out

    # it begins with what it is and keeps every section
    assert text.startswith("# Release yield of sky130_fd_sc_hd (tt)\n\nThis report gives")
    for title in ("## What was run", "## Fits of the four models", "## Y against the held-out run",
                  "## The release gate's worst errors", "## Improvement ratios",
                  "## Process spread against the kit's corners"):
        assert title in text.splitlines(), title

    # what was run
    run = "\n".join(section(text, "## What was run"))
    assert "process section `mc` and its mismatch section `tt_mm` together" in run
    assert "run seed 1" in run and "run seed 2" in run
    assert "| inv_1 | 120 | 120 | 5_5 | 4 | abc1234 |" in run
    assert "entry was taken at a point" not in run
    assert "| nand3_1 | 120 | 120 | 5_5 | 2 | abc1234 |" in run
    assert f"{release['bounds_data']['class']['bound']:.4f}" in run
    assert f"source revision {release['bounds_data']['source_revision']}" in run
    assert "The bound was derived for these cells at 120 fit and 120 held-out samples a cell." in run


def test_cells_without_an_entry_are_stated_as_not_run(release):
    lines = release_report.run_lines(KIT, release_report.read_inputs(
        KIT, release["yield"], release["bounds"], release["folder"] / "corners"))
    text = "\n".join(lines)
    assert ("Not run: buf_1, nor2_1, a21oi_1, mux2_1 and xor2_1 have no entry in the yield file yet, so no "
            "figure below covers them.") in text

    # one cell short, and none
    data = copy.deepcopy(release["data"])
    for short in ("buf_1", "nor2_1", "a21oi_1", "mux2_1"):
        data["cells"][KIT.cell_name(short)] = copy.deepcopy(data["cells"][KIT.cell_name("inv_1")])
    inputs = {"data": data, "bounds": release["bounds_data"], "bounds_path": release["bounds"],
              "path": release["yield"] / "sky130hd_tt.json"}
    text = "\n".join(release_report.run_lines(KIT, inputs))
    print(text)
    assert "Not run: xor2_1 has no entry in the yield file yet, so no figure below covers it." in text
    assert "the release gate refuses this yield file" in text
    data["cells"][KIT.cell_name("xor2_1")] = copy.deepcopy(data["cells"][KIT.cell_name("inv_1")])
    text = "\n".join(release_report.run_lines(KIT, inputs))
    assert "Not run" not in text and "Every one of the kit's 7 cells has an entry." in text
    data["cells"][KIT.cell_name("mux2_1")]["point"] = "4_4"
    text = "\n".join(release_report.run_lines(KIT, inputs))
    assert "The mux2_1 entry was taken at a point other than the kit's reference point." in text


# Worst pair

def merit_pair(arc, r2, rmse, sse, failed=()):
    models = {name: {"failure": "did not converge"} if name in failed else
              {"fit": {}, "merit": {"r2": r2, "rmse": rmse, "sse": sse}} for name in MODEL_NAMES}
    return {"arc": arc, "edge": "rise", "state": "A0", "models": models}


def test_worst_pair_in_both_orders():
    pairs = [merit_pair("X", 0.9, 0.1, 1.0), merit_pair("Y", 0.4, 0.3, 2.0), merit_pair("Z", 0.7, 0.2, 5.0)]
    for order in (pairs, pairs[::-1]):
        found = fit.summary(order)["split normal"]
        assert found["r2"]["arc"] == "Y" and found["r2"]["worst"] == 0.4
        assert found["rmse"]["arc"] == "Y" and found["rmse"]["worst"] == 0.3
        assert found["sse"]["arc"] == "Z" and found["sse"]["worst"] == 5.0
        assert found["r2"]["median"] == 0.7

    # the first wins a tie, and a failed pair is left out and counted
    tied = [merit_pair("X", 0.5, 0.2, 1.0), merit_pair("Y", 0.5, 0.2, 1.0), merit_pair("Z", 0.1, 9.0, 9.0,
                                                                                          failed=("split normal",))]
    assert fit.summary(tied)["split normal"]["r2"]["arc"] == "X"
    assert fit.summary(tied[1::-1])["split normal"]["rmse"]["arc"] == "Y"
    assert len(fit.summary(tied)["split normal"]["failed"]) == 1
    assert fit.summary(tied[2:])["split normal"]["r2"] is None


def test_fits_table_names_the_worst_pair_in_both_orders(release):
    data = copy.deepcopy(release["data"])
    pairs = data["cells"][KIT.cell_name("inv_1")]["pairs"]
    for pair, r2 in zip(pairs, (0.9, 0.5, 0.8, 0.7)):
        pair["models"]["bivariate normal"]["merit"]["r2"] = r2
    worst = release_report.pair_name(pairs[1])
    for order in (pairs, pairs[::-1]):
        data["cells"][KIT.cell_name("inv_1")]["pairs"] = order
        rows = table_rows(release_report.fit_lines(KIT, data))
        row, = [row for row in rows if row[:2] == ["inv_1", "bivariate normal"]]
        print(f"  {' | '.join(row)}")
        assert row[3] == "0.750" and row[4] == f"0.500 ({worst})"

    # a failed fit is counted and left out
    pairs[0]["models"]["linear skewness"] = {"failure": "the fit ended on a bound"}
    rows = table_rows(release_report.fit_lines(KIT, data))
    row, = [row for row in rows if row[:2] == ["inv_1", "linear skewness"]]
    assert row[2] == "1 of 4"


# Most skewed pair

def skewed_pair(state, skewness):
    return {"arc": "A_Y", "edge": "rise", "state": state, "moments": {"log_leakage": {"skewness": skewness}}}


def test_most_skewed_pair_in_both_orders():
    pairs = [skewed_pair("A0", 0.3), skewed_pair("A1", -1.2), skewed_pair("A2", 0.9)]
    for order in (pairs, pairs[::-1]):
        assert release_report.most_skewed(order)["state"] == "A1"
    tied = [skewed_pair("A0", 0.5), skewed_pair("A1", -0.5)]
    assert release_report.most_skewed(tied)["state"] == "A0"
    assert release_report.most_skewed(tied[::-1])["state"] == "A1"
    with pytest.raises(ReleaseReportError, match="no pair"):
        release_report.most_skewed([])


def test_y_table_takes_the_most_skewed_pair_and_equals_model_yield(release):
    lines = release_report.yield_lines(KIT, release["data"])
    text = "\n".join(lines)
    print(text)
    for short in CELLS:
        pairs = release["data"]["cells"][KIT.cell_name(short)]["pairs"]
        skews = [abs(pair["moments"]["log_leakage"]["skewness"]) for pair in pairs]
        pair = pairs[int(np.argmax(skews))]
        assert len(set(skews)) == len(skews)
        part = section(text, f"### {short}")
        assert f"The pair {release_report.pair_name(pair)}, whose ln P" in part[2]

        # every entry is model_yield of each model, then the held-out Y
        d0s, p0s = pair["budgets"]["delay"], pair["budgets"]["leakage"]
        grids = {name: yield_gate.model_yield(name, model["fit"], d0s, p0s)
                 for name, model in pair["models"].items() if "failure" not in model}
        tables = release_report.yield_tables(pair)
        for name, grid in grids.items():
            assert np.array_equal(tables[name], grid)
        rows = table_rows(part)
        assert len(rows) == len(d0s)
        for row, cells in enumerate(rows):
            assert cells[0].endswith(f"({fit.QUANTILES[row] * 100:g} %)")
            for column, entry in enumerate(cells[1:]):
                values = entry.split(" / ")
                assert len(values) == len(MODEL_NAMES) + 1
                for name, value in zip(MODEL_NAMES, values):
                    wanted = f"{grids[name][row, column]:.3f}" if name in grids else "-"
                    assert value == wanted, (short, name, row, column)
                assert values[-1] == f"{pair['heldout']['yield'][row][column]:.3f}"


def test_y_table_marks_a_model_not_fitted(release):
    data = copy.deepcopy(release["data"])
    pairs = data["cells"][KIT.cell_name("nand3_1")]["pairs"]
    pair = release_report.most_skewed(pairs)
    pair["models"]["logarithmic skewness"] = {"failure": "singular information matrix"}
    part = section("\n".join(release_report.yield_lines(KIT, data)), "### nand3_1")
    for cells in table_rows(part):
        assert all(entry.split(" / ")[3] == "-" for entry in cells[1:])


# Release gate

def test_gate_errors_and_their_records(release, tmp_path):
    data = release["data"]
    bounds = copy.deepcopy(release["bounds_data"])

    # a bound at the median error, so that some pair models pass it
    middle = float(np.median([abs(item["error"]) for item in yield_gate.judge(KIT, data, 1.0)]))
    error = middle / bounds["normal_quantile"]
    bounds["class"].update(largest_standard_error=error, bound=bounds["normal_quantile"] * error)
    bounds = yield_gate.check_bounds(bounds)
    bound = bounds["class"]["bound"]
    judged = yield_gate.judge(KIT, data, bound)
    past = [item for item in judged if not item["pass"]]
    assert past and len(past) < len(judged)

    # record one of them
    folder = tmp_path / "yield"
    write_json(yields.yield_path(KIT, folder), data)
    yield_gate.record_misses(KIT, past[:1], bounds, folder)
    inputs = {"data": data, "bounds": bounds, "misses": yield_gate.read_misses(KIT, folder),
              "misses_path": yield_gate.misses_path(KIT, folder), "misses_file": True}
    lines = release_report.gate_lines(KIT, inputs, judged)
    text = "\n".join(lines)
    print(text)
    assert f"{len(past)} of the {len(judged)} pair models lie past the bound of {bound:.4f}." in text
    assert "1 of them is recorded as a miss in" in text

    # the ten largest errors, largest first, with their pair, model and budget
    rows = table_rows(lines)
    wanted = sorted(judged, key=lambda item: abs(item["error"]), reverse=True)[:10]
    assert len(rows) == 10
    for cells, item in zip(rows, wanted):
        assert cells[1] == release_report.pair_name(item) and cells[2] == item["model"]
        assert cells[3].endswith(f"({item['d0_quantile'] * 100:g} %)")
        assert cells[4].endswith(f"({item['p0_quantile'] * 100:g} %)")
        assert cells[5] == f"{item['error']:+.4f}"
        assert cells[6] == ("yes" if abs(item["error"]) > bound else "no")
    errors = [abs(float(cells[5])) for cells in rows]
    assert errors == sorted(errors, reverse=True)
    assert sum(cells[7] == "yes" for cells in rows) == 1

    # a record of a pair model within the bound is named
    within = [item for item in judged if item["pass"]]
    yield_gate.record_misses(KIT, within[:1], bounds, folder)
    inputs["misses"] = yield_gate.read_misses(KIT, folder)
    text = "\n".join(release_report.gate_lines(KIT, inputs, judged))
    assert "also lists 1 pair model that no longer lies past the bound" in text

    # without a misses file none is recorded
    inputs.update(misses=yield_gate.empty_misses(KIT), misses_file=False)
    assert "so no pair model is recorded as a miss" in "\n".join(release_report.gate_lines(KIT, inputs, judged))


def test_largest_errors_keep_the_earlier_item_on_a_tie():
    items = [{"cell": "c", "arc": name, "error": error} for name, error in
             (("a", 0.1), ("b", -0.3), ("c", 0.3), ("d", 0.2))]
    found = release_report.largest_errors(items, 3)
    assert [item["arc"] for item in found] == ["b", "c", "d"]
    assert [item["arc"] for item in release_report.largest_errors(items[::-1], 2)] == ["c", "b"]
    with pytest.raises(YieldError, match="not a finite number"):
        release_report.largest_errors(items + [{"cell": "c", "arc": "e", "error": math.nan}])


def test_ratios_beside_the_paper(release):
    text = "\n".join(release_report.ratio_lines(KIT, release["data"]))
    print(text)
    assert "23.3 (linear) and 38.5 (logarithmic)" in text and "14.6 % lower RMSE and 26.2 % lower SSE" in text
    assert "no figure here is required to reach them" in text
    rows = {cells[0]: cells for cells in table_rows(text.splitlines())}
    assert sorted(rows) == sorted(cls.name for cls in fit.SKEWED)
    assert rows["logarithmic skewness"][2].endswith("(38.5)") and rows["logarithmic skewness"][3].endswith("(14.6 %)")
    assert rows["logarithmic skewness"][4].endswith("(26.2 %)") and rows["linear skewness"][2].endswith("(23.3)")

    # the kit's own R2 ratio is the ratio of the medians over the pairs
    pairs = [pair for entry in release["data"]["cells"].values() for pair in entry["pairs"]]
    both = [pair for pair in pairs if all("failure" not in pair["models"][name]
                                          for name in ("bivariate normal", "logarithmic skewness"))]
    ratio = (np.median([pair["models"]["logarithmic skewness"]["merit"]["r2"] for pair in both])
             / np.median([pair["models"]["bivariate normal"]["merit"]["r2"] for pair in both]))
    assert rows["logarithmic skewness"][2] == f"{ratio:.3f} (38.5)"


# Broken inputs

def broken_json(path):
    path.write_text('{"generator": "make yield-release", "cells": {')


def without_heldout(path):
    data = json.loads(path.read_text())
    del data["cells"][KIT.cell_name("inv_1")]["pairs"][0]["heldout"]
    path.write_text(json.dumps(data))


def other_bound(path):
    data = json.loads(path.read_text())
    data["class"]["bound"] *= 1.5
    path.write_text(json.dumps(data))


def no_cells(path):
    data = json.loads(path.read_text())
    data["cells"] = {}
    path.write_text(json.dumps(data))


BROKEN = {
    "yield file missing": ("yield", None, "missing: run make yield-release"),
    "yield file not JSON": ("yield", broken_json, "not readable JSON"),
    "yield pair without held-out Y": ("yield", without_heldout, "no held-out Y"),
    "yield file without cells": ("yield", no_cells, "holds no cell"),
    "bound file missing": ("bounds", None, "missing: run make yield-bounds"),
    "bound file not JSON": ("bounds", broken_json, "not readable JSON"),
    "bound not from its error": ("bounds", other_bound, "is not .* times"),
}


@pytest.mark.parametrize("label", list(BROKEN))
def test_missing_or_garbled_inputs_fail(release, tmp_path, capsys, label):
    which, change, message = BROKEN[label]
    yield_folder, bounds = tmp_path / "yield", tmp_path / "yield_bounds.json"
    yield_folder.mkdir()
    source = {"yield": yields.yield_path(KIT, release["yield"]), "bounds": release["bounds"]}
    target = {"yield": yields.yield_path(KIT, yield_folder), "bounds": bounds}
    for key in source:
        if key != which or change is not None:
            target[key].write_text(source[key].read_text())
    if change is not None:
        change(target[which])
    code = release_report.main(arguments(release, tmp_path, **{"--yield-folder": str(yield_folder),
                                                                "--bounds": str(bounds)}))
    error = capsys.readouterr().err
    print(f"  {label}: {error.strip()}")
    assert code == 1
    assert re.search(message, error)
    assert not (tmp_path / "reports").exists()


def test_garbled_misses_file_fails(release, tmp_path, capsys):
    yield_folder = tmp_path / "yield"
    write_json(yields.yield_path(KIT, yield_folder), release["data"])
    write_json(yield_gate.misses_path(KIT, yield_folder), {"generator": "make yield-record", "kit": "sky130hd",
                                                           "corner": "tt", "misses": [{"cell": "inv_1"}]})
    assert release_report.main(arguments(release, tmp_path, **{"--yield-folder": str(yield_folder)})) == 1
    assert "'arc' missing" in capsys.readouterr().err
    assert not (tmp_path / "reports").exists()


def test_one_broken_kit_writes_no_report(release, tmp_path, capsys):
    changes = {"--yield-folder": str(release["yield"])}
    values = arguments(release, tmp_path, **changes) + ["--kit", "sg13g2"]
    assert release_report.main(values) == 1
    assert "sg13g2_tt.json missing" in capsys.readouterr().err
    assert not (tmp_path / "reports").exists()


# Corners

def corner_results(kit_short="sky130hd"):
    columns = {"delay:A_Y:rise:5_5": {"tt": 1.2e-10, "ss": 1.5e-10, "ff": 0.95e-10, "mean": 1.21e-10,
                                      "sigma": 1.0e-11},
               "leakage:A0": {"tt": -23.7, "ss": -24.9, "ff": -22.1, "mean": -23.6, "sigma": 0.4}}
    for entry in columns.values():
        entry.update(ss_tt=(entry["ss"] - entry["tt"]) / entry["sigma"],
                     tt_ff=(entry["tt"] - entry["ff"]) / entry["sigma"])
    return {"kit": kit_short, "corner": "tt", "generator": corners.GENERATOR, "count": 200, "run_seed": 1,
            "source_revision": "fed4321", "sections": {"tt": "tt", "ss": "ss", "ff": "ff"},
            "process_section": "mc", "reference_point": "5_5", "slew": 1.618e-10, "load": 1.614e-14,
            "cells": {"inv_1": columns}}


def test_corner_section_before_the_comparison_has_run(release, tmp_path):
    inputs = release_report.read_inputs(KIT, release["yield"], release["bounds"], tmp_path / "corners")
    lines = release_report.corner_section(KIT, inputs)
    print("\n".join(lines))
    assert lines[0] == "## Process spread against the kit's corners"
    assert "The corner comparison of sky130hd has not been run" in lines[2]


def test_corner_section_pastes_the_comparison(release, tmp_path):
    folder = tmp_path / "corners"
    data = corner_results()
    path = corners.results_path(KIT, folder)
    path.parent.mkdir()
    path.write_text(corners.compact_text(data))
    inputs = release_report.read_inputs(KIT, release["yield"], release["bounds"], folder)
    lines = release_report.corner_section(KIT, inputs)
    print("\n".join(lines))
    pasted = corners.corner_lines({"sky130hd": data})
    assert lines[0] == "## Process spread against the kit's corners"
    assert lines[1:] == pasted[1:]
    assert "| inv_1 | delay A_Y rise | 121.00 ps | 10.000 ps | 3.00 | 2.50 |" in lines


def corner_without_slew(data):
    del data["slew"]


def corner_sections_as_text(data):
    data["sections"] = "tt ss ff"


def corner_of_other_kit(data):
    data["kit"] = "sg13g2"


def corner_text_sigma(data):
    data["cells"]["inv_1"]["leakage:A0"]["sigma"] = "0.4"


GARBLED_CORNERS = {
    "not JSON": (None, "not readable JSON"),
    "no slew": (corner_without_slew, "no 'slew'|a field is missing or wrong"),
    "sections as text": (corner_sections_as_text, "sections|a field is missing or wrong"),
    "another kit's results": (corner_of_other_kit, "given as sky130hd are of kit sg13g2"),
    "sigma as text": (corner_text_sigma, "has no number 'sigma'"),
}


@pytest.mark.parametrize("label", list(GARBLED_CORNERS))
def test_garbled_corners_file_fails(release, tmp_path, capsys, label):
    change, message = GARBLED_CORNERS[label]
    path = corners.results_path(KIT, tmp_path / "corners")
    path.parent.mkdir()
    if change is None:
        path.write_text('{"kit": "sky130hd", "cells": {')
    else:
        data = corner_results()
        change(data)
        path.write_text(json.dumps(data))
    assert release_report.main(arguments(release, tmp_path)) == 1
    error = capsys.readouterr().err
    print(f"  {label}: {error.strip()}")
    assert re.search(message, error)
    assert not (tmp_path / "reports").exists()
    with pytest.raises(CornerError):
        release_report.release_report(KIT, release["yield"], release["bounds"], tmp_path / "corners")
