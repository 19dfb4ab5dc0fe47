"""Release yield file, clean tree and stale entries"""

import copy
import hashlib
import json
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pandas as pd
import pytest

from pilot_skew import density, fit, lvf, models, montecarlo, yield_gate, yields
from pilot_skew.cells import read_cell
from pilot_skew.density import SplitNormal
from pilot_skew.montecarlo import FIT_RUN, HELDOUT_RUN
from pilot_skew.project import changed_files, clean_revision
from pilot_skew.yields import YieldError

ROOT = Path(__file__).resolve().parents[1]
COUNT = 50
INV = "sky130_fd_sc_hd__inv_1"
BUF = "sky130_fd_sc_hd__buf_1"
RENEW = "make yield-release KITS=sky130hd YIELD_CELLS=inv_1"
SPLIT = {"mu_d": 1.0, "sigma_d": 0.04, "gamma_d": 1.3, "mu_y": 0.1, "sigma_y": 0.3, "gamma_y": 0.8, "rho": -0.6}
DRAW_SEED = 11
GIT = ["git", "-c", "user.name=pilot-skew tests", "-c", "user.email=tests@pilot-skew.invalid",
       "-c", "commit.gpgsign=false", "-c", "init.defaultBranch=main"]


# Synthetic inputs

def nominal_cell(kit, short, scale):
    """Made-up nominal tables and leakage of one kit cell, every value positive."""
    cell = read_cell(kit, kit.cell_name(short))
    arcs = []
    for number, arc in enumerate(cell.arcs):
        tables = {}
        for offset, group in enumerate(("cell_rise", "cell_fall")):
            base = scale * (1.0 + 0.1 * number + 0.2 * offset)
            tables[group] = [[base * (1 + 0.5 * i) * (1 + 0.3 * j) for j in range(3)] for i in range(3)]
        arcs.append({"input": arc.input, "output": arc.output, "when": arc.when, **tables})
    leakage = [{"when": when, "power": 1e-12 * (number + 1.5)} for number, (_, when) in enumerate(cell.states())]
    return {"arcs": arcs, "leakage": leakage}


def with_cells(nominal, kit, shorts=("inv_1", "buf_1")):
    data = copy.deepcopy(nominal)
    for number, short in enumerate(shorts):
        data["cells"][kit.cell_name(short)] = nominal_cell(kit, short, 3e-11 * (1 + number))
    return data


def write_nominal(build, kit, nominal):
    path = Path(build) / kit.short / kit.corner / "nominal.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(nominal))


def write_run(build, kit, short, nominal, run_seed, count):
    """One both-mode samples table of a cell about its nominal values, drawn at a fixed seed."""
    name = kit.cell_name(short)
    delays, leakages = yields.nominal_values(kit, name, nominal)
    point = montecarlo.reference_point(kit, nominal["grid"])
    references = {f"delay:{label}:{edge}:{point}": value for (label, edge), value in delays.items()}
    references.update({f"leakage:{state}": value for state, value in leakages.items()})
    generator = np.random.default_rng(DRAW_SEED + run_seed)
    data = {"sample": np.arange(count), "seed": montecarlo.sample_seed(run_seed, np.arange(count))}
    for column, reference in references.items():
        normal = generator.standard_normal(count)
        data[column] = reference * (np.exp(0.3 * normal) if column.startswith("leakage:") else 1 + 0.05 * normal)
    manifest = {"kit": kit.short, "corner": kit.corner, "cell": name, "mode": yields.MODE, "run_seed": run_seed,
                "count": count, "reference_point": point, "source_revision": "test", "nominal": references,
                "plan": yields.plan(kit)}
    montecarlo.write_table(montecarlo.table_folder(build, kit, yields.MODE, run_seed, short), pd.DataFrame(data),
                           manifest)


@pytest.fixture(scope="module")
def record():
    """One fit of all four models to a split normal draw, which every pair of the stand-in fit returns."""
    d, y = SplitNormal(**SPLIT).draw(200, DRAW_SEED)
    found = fit.fit_pair(d, np.exp(y))
    print(f"  stand-in fit: {[(name, model.get('failure', 'fitted')) for name, model in found['models'].items()]}")
    assert all("failure" not in model for model in found["models"].values())
    return found


