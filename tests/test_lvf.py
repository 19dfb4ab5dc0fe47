"""LVF sigmas and their parameter files"""

import copy
import json
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pandas as pd
import pytest
from liberty.parser import parse_liberty
from liberty.types import EscapedString
from scipy.optimize import brentq
from scipy.special import ndtr

from pilot_skew import lvf, models, montecarlo, sigma
from pilot_skew import nominal as nominal_module
from pilot_skew.cells import read_cell
from pilot_skew.kits import get_kit
from pilot_skew.liberty import write_liberty
from pilot_skew.montecarlo import sample_points
from pilot_skew.nominal import arc_label, grid_of, table_value
from pilot_skew.pending import read_rows
from pilot_skew.project import changed_files
from pilot_skew.sigma import LvfError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
NAND2 = "sky130_fd_sc_hd__nand2_1"
LABELS = ("A_Y_B1", "B_Y_A1")
EDGES = ("rise", "fall")
TABLES = {"delay": {"rise": "cell_rise", "fall": "cell_fall"},
          "slew": {"rise": "rise_transition", "fall": "fall_transition"}}
OCV_GROUPS = {("delay", "rise"): "ocv_sigma_cell_rise", ("delay", "fall"): "ocv_sigma_cell_fall",
              ("slew", "rise"): "ocv_sigma_rise_transition", ("slew", "fall"): "ocv_sigma_fall_transition"}
INV = "sky130_fd_sc_hd__inv_1"
PARAMETERS = ["left", "mode", "nominal", "right"]
COUNT = 200
DRAW_SEED = 20
RENEW = "make lvf-release KITS=sky130hd LVF_CELLS=nand2_1"
GIT = ["git", "-c", "user.name=pilot-skew tests", "-c", "user.email=tests@pilot-skew.invalid",
       "-c", "commit.gpgsign=false", "-c", "init.defaultBranch=main"]
PENDING_ROW = f"pilot-skew:lvf:{NAND2}"


# Samples and entries

def sample_columns(kit, nominal, name=NAND2):
    """(column, nominal table value) of every arc, edge, LVF point and quantity of a cell."""
    tables = {(arc["input"], arc["output"], arc["when"]): arc for arc in nominal["cells"][name]["arcs"]}
    columns = []
    for arc in read_cell(kit, name).arcs:
        table = tables[(arc.input, arc.output, arc.when)]
        for edge in EDGES:
            for point, (slew, load) in sample_points(kit, "lvf", nominal["grid"]).items():
                for quantity, groups in TABLES.items():
                    columns.append((f"{quantity}:{arc_label(arc)}:{edge}:{point}",
                                    table_value(table[groups[edge]], nominal["index"], slew, load)))
    return columns


def samples(kit, nominal, count=COUNT, spaced=False, name=NAND2):
    """A samples frame and its manifest, each column skewed about its nominal value.

    The draws are split normal with sigma 0.7 below the mode and 1.4 above,
    random from a fixed seed, or at evenly spaced quantiles in a shuffled order
    when spaced.
    """
    generator = np.random.default_rng(DRAW_SEED)
    points = sample_points(kit, "lvf", nominal["grid"])
    data = {"sample": np.arange(count), "seed": 1_000_000 + np.arange(count)}
    own = {}
    for column, reference in sample_columns(kit, nominal, name):
        if spaced:
            draws = generator.permutation(
                sigma.split_normal_quantile((np.arange(count) + 0.5) / count, 0.0, 0.7, 1.4))
        else:
            normal = generator.standard_normal(count)
            draws = np.where(normal < 0, 0.7 * normal, 1.4 * normal)
        data[column] = reference * (1 + 0.05 * draws)
        own[column] = reference
    manifest = {"points": {point: list(value) for point, value in points.items()}, "nominal": own,
                "count": count, "run_seed": 1, "source_revision": "test", "plan": montecarlo.plan_digest(points)}
    return pd.DataFrame(data), manifest


def cell_entry(arcs, current, verdict=None):
    return {"count": COUNT, "run_seed": 1, "source_revision": "test", "digests": copy.deepcopy(current),
            "verdict": copy.deepcopy(verdict), "arcs": copy.deepcopy(arcs)}


def parameter_file(kit, nominal, cells):
    data = lvf.empty_file(kit, nominal["grid"])
    data["cells"].update(copy.deepcopy(cells))
    return data


def arc_by_label(arcs, label):
    found = [arc for arc in arcs if arc["label"] == label]
    assert len(found) == 1, f"expected one arc {label}, found {len(found)}"
    return found[0]


# Liberty reading

def text(value):
    return value.value if isinstance(value, EscapedString) else str(value)


def read_library(path):
    return parse_liberty(Path(path).read_text())


def timing_groups(library, cell_name):
    cells = library.get_groups("cell", cell_name)
    assert len(cells) == 1, f"{cell_name}: {len(cells)} cell groups"
    return [timing for pin in cells[0].get_groups("pin") for timing in pin.get_groups("timing")]


def ocv_tables(timing):
    return [group for group in timing.groups if group.group_name.startswith("ocv_sigma")]


def write_library(kit, stage, nominal, committed, path):
    """The main library written from a committed file at path, and the notes of what it leaves out."""
    content, notes = lvf.library_lvf(kit, stage, nominal, path=committed)
    write_liberty(nominal, kit, path, lvf=content)
    return read_library(path), content, notes


# Fixtures

@pytest.fixture(scope="module")
def fitted(kit, nominal):
    frame, manifest = samples(kit, nominal)
    return frame, manifest, lvf.fit_cell(kit, NAND2, frame, manifest, nominal)


@pytest.fixture
def stage(tmp_path, kit, nominal):
    """A build folder of its own, with the kit stage's models and the nominal results."""
    folder = tmp_path / "build"
    models.prepare(kit, folder)
    path = folder / kit.short / kit.corner / "nominal.json"
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps(nominal))
    return folder


@pytest.fixture
def judged(fitted, stage, kit, nominal):
    """An entry that select() accepts, judged and passed."""
    return cell_entry(fitted[2], lvf.digests(kit, stage, nominal["grid"]), {"pass": True, "error": "0.8 %"})


# Cell fit

def test_fit_gives_every_arc_edge_point_and_quantity(kit, nominal, fitted):
    frame, _, arcs = fitted
    points = sample_points(kit, "lvf", nominal["grid"])
    assert list(points) == [f"{i}_{j}" for i in range(3) for j in range(3)]
    assert lvf.template(kit, nominal["grid"]) == nominal["grid"]
    assert [arc["label"] for arc in arcs] == list(LABELS)
    print(f"  {len(frame)} samples, {len(frame.columns) - 2} columns, arcs {[arc['label'] for arc in arcs]}")

    # check every fitted column and nominal value
    tables = {(arc["input"], arc["output"], arc["when"]): arc for arc in nominal["cells"][NAND2]["arcs"]}
    ratios, later = [], 0
    for arc in arcs:
        assert "failure" not in arc, arc.get("failure")
        table = tables[(arc["input"], arc["output"], arc["when"])]
        assert sorted(arc["edges"]) == sorted(EDGES)
        for edge in EDGES:
            assert sorted(arc["edges"][edge]) == list(points)
            for point, (slew, load) in points.items():
                for quantity, groups in TABLES.items():
                    values = arc["edges"][edge][point][quantity]
                    assert sorted(values) == PARAMETERS
                    assert values["nominal"] == table_value(table[groups[edge]], nominal["index"], slew, load)
                    assert values["left"] > 0 and values["right"] > 0
                    ratios += [values["left"] / values["nominal"], values["right"] / values["nominal"]]
                    later += values["right"] > values["left"]
    print(f"  72 columns, left and right / nominal {min(ratios):.4f} .. {max(ratios):.4f}, "
          f"right above left in {later}")

    # the draws put the longer tail right, so no column may come out the other way round
    assert later == 72

    # fit one column by hand
    column = "slew:B_Y_A1:fall:2_1"
    by_hand = sigma.fit_split_normal(frame[column].to_numpy())
    values = arc_by_label(arcs, "B_Y_A1")["edges"]["fall"]["2_1"]["slew"]
    print(f"  {column}: stored {values}, by hand {by_hand}")
    assert values == {"nominal": 5.247e-11, **by_hand}


def test_fit_run_nominal_must_agree_with_the_nominal_stage(kit, nominal, fitted):
    frame, manifest, _ = fitted
    column = "delay:B_Y_A1:fall:2_1"

    # offsets past the limit fail the cell
    for offset in (2e-6, -2e-6, 1.01e-6, -1.01e-6):
        changed = copy.deepcopy(manifest)
        changed["nominal"][column] *= 1 + offset
        with pytest.raises(LvfError) as caught:
            lvf.fit_cell(kit, NAND2, frame, changed, nominal)
        print(f"  {offset:+.2e}: {caught.value}")
        assert column in str(caught.value)

    # offsets inside the limit fit, about the nominal stage's value
    for offset in (0.5e-6, -0.5e-6, 0.99e-6, -0.99e-6):
        changed = copy.deepcopy(manifest)
        changed["nominal"][column] *= 1 + offset
        arcs = lvf.fit_cell(kit, NAND2, frame, changed, nominal)
        values = arc_by_label(arcs, "B_Y_A1")["edges"]["fall"]["2_1"]["delay"]
        print(f"  {offset:+.2e}: fitted, nominal {values['nominal']:.7g}, right {values['right']:.4e}")
        assert all("failure" not in arc for arc in arcs)
        assert values["nominal"] == 7.847e-11

    # a column the samples or the manifest lack fails the cell
    for where in ("dropped from the samples", "dropped from the manifest"):
        table, changed = frame, copy.deepcopy(manifest)
        if where == "dropped from the samples":
            table = frame.drop(columns=[column])
        else:
            del changed["nominal"][column]
        with pytest.raises(LvfError) as caught:
            lvf.fit_cell(kit, NAND2, table, changed, nominal)
        print(f"  column {where}: {caught.value}")
        assert column in str(caught.value)