def stand_in_fit(record):
    def fit_pair(d, p, models=fit.MODELS):
        return copy.deepcopy(record)
    return fit_pair


@pytest.fixture(scope="module")
def release_nominal(kit, nominal):
    return with_cells(nominal, kit)


@pytest.fixture
def stage(tmp_path, kit, release_nominal):
    """A build folder of its own with the kit stage's models and the nominal results."""
    folder = tmp_path / "build"
    models.prepare(kit, folder)
    write_nominal(folder, kit, release_nominal)
    return folder


@pytest.fixture(scope="module")
def runs(kit, release_nominal, tmp_path_factory):
    """A build folder with inv_1's synthetic fit and held-out runs."""
    folder = tmp_path_factory.mktemp("runs")
    models.prepare(kit, folder)
    for run_seed in (FIT_RUN, HELDOUT_RUN):
        write_run(folder, kit, "inv_1", release_nominal, run_seed, COUNT)
    return folder


@pytest.fixture(scope="module")
def entry(kit, release_nominal, record, runs):
    """An inv_1 entry shaped by cell_entry from the synthetic runs, with the stand-in fit."""
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(fit, "fit_pair", stand_in_fit(record))
        found = yields.cell_entry(kit, "inv_1", runs, release_nominal, yields.digests(kit, runs), "test",
                                  {"cpu_seconds": 0.0}, 1)
    print(f"  inv_1 entry: {len(found['pairs'])} pairs, counts {found['counts']}")
    return found


@pytest.fixture(scope="module")
def committed(kit, entry):
    data = yields.empty_file(kit)
    data["cells"][INV] = copy.deepcopy(entry)
    return data


# Clean tree

def git(root, *arguments):
    return subprocess.run(GIT + ["-C", str(root), *arguments], capture_output=True, text=True,
                          check=True).stdout.strip()


@pytest.fixture
def project(tmp_path, kit):
    """A git repository standing in for the project, with one source file and the yield file tracked."""
    root = tmp_path / "project"
    (root / "pilot_skew").mkdir(parents=True)
    shutil.copy(ROOT / "pilot_skew" / "fit.py", root / "pilot_skew" / "fit.py")
    lvf.write_file(yields.yield_path(kit, root / "yield"), yields.empty_file(kit))
    git(root, "init", "-q")
    git(root, "add", "pilot_skew/fit.py", "yield/sky130hd_tt.json")
    git(root, "commit", "-q", "-m", "Start the stand-in project")
    return root


def stand_in_stage(calls, nominal):
    """montecarlo.run_stage writing synthetic tables and listing its calls."""
    def run_stage(kit, cells, build, mode, run_seed, count, between=False, workers=None):
        assert mode == yields.MODE and len(cells) == 1
        calls.append((cells[0], run_seed))
        write_run(build, kit, cells[0], nominal, run_seed, count)
    return run_stage


def test_release_run_writes_the_next_cell_past_its_own_merged_file(kit, stage, project, release_nominal, record,
                                                                  monkeypatch):
    calls = []
    monkeypatch.setattr(montecarlo, "run_stage", stand_in_stage(calls, release_nominal))
    monkeypatch.setattr(fit, "fit_pair", stand_in_fit(record))
    path = yields.yield_path(kit, project / "yield")
    yields.run_release(kit, ["inv_1", "buf_1"], stage, COUNT, path=path, workers=1, root=project)

    # second cell past the changed result file
    data = yields.read_file(path, kit)
    changed = changed_files(YieldError, project)
    revision = git(project, "rev-parse", "--short", "HEAD")
    print(f"  calls {calls}, cells {sorted(data['cells'])}, changed {changed}, revision {revision}")
    assert calls == [("inv_1", FIT_RUN), ("inv_1", HELDOUT_RUN), ("buf_1", FIT_RUN), ("buf_1", HELDOUT_RUN)]
    assert sorted(data["cells"]) == [BUF, INV]
    assert changed == ["yield/sky130hd_tt.json"]
    assert [entry["source_revision"] for entry in data["cells"].values()] == [revision, revision]
    assert [len(entry["pairs"]) for entry in data["cells"].values()] == [4, 4]

    # both current on a second run
    yields.run_release(kit, ["inv_1", "buf_1"], stage, COUNT, path=path, workers=1, root=project)
    assert len(calls) == 4


def test_release_run_into_a_file_of_another_name_writes_the_next_cell(kit, stage, project, release_nominal, record,
                                                                      monkeypatch):
    path = project / "yield" / "release.json"
    lvf.write_file(path, yields.empty_file(kit))
    git(project, "add", "yield/release.json")
    git(project, "commit", "-q", "-m", "Track a release file of another name")
    calls = []
    monkeypatch.setattr(montecarlo, "run_stage", stand_in_stage(calls, release_nominal))
    monkeypatch.setattr(fit, "fit_pair", stand_in_fit(record))
    yields.run_release(kit, ["inv_1", "buf_1"], stage, COUNT, path=path, workers=1, root=project)
    data = yields.read_file(path, kit)
    print(f"  calls {calls}, cells {sorted(data['cells'])}, changed {changed_files(YieldError, project)}")
    assert sorted(data["cells"]) == [BUF, INV]


def test_changed_source_file_stops_the_release_run(kit, stage, project, release_nominal, record, monkeypatch):
    calls = []
    monkeypatch.setattr(montecarlo, "run_stage", stand_in_stage(calls, release_nominal))
    monkeypatch.setattr(fit, "fit_pair", stand_in_fit(record))
    path = yields.yield_path(kit, project / "yield")
    yields.run_release(kit, ["inv_1"], stage, COUNT, path=path, workers=1, root=project)

    # tracked source change
    with open(project / "pilot_skew" / "fit.py", "a") as stream:
        stream.write("# one more line\n")
    with pytest.raises(YieldError) as error:
        yields.run_release(kit, ["inv_1", "buf_1"], stage, COUNT, path=path, workers=1, root=project)
    data = yields.read_file(path, kit)
    print(f"  calls {calls}, cells {sorted(data['cells'])}\n  {error.value}")
    assert "pilot_skew/fit.py" in str(error.value)
    assert "sky130hd_tt.json" not in str(error.value)
    assert calls == [("inv_1", FIT_RUN), ("inv_1", HELDOUT_RUN)]
    assert sorted(data["cells"]) == [INV]


def test_untracked_file_does_not_stop_the_release_run(kit, project):
    (project / "notes.txt").write_text("untracked\n")
    revision = clean_revision(yields.result_files(project / "yield"), YieldError, project)
    print(f"  revision {revision}")
    assert revision == git(project, "rev-parse", "--short", "HEAD")


# Stale entries

def test_current_entry_is_not_stale(kit, release_nominal, entry, stage, tmp_path):
    current = yields.digests(kit, stage)
    assert sorted(current) == ["deck", "models", "ngspice", "plan"]
    assert current == entry["digests"]
    assert yields.stale_reason(entry, INV, kit, release_nominal, current) is None
    path = tmp_path / "committed.json"
    data = yields.empty_file(kit)
    data["cells"][INV] = entry
    lvf.write_file(path, data)
    assert yields.check_stale(kit, stage, path) == []
    print(f"  {len(current['models'])} model files, ngspice {current['ngspice']!r}")


def _model_edited(stage, monkeypatch, tmp_path):
    with open(stage / "models" / "sky130hd" / "sky130.lib.spice", "a") as stream:
        stream.write("* one more line\n")


def _deck_edited(stage, monkeypatch, tmp_path):
    copy_path = tmp_path / "sample.sp.j2"
    copy_path.write_text(yields.DECK.read_text() + "* one more line\n")
    monkeypatch.setattr(yields, "DECK", copy_path)