def test_lvf_points_missing_from_the_samples_fail_the_cell(kit, nominal, fitted):
    frame, manifest, _ = fitted
    changed = copy.deepcopy(manifest)
    del changed["points"]["2_2"]
    with pytest.raises(LvfError, match="lack LVF points 2_2") as error:
        lvf.fit_cell(kit, NAND2, frame, changed, nominal)
    print(f"  {error.value}")


@pytest.mark.parametrize("broken, kept", [("A_Y_B1", "B_Y_A1"), ("B_Y_A1", "A_Y_B1")])
def test_failed_fit_fails_only_its_arc(kit, nominal, fitted, broken, kept):
    frame, manifest, _ = fitted
    column = f"slew:{broken}:rise:1_2"
    table = frame.copy()
    table[column] = manifest["nominal"][column]
    arcs = lvf.fit_cell(kit, NAND2, table, manifest, nominal)
    failed = arc_by_label(arcs, broken)
    print(f"  {column} constant: {broken} '{failed.get('failure')}'")
    assert sorted(failed) == ["failure", "input", "label", "output", "when"]
    assert "no spread" in failed["failure"] and "1_2" in failed["failure"]

    # the other arc keeps every sigma
    other = arc_by_label(arcs, kept)
    assert "failure" not in other
    assert other == arc_by_label(fitted[2], kept)
    print(f"  {kept} keeps its {sum(len(points) for points in other['edges'].values())} points")


def test_fit_needs_twenty_samples(kit, nominal):
    frame, manifest = samples(kit, nominal, count=20, spaced=True)
    arcs = lvf.fit_cell(kit, NAND2, frame.head(19), {**manifest, "count": 19}, nominal)
    print(f"  19 samples: {[(arc['label'], arc.get('failure')) for arc in arcs]}")
    assert all("19 samples, at least 20" in arc.get("failure", "") for arc in arcs)

    arcs = lvf.fit_cell(kit, NAND2, frame, manifest, nominal)
    right = [arc["edges"]["rise"]["1_1"]["delay"]["right"] for arc in arcs if "failure" not in arc]
    print(f"  20 samples: failures {[arc.get('failure') for arc in arcs]}, right sigmas at 1_1 {right}")
    assert all("failure" not in arc for arc in arcs)


# An index with points added between grid points

def nand2_arc(nominal, pin):
    (arc,) = [arc for arc in nominal["cells"][NAND2]["arcs"] if arc["input"] == pin]
    return arc


def without_grid_slew(nominal, position):
    """Nominal results whose NLDM index and tables lack the grid slew at this position."""
    data = copy.deepcopy(nominal)
    row = data["index"]["slew"].index(data["grid"]["slew"][position])
    del data["index"]["slew"][row]
    for arc in data["cells"][NAND2]["arcs"]:
        for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_energy", "fall_energy"):
            del arc[key][row]
    return data


def test_fit_reads_each_point_by_value_on_an_index_with_added_points(kit, nominal, fitted, widen):
    frame, manifest, arcs = fitted
    wide = widen(nominal)
    print(f"  index slews {wide['index']['slew']}, loads {wide['index']['load']}")
    assert len(wide["index"]["slew"]) == 4 and len(wide["index"]["load"]) == 4

    # grid point 1_1 lies at index position 2_1, and position 1_1 holds an added slew's entry
    table = nand2_arc(wide, "A")["cell_rise"]
    assert table[2][1] == nand2_arc(nominal, "A")["cell_rise"][1][1]
    assert table[1][1] != nand2_arc(nominal, "A")["cell_rise"][1][1]

    # the fit takes every nominal value from its grid point, as on the grid alone
    again = lvf.fit_cell(kit, NAND2, frame, manifest, wide)
    print(f"  {sum(len(points) for arc in again for points in arc['edges'].values())} points fitted")
    assert again == arcs


def test_fit_refuses_nominal_results_without_a_grid_point(kit, nominal, fitted, widen):
    frame, manifest, _ = fitted
    with pytest.raises(LvfError, match="is not a point of the slew index") as error:
        lvf.fit_cell(kit, NAND2, frame, manifest, without_grid_slew(widen(nominal), 1))
    print(f"  index without the grid slew 1: {error.value}")
    assert "delay:A_Y_B1:rise:1_0" in str(error.value)

    # results without their grid, and a table shorter than its index
    bare = copy.deepcopy(nominal)
    del bare["grid"]
    for grid in (None, {"slew": "1e-11 1e-10 5e-10", "load": nominal["grid"]["load"]}):
        if grid is not None:
            bare["grid"] = grid
        with pytest.raises(LvfError, match="hold no grid") as error:
            lvf.fit_cell(kit, NAND2, frame, manifest, bare)
        print(f"  grid {grid}: {error.value}")
    short = widen(nominal)
    del nand2_arc(short, "A")["cell_rise"][3]
    with pytest.raises(LvfError, match="smaller than its NLDM index") as error:
        lvf.fit_cell(kit, NAND2, frame, manifest, short)
    print(f"  short table: {error.value}")


# Parameter files

@pytest.fixture(scope="module")
def parameter_data(kit, nominal, fitted, build):
    arcs = copy.deepcopy(fitted[2])
    failed = {key: arcs[1][key] for key in ("label", "input", "output", "when")}
    entry = cell_entry([arcs[0], {**failed, "failure": "slew rise at 1_2: samples have no spread"}],
                       lvf.digests(kit, build, nominal["grid"]))
    return parameter_file(kit, nominal, {NAND2: entry})


def test_file_round_trip(kit, nominal, parameter_data, tmp_path):
    path = tmp_path / "lvf" / "sky130hd_tt.json"
    lvf.write_file(path, parameter_data)
    back = lvf.read_file(path, kit, nominal["grid"])
    print(f"  wrote and read {path.stat().st_size} bytes, {len(back['cells'][NAND2]['arcs'])} arcs")
    assert back == parameter_data
    assert [item.name for item in path.parent.iterdir()] == [path.name]


def _entry(data):
    return data["cells"][NAND2]


def _sigmas(data):
    return _entry(data)["arcs"][0]["edges"]["fall"]["2_1"]["delay"]


GARBLED = {
    "wrong kit": lambda data: data.update(kit="sg13g2"),
    "made-up kit": lambda data: data.update(kit="nokit"),
    "k stored": lambda data: data.update(k=3.0),
    "wrong mode": lambda data: data.update(mode="both"),
    "no generator": lambda data: data.pop("generator"),
    "template of one load": lambda data: data["template"].update(load=data["template"]["load"][:1]),
    "template of equal slews": lambda data: data["template"]["slew"].__setitem__(1, data["template"]["slew"][0]),
    "template of falling loads": lambda data: data["template"]["load"].reverse(),
    "template of a zero slew": lambda data: data["template"]["slew"].__setitem__(0, 0.0),
    "no digests": lambda data: _entry(data).pop("digests"),
    "digests without models": lambda data: _entry(data)["digests"].pop("models"),
    "digests without the deck": lambda data: _entry(data)["digests"].pop("deck"),
    "digests without the plan": lambda data: _entry(data)["digests"].pop("plan"),
    "digests without ngspice": lambda data: _entry(data)["digests"].pop("ngspice"),
    "digests with the module": lambda data: _entry(data)["digests"].update(module="0" * 64),
    "plan digest as a number": lambda data: _entry(data)["digests"].update(plan=0),
    "zero left sigma": lambda data: _sigmas(data).update(left=0.0),
    "negative right sigma": lambda data: _sigmas(data).update(right=-1e-13),
    "column without right": lambda data: _sigmas(data).pop("right"),
    "column without mode": lambda data: _sigmas(data).pop("mode"),
    "column with a stored sigma": lambda data: _sigmas(data).update(early=1e-12),
    "mode as text": lambda data: _sigmas(data).update(mode="7.8e-11"),
    "point missing": lambda data: _entry(data)["arcs"][0]["edges"]["rise"].pop("1_1"),
    "edge missing": lambda data: _entry(data)["arcs"][0]["edges"].pop("fall"),
    "failed arc with sigmas": lambda data: _entry(data)["arcs"][1].update(edges={}),
    "no arcs": lambda data: _entry(data).update(arcs=[]),
    "count as text": lambda data: _entry(data).update(count="200"),
    "verdict as text": lambda data: _entry(data).update(verdict="pass"),
    "verdict without error": lambda data: _entry(data).update(verdict={"pass": True}),
    "verdict pass as a number": lambda data: _entry(data).update(verdict={"pass": 1, "error": "0.8 %"}),
    "no verdict": lambda data: _entry(data).pop("verdict"),
    "held-out run seed": lambda data: _entry(data).update(run_seed=2),
    "19 samples": lambda data: _entry(data).update(count=19),
    "arc twice": lambda data: _entry(data)["arcs"].append(copy.deepcopy(_entry(data)["arcs"][0])),
    "generator that closes the comment": lambda data: data.update(generator="make lvf-release */ x"),
    "negative nominal slew": lambda data: _entry(data)["arcs"][0]["edges"]["fall"]["2_1"]["slew"].update(
        nominal=-1e-11),
}


@pytest.mark.parametrize("case", list(GARBLED))
def test_garbled_file_fails(kit, nominal, parameter_data, tmp_path, case):
    data = copy.deepcopy(parameter_data)
    GARBLED[case](data)
    path = tmp_path / "garbled.json"
    lvf.write_file(path, data)
    with pytest.raises(LvfError) as error:
        lvf.read_file(path, kit, nominal["grid"])
    print(f"  {case}: {error.value}")