def _plan_edited(stage, monkeypatch, tmp_path):
    # lengthen every sample's transient margin in a copy of the planning source
    text = Path(montecarlo.__file__).read_text().replace("STOP_MARGIN = 20e-12", "STOP_MARGIN = 30e-12")
    original = yields.plan
    monkeypatch.setattr(yields, "plan", lambda kit, source=None: original(kit, text if source is None else source))


def _ngspice_changed(stage, monkeypatch, tmp_path):
    monkeypatch.setattr(yields, "ngspice_version", lambda error: "ngspice-46 : Circuit level simulation program")


FILE_CHANGES = {
    "model file": (_model_edited, "model files changed ($BUILD/models/sky130hd/sky130.lib.spice)"),
    "deck template": (_deck_edited, "the sample deck template changed"),
    "deck plan": (_plan_edited, "the sample deck's plan (montecarlo.py) changed"),
    "ngspice version": (_ngspice_changed, "the ngspice version changed"),
}


@pytest.mark.parametrize("case", list(FILE_CHANGES))
def test_changed_file_makes_the_entry_stale(kit, release_nominal, entry, stage, tmp_path, monkeypatch, case):
    change, reason = FILE_CHANGES[case]
    change(stage, monkeypatch, tmp_path)
    current = yields.digests(kit, stage)
    found = yields.stale_reason(entry, INV, kit, release_nominal, current)
    print(f"  {case}: {found}")
    assert found == reason

    # cell and renewal named
    path = tmp_path / "committed.json"
    data = yields.empty_file(kit)
    data["cells"][INV] = entry
    lvf.write_file(path, data)
    problems = yields.check_stale(kit, stage, path)
    assert len(problems) == 1 and problems[0].startswith(INV) and reason in problems[0]
    assert problems[0].endswith(RENEW)


def _delay(nominal, factor):
    nominal["cells"][INV]["arcs"][0]["cell_fall"][1][1] *= factor


def _leakage(nominal, factor):
    nominal["cells"][INV]["leakage"][1]["power"] *= factor


@pytest.mark.parametrize("where, change, reason", [("delay", _delay, "nominal delay of A_Y fall"),
                                                   ("leakage", _leakage, "nominal leakage of A1")])
@pytest.mark.parametrize("offset", [1.01e-6, -1.01e-6, 0.99e-6, -0.99e-6])
def test_nominal_moved_past_the_tolerance_makes_the_entry_stale(kit, release_nominal, entry, where, change, reason,
                                                                offset):
    moved = copy.deepcopy(release_nominal)
    change(moved, 1 + offset)
    found = yields.stale_reason(entry, INV, kit, moved, entry["digests"])
    print(f"  {where} moved by {offset:+.2e}: {found}")
    if abs(offset) > yields.NOMINAL_TOLERANCE:
        assert found is not None and found.startswith(reason)
    else:
        assert found is None


def test_nominal_values_are_read_by_value_on_an_index_with_added_points(kit, release_nominal, entry, widen):
    wide = widen(release_nominal)
    values = yields.nominal_values(kit, INV, release_nominal)
    print(f"  index slews {wide['index']['slew']}, loads {wide['index']['load']}")
    assert yields.nominal_values(kit, INV, wide) == values

    # the reference point 1_1 lies at index position 2_1, and position 1_1 holds an added slew's entry
    table = wide["cells"][INV]["arcs"][0]["cell_fall"]
    assert table[2][1] == values[0][("A_Y", "fall")] and table[1][1] != table[2][1]
    assert yields.stale_reason(entry, INV, kit, wide, entry["digests"]) is None
    for row, stale in ((2, True), (1, False)):
        moved = copy.deepcopy(wide)
        moved["cells"][INV]["arcs"][0]["cell_fall"][row][1] *= 1 + 2e-6
        found = yields.stale_reason(entry, INV, kit, moved, entry["digests"])
        print(f"  entry at index position {row}_1 moved: {found}")
        assert (found is not None and found.startswith("nominal delay of A_Y fall")) if stale else found is None

    # an index without the reference slew, and results without a grid
    short = copy.deepcopy(wide)
    row = short["index"]["slew"].index(short["grid"]["slew"][1])
    del short["index"]["slew"][row]
    for arc in short["cells"][INV]["arcs"]:
        del arc["cell_rise"][row], arc["cell_fall"][row]
    with pytest.raises(YieldError, match="A_Y rise at the reference point 1_1: .* is not a point of the slew index"):
        yields.nominal_values(kit, INV, short)
    bare = copy.deepcopy(release_nominal)
    del bare["grid"]
    with pytest.raises(YieldError, match="hold no grid") as error:
        yields.nominal_values(kit, INV, bare)
    print(f"  no grid: {error.value}")


def test_entry_of_a_cell_the_nominal_stage_lacks_is_stale(kit, nominal, entry):
    found = yields.stale_reason(entry, INV, kit, nominal, entry["digests"])
    print(f"  {found}")
    assert found == "the cell, an arc or a leakage state is not in the nominal results"


def test_changed_yield_code_leaves_the_entry_current(kit, release_nominal, entry, stage, monkeypatch):
    pair = entry["pairs"][0]
    d0s, p0s = pair["budgets"]["delay"], pair["budgets"]["leakage"]
    before = {name: yield_gate.model_yield(name, pair["models"][name]["fit"], d0s, p0s) for name in yields.MODEL_NAMES}

    # gate's Y moved, digests kept
    monkeypatch.setattr(fit, "yield_grid", lambda model, d0s, p0s: np.full((len(d0s), len(p0s)), 0.5))
    monkeypatch.setattr(density.SplitNormal, "yield_by_quadrants", lambda self, d0, y0: np.zeros(np.shape(d0)))
    after = {name: yield_gate.model_yield(name, pair["models"][name]["fit"], d0s, p0s) for name in yields.MODEL_NAMES}
    moved = {name: float(np.max(np.abs(after[name] - before[name]))) for name in yields.MODEL_NAMES}
    current = yields.digests(kit, stage)
    print(f"  largest moves of Y {moved}")
    assert all(value > 0.1 for value in moved.values())
    assert current == entry["digests"]
    assert current["plan"] == montecarlo.plan_digest(montecarlo.sample_points(kit, "reference"))
    assert yields.stale_reason(entry, INV, kit, release_nominal, current) is None


# Committed file

def test_file_round_trip(kit, committed, tmp_path):
    path = tmp_path / "sky130hd_tt.json"
    lvf.write_file(path, committed)
    assert yields.read_file(path, kit) == committed
    print(f"  read back {path.stat().st_size} bytes")


def _entry(data):
    return data["cells"][INV]


def _pair(data):
    return _entry(data)["pairs"][0]


def _model(data, name="split normal"):
    return _pair(data)["models"][name]


def _off_share(data):
    _pair(data)["heldout"]["yield"][2][2] += 0.5 / COUNT