@pytest.mark.parametrize("verdict", [None, {"pass": True, "error": "0.8 %"}, {"pass": False, "error": "6.1 %"}])
def test_verdict_null_or_pass_and_error_is_read(kit, nominal, parameter_data, tmp_path, verdict):
    data = copy.deepcopy(parameter_data)
    _entry(data)["verdict"] = verdict
    lvf.write_file(tmp_path / "file.json", data)
    assert _entry(lvf.read_file(tmp_path / "file.json", kit, nominal["grid"]))["verdict"] == verdict
    print(f"  verdict {verdict} read")


def test_truncated_and_missing_files_fail(kit, nominal, parameter_data, tmp_path):
    path = tmp_path / "file.json"
    lvf.write_file(path, parameter_data)
    whole = path.read_text()
    path.write_text(whole[:len(whole) // 2])
    with pytest.raises(LvfError, match="not readable JSON") as error:
        lvf.read_file(path, kit, nominal["grid"])
    print(f"  half of {len(whole)} characters: {str(error.value)[:100]}")

    with pytest.raises(LvfError, match="missing") as error:
        lvf.read_file(tmp_path / "absent.json", kit, nominal["grid"])
    print(f"  absent file: {error.value}")


UNREADABLE = {
    "not JSON": lambda data, whole: (CASES / "lvf_garbled.json").read_text(),
    "cut short": lambda data, whole: whole[:-40],
    "column without right": lambda data, whole: json.dumps(_without_right(data)),
}


def _without_right(data):
    data = copy.deepcopy(data)
    _sigmas(data).pop("right")
    return data


@pytest.mark.parametrize("case", list(UNREADABLE))
def test_unreadable_file_fails(kit, nominal, parameter_data, tmp_path, case):
    path = tmp_path / "file.json"
    lvf.write_file(path, parameter_data)
    path.write_text(UNREADABLE[case](parameter_data, path.read_text()))
    with pytest.raises(LvfError) as error:
        lvf.read_file(path, kit, nominal["grid"])
    print(f"  {case}: {str(error.value)[:160]}")
    assert str(path) in str(error.value)


# Stale entries

def test_digests_travel_between_build_folders(kit, nominal, build, stage):
    here, there = lvf.digests(kit, build, nominal["grid"]), lvf.digests(kit, stage, nominal["grid"])
    print(f"  {len(here['models'])} model files: {sorted(here['models'])}, ngspice {here['ngspice']!r}")
    assert here == there
    assert sorted(here) == ["deck", "models", "ngspice", "plan"]
    assert all(name.startswith(("$BUILD/", "$PDK_ROOT/")) for name in here["models"])


def test_accepted_entry_is_written(kit, nominal, judged, stage, tmp_path):
    committed = tmp_path / "committed.json"
    lvf.write_file(committed, parameter_file(kit, nominal, {NAND2: judged}))
    chosen, notes = lvf.select(kit, lvf.read_file(committed, kit, nominal["grid"]), nominal,
                               lvf.digests(kit, stage, nominal["grid"]))
    assert notes == [] and sorted(chosen) == [NAND2] and len(chosen[NAND2]) == 2

    library, _, notes = write_library(kit, stage, nominal, committed, tmp_path / "main.lib")
    counts = [len(ocv_tables(timing)) for timing in timing_groups(library, NAND2)]
    problems = lvf.check_stale(kit, stage, [], path=committed)
    print(f"  notes {notes}, ocv tables a timing group {counts}, problems {problems}")
    assert counts == [8, 8] and notes == [] and problems == []


def _nominal_digit(entry, stage):
    values = arc_by_label(entry["arcs"], "B_Y_A1")["edges"]["fall"]["2_2"]["slew"]
    assert values["nominal"] == 1.476e-10
    values["nominal"] = 1.476001e-10


def _model_digest(entry, stage):
    name = "$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice"
    stored = entry["digests"]["models"][name]
    entry["digests"]["models"][name] = stored[:-1] + ("0" if stored[-1] != "0" else "1")


def _model_added(entry, stage):
    del entry["digests"]["models"]["$BUILD/models/sky130hd/models_fet_pruned.spice"]


def _model_dropped(entry, stage):
    entry["digests"]["models"]["$PDK_ROOT/sky130A/libs.tech/combined/continuous/extra.spice"] = "0" * 64


def _model_edited(entry, stage):
    with open(stage / "models" / "sky130hd" / "sky130.lib.spice", "a") as stream:
        stream.write("* one more line\n")


STALE = {
    "nominal seventh digit": (_nominal_digit, "nominal slew of B_Y_A1 fall at 2_2"),
    "model file digest": (_model_digest, "model files changed"),
    "model file added": (_model_added, "models_fet_pruned.spice"),
    "model file dropped": (_model_dropped, "extra.spice"),
    "model file edited in the build": (_model_edited, "sky130.lib.spice"),
    "deck digest": (lambda entry, stage: entry["digests"].update(deck="0" * 64), "sample deck template changed"),
    "plan digest": (lambda entry, stage: entry["digests"].update(plan="0" * 64),
                    "the sample deck's plan (montecarlo.py) changed"),
    "ngspice version": (lambda entry, stage: entry["digests"].update(ngspice="ngspice-44"),
                        "the ngspice version changed"),
}


def _on_template(data, slews, loads):
    """Move the file to a template of the index's slews and loads at these positions, with points i_j."""
    index = copy.deepcopy(data["template"])
    data["template"] = {"slew": [index["slew"][i] for i in slews], "load": [index["load"][j] for j in loads]}
    for arc in _entry(data)["arcs"]:
        arc["edges"] = {edge: {f"{row}_{column}": points[f"{i}_{j}"] for row, i in enumerate(slews)
                               for column, j in enumerate(loads)} for edge, points in arc["edges"].items()}


FILE_CHANGES = {
    "template off the index": lambda data: data["template"]["slew"].__setitem__(1, 1.1e-10),
    "template of two by two": lambda data: _on_template(data, (0, 2), (0, 2)),
    "template of two slews": lambda data: _on_template(data, (0, 2), (0, 1, 2)),
    "template of two loads": lambda data: _on_template(data, (0, 1, 2), (1, 2)),
}


@pytest.mark.parametrize("case", list(FILE_CHANGES))
def test_file_change_makes_every_entry_stale(kit, nominal, judged, stage, tmp_path, case):
    data = parameter_file(kit, nominal, {NAND2: copy.deepcopy(judged)})
    FILE_CHANGES[case](data)
    committed = tmp_path / "committed.json"
    lvf.write_file(committed, data)

    # the file still reads, and its one entry is stale
    library, content, notes = write_library(kit, stage, nominal, committed, tmp_path / "main.lib")
    counts = [len(ocv_tables(timing)) for timing in timing_groups(library, NAND2)]
    print(f"  {case}: notes {notes}, ocv tables a timing group {counts}")
    assert [(name, kind) for name, kind, _ in notes] == [(NAND2, "stale")]
    assert counts == [0, 0]
    problems = lvf.check_stale(kit, stage, [], path=committed)
    assert len(problems) == 1 and problems[0].endswith(RENEW)


def test_negative_nominal_delay_is_read(kit, nominal, judged, stage, tmp_path):
    data = parameter_file(kit, nominal, {NAND2: copy.deepcopy(judged)})
    _sigmas(data).update(nominal=-1.2e-11)
    committed = tmp_path / "committed.json"
    lvf.write_file(committed, data)
    back = lvf.read_file(committed, kit, nominal["grid"])
    print(f"  nominal delay {_sigmas(back)['nominal']} read back")
    assert _sigmas(back)["nominal"] == -1.2e-11


@pytest.mark.parametrize("case", list(STALE))
def test_stale_entry_is_left_out_and_reported(kit, nominal, judged, stage, tmp_path, case):
    change, reason = STALE[case]
    entry = copy.deepcopy(judged)
    change(entry, stage)
    committed = tmp_path / "committed.json"
    lvf.write_file(committed, parameter_file(kit, nominal, {NAND2: entry}))

    # the stale reason names what changed
    stale = lvf.stale_reason(entry, NAND2, kit, nominal, lvf.digests(kit, stage, nominal["grid"]))
    print(f"  {case}: {stale}")
    assert stale is not None and reason in stale

    # the library carries no sigmas of the cell
    library, content, notes = write_library(kit, stage, nominal, committed, tmp_path / "main.lib")
    counts = [len(ocv_tables(timing)) for timing in timing_groups(library, NAND2)]
    print(f"  notes {notes}, ocv tables a timing group {counts}")
    assert notes == [(NAND2, "stale", stale)]
    assert NAND2 not in content["cells"] and counts == [0, 0]

    # CI names the cell and the command that renews it
    problems = lvf.check_stale(kit, stage, [], path=committed)
    print(f"  problems {problems}")
    assert len(problems) == 1 and NAND2 in problems[0] and problems[0].endswith(RENEW)


def _deck_edited(stage, monkeypatch, tmp_path):
    copy_path = tmp_path / "sample.sp.j2"
    copy_path.write_text(lvf.DECK.read_text() + "* one more line\n")
    monkeypatch.setattr(lvf, "DECK", copy_path)


def _plan_edited(stage, monkeypatch, tmp_path):
    source = Path(montecarlo.__file__).read_text()
    assert "STOP_FACTOR = 1.5\n" in source
    copy_path = tmp_path / "montecarlo.py"
    copy_path.write_text(source.replace("STOP_FACTOR = 1.5\n", "STOP_FACTOR = 1.6\n"))
    monkeypatch.setattr(montecarlo, "__file__", str(copy_path))


def _ngspice_changed(stage, monkeypatch, tmp_path):
    monkeypatch.setattr(lvf, "ngspice_version", lambda error: "ngspice-46 : Circuit level simulation program")


INPUT_CHANGES = {
    "model file": (lambda stage, monkeypatch, tmp_path: _model_edited(None, stage),
                   "model files changed ($BUILD/models/sky130hd/sky130.lib.spice)"),
    "sample deck template": (_deck_edited, "the sample deck template changed"),
    "deck plan": (_plan_edited, "the sample deck's plan (montecarlo.py) changed"),
    "ngspice version": (_ngspice_changed, "the ngspice version changed"),
}


@pytest.mark.parametrize("case", list(INPUT_CHANGES))
def test_changed_sample_input_makes_the_entry_stale(kit, nominal, judged, stage, tmp_path, monkeypatch, case):
    change, reason = INPUT_CHANGES[case]
    committed = tmp_path / "committed.json"
    lvf.write_file(committed, parameter_file(kit, nominal, {NAND2: judged}))
    change(stage, monkeypatch, tmp_path)
    current = lvf.digests(kit, stage, nominal["grid"])
    changed = sorted(key for key in current if current[key] != judged["digests"][key])
    stale = lvf.stale_reason(judged, NAND2, kit, nominal, current)
    print(f"  {case}: digests changed {changed}, {stale}")
    assert stale == reason and len(changed) == 1

    # left out of the library, and named with its renewal
    _, content, notes = write_library(kit, stage, nominal, committed, tmp_path / "main.lib")
    problems = lvf.check_stale(kit, stage, [], path=committed)
    print(f"  notes {notes}\n  problems {problems}")
    assert notes == [(NAND2, "stale", reason)] and NAND2 not in content["cells"]
    assert len(problems) == 1 and reason in problems[0] and problems[0].endswith(RENEW)


def _shifted_quantile(original):
    def quantile(probability, mode, left, right, **options):
        return original(probability, mode, left, right, **options) + 0.1 * (right - left)
    return quantile


QUANTILE_EDITS = {
    "k of 2.5": lambda monkeypatch: monkeypatch.setattr(sigma, "K", 2.5),
    "quantile shifted": lambda monkeypatch: monkeypatch.setattr(
        sigma, "split_normal_quantile", _shifted_quantile(sigma.split_normal_quantile)),
}


@pytest.mark.parametrize("case", list(QUANTILE_EDITS))
def test_quantile_code_edit_leaves_the_entry_current(kit, nominal, judged, stage, tmp_path, monkeypatch, case):
    committed = tmp_path / "committed.json"
    lvf.write_file(committed, parameter_file(kit, nominal, {NAND2: judged}))
    before = lvf.library_lvf(kit, stage, nominal, path=committed)[0]
    QUANTILE_EDITS[case](monkeypatch)

    # still current and written, with sigmas of the edited code
    after, notes = lvf.library_lvf(kit, stage, nominal, path=committed)
    key = ("B", "Y", "A")
    old, new = (content["cells"][NAND2][key]["edges"]["fall"]["2_1"]["delay"] for content in (before, after))
    stale = lvf.stale_reason(judged, NAND2, kit, nominal, lvf.digests(kit, stage, nominal["grid"]))
    problems = lvf.check_stale(kit, stage, [], path=committed)
    print(f"  {case}: stale {stale}, notes {notes}, problems {problems}")
    print(f"  late sigma {old['late']:.6e} before, {new['late']:.6e} after; {after['comment'][0]}")
    assert stale is None and problems == [] and notes == []
    assert len(after["cells"][NAND2]) == 2
    assert new["late"] != old["late"] and new["nominal"] == old["nominal"]


def test_stale_check_reads_each_point_by_value_on_an_index_with_added_points(kit, nominal, judged, stage, widen):
    wide = widen(nominal)
    current = judged["digests"]
    assert lvf.stale_reason(judged, NAND2, kit, wide, current) is None

    # a digit changed at grid point 1_1, index position 2_1, makes the entry stale
    changed = copy.deepcopy(wide)
    nand2_arc(changed, "A")["cell_rise"][2][1] *= 1 + 1e-7
    reason = lvf.stale_reason(judged, NAND2, kit, changed, current)
    print(f"  changed at index position 2_1: {reason}")
    assert reason.startswith("nominal delay of A_Y_B1 rise at 1_1 is")

    # a digit changed at an added point, index position 1_1, leaves it current
    changed = copy.deepcopy(wide)
    nand2_arc(changed, "A")["cell_rise"][1][1] *= 1 + 1e-7
    assert lvf.stale_reason(judged, NAND2, kit, changed, current) is None

    # an index without a grid point, and an entry with a point off the template
    reason = lvf.stale_reason(judged, NAND2, kit, without_grid_slew(wide, 2), current)
    print(f"  index without the grid slew 2: {reason}")
    assert "is not a point of the slew index" in reason
    odd = copy.deepcopy(judged)
    points = arc_by_label(odd["arcs"], "B_Y_A1")["edges"]["fall"]
    points["1.5_1"] = points.pop("1_1")
    reason = lvf.stale_reason(odd, NAND2, kit, wide, current)
    print(f"  point 1.5_1: {reason}")
    assert reason == "B_Y_A1 fall has a point 1.5_1, which is not on the LVF template"


def test_template_is_the_committed_one_when_the_index_gains_points(monkeypatch):
    # the conftest's small results narrow sky130hd's template, so take the study's choice again
    study = json.loads((ROOT / "doc" / "lvf_template.json").read_text())
    chosen = {axis: tuple(values) for axis, values in study["kits"]["sky130hd"]["chosen"]["positions"].items()}
    monkeypatch.setitem(montecarlo.LVF_POSITIONS, "sky130hd", chosen)
    for name in ("sky130hd", "sg13g2"):
        kit = get_kit(name)
        committed = json.loads(lvf.release_path(kit).read_text())["template"]
        before = lvf.template(kit, grid_of(kit))
        monkeypatch.setitem(nominal_module.ADDED, kit.short, {"slew": (7.5, 8.5), "load": (0.5, 2.5)})
        assert len(nominal_module.index_of(kit)["slew"]) == 12
        after = lvf.template(kit, grid_of(kit))
        print(f"  {name}: {len(after['slew'])} x {len(after['load'])} template, as committed {after == committed}")
        assert before == after == committed
        assert lvf.empty_file(kit, grid_of(kit))["template"] == committed
        points = lvf.template_points(kit, grid_of(kit))
        assert [len(row) for row in points] == [len(committed["load"])] * len(committed["slew"])
        assert points[0][0] == "0_0" and points[-1][-1] == "9_9"


# Open cells and the pending list

def test_missing_entry_wants_a_pending_row(kit, nominal, stage, tmp_path):
    committed = tmp_path / "committed.json"
    lvf.write_file(committed, parameter_file(kit, nominal, {}))
    library, _, notes = write_library(kit, stage, nominal, committed, tmp_path / "main.lib")
    counts = [len(ocv_tables(timing)) for timing in timing_groups(library, NAND2)]
    print(f"  notes {notes}, ocv tables a timing group {counts}")
    assert notes == [(NAND2, "missing", "no LVF entry")] and counts == [0, 0]

    problems = lvf.check_stale(kit, stage, [], path=committed)
    print(f"  without a row: {problems}")
    assert len(problems) == 1 and f"no row {PENDING_ROW}" in problems[0]

    problems = lvf.check_stale(kit, stage, [(PENDING_ROW, "not built: no LVF entry")], path=committed)
    print(f"  with the row: {problems}")
    assert problems == []


def test_row_for_a_judged_cell_stands_wrongly(kit, nominal, judged, stage, tmp_path):
    committed = tmp_path / "committed.json"
    lvf.write_file(committed, parameter_file(kit, nominal, {NAND2: judged}))
    problems = lvf.check_stale(kit, stage, [(PENDING_ROW, "not built: no LVF entry")], path=committed)
    print(f"  {problems}")
    assert len(problems) == 1 and PENDING_ROW in problems[0] and "written and judged" in problems[0]

    # a row of the other kit's cells is no concern of this kit
    assert lvf.check_stale(kit, stage, [("pilot-skew:lvf:sg13g2_nand2_1", "not built: no LVF entry")],
                           path=committed) == []


@pytest.mark.parametrize("verdict, kind, written", [
    ({"pass": False, "error": "6.1 % against 5 %"}, "failed", False),
    (None, "not judged", True)])
def test_verdict_decides_what_is_written(kit, nominal, judged, stage, tmp_path, verdict, kind, written):
    committed = tmp_path / "committed.json"
    lvf.write_file(committed, parameter_file(kit, nominal, {NAND2: {**judged, "verdict": verdict}}))
    library, _, notes = write_library(kit, stage, nominal, committed, tmp_path / "main.lib")
    counts = [len(ocv_tables(timing)) for timing in timing_groups(library, NAND2)]
    print(f"  verdict {verdict}: notes {notes}, ocv tables a timing group {counts}")
    assert [note[:2] for note in notes] == [(NAND2, kind)]
    assert counts == ([8, 8] if written else [0, 0])

    # the cell stays open either way
    assert len(lvf.check_stale(kit, stage, [], path=committed)) == 1
    assert lvf.check_stale(kit, stage, [(PENDING_ROW, "left out: held-out run")], path=committed) == []


def test_failed_arc_leaves_the_other_written(kit, nominal, judged, stage, tmp_path):
    entry = copy.deepcopy(judged)
    arc = arc_by_label(entry["arcs"], "A_Y_B1")
    del arc["edges"]
    arc["failure"] = "slew rise at 1_2: samples have no spread"
    committed = tmp_path / "committed.json"
    lvf.write_file(committed, parameter_file(kit, nominal, {NAND2: entry}))
    library, _, notes = write_library(kit, stage, nominal, committed, tmp_path / "main.lib")
    counts = {text(timing["related_pin"]): len(ocv_tables(timing)) for timing in timing_groups(library, NAND2)}
    print(f"  notes {notes}, ocv tables by related pin {counts}")
    assert counts == {"A": 0, "B": 8}
    assert notes == [(NAND2, "arc", "A_Y_B1: slew rise at 1_2: samples have no spread")]
    assert len(lvf.check_stale(kit, stage, [], path=committed)) == 1


def test_sample_library_takes_the_build_fit_first(kit, nominal, judged, stage, tmp_path):
    committed = tmp_path / "committed.json"
    lvf.write_file(committed, parameter_file(kit, nominal, {}))

    # the sample library needs the build's own fit file
    with pytest.raises(LvfError, match="missing") as error:
        lvf.library_lvf(kit, stage, nominal, sample=True, path=committed)
    print(f"  no fit file: {error.value}")

    own = parameter_file(kit, nominal, {NAND2: {**judged, "verdict": None}})
    lvf.write_file(lvf.sample_path(stage, kit), own)
    content, notes = lvf.library_lvf(kit, stage, nominal, sample=True, path=committed)
    print(f"  sample library: cells {sorted(content['cells'])}, notes {notes}")
    assert sorted(content["cells"]) == [NAND2] and len(content["cells"][NAND2]) == 2 and notes == []

    # the main library still leaves the cell out
    content, notes = lvf.library_lvf(kit, stage, nominal, path=committed)
    print(f"  main library: cells {sorted(content['cells'])}, notes {notes}")
    assert content["cells"] == {} and notes == [(NAND2, "missing", "no LVF entry")]


def test_failed_arc_of_the_build_fit_wants_a_sample_row(kit, nominal, judged, stage, tmp_path):
    committed = tmp_path / "committed.json"
    lvf.write_file(committed, parameter_file(kit, nominal, {NAND2: judged}))
    own = {**copy.deepcopy(judged), "verdict": None}
    arc = arc_by_label(own["arcs"], "B_Y_A1")
    del arc["edges"]
    arc["failure"] = "slew fall at 2_0: the likelihood rises to the end of the mode's range"
    lvf.write_file(lvf.sample_path(stage, kit), parameter_file(kit, nominal, {NAND2: own}))
    row = f"pilot-skew:lvf-sample:{NAND2}"

    # without the row, with it, and with it where the fit has every arc
    without = lvf.check_stale(kit, stage, [], path=committed)
    with_row = lvf.check_stale(kit, stage, [(row, "left out: B_Y_A1")], path=committed)
    print(f"  without the row: {without}\n  with it: {with_row}")
    assert len(without) == 1 and row in without[0] and with_row == []
    lvf.write_file(lvf.sample_path(stage, kit), parameter_file(kit, nominal, {NAND2: judged}))
    standing = lvf.check_stale(kit, stage, [(row, "left out: B_Y_A1")], path=committed)
    print(f"  row for a whole fit: {standing}")
    assert len(standing) == 1 and "stands" in standing[0]


# Arcs that CI's held-out gate missed

def missed_arc(current, library="main", arc="A_Y_B1", count=COUNT, cell=NAND2):
    return {"library": library, "cell": cell, "arc": arc,
            "error": f"sky130hd {library} {cell} {arc} fall delay quantile at 2_2 k=+2 error +4.1 sigma beyond 3.5",
            "count": count, "digests": copy.deepcopy(current), "revision": "test", "bounds_revision": "test"}


def write_misses(kit, folder, arcs):
    """The kit's record of missed arcs in folder, where a committed file there looks for it."""
    data = lvf.empty_misses(kit)
    data["arcs"] = copy.deepcopy(list(arcs))
    path = lvf.misses_path(kit, folder)
    lvf.write_file(path, data)
    return path


def pin_counts(library):
    return {text(timing["related_pin"]): len(ocv_tables(timing)) for timing in timing_groups(library, NAND2)}


@pytest.fixture(scope="module")
def misses_data(kit, nominal, build):
    current = lvf.digests(kit, build, nominal["grid"])
    data = lvf.empty_misses(kit)
    data["arcs"] = [missed_arc(current), missed_arc(current, library="sample", count=50),
                    missed_arc(current, arc="B_Y_A1")]
    return data


def test_absent_record_has_no_missed_arcs(kit, tmp_path):
    data = lvf.read_misses(tmp_path / "absent.json", kit)
    print(f"  absent record: {data}")
    assert data == {"generator": "make heldout-record", "kit": "sky130hd", "corner": "tt", "arcs": []}


def test_record_round_trip(kit, misses_data, tmp_path):
    path = tmp_path / "misses.json"
    lvf.write_file(path, misses_data)
    back = lvf.read_misses(path, kit)
    print(f"  read back {[(entry['library'], entry['arc']) for entry in back['arcs']]}")
    assert back == misses_data

    # one arc in both libraries is no repeat
    errors = {entry["arc"]: entry["error"] for entry in misses_data["arcs"] if entry["library"] == "main"}
    assert lvf.missed_arcs(back, "main") == {NAND2: errors}
    assert lvf.missed_arcs(back, "sample") == {NAND2: {"A_Y_B1": misses_data["arcs"][1]["error"]}}


def test_record_of_twenty_samples_is_read(kit, misses_data, tmp_path):
    data = copy.deepcopy(misses_data)
    data["arcs"][1]["count"] = 20
    lvf.write_file(tmp_path / "misses.json", data)
    back = lvf.read_misses(tmp_path / "misses.json", kit)
    print(f"  counts {[entry['count'] for entry in back['arcs']]}")
    assert back == data


@pytest.mark.parametrize("case, message", [("truncated", "not readable JSON"), ("garbled", "not readable JSON"),
                                           ("a list", "not a mapping")])
def test_unreadable_record_fails(kit, misses_data, tmp_path, case, message):
    path = tmp_path / "misses.json"
    lvf.write_file(path, misses_data)
    whole = path.read_text()
    path.write_text({"truncated": whole[:len(whole) // 2], "garbled": whole.replace('"arcs":', "arcs =", 1),
                     "a list": json.dumps([misses_data])}[case])
    with pytest.raises(LvfError, match=message) as error:
        lvf.read_misses(path, kit)
    print(f"  {case}: {str(error.value)[:120]}")


def _missed(data):
    return data["arcs"][0]


GARBLED_MISSES = {
    "no generator": (lambda data: data.pop("generator"), "generator is None"),
    "another generator": (lambda data: data.update(generator="make lvf-release"), "generator is 'make lvf-release'"),
    "made-up kit": (lambda data: data.update(kit="nokit"), "kit is 'nokit'"),
    "no kit": (lambda data: data.pop("kit"), "kit is None"),
    "another corner": (lambda data: data.update(corner="ss"), "corner is 'ss'"),
    "no arcs": (lambda data: data.pop("arcs"), "no list of arcs"),
    "arcs as a mapping": (lambda data: data.update(arcs={}), "no list of arcs"),
    "arc as text": (lambda data: data["arcs"].__setitem__(0, "A_Y_B1"), "arc 1: not a mapping"),
    "no cell": (lambda data: _missed(data).pop("cell"), "'cell' missing"),
    "cell of a made-up kit": (lambda data: _missed(data).update(cell="nokit_nand2_1"), "is not a sky130hd cell"),
    "no arc": (lambda data: _missed(data).pop("arc"), "'arc' missing"),
    "empty arc": (lambda data: _missed(data).update(arc=""), "'arc' missing"),
    "no library": (lambda data: _missed(data).pop("library"), "library None is not one of main, sample"),
    "library both": (lambda data: _missed(data).update(library="both"), "library 'both' is not one of"),
    "library in capitals": (lambda data: _missed(data).update(library="Main"), "library 'Main' is not one of"),
    "no error": (lambda data: _missed(data).pop("error"), "'error' missing"),
    "error as a number": (lambda data: _missed(data).update(error=4.1), "'error' missing"),
    "no revision": (lambda data: _missed(data).pop("revision"), "'revision' missing"),
    "no bounds revision": (lambda data: _missed(data).pop("bounds_revision"), "'bounds_revision' missing"),
    "no digests": (lambda data: _missed(data).pop("digests"), "digests must name"),
    "digests without models": (lambda data: _missed(data)["digests"].pop("models"), "digests must name"),
    "digests without the deck": (lambda data: _missed(data)["digests"].pop("deck"), "digests must name"),
    "digests without the plan": (lambda data: _missed(data)["digests"].pop("plan"), "digests must name"),
    "digests without ngspice": (lambda data: _missed(data)["digests"].pop("ngspice"), "digests must name"),
    "digests with the module": (lambda data: _missed(data)["digests"].update(module="0" * 64), "digests must name"),
    "deck digest as a number": (lambda data: _missed(data)["digests"].update(deck=0), "digests must name"),
    "no count": (lambda data: _missed(data).pop("count"), "count None"),
    "19 samples": (lambda data: _missed(data).update(count=19), "count 19"),
    "count as text": (lambda data: _missed(data).update(count="200"), "count '200'"),
    "count as a float": (lambda data: _missed(data).update(count=200.0), "count 200.0"),
    "count true": (lambda data: _missed(data).update(count=True), "count True"),
    "arc twice": (lambda data: data["arcs"].append(copy.deepcopy(_missed(data))), "A_Y_B1 appears twice"),
}


@pytest.mark.parametrize("case", list(GARBLED_MISSES))
def test_garbled_record_fails(kit, misses_data, tmp_path, case):
    change, message = GARBLED_MISSES[case]
    data = copy.deepcopy(misses_data)
    change(data)
    path = tmp_path / "misses.json"
    lvf.write_file(path, data)
    with pytest.raises(LvfError) as error:
        lvf.read_misses(path, kit)
    print(f"  {case}: {error.value}")
    assert message in str(error.value)


def test_missed_main_arc_is_left_out_of_the_main_library(kit, nominal, judged, stage, tmp_path):
    committed = tmp_path / "committed.json"
    lvf.write_file(committed, parameter_file(kit, nominal, {NAND2: judged}))
    record = missed_arc(lvf.digests(kit, stage, nominal["grid"]))
    write_misses(kit, tmp_path, [record])

    # the main library leaves the arc out and names it
    library, content, notes = write_library(kit, stage, nominal, committed, tmp_path / "main.lib")
    print(f"  main library: notes {notes}, ocv tables by related pin {pin_counts(library)}")
    assert pin_counts(library) == {"A": 0, "B": 8}
    assert notes == [(NAND2, "missed", f"A_Y_B1: CI's held-out gate missed it, {record['error']}")]
    assert "   Arcs without LVF: nand2_1 A_Y_B1." in content["comment"]
    assert "Arcs without LVF: nand2_1 A_Y_B1." in (tmp_path / "main.lib").read_text()

    # a cell the build did not sample follows the main record in the sample library too
    lvf.write_file(lvf.sample_path(stage, kit), parameter_file(kit, nominal, {}))
    content, notes = lvf.library_lvf(kit, stage, nominal, sample=True, path=committed)
    print(f"  sample library, cell not sampled: arcs {[arc['label'] for arc in content['cells'][NAND2].values()]}")
    assert [arc["label"] for arc in content["cells"][NAND2].values()] == ["B_Y_A1"]
    assert [note[:2] for note in notes] == [(NAND2, "missed")]

    # a sampled cell takes the arc from the build's own fit
    lvf.write_file(lvf.sample_path(stage, kit), parameter_file(kit, nominal, {NAND2: {**judged, "verdict": None}}))
    content, notes = lvf.library_lvf(kit, stage, nominal, sample=True, path=committed)
    print(f"  sample library, cell sampled: {len(content['cells'][NAND2])} arcs, notes {notes}")
    assert len(content["cells"][NAND2]) == 2 and notes == []
    assert not any("Arcs without LVF" in line for line in content["comment"])

    # unless the sample record lists it as well
    write_misses(kit, tmp_path, [record, {**record, "library": "sample", "count": 50}])
    content, notes = lvf.library_lvf(kit, stage, nominal, sample=True, path=committed)
    print(f"  sample library, arc recorded there: notes {notes}")
    assert [arc["label"] for arc in content["cells"][NAND2].values()] == ["B_Y_A1"]
    assert [note[:2] for note in notes] == [(NAND2, "missed")]
    assert "   Arcs without LVF: nand2_1 A_Y_B1." in content["comment"]


def test_missed_sample_arc_is_left_out_of_the_sample_library_only(kit, nominal, judged, stage, tmp_path):
    committed = tmp_path / "committed.json"
    lvf.write_file(committed, parameter_file(kit, nominal, {NAND2: judged}))
    lvf.write_file(lvf.sample_path(stage, kit), parameter_file(kit, nominal, {NAND2: {**judged, "verdict": None}}))
    record = missed_arc(lvf.digests(kit, stage, nominal["grid"]), library="sample", arc="B_Y_A1", count=50)
    misses = write_misses(kit, tmp_path / "record", [record])

    # the main library keeps both arcs
    content, notes = lvf.library_lvf(kit, stage, nominal, path=committed, misses=misses)
    print(f"  main library: {len(content['cells'][NAND2])} arcs, notes {notes}")
    assert len(content["cells"][NAND2]) == 2 and notes == []
    assert not any("Arcs without LVF" in line for line in content["comment"])

    # the sample library leaves the arc out and names it
    content, notes = lvf.library_lvf(kit, stage, nominal, sample=True, path=committed, misses=misses)
    path = tmp_path / "sample.lib"
    write_liberty(nominal, kit, path, lvf=content)
    library = read_library(path)
    print(f"  sample library: notes {notes}, ocv tables by related pin {pin_counts(library)}")
    assert pin_counts(library) == {"A": 8, "B": 0}
    assert notes == [(NAND2, "missed", f"B_Y_A1: CI's held-out gate missed it, {record['error']}")]
    assert "Arcs without LVF: nand2_1 B_Y_A1." in path.read_text()


STALE_MISSES = {
    "deck digest differs": (lambda record, cells: record["digests"].update(deck="0" * 64),
                            "the sample deck template changed since it was judged"),
    "plan digest differs": (lambda record, cells: record["digests"].update(plan="0" * 64),
                            "the sample deck's plan (montecarlo.py) changed since it was judged"),
    "ngspice version differs": (lambda record, cells: record["digests"].update(ngspice="ngspice-44"),
                                "the ngspice version changed since it was judged"),
    "main count above the entry's": (lambda record, cells: record.update(count=COUNT + 1),
                                     f"it judged a fit of {COUNT + 1} samples, the committed file has {COUNT}"),
    "main count below the entry's": (lambda record, cells: record.update(count=COUNT - 1),
                                     f"it judged a fit of {COUNT - 1} samples, the committed file has {COUNT}"),
    "cell without an entry": (lambda record, cells: cells.pop(NAND2), "its cell has no entry in the committed file"),
}


@pytest.mark.parametrize("case", list(STALE_MISSES))
def test_stale_record_is_reported(kit, nominal, judged, stage, tmp_path, case):
    change, reason = STALE_MISSES[case]
    cells = {NAND2: judged}
    record = missed_arc(lvf.digests(kit, stage, nominal["grid"]))
    change(record, cells)
    committed = tmp_path / "committed.json"
    lvf.write_file(committed, parameter_file(kit, nominal, cells))
    write_misses(kit, tmp_path, [record])

    # the cell's row stands for the missed arc or the missing entry, so only the record is at fault
    problems = lvf.check_stale(kit, stage, [(PENDING_ROW, "left out: held-out gate")], path=committed)
    print(f"  {case}: {problems}")
    assert len(problems) == 1
    assert reason in problems[0] and "A_Y_B1" in problems[0] and "make heldout-record" in problems[0]


def committed_and_sampled(kit, nominal, judged, stage, tmp_path):
    """A committed file with the NAND2 and the build's own fit of it at 50 samples."""
    committed = tmp_path / "committed.json"
    lvf.write_file(committed, parameter_file(kit, nominal, {NAND2: judged}))
    lvf.write_file(lvf.sample_path(stage, kit),
                   parameter_file(kit, nominal, {NAND2: {**judged, "verdict": None, "count": 50}}))
    return committed, lvf.digests(kit, stage, nominal["grid"])


def test_current_record_wants_a_row_for_each_library(kit, nominal, judged, stage, tmp_path):
    committed, current = committed_and_sampled(kit, nominal, judged, stage, tmp_path)

    # a sample record takes its count from the build's own fit, not from the committed entry
    write_misses(kit, tmp_path, [missed_arc(current), missed_arc(current, library="sample", arc="B_Y_A1", count=50)])
    main_row, sample_row = (PENDING_ROW, "left out: A_Y_B1"), (f"pilot-skew:lvf-sample:{NAND2}", "left out: B_Y_A1")

    # each library's missed arc wants its own row
    for rows in ([], [main_row], [sample_row]):
        problems = lvf.check_stale(kit, stage, rows, path=committed)
        wanted = [row[0] for row in (main_row, sample_row) if row not in rows]
        print(f"  rows {[row[0] for row in rows]}: {problems}")
        assert len(problems) == len(wanted)
        assert all(f"no row {key}" in problem for key, problem in zip(wanted, problems))

    problems = lvf.check_stale(kit, stage, [main_row, sample_row], path=committed)
    print(f"  both rows: {problems}")
    assert problems == []


def test_sample_record_is_judged_against_the_build_fit(kit, nominal, judged, stage, tmp_path):
    committed, current = committed_and_sampled(kit, nominal, judged, stage, tmp_path)
    rows = [(f"pilot-skew:lvf-sample:{NAND2}", "left out: B_Y_A1")]

    # a sample record of another count than the build's fit is stale
    write_misses(kit, tmp_path, [missed_arc(current, library="sample", arc="B_Y_A1", count=200)])
    problems = lvf.check_stale(kit, stage, rows, path=committed)
    print(f"  count 200 against a fit of 50: {problems}")
    assert len(problems) == 1 and "this build's own fit has 50" in problems[0]

    # and so is a record of an arc that the fit does not have
    write_misses(kit, tmp_path, [missed_arc(current, library="sample", arc="C_Y_A1", count=50)])
    problems = lvf.check_stale(kit, stage, rows, path=committed)
    print(f"  arc C_Y_A1: {problems}")
    assert any("has no arc C_Y_A1" in problem for problem in problems)


def test_record_of_an_arc_the_entry_lacks_is_stale(kit, nominal, judged, stage, tmp_path):
    committed = tmp_path / "committed.json"
    lvf.write_file(committed, parameter_file(kit, nominal, {NAND2: judged}))
    write_misses(kit, tmp_path, [missed_arc(lvf.digests(kit, stage, nominal["grid"]), arc="C_Y_A1")])
    problems = lvf.check_stale(kit, stage, [(PENDING_ROW, "left out: C_Y_A1")], path=committed)
    print(f"  {problems}")
    assert any("the committed file has no arc C_Y_A1" in problem for problem in problems)


# Liberty

def test_library_carries_the_sigmas(kit, nominal, judged, stage, tmp_path):
    committed = tmp_path / "committed.json"
    lvf.write_file(committed, parameter_file(kit, nominal, {NAND2: judged}))
    library, content, _ = write_library(kit, stage, nominal, committed, tmp_path / "main.lib")
    slews = [value * 1e9 for value in content["template"]["slew"]]
    loads = [value * 1e12 for value in content["template"]["load"]]
    template = library.get_group("lu_table_template", "lvf_3x3")
    assert np.allclose(template.get_array("index_1")[0], slews, rtol=1e-7, atol=0)
    assert np.allclose(template.get_array("index_2")[0], loads, rtol=1e-7, atol=0)

    # compare every table with the sigmas of the entry's fits
    arcs = {arc["input"]: {**arc, "edges": lvf.arc_sigmas(arc)} for arc in judged["arcs"]}
    slew_points, load_points = len(slews), len(loads)
    checked = 0
    for timing in timing_groups(library, NAND2):
        arc = arcs[text(timing["related_pin"])]
        found = sorted((group.group_name, text(group["sigma_type"])) for group in ocv_tables(timing))
        assert found == sorted((group, side) for group in OCV_GROUPS.values() for side in ("early", "late"))
        for (quantity, edge), name in OCV_GROUPS.items():
            for group in timing.get_groups(name):
                side = text(group["sigma_type"])
                assert text(group.args[0]) == "lvf_3x3"
                assert np.allclose(group.get_array("index_1")[0], slews, rtol=1e-7, atol=0)
                assert np.allclose(group.get_array("index_2")[0], loads, rtol=1e-7, atol=0)
                expected = [[arc["edges"][edge][f"{i}_{j}"][quantity][side] * 1e9 for j in range(load_points)]
                            for i in range(slew_points)]
                assert np.allclose(group.get_array("values"), expected, rtol=1e-7, atol=0)
                checked += 1
    print(f"  {checked} ocv tables match the entry, template {slews} ns by {loads} pF")
    assert checked == 16

    # read one value by hand, B to Y falling, late delay sigma at the last slew and middle load
    timing = [timing for timing in timing_groups(library, NAND2) if text(timing["related_pin"]) == "B"][0]
    group = [group for group in timing.get_groups("ocv_sigma_cell_fall") if text(group["sigma_type"]) == "late"][0]
    value = group.get_array("values")[2][1]
    entry_value = arcs["B"]["edges"]["fall"]["2_1"]["delay"]["late"]
    print(f"  B fall late 2_1: {value} ns, entry {entry_value:.8e} s")
    assert value == pytest.approx(entry_value * 1e9, rel=1e-7)


def test_library_on_an_index_with_added_points_keeps_its_sigmas(kit, nominal, judged, stage, widen, tmp_path):
    committed = tmp_path / "committed.json"
    lvf.write_file(committed, parameter_file(kit, nominal, {NAND2: judged}))
    plain, content, _ = write_library(kit, stage, nominal, committed, tmp_path / "plain.lib")

    # the same entry on the wider index reads current and writes the same ocv tables
    wide = widen(nominal)
    (stage / kit.short / kit.corner / "nominal.json").write_text(json.dumps(wide))
    library, wide_content, notes = write_library(kit, stage, wide, committed, tmp_path / "wide.lib")
    print(f"  notes {notes}, template points {wide_content['template']['points']}")
    assert notes == [] and wide_content == content
    assert wide_content["template"]["points"] == [[f"{i}_{j}" for j in range(3)] for i in range(3)]
    compared = 0
    for before, after in zip(timing_groups(plain, NAND2), timing_groups(library, NAND2)):
        assert len(ocv_tables(after)) == 8
        for old, new in zip(ocv_tables(before), ocv_tables(after)):
            assert str(old) == str(new)
            compared += 1
        assert np.shape(after.get_groups("cell_rise")[0].get_array("values")) == (4, 4)
    print(f"  {compared} ocv tables identical")
    assert compared == 16
    assert lvf.check_stale(kit, stage, [], path=committed) == []


def test_written_sigmas_match_a_second_computation(kit, nominal, judged, stage, tmp_path):
    committed = tmp_path / "committed.json"
    lvf.write_file(committed, parameter_file(kit, nominal, {NAND2: judged}))
    library, content, _ = write_library(kit, stage, nominal, committed, tmp_path / "main.lib")
    stored = arc_by_label(judged["arcs"], "B_Y_A1")["edges"]["fall"]["2_1"]["delay"]
    mode, left, right, reference = (stored[name] for name in ("mode", "left", "right", "nominal"))
    print(f"  B_Y_A1 fall delay at 2_1: mode {mode:.6e}, left {left:.4e}, right {right:.4e}, nominal {reference:.6e}")
    assert right > 1.5 * left

    # the split normal's Phi(-3) and Phi(3) quantiles by root-finding on its CDF
    def quantile(probability):
        return brentq(lambda x: float(sigma.split_normal_cdf(x, mode, left, right)) - probability,
                      mode - 20 * left, mode + 20 * right, xtol=1e-30, rtol=1e-15, maxiter=500)

    low, high = quantile(ndtr(-3.0)), quantile(ndtr(3.0))
    early, late = (reference - low) / 3.0, (high - reference) / 3.0
    written = content["cells"][NAND2][("B", "Y", "A")]["edges"]["fall"]["2_1"]["delay"]
    print(f"  by root-finding early {early:.9e}, late {late:.9e}; "
          f"written {written['early']:.9e}, {written['late']:.9e}")
    assert written["early"] == pytest.approx(early, rel=1e-9, abs=0)
    assert written["late"] == pytest.approx(late, rel=1e-9, abs=0)

    # the library's text, at its eight digits
    timing = [timing for timing in timing_groups(library, NAND2) if text(timing["related_pin"]) == "B"][0]
    for side, value in (("early", early), ("late", late)):
        group = [group for group in timing.get_groups("ocv_sigma_cell_fall") if text(group["sigma_type"]) == side][0]
        assert group.get_array("values")[2][1] == pytest.approx(value * 1e9, rel=1e-7)


@pytest.mark.parametrize("side, shift", [("early", 10.0), ("late", -10.0)])
def test_sigma_not_positive_takes_its_arc_out(kit, nominal, judged, stage, tmp_path, side, shift):
    entry = copy.deepcopy(judged)
    values = arc_by_label(entry["arcs"], "A_Y_B1")["edges"]["rise"]["1_2"]["delay"]
    values["mode"] = values["nominal"] + shift * (values["left"] if shift > 0 else values["right"])
    committed = tmp_path / "committed.json"
    lvf.write_file(committed, parameter_file(kit, nominal, {NAND2: entry}))

    # the build goes on without the arc, and names the column
    library, content, notes = write_library(kit, stage, nominal, committed, tmp_path / "main.lib")
    print(f"  {side} below zero: notes {notes}, ocv tables by related pin {pin_counts(library)}")
    assert [note[:2] for note in notes] == [(NAND2, "arc")]
    assert notes[0][2].startswith("A_Y_B1: delay rise at 1_2: sigma not positive")
    assert pin_counts(library) == {"A": 0, "B": 8}
    assert "   Arcs without LVF: nand2_1 A_Y_B1." in content["comment"]

    # the cell stays open until its row is written
    assert len(lvf.check_stale(kit, stage, [], path=committed)) == 1
    assert lvf.check_stale(kit, stage, [(PENDING_ROW, "left out: A_Y_B1")], path=committed) == []


@pytest.mark.parametrize("slews, loads", [((0, 2), (0, 1, 2)), ((0, 1, 2), (0, 2)), ((0, 2), (0, 2))])
def test_template_of_another_size_is_fitted_and_written(kit, nominal, stage, tmp_path, monkeypatch, slews, loads):
    monkeypatch.setitem(montecarlo.LVF_POSITIONS, "sky130hd", {"slew": slews, "load": loads})
    frame, manifest = samples(kit, nominal)
    arcs = lvf.fit_cell(kit, NAND2, frame, manifest, nominal)
    entry = cell_entry(arcs, lvf.digests(kit, stage, nominal["grid"]), {"pass": True, "error": "0.8 %"})
    committed = tmp_path / "committed.json"
    lvf.write_file(committed, parameter_file(kit, nominal, {NAND2: entry}))

    # the file reads current, and every table has the template's shape
    library, content, notes = write_library(kit, stage, nominal, committed, tmp_path / "main.lib")
    shapes = {np.shape(group.get_array("values")) for timing in timing_groups(library, NAND2)
              for group in ocv_tables(timing)}
    problems = lvf.check_stale(kit, stage, [], path=committed)
    print(f"  template {len(slews)} x {len(loads)}: points {sorted(arcs[0]['edges']['rise'])}, "
          f"table shapes {shapes}, notes {notes}, problems {problems}")
    assert sorted(arcs[0]["edges"]["rise"]) == sorted(f"{i}_{j}" for i in slews for j in loads)
    assert notes == [] and problems == [] and pin_counts(library) == {"A": 8, "B": 8}
    assert shapes == {(len(slews), len(loads))}
    assert "cells 1" in read_in_pocv_mode(tmp_path / "main.lib", tmp_path)


def read_in_pocv_mode(path, folder):
    """OpenSTA's output on reading a library with sta_pocv_mode normal set first."""
    script = folder / "read.tcl"
    script.write_text(f"set sta_pocv_mode normal\nset sta_pocv_quantile 3\nread_liberty {path}\n"
                      f"puts \"cells [llength [get_lib_cells */*]]\"\n")
    if shutil.which("sta") is None:
        pytest.fail("sta is not on PATH")
    result = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True,
                            timeout=120)
    lines = (result.stdout + result.stderr).splitlines()
    print("  " + "\n  ".join(lines[-3:]))
    assert result.returncode == 0
    assert not [line for line in lines if re.search(r"\b(Warning|Error)\b", line)]
    return lines


def test_opensta_reads_the_library_without_warnings(kit, nominal, judged, stage, tmp_path):
    committed = tmp_path / "committed.json"
    lvf.write_file(committed, parameter_file(kit, nominal, {NAND2: judged}))
    path = tmp_path / "main.lib"
    write_library(kit, stage, nominal, committed, path)
    assert "cells 1" in read_in_pocv_mode(path, tmp_path)


@pytest.mark.parametrize("name", ["sky130hd_tt.lib", "sky130hd_tt_sample.lib", "sg13g2_tt.lib",
                                  "sg13g2_tt_sample.lib"])
def test_opensta_reads_each_committed_library_in_pocv_mode(name, tmp_path):
    assert "cells 7" in read_in_pocv_mode(ROOT / "liberty" / name, tmp_path)


# Committed libraries

NO_ENTRY = re.compile(r"\bno (LVF )?entry\b", re.IGNORECASE)
ARC_FAILED = re.compile(r"\barcs?\b.*\bfail", re.IGNORECASE)


@pytest.mark.parametrize("name", ["sky130hd_tt.lib", "sg13g2_tt.lib"])
def test_committed_library_carries_lvf_or_names_the_cell(name):
    library = read_library(ROOT / "liberty" / name)
    reasons = {key.split(":", 2)[2]: reason for key, reason in read_rows((ROOT / "signoff" / "pending").read_text())
               if key.startswith("pilot-skew:lvf:")}
    wrong = []
    for cell in library.get_groups("cell"):
        cell_name = text(cell.args[0])
        counts = [len(ocv_tables(timing)) for timing in timing_groups(library, cell_name)]
        reason = reasons.get(cell_name)
        print(f"  {cell_name}: ocv tables a timing group {counts}, pending {reason!r}")
        if reason is not None and NO_ENTRY.search(reason) and any(counts):
            wrong.append(f"{cell_name} carries ocv tables but its row says it has no entry")
        elif all(count == 8 for count in counts):
            continue
        elif reason is None:
            wrong.append(f"{cell_name} lacks ocv tables in {counts.count(0)} of {len(counts)} timing groups "
                         f"and signoff/pending has no row pilot-skew:lvf:{cell_name}")
        elif not (NO_ENTRY.search(reason) or ARC_FAILED.search(reason)):
            wrong.append(f"{cell_name} lacks ocv tables, and its row says neither no entry nor a failed arc")
    assert not wrong, "\n".join(wrong)


# Release run

def git(root, *arguments):
    return subprocess.run(GIT + ["-C", str(root), *arguments], capture_output=True, text=True,
                          check=True).stdout.strip()


@pytest.fixture
def project(tmp_path, kit, nominal):
    """A git repository standing in for the project, with one source file and the kit's LVF file tracked."""
    root = tmp_path / "project"
    (root / "pilot_skew").mkdir(parents=True)
    shutil.copy(ROOT / "pilot_skew" / "sigma.py", root / "pilot_skew" / "sigma.py")
    lvf.write_file(lvf.release_path(kit, root / "liberty" / "lvf"), lvf.empty_file(kit, nominal["grid"]))
    git(root, "init", "-q")
    git(root, "add", "pilot_skew/sigma.py", "liberty/lvf/sky130hd_tt.json")
    git(root, "commit", "-q", "-m", "Start the stand-in project")
    return root


@pytest.fixture(scope="module")
def release_nominal(nominal):
    """The nominal results with an inv_1 beside the NAND2, on the tables of the NAND2's first arc."""
    data = copy.deepcopy(nominal)
    arc = {**copy.deepcopy(data["cells"][NAND2]["arcs"][0]), "when": ""}
    data["cells"][INV] = {**copy.deepcopy(data["cells"][NAND2]), "arcs": [arc]}
    return data


def stand_in_stage(calls, nominal, failing=(), after=None):
    """montecarlo.run_stage writing synthetic tables, failing the cells in failing, and calling after each run."""
    def run_stage(kit, cells, build, mode, run_seed, count, workers=None):
        assert mode == "mismatch" and run_seed == montecarlo.FIT_RUN and len(cells) == 1
        calls.append(cells[0])
        if cells[0] in failing:
            raise montecarlo.SampleError(f"{cells[0]}: 1 of {count} samples failed")
        frame, manifest = samples(kit, nominal, count, name=kit.cell_name(cells[0]))
        montecarlo.write_table(montecarlo.table_folder(build, kit, mode, run_seed, cells[0]), frame, manifest)
        if after:
            after()
    return run_stage


def test_release_run_merges_skips_and_goes_on(kit, nominal, stage, project, tmp_path, monkeypatch):
    calls, failing = [], {"nand2_1"}
    monkeypatch.setattr(lvf, "run_stage", stand_in_stage(calls, nominal, failing))
    committed = tmp_path / "committed.json"

    # a cell whose samples fail gets no entry and fails the run
    with pytest.raises(LvfError, match="1 cells failed"):
        lvf.run_release(kit, ["nand2_1"], stage, COUNT, path=committed, root=project)
    print(f"  failed run: calls {calls}, file written {committed.exists()}")
    assert not committed.exists()

    # the first run merges the cell, and a second one skips it
    failing.clear()
    lvf.run_release(kit, ["nand2_1"], stage, COUNT, path=committed, root=project)
    lvf.run_release(kit, ["nand2_1"], stage, COUNT, path=committed, root=project)
    data = lvf.read_file(committed, kit, nominal["grid"])
    print(f"  calls {calls}, entry of {data['cells'][NAND2]['count']} samples")
    assert calls == ["nand2_1", "nand2_1"]
    assert data["cells"][NAND2]["verdict"] is None
    assert data["cells"][NAND2]["source_revision"] == git(project, "rev-parse", "--short", "HEAD")

    # another count, or a changed nominal digit, runs it again
    lvf.run_release(kit, ["nand2_1"], stage, COUNT + 1, path=committed, root=project)
    changed = copy.deepcopy(nominal)
    changed["cells"][NAND2]["arcs"][0]["cell_rise"][0][0] *= 1 + 1e-7
    (stage / kit.short / kit.corner / "nominal.json").write_text(json.dumps(changed))
    lvf.run_release(kit, ["nand2_1"], stage, COUNT + 1, path=committed, root=project)
    entry = lvf.read_file(committed, kit, nominal["grid"])["cells"][NAND2]
    stored = entry["arcs"][0]["edges"]["rise"]["0_0"]["delay"]["nominal"]
    print(f"  calls {calls}, nominal now {stored!r}")
    assert calls == ["nand2_1"] * 4
    assert stored == changed["cells"][NAND2]["arcs"][0]["cell_rise"][0][0]


def test_release_run_writes_the_next_cell_past_its_own_merged_file(kit, release_nominal, stage, project,
                                                                  monkeypatch):
    (stage / kit.short / kit.corner / "nominal.json").write_text(json.dumps(release_nominal))
    calls = []
    monkeypatch.setattr(lvf, "run_stage", stand_in_stage(calls, release_nominal))
    path = lvf.release_path(kit, project / "liberty" / "lvf")
    lvf.run_release(kit, ["nand2_1", "inv_1"], stage, COUNT, path=path, root=project)

    # the second cell is written although the first one changed the tracked file
    data = lvf.read_file(path, kit, release_nominal["grid"])
    revision = git(project, "rev-parse", "--short", "HEAD")
    changed = changed_files(LvfError, project)
    print(f"  calls {calls}, cells {sorted(data['cells'])}, changed {changed}, revision {revision}")
    assert calls == ["nand2_1", "inv_1"]
    assert sorted(data["cells"]) == [INV, NAND2]
    assert changed == ["liberty/lvf/sky130hd_tt.json"]
    assert [entry["source_revision"] for entry in data["cells"].values()] == [revision, revision]


def test_changed_source_file_stops_the_release_run(kit, release_nominal, stage, project, monkeypatch):
    (stage / kit.short / kit.corner / "nominal.json").write_text(json.dumps(release_nominal))
    calls = []
    monkeypatch.setattr(lvf, "run_stage", stand_in_stage(calls, release_nominal))
    path = lvf.release_path(kit, project / "liberty" / "lvf")
    lvf.run_release(kit, ["nand2_1"], stage, COUNT, path=path, root=project)
    source = project / "pilot_skew" / "sigma.py"
    with open(source, "a") as stream:
        stream.write("# one more line\n")

    # a changed tracked source stops the part before any cell runs
    with pytest.raises(LvfError) as error:
        lvf.run_release(kit, ["nand2_1", "inv_1"], stage, COUNT + 1, path=path, root=project)
    data = lvf.read_file(path, kit, release_nominal["grid"])
    print(f"  calls {calls}, cells {sorted(data['cells'])}\n  {error.value}")
    assert "pilot_skew/sigma.py" in str(error.value) and "sky130hd_tt.json" not in str(error.value)
    assert calls == ["nand2_1"] and sorted(data["cells"]) == [NAND2]
    assert data["cells"][NAND2]["count"] == COUNT


def test_source_changed_during_the_part_stops_the_next_cell(kit, release_nominal, stage, project, monkeypatch):
    (stage / kit.short / kit.corner / "nominal.json").write_text(json.dumps(release_nominal))
    calls = []

    def edit():
        with open(project / "pilot_skew" / "sigma.py", "a") as stream:
            stream.write("# one more line\n")

    monkeypatch.setattr(lvf, "run_stage", stand_in_stage(calls, release_nominal, after=edit))
    path = lvf.release_path(kit, project / "liberty" / "lvf")
    with pytest.raises(LvfError) as error:
        lvf.run_release(kit, ["nand2_1", "inv_1"], stage, COUNT, path=path, root=project)

    # the cell that ran keeps its entry, and the next one never runs
    data = lvf.read_file(path, kit, release_nominal["grid"])
    print(f"  calls {calls}, cells {sorted(data['cells'])}\n  {error.value}")
    assert "pilot_skew/sigma.py" in str(error.value)
    assert calls == ["nand2_1"] and sorted(data["cells"]) == [NAND2]


@pytest.mark.parametrize("case", ["another plan", "no plan"])
def test_samples_of_another_deck_plan_are_refused(kit, nominal, stage, case):
    frame, manifest = samples(kit, nominal)
    folder = montecarlo.table_folder(stage, kit, "mismatch", montecarlo.FIT_RUN, "nand2_1")
    current = lvf.digests(kit, stage, nominal["grid"])
    montecarlo.write_table(folder, frame, manifest)
    entry = lvf.cell_entry(kit, "nand2_1", stage, nominal, current, {}, "test", RENEW)
    assert entry["digests"] == current and len(entry["arcs"]) == 2

    # the manifest's plan differs from this build's, or is missing
    if case == "another plan":
        manifest["plan"] = "0" * 64
    else:
        del manifest["plan"]
    montecarlo.write_table(folder, frame, manifest)
    with pytest.raises(LvfError) as error:
        lvf.cell_entry(kit, "nand2_1", stage, nominal, current, {}, "test", RENEW)
    print(f"  {case}: {error.value}")
    assert "made by another deck plan" in str(error.value) and str(error.value).endswith(RENEW)