GARBLED = {
    "wrong kit": (lambda data: data.update(kit="sg13g2"), "kit is 'sg13g2', not 'sky130hd'"),
    "made-up kit": (lambda data: data.update(kit="nokit"), "kit is 'nokit', not 'sky130hd'"),
    "another mode": (lambda data: data.update(mode="mismatch"), "mode is 'mismatch'"),
    "another generator": (lambda data: data.update(generator="make lvf-release"), "generator is 'make lvf-release'"),
    "cell of another kit": (lambda data: data["cells"].update(sg13g2_inv_1=data["cells"].pop(INV)),
                            "not a sky130hd cell"),
    "no held-out Y": (lambda data: _pair(data).pop("heldout"), "no held-out Y"),
    "held-out without its grid": (lambda data: _pair(data).update(heldout={}), "held-out Y has shape (), not (5, 5)"),
    "held-out Y of four rows": (lambda data: _pair(data)["heldout"]["yield"].pop(), "held-out Y has shape (4, 5)"),
    "held-out Y no whole share": (_off_share, f"no whole share of {COUNT} samples"),
    "held-out Y above 1": (lambda data: _pair(data)["heldout"]["yield"][4].__setitem__(4, 1.02),
                           "outside 0 .. 1"),
    "parameter NaN": (lambda data: _model(data)["fit"].update(mu_d=float("nan")), "mu_d: nan is not a finite"),
    "parameter infinite": (lambda data: _model(data)["fit"].update(rho=float("inf")), "rho: inf is not a finite"),
    "parameter as text": (lambda data: _model(data)["fit"].update(sigma_d="0.04"), "is not a finite number"),
    "parameter missing": (lambda data: _model(data)["fit"].pop("gamma_y"), "parameters must be mu_d"),
    "covariance of six rows": (lambda data: _model(data)["covariance"].pop(), "covariance has shape (6, 7)"),
    "covariance of the bivariate normal's size": (
        lambda data: _model(data).update(covariance=_model(data, "bivariate normal")["covariance"]),
        "covariance has shape (5, 5), not (7, 7)"),
    "covariance NaN": (lambda data: _model(data)["covariance"][1].__setitem__(1, float("nan")),
                       "NaN or infinite"),
    "negative variance": (lambda data: _model(data)["covariance"][2].__setitem__(2, -1e-6), "negative variance"),
    "failed model with parameters": (lambda data: _model(data).update(failure="did not converge"),
                                     "a failed model holds its reason and no parameters"),
    "model missing": (lambda data: _pair(data)["models"].pop("linear skewness"), "models must be"),
    "pair twice": (lambda data: _entry(data)["pairs"].append(copy.deepcopy(_pair(data))),
                   "pair A_Y rise A0 appears twice"),
    "no pairs": (lambda data: _entry(data).update(pairs=[]), "no pairs"),
    "edge up": (lambda data: _pair(data).update(edge="up"), "edge 'up' is not rise or fall"),
    "negative nominal leakage": (lambda data: _pair(data)["nominal"].update(leakage=-1e-12), "is not positive"),
    "leakage budgets falling": (lambda data: _pair(data)["budgets"]["leakage"].reverse(), "not in rising order"),
    "19 held-out samples": (lambda data: _entry(data)["counts"].update(heldout=19),
                            "heldout count 19 is not a count of at least 20"),
    "count as a float": (lambda data: _entry(data)["counts"].update(fit=50.0), "fit count 50.0"),
    "run seeds swapped": (lambda data: _entry(data).update(run_seeds={"fit": 2, "heldout": 1}), "run seeds must be"),
    "no ngspice digest": (lambda data: _entry(data)["digests"].pop("ngspice"), "digests must name"),
    "no model digests": (lambda data: _entry(data)["digests"].update(models={}), "digests must name"),
    "short samples digest": (lambda data: _entry(data)["samples"].update(fit="0" * 63), "no SHA-256 of the fit"),
    "no cells": (lambda data: data.pop("cells"), "no cells"),
}


@pytest.mark.parametrize("case", list(GARBLED))
def test_garbled_file_fails(kit, committed, tmp_path, case):
    change, message = GARBLED[case]
    data = copy.deepcopy(committed)
    change(data)
    path = tmp_path / "sky130hd_tt.json"
    lvf.write_file(path, data)
    with pytest.raises(YieldError) as error:
        yields.read_file(path, kit)
    print(f"  {case}: {error.value}")
    assert message in str(error.value)


@pytest.mark.parametrize("case, text, message", [
    ("absent", None, "missing: run make yield-release"),
    ("not JSON", "{\"generator\": ", "not readable JSON"),
    ("empty", "", "not readable JSON"),
    ("a list", "[]", "not a mapping"),
])
def test_unreadable_file_fails(kit, tmp_path, case, text, message):
    path = tmp_path / "sky130hd_tt.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(YieldError) as error:
        yields.read_file(path, kit)
    print(f"  {case}: {error.value}")
    assert message in str(error.value)


def test_held_out_y_is_the_count_of_samples_within_both_budgets(kit, entry, runs, release_nominal):
    pair = [pair for pair in entry["pairs"] if (pair["edge"], pair["state"]) == ("fall", "A1")][0]
    frame, _ = montecarlo.read_table(montecarlo.table_folder(runs, kit, yields.MODE, HELDOUT_RUN, "inv_1"))
    point = montecarlo.reference_point(kit, release_nominal["grid"])
    d = frame[f"delay:A_Y:fall:{point}"].to_numpy() / pair["nominal"]["delay"]
    p = frame["leakage:A1"].to_numpy() / pair["nominal"]["leakage"]
    d0, p0 = pair["budgets"]["delay"][1], pair["budgets"]["leakage"][3]
    counted = int(np.sum((d <= d0) & (p <= p0)))
    print(f"  fall / A1 at D0 q0.25 and P0 q0.75: {counted} of {COUNT}, entry {pair['heldout']['yield'][1][3]}")
    assert pair["heldout"]["yield"][1][3] == counted / COUNT



# Plan digest of the planning parts

def test_edit_outside_the_planning_parts_leaves_the_plan(kit):
    text = Path(montecarlo.__file__).read_text()
    edited = text.replace('TABLE = "samples.csv"', 'TABLE = "samples.csv"\n\n# one more line')
    assert edited != text
    assert yields.plan(kit, edited) == yields.plan(kit)
    print("  an edit outside the planning parts keeps the plan digest")

    # a planning part and the reference point both count
    assert yields.plan(kit, text.replace("STOP_FACTOR = 1.5", "STOP_FACTOR = 1.6")) != yields.plan(kit)
    points = montecarlo.sample_points(kit, "reference")
    moved = {name: (slew * 1.01, load) for name, (slew, load) in points.items()}
    assert montecarlo.plan_digest(moved) != montecarlo.plan_digest(points)


def test_plan_digest_refuses_a_source_without_a_part(kit):
    text = Path(montecarlo.__file__).read_text().replace("def sample_stop(", "def sample_end(")
    with pytest.raises(YieldError, match="sample_stop"):
        yields.plan(kit, text)


def _entry_file(kit, entry, plan):
    data = yields.empty_file(kit)
    data["cells"][INV] = copy.deepcopy(entry)
    data["cells"][INV]["digests"]["plan"] = plan
    return data


def test_convert_plan_of_the_whole_file(kit, entry):
    text = Path(montecarlo.__file__).read_text()
    whole = hashlib.sha256(text.encode()).hexdigest()
    data = _entry_file(kit, entry, whole)
    revisions = []
    converted = yields.convert_plan(data, kit, lambda revision: revisions.append(revision) or text)
    print(f"  converted {converted} at revisions {revisions}")
    assert converted == [INV] and revisions == [entry["samples_revision"]]
    assert data["cells"][INV]["digests"]["plan"] == yields.plan(kit)

    # a second conversion leaves it as it is
    assert yields.convert_plan(data, kit, lambda revision: text) == []


def test_convert_plan_refuses_another_text(kit, entry):
    text = Path(montecarlo.__file__).read_text()
    data = _entry_file(kit, entry, hashlib.sha256(text.encode()).hexdigest())
    with pytest.raises(YieldError, match="does not hash to the entry's plan digest"):
        yields.convert_plan(data, kit, lambda revision: text + "# another text\n")
    assert data["cells"][INV]["digests"]["plan"] == hashlib.sha256(text.encode()).hexdigest()


def test_samples_of_another_plan_are_refused(kit, release_nominal, stage, monkeypatch):
    original = yields.plan
    edited = Path(montecarlo.__file__).read_text().replace("STOP_STEPS = 100", "STOP_STEPS = 200")
    for run_seed in (FIT_RUN, HELDOUT_RUN):
        write_run(stage, kit, "inv_1", release_nominal, run_seed, COUNT)
    current = yields.digests(kit, stage)
    monkeypatch.setattr(yields, "plan", lambda kit, source=None: original(kit, edited))
    changed = yields.digests(kit, stage)
    assert changed["plan"] != current["plan"]
    with pytest.raises(YieldError, match="made by another deck plan.*make yield-release KITS=sky130hd YIELD_CELLS=inv_1"):
        yields.cell_entry(kit, "inv_1", stage, release_nominal, changed, "test", {}, 1)
