"""Held-out stage on small synthetic runs"""

import copy
import json
import math
import shutil
from pathlib import Path

import numpy as np
import pandas as pd
import pytest
from scipy.optimize import brentq
from scipy.special import ndtr, ndtri

from pilot_skew import gates, heldout, lvf, models, sentinels, sigma
from pilot_skew.bounds import normal_quantile
from pilot_skew.cells import read_cell
from pilot_skew.chain import Table, read_library
from pilot_skew.density import SplitNormal
from pilot_skew.fit import QUANTILES, fit_folder, fit_skewed
from pilot_skew.heldout import HeldoutError
from pilot_skew.liberty import LVF_GROUPS, write_liberty
from pilot_skew.montecarlo import read_table, sample_points, sample_seed, state_label, table_folder, write_table
from pilot_skew.nominal import arc_label, table_value
from pilot_skew.sigma import LvfError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CELL = "nand2_1"
NAND2 = "sky130_fd_sc_hd__nand2_1"
REFERENCE = "1_1"
EDGES = ("rise", "fall")
TABLES = {"delay": {"rise": "cell_rise", "fall": "cell_fall"},
          "slew": {"rise": "rise_transition", "fall": "fall_transition"}}

# a different count for every run, so that a count read from the wrong run shows
COUNTS = {"mismatch_fit": 30, "mismatch_heldout": 50, "both_fit": 40, "both_heldout": 60, "release": 400}
RUNS = {"mismatch_fit": ("mismatch", 1), "mismatch_heldout": ("mismatch", 2),
        "both_fit": ("both", 1), "both_heldout": ("both", 2)}
LOOSE = {"delay_quantile": 10.0, "slew_quantile": 10.0, "delay_scale": 5.0, "slew_scale": 5.0, "yield_both": 0.9,
         "yield_mismatch": 0.8}
UNITS = {"delay_quantile": "held-out sigma", "slew_quantile": "held-out sigma", "delay_scale": "ln ratio",
         "slew_scale": "ln ratio", "yield_both": "probability", "yield_mismatch": "probability"}

# share of each nominal value that the written early and late sigmas take
EARLY, LATE = 0.04, 0.06
SAMPLE_SCALE = 1.02
DRAW_SEED = 7
JUST = 1e-6
FALSE_ALARM = 0.001
COMPARISONS = 100


# Synthetic inputs

def split_normal(nominal, early, late):
    """Entry values whose split normal gives exactly early and late at a Liberty build.

    With the mode on the nominal, each sigma is its side's sigma times a factor of
    the ratio right / left alone, so that ratio is solved from late / early first.
    """
    tail = ndtr(-sigma.K)

    def factor(ratio):
        return -ndtri(tail * (1.0 + ratio) / 2.0) / sigma.K

    ratio = brentq(lambda ratio: ratio * factor(1.0 / ratio) / factor(ratio) - late / early, 0.02, 50.0,
                   xtol=1e-14, rtol=1e-14)
    left = float(early / factor(ratio))
    return {"nominal": nominal, "mode": nominal, "left": left, "right": float(ratio * left)}


def lvf_arcs(kit, nominal, scale=1.0):
    """LVF entries of every NAND2 arc, the build's sigmas a fixed share of the nominal tables."""
    tables = {(arc["input"], arc["output"], arc["when"]): arc for arc in nominal["cells"][NAND2]["arcs"]}
    arcs = []
    for arc in read_cell(kit, NAND2).arcs:
        table = tables[(arc.input, arc.output, arc.when)]
        edges = {edge: {} for edge in EDGES}
        for edge in EDGES:
            for point, (slew, load) in sample_points(kit, "lvf", nominal["grid"]).items():
                i, j = (int(part) for part in point.split("_"))
                edges[edge][point] = {}
                for quantity, groups in TABLES.items():
                    value = table_value(table[groups[edge]], nominal["index"], slew, load)
                    early = EARLY * scale * value * (1 + 0.1 * i)
                    late = LATE * scale * value * (1 + 0.05 * j)
                    edges[edge][point][quantity] = split_normal(value, early, late)
        arcs.append({"label": arc_label(arc), "input": arc.input, "output": arc.output, "when": arc.when,
                     "edges": edges})
    return arcs


def library_content(kit, nominal, arcs):
    """The Liberty writer's LVF, with the sigmas taken from the entries as a build takes them."""
    template = {**lvf.template(kit, nominal["grid"]), "points": lvf.template_points(kit, nominal["grid"])}
    return {"template": template, "comment": ["LVF of the held-out stage's test"],
            "cells": {NAND2: {(arc["input"], arc["output"], arc["when"]): {**arc, "edges": lvf.arc_sigmas(arc)}
                              for arc in arcs if "edges" in arc}}}


def si(table):
    return Table(tuple(value * 1e-9 for value in table.slews), tuple(value * 1e-12 for value in table.loads),
                 tuple(tuple(value * 1e-9 for value in row) for row in table.values))


def library_arc(path, label):
    (arc,) = [arc for arc in read_library(path)[NAND2].arcs if arc.input == label.split("_")[0]]
    return arc


def draws(generator, count):
    """Evenly spaced standard normal quantiles in a shuffled order."""
    return generator.permutation(ndtri((np.arange(count) + 0.5) / count))


def run_frame(kit, nominal, library, points, count, run_seed, generator):
    """Samples about the library's nominal tables, spread by its early sigma below and late above."""
    cell = read_cell(kit, NAND2)
    data = {"sample": np.arange(count), "seed": [sample_seed(run_seed, sample) for sample in range(count)]}
    own = {}
    for arc in cell.arcs:
        label = arc_label(arc)
        found = library_arc(library, label)
        for edge in EDGES:
            for point, (slew, load) in points.items():
                for quantity, groups in TABLES.items():
                    sigma = LVF_GROUPS[quantity][edge]
                    middle = si(found.tables[groups[edge]]).lookup(slew, load)
                    early = si(found.sigmas[(sigma, "early")]).lookup(slew, load)
                    late = si(found.sigmas[(sigma, "late")]).lookup(slew, load)
                    z = draws(generator, count)
                    column = f"{quantity}:{label}:{edge}:{point}"
                    data[column] = middle + np.where(z < 0, early, late) * z
                    own[column] = middle
    for (vector, when), state in zip(cell.states(), nominal["cells"][NAND2]["leakage"]):
        column = f"leakage:{state_label(vector)}"
        data[column] = state["power"] * np.exp(0.3 * draws(generator, count))
        own[column] = state["power"]
    return pd.DataFrame(data), own


def hand_yield(d, p, d0s, p0s):
    """Share of samples with D <= D0 and P <= P0, rows D0 and columns P0."""
    d, p = np.asarray(d), np.asarray(p)
    return np.mean((d[:, None, None] <= np.asarray(d0s)[None, :, None])
                   & (p[:, None, None] <= np.asarray(p0s)[None, None, :]), axis=0)


class Case:
    """One build folder with every input of the stage."""

    def __init__(self, root, kit, nominal, contents):
        self.root, self.kit, self.nominal = Path(root), kit, nominal
        self.build = self.root / "build"
        self.bounds = self.root / "bounds.json"
        self.release = self.root / "lvf" / "sky130hd_tt.json"
        self.misses = lvf.misses_path(kit, self.release.parent)
        self.contents = copy.deepcopy(contents)

    def library(self, name):
        return self.build / "liberty" / f"sky130hd_tt{'' if name == 'main' else '_' + name}.lib"

    def write_library(self, name):
        write_liberty(self.nominal, self.kit, self.library(name),
                      lvf=library_content(self.kit, self.nominal, self.contents[name]))

    def scale_sigma(self, name, label, edge, quantity, factor, points=None, sides=("early", "late")):
        """Scale the written early or late sigmas, or both, by factor at the points.

        The entry's split normal is solved again from the scaled pair, so the other
        side's sigma stays as it was.
        """
        (arc,) = [arc for arc in self.contents[name] if arc["label"] == label]
        for point, values in arc["edges"][edge].items():
            if points is None or point in points:
                entry = values[quantity]
                pair = dict(zip(("early", "late"), sigma.sigmas(entry, entry["nominal"])))
                scaled = {side: value * (factor if side in sides else 1.0) for side, value in pair.items()}
                values[quantity] = split_normal(entry["nominal"], scaled["early"], scaled["late"])
        self.write_library(name)

    def write_bounds(self, classes=None, counts=None, cells=(CELL,)):
        """Bounds that bounds.read_bounds accepts, each standard error the bound over the normal quantile."""
        quantile = normal_quantile(FALSE_ALARM, COMPARISONS)
        bounds = {name: {"bound": value, "unit": UNITS[name], "largest_standard_error": value / quantile,
                         "where": "synthetic"} for name, value in {**LOOSE, **(classes or {})}.items()}
        data = {"generator": "make bounds", "source_revision": "test", "false_alarm": FALSE_ALARM,
                "comparisons": COMPARISONS, "normal_quantile": quantile, "cells": list(cells),
                "counts": {"sky130hd": {**COUNTS, **(counts or {})}}, "classes": bounds}
        self.bounds.write_text(json.dumps(data, indent=1))
        return data

    def folder(self, run):
        return table_folder(self.build, self.kit, *RUNS[run], CELL)

    def table(self, run):
        return read_table(self.folder(run))

    def rewrite_table(self, run, frame, manifest):
        write_table(self.folder(run), frame, {key: value for key, value in manifest.items()
                                              if key not in ("rows", "columns", "sha256")})

    def fit_path(self, mode):
        return fit_folder(self.build, self.kit, mode, 1) / f"{CELL}.json"

    def fit(self, mode):
        return json.loads(self.fit_path(mode).read_text())

    def write_fit(self, mode, data):
        self.fit_path(mode).write_text(json.dumps(data, indent=1))

    def run(self, record=None):
        return heldout.run_stage(self.kit, [CELL], self.build, self.bounds, release=self.release, record=record)

    def output(self):
        return json.loads(heldout.output_path(self.build, self.kit).read_text())


def make_case(root, kit, nominal):
    """Every input of the stage for the NAND2, built once and copied by each test."""
    generator = np.random.default_rng(DRAW_SEED)
    contents = {"main": lvf_arcs(kit, nominal), "sample": lvf_arcs(kit, nominal, SAMPLE_SCALE)}
    case = Case(root, kit, nominal, contents)
    path = case.build / kit.short / kit.corner / "nominal.json"
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps(nominal))

    # write the release file and both libraries
    data = lvf.empty_file(kit, nominal["grid"])
    data["cells"][NAND2] = {"count": COUNTS["release"], "run_seed": 1, "source_revision": "test",
                            "digests": {"models": {"$BUILD/models": "0"}, "deck": "0", "plan": "0",
                                        "ngspice": "0"},
                            "verdict": None, "arcs": contents["main"]}
    lvf.write_file(case.release, data)
    for name in contents:
        case.write_library(name)

    # write the four runs about the main library
    grid = sample_points(kit, "lvf", nominal["grid"])
    between = sample_points(kit, "between", nominal["grid"])
    reference = sample_points(kit, "reference", nominal["grid"])
    for run, (mode, run_seed) in RUNS.items():
        points = {**grid, **between} if run == "mismatch_heldout" else grid if mode == "mismatch" else reference
        frame, own = run_frame(kit, nominal, case.library("main"), points, COUNTS[run], run_seed, generator)
        manifest = {"kit": kit.short, "corner": kit.corner, "cell": NAND2, "mode": mode, "run_seed": run_seed,
                    "count": COUNTS[run], "models": "synthetic", "reference_point": REFERENCE,
                    "points": {name: list(value) for name, value in points.items()},
                    "source_revision": "test", "seconds": 0.0, "nominal": own}
        write_table(case.folder(run), frame, manifest)

    # write each mode's fit file, the model's Y a little above the held-out count
    for mode in ("both", "mismatch"):
        frame, manifest = case.table(f"{mode}_heldout")
        states = [column for column in frame.columns if column.startswith("leakage:")]
        pairs = []
        for column in frame.columns:
            if not (column.startswith("delay:") and column.endswith(f":{REFERENCE}")):
                continue
            _, label, edge, _ = column.split(":")
            d = frame[column].to_numpy() / manifest["nominal"][column]
            for state in states:
                p = frame[state].to_numpy() / manifest["nominal"][state]
                d0s, p0s = np.quantile(d, QUANTILES), np.quantile(p, QUANTILES)
                offsets = 0.005 * (1 + np.add.outer(np.arange(5), np.arange(5)) % 3)
                model = {"yield_model": (hand_yield(d, p, d0s, p0s) + offsets).tolist()}

                # fit the both pairs for the linear-leakage sentinel, which reads the model itself
                if mode == "both":
                    fitted = fit_skewed(SplitNormal, d, np.log(p))
                    model.update(fit=fitted["model"].parameters(), covariance=fitted["covariance"])
                pairs.append({"arc": label, "edge": edge, "state": state.split(":", 1)[1],
                              "budgets": {"quantiles": list(QUANTILES), "delay": d0s.tolist(),
                                          "leakage": p0s.tolist()},
                              "models": {"bivariate normal": {"failure": "not fitted in this test"},
                                         gates.YIELD_MODEL: model}})
        case.fit_path(mode).parent.mkdir(parents=True, exist_ok=True)
        case.write_fit(mode, {"kit": kit.short, "corner": kit.corner, "cell": NAND2, "mode": mode, "run_seed": 1,
                              "count": COUNTS[f"{mode}_fit"], "point": REFERENCE, "pairs": pairs})
    case.write_bounds()
    return case


@pytest.fixture(scope="module")
def base(tmp_path_factory, kit, nominal):
    return make_case(tmp_path_factory.mktemp("heldout"), kit, nominal)


@pytest.fixture
def case(base, tmp_path):
    shutil.copytree(base.root, tmp_path / "case")
    return Case(tmp_path / "case", base.kit, base.nominal, base.contents)


# Hand calculations

def hand_lvf(case, library, label, edge, quantity):
    """Quantile errors by (point, level) and the scale of one arc edge, from the files with numpy."""
    found = library_arc(case.library(library), label)
    group, sigma = TABLES[quantity][edge], LVF_GROUPS[quantity][edge]
    frame, manifest = case.table("mismatch_heldout")
    errors, written, measured = {}, 0.0, 0.0
    for point, (slew, load) in manifest["points"].items():
        middle = si(found.tables[group]).lookup(slew, load)
        early = si(found.sigmas[(sigma, "early")]).lookup(slew, load)
        late = si(found.sigmas[(sigma, "late")]).lookup(slew, load)
        values = frame[f"{quantity}:{label}:{edge}:{point}"].to_numpy()
        spread = np.std(values, ddof=1)
        for level in (-2, -1, 1, 2):
            empirical = np.quantile(values, ndtr(level), method="linear")
            implied = middle + level * (late if level > 0 else early)
            errors[(point, level)] = (implied - empirical) / spread
            written += math.copysign(1, level) * (implied - middle) / spread
            measured += math.copysign(1, level) * (empirical - middle) / spread
    return errors, math.log(written / measured)


def plant_yield(case, mode, label, edge, state, row, column, offset):
    """Move one model Y by offset from the hand count and return the error to expect."""
    data = case.fit(mode)
    (pair,) = [pair for pair in data["pairs"] if (pair["arc"], pair["edge"], pair["state"]) == (label, edge, state)]
    frame, manifest = case.table(f"{mode}_heldout")
    delay, leakage = f"delay:{label}:{edge}:{REFERENCE}", f"leakage:{state}"
    counted = hand_yield(frame[delay] / manifest["nominal"][delay], frame[leakage] / manifest["nominal"][leakage],
                         pair["budgets"]["delay"], pair["budgets"]["leakage"])
    model = pair["models"][gates.YIELD_MODEL]["yield_model"]
    model[row][column] = counted[row][column] + offset
    case.write_fit(mode, data)
    return model[row][column] - counted[row][column]


# Each plant moves one value of its class far past the others and returns (value, FAIL line start).

def plant_delay_quantile(case):
    case.scale_sigma("main", "A_Y_B1", "fall", "delay", 1.8, points=["2_2"], sides=["late"])
    errors, _ = hand_lvf(case, "main", "A_Y_B1", "fall", "delay")
    return errors[("2_2", 2)], f"FAIL sky130hd main {NAND2} A_Y_B1 fall delay quantile at 2_2 k=+2 error"


def plant_slew_quantile(case):
    case.scale_sigma("sample", "B_Y_A1", "rise", "slew", 2.0, points=["0_0"], sides=["early"])
    errors, _ = hand_lvf(case, "sample", "B_Y_A1", "rise", "slew")
    return errors[("0_0", -2)], f"FAIL sky130hd sample {NAND2} B_Y_A1 rise slew quantile at 0_0 k=-2 error"


def plant_delay_scale(case):
    case.scale_sigma("main", "B_Y_A1", "fall", "delay", 1.4)
    _, scale = hand_lvf(case, "main", "B_Y_A1", "fall", "delay")
    return scale, f"FAIL sky130hd main {NAND2} B_Y_A1 fall delay scale ln"


def plant_slew_scale(case):
    case.scale_sigma("sample", "A_Y_B1", "rise", "slew", 0.6)
    _, scale = hand_lvf(case, "sample", "A_Y_B1", "rise", "slew")
    return scale, f"FAIL sky130hd sample {NAND2} A_Y_B1 rise slew scale ln"


def plant_yield_error(case):
    value = plant_yield(case, "both", "B_Y_A1", "rise", "A1_B0", 1, 3, 0.2)
    return value, f"FAIL sky130hd both {NAND2} B_Y_A1 rise A1_B0 yield at D0"


def plant_mismatch_yield_error(case):
    value = plant_yield(case, "mismatch", "A_Y_B1", "fall", "A0_B0", 3, 1, -0.17)
    return value, f"FAIL sky130hd mismatch {NAND2} A_Y_B1 fall A0_B0 yield at D0"


PLANTS = {"delay_quantile": plant_delay_quantile, "slew_quantile": plant_slew_quantile,
          "delay_scale": plant_delay_scale, "slew_scale": plant_slew_scale, "yield_both": plant_yield_error,
          "yield_mismatch": plant_mismatch_yield_error}
YIELD_PLANTS = {"both": plant_yield_error, "mismatch": plant_mismatch_yield_error}


# Normal operation

def test_entries_give_the_planted_sigmas_at_a_build(case):
    # the planted shares of each nominal value, as lvf_arcs sets them
    def planted(arc, edge, point, quantity):
        value = arc["edges"][edge][point][quantity]["nominal"]
        i, j = (int(part) for part in point.split("_"))
        return EARLY * value * (1 + 0.1 * i), LATE * value * (1 + 0.05 * j)

    (arc,) = [arc for arc in case.contents["main"] if arc["label"] == "A_Y_B1"]
    before = copy.deepcopy(arc)
    for edge, points in lvf.arc_sigmas(arc).items():
        for point, quantities in points.items():
            for quantity, values in quantities.items():
                assert (values["early"], values["late"]) == pytest.approx(planted(arc, edge, point, quantity),
                                                                          rel=1e-12)

    # scale one side at one point, and the other side and the other points keep their sigmas
    case.scale_sigma("main", "A_Y_B1", "fall", "delay", 1.8, points=["2_2"], sides=["late"])
    found = lvf.arc_sigmas(arc)["fall"]
    early, late = planted(before, "fall", "2_2", "delay")
    print(f"  fall delay 2_2: early {found['2_2']['delay']['early']:.6g} of {early:.6g}, "
          f"late {found['2_2']['delay']['late']:.6g} of 1.8 x {late:.6g}")
    assert found["2_2"]["delay"]["early"] == pytest.approx(early, rel=1e-12)
    assert found["2_2"]["delay"]["late"] == pytest.approx(1.8 * late, rel=1e-12)
    assert found["2_1"]["delay"]["late"] == pytest.approx(planted(before, "fall", "2_1", "delay")[1], rel=1e-12)


def test_synthetic_runs_pass_every_gate(case, capsys):
    data = case.run()
    printed = capsys.readouterr().out
    print(printed)
    assert "FAIL" not in printed
    assert data == case.output()
    assert data["misses"] == [] and data["not_judged"] == []

    # count what each class judged: 2 libraries x 2 arcs x 2 edges, 13 points x 4 levels each
    judged = {name: entry["judged"] for name, entry in data["classes"].items()}
    assert judged == {"delay_quantile": 8 * 13 * 4, "slew_quantile": 8 * 13 * 4, "delay_scale": 8,
                      "slew_scale": 8, "yield_both": 16 * 25, "yield_mismatch": 16 * 25}
    assert data["runs"] == {run: {"mode": mode, "run_seed": seed, "count": COUNTS[run]}
                            for run, (mode, seed) in RUNS.items()}
    assert data["release"]["count"] == COUNTS["release"]
    assert data["bounds"]["source_revision"] == "test"
    assert data["verdicts"]["main"][NAND2]["pass"] and data["verdicts"]["sample"][NAND2]["pass"]
    assert data["yield_verdicts"][NAND2]["pass"]
    for name, entry in data["classes"].items():
        assert abs(entry["worst"]) <= LOOSE[name] / 4, f"{name} worst {entry['worst']} is not small"


def test_worst_of_each_class_matches_the_hand_calculation(case):
    data = case.run()

    # work out every quantile error and scale of both libraries by hand
    quantiles, scales = {"delay": [], "slew": []}, {"delay": [], "slew": []}
    for library in ("main", "sample"):
        for label in ("A_Y_B1", "B_Y_A1"):
            for edge in EDGES:
                for quantity in TABLES:
                    errors, scale = hand_lvf(case, library, label, edge, quantity)
                    quantiles[quantity] += list(errors.values())
                    scales[quantity].append(scale)
    for quantity in TABLES:
        for name, values in ((f"{quantity}_quantile", quantiles[quantity]), (f"{quantity}_scale", scales[quantity])):
            by_hand = max(values, key=abs)
            print(f"  {name}: worst {data['classes'][name]['worst']:.6g}, by hand {by_hand:.6g} "
                  f"({data['classes'][name]['text']})")
            assert data["classes"][name]["worst"] == pytest.approx(by_hand, rel=1e-9)

    # the fit files hold the hand count plus 0.005, 0.01 or 0.015
    for run, name in gates.YIELD_CLASSES.items():
        print(f"  {name}: worst {data['classes'][name]['worst']:.6g} ({data['classes'][name]['text']})")
        assert data["classes"][name]["worst"] == pytest.approx(0.015, abs=1e-12)
        assert data["classes"][name]["label"]["mode"] == run


# Bounds

@pytest.mark.parametrize("name", gates.CLASSES)
def test_value_just_inside_its_bound_passes(case, name, capsys):
    value, _ = PLANTS[name](case)
    case.write_bounds({name: abs(value) * (1 + JUST)})
    data = case.run()
    entry = data["classes"][name]
    print(f"  {name}: planted {value:.6g}, stage {entry['worst']:.6g} at {entry['text']}, bound {entry['bound']:.6g}")
    assert entry["worst"] == pytest.approx(value, rel=1e-9)
    assert entry["misses"] == 0 and data["misses"] == []
    assert "FAIL" not in capsys.readouterr().out


@pytest.mark.parametrize("name", gates.CLASSES)
def test_value_just_outside_its_bound_misses(case, name, capsys):
    value, line = PLANTS[name](case)
    case.write_bounds({name: abs(value) * (1 - JUST)})
    with pytest.raises(HeldoutError, match="1 held-out values miss their bounds") as caught:
        case.run()
    printed = capsys.readouterr().out
    fails = [text for text in printed.splitlines() if text.startswith("FAIL")]
    print(f"  {name}: planted {value:.6g}\n  {caught.value}")
    assert len(fails) == 1 and fails[0].startswith(line), fails

    # the file is written before the stage fails, with the cell's verdict
    data = case.output()
    assert data["classes"][name]["misses"] == 1
    assert data["classes"][name]["worst"] == pytest.approx(value, rel=1e-9)
    assert [miss["class"] for miss in data["misses"]] == [name]
    if name in heldout.YIELD_NAMES:
        assert data["yield_verdicts"][NAND2]["pass"] is False
    else:
        library = line.split()[2]
        other = "sample" if library == "main" else "main"
        assert data["verdicts"][library][NAND2]["pass"] is False
        assert data["verdicts"][other][NAND2]["pass"] is True
        assert line[len("FAIL "):].split(" error")[0].split(" ln")[0] in data["verdicts"][library][NAND2]["error"]


@pytest.mark.parametrize("order", ["first", "second"])
def test_worst_quantile_follows_the_larger_plant_in_both_orders(case, order):
    large, small = (1.8, 1.5) if order == "first" else (1.5, 1.8)
    case.scale_sigma("main", "A_Y_B1", "fall", "delay", large, points=["2_2"], sides=["late"])
    case.scale_sigma("main", "B_Y_A1", "rise", "delay", small, points=["0_2"], sides=["late"])
    first = hand_lvf(case, "main", "A_Y_B1", "fall", "delay")[0][("2_2", 2)]
    second = hand_lvf(case, "main", "B_Y_A1", "rise", "delay")[0][("0_2", 2)]
    data = case.run()
    entry = data["classes"]["delay_quantile"]
    print(f"  A_Y_B1 fall 2_2 {first:.5g}, B_Y_A1 rise 0_2 {second:.5g}: worst {entry['worst']:.5g} at {entry['text']}")
    expected = ("A_Y_B1", "fall", "2_2", first) if abs(first) > abs(second) else ("B_Y_A1", "rise", "0_2", second)
    assert (abs(first) > abs(second)) == (order == "first")
    label = entry["label"]
    assert (label["arc"], label["edge"], label["point"], label["level"]) == expected[:3] + (2.0,)
    assert entry["worst"] == pytest.approx(expected[3], rel=1e-9)


@pytest.mark.parametrize("order", ["first", "second"])
def test_worst_yield_follows_the_larger_error_in_both_orders(case, order):
    offsets = (0.2, -0.12) if order == "first" else (0.12, -0.2)
    first = plant_yield(case, "mismatch", "A_Y_B1", "fall", "A0_B1", 1, 3, offsets[0])
    second = plant_yield(case, "mismatch", "B_Y_A1", "fall", "A1_B1", 3, 3, offsets[1])
    data = case.run()
    entry = data["classes"]["yield_mismatch"]
    print(f"  errors {first:+.4f} and {second:+.4f}: worst {entry['worst']:+.4f} at {entry['text']}")
    expected = ("A_Y_B1", "A0_B1", first) if order == "first" else ("B_Y_A1", "A1_B1", second)
    assert (entry["label"]["arc"], entry["label"]["state"]) == expected[:2]
    assert entry["worst"] == pytest.approx(expected[2], abs=1e-12)


@pytest.mark.parametrize("order", ["own bound larger", "own bound smaller"])
@pytest.mark.parametrize("run", ["both", "mismatch"])
def test_yield_item_is_judged_against_its_own_run_class(case, run, order, capsys):
    value, line = YIELD_PLANTS[run](case)
    own, other = gates.yield_class(run), gates.yield_class("mismatch" if run == "both" else "both")

    # the other run's bound would give the opposite verdict
    factors = (1 + JUST, 1 - JUST) if order == "own bound larger" else (1 - JUST, 1 + JUST)
    case.write_bounds({own: abs(value) * factors[0], other: abs(value) * factors[1]})
    if order == "own bound larger":
        data = case.run()
        assert data["misses"] == [] and data["yield_verdicts"][NAND2]["pass"] is True
        assert data["yield_verdicts"][NAND2]["error"].startswith(f"{own} error")
    else:
        with pytest.raises(HeldoutError, match="1 held-out values miss their bounds"):
            case.run()
        data = case.output()
        assert [miss["class"] for miss in data["misses"]] == [own]
        assert data["misses"][0]["bound"] == pytest.approx(abs(value) * factors[0], rel=1e-12)
        assert data["yield_verdicts"][NAND2]["pass"] is False
    fails = [text for text in capsys.readouterr().out.splitlines() if text.startswith("FAIL")]
    print(f"  {run} Y {value:+.4f}, {own} {abs(value) * factors[0]:.6f}, {other} {abs(value) * factors[1]:.6f}: "
          f"{fails}")
    assert data["classes"][own]["worst"] == pytest.approx(value, rel=1e-9)
    assert data["classes"][own]["label"]["mode"] == run
    assert abs(data["classes"][other]["worst"]) < abs(value)
    assert len(fails) == (order == "own bound smaller") and all(text.startswith(line) for text in fails)


def test_verdict_names_the_item_nearest_its_bound_across_classes(case):
    case.scale_sigma("main", "B_Y_A1", "rise", "delay", 1.3)
    _, scale = hand_lvf(case, "main", "B_Y_A1", "rise", "delay")
    value, _ = plant_delay_quantile(case)

    # put the scale at 0.9 of its bound and the quantile error at 0.75 of its own
    bounds = {"delay_quantile": abs(value) / 0.75, "delay_scale": abs(scale) / 0.9}
    case.write_bounds(bounds)
    verdict = case.run()["verdicts"]["main"][NAND2]
    print(f"  quantile error {value:.4g}, scale {scale:.4g}: {verdict}")
    assert verdict["pass"] is True
    assert verdict["error"].startswith("delay_scale ln") and "B_Y_A1 rise delay scale" in verdict["error"]

    # then the scale at half its bound
    case.write_bounds({**bounds, "delay_scale": abs(scale) / 0.5})
    verdict = case.run()["verdicts"]["main"][NAND2]
    print(f"  scale bound raised: {verdict}")
    assert verdict["pass"] is True
    assert verdict["error"].startswith("delay_quantile error")
    assert "A_Y_B1 fall delay quantile at 2_2 k=+2" in verdict["error"]


# What is not judged

def test_arc_without_lvf_is_listed_and_not_judged(case, capsys):
    (arc,) = [arc for arc in case.contents["sample"] if arc["label"] == "B_Y_A1"]
    del arc["edges"]
    case.write_library("sample")
    data = case.run()
    printed = capsys.readouterr().out
    print(printed)
    assert data["not_judged"] == [{"kit": "sky130hd", "library": "sample", "cell": NAND2, "arc": "B_Y_A1",
                                   "reason": "not judged (no LVF)"}]
    assert f"sky130hd sample {NAND2} B_Y_A1: not judged (no LVF)" in printed
    assert data["classes"]["delay_scale"]["judged"] == 6
    assert data["classes"]["slew_quantile"]["judged"] == 6 * 13 * 4


def test_cell_without_any_lvf_has_no_verdict(case):
    for arc in case.contents["sample"]:
        del arc["edges"]
    case.write_library("sample")
    data = case.run()
    print(f"  verdicts {data['verdicts']}")
    assert data["verdicts"]["sample"][NAND2] is None and data["verdicts"]["main"][NAND2]["pass"]
    assert data["classes"]["delay_scale"]["judged"] == 4


def test_unfitted_pair_is_listed_and_not_judged(case, capsys):
    data = case.fit("mismatch")
    data["pairs"][3]["models"][gates.YIELD_MODEL] = {"failure": "gamma_d reached its limit (4)"}
    case.write_fit("mismatch", data)
    pair = data["pairs"][3]
    result = case.run()
    printed = capsys.readouterr().out
    assert result["not_judged"] == [{"kit": "sky130hd", "mode": "mismatch", "cell": NAND2, "arc": pair["arc"],
                                     "edge": pair["edge"], "state": pair["state"],
                                     "reason": "split normal not fitted: gamma_d reached its limit (4)"}]
    line = [text for text in printed.splitlines() if "not fitted" in text]
    print(f"  {line}")
    assert line == [f"sky130hd mismatch {NAND2} {pair['arc']} {pair['edge']} / {pair['state']}: "
                    f"split normal not fitted: gamma_d reached its limit (4)"]
    assert result["classes"]["yield_mismatch"]["judged"] == (16 - 1) * 25
    assert result["classes"]["yield_both"]["judged"] == 16 * 25


def test_class_with_nothing_judged_fails(case):
    for arc in case.contents["main"] + case.contents["sample"]:
        arc.pop("edges", None)
    case.write_library("main")
    case.write_library("sample")
    with pytest.raises(HeldoutError, match="class delay_quantile: nothing was judged") as caught:
        case.run()
    print(f"  {caught.value}")


# Sentinels

def sentinel_fails(printed):
    return [text for text in printed.splitlines() if text.startswith("FAIL")]


def leakage_pairs(case):
    """The both fit file and the indices of the pairs of the linear-leakage sentinel's state."""
    state = case.output()["sentinels"]["linear_leakage"]["state"]
    data = case.fit("both")
    return data, [index for index, pair in enumerate(data["pairs"]) if pair["state"] == state]


def test_sentinels_pass_and_pool_every_source(case, capsys):
    data = case.run()["sentinels"]
    printed = capsys.readouterr().out
    swap, leakage = data["swap"], data["linear_leakage"]
    print(f"  {swap['text']}\n  {leakage['text']}")
    assert swap["pass"] and leakage["pass"] and swap["z"] > 0
    assert swap["by_run"] == {f"{NAND2} mismatch": 2 * 2 * 2 * 2 * 9, f"{NAND2} both": 4}
    assert "(main 72, sample 72, both 4)" in swap["text"] and swap["text"] in printed
    assert leakage["pairs"] == 4 and leakage["p0"] > 0


def test_swapped_libraries_fail_the_swap_sentinel(case, capsys):
    # mirror each split normal about its mode, the nominal, so that early and late change places exactly
    for name in ("main", "sample"):
        for arc in case.contents[name]:
            for points in arc["edges"].values():
                for quantities in points.values():
                    for values in quantities.values():
                        values["left"], values["right"] = values["right"], values["left"]
        case.write_library(name)
    with pytest.raises(HeldoutError, match="0 held-out values miss their bounds and 1 sentinels fail"):
        case.run()
    fails = sentinel_fails(capsys.readouterr().out)
    print(f"  {fails}")
    assert len(fails) == 1 and fails[0].startswith("FAIL sky130hd swap sentinel z -")
    swap = case.output()["sentinels"]["swap"]
    assert swap["pass"] is False and swap["z"] < -sentinels.SWAP_THRESHOLD


def test_swap_sentinel_pools_what_a_library_without_lvf_leaves(case):
    for arc in case.contents["main"]:
        del arc["edges"]
    case.write_library("main")
    swap = case.run()["sentinels"]["swap"]
    assert "(main 0, sample 72, both 4)" in swap["text"] and swap["pass"]


def test_pair_without_fit_fails_the_leakage_sentinel(case, capsys):
    case.run()
    data, chosen = leakage_pairs(case)
    data["pairs"][chosen[1]]["models"][gates.YIELD_MODEL] = {"failure": "gamma_y reached its limit (5)"}
    case.write_fit("both", data)
    with pytest.raises(HeldoutError, match="1 sentinels fail"):
        case.run()
    fails = sentinel_fails(capsys.readouterr().out)
    print(f"  {fails}")
    assert len(fails) == 1 and "linear-leakage sentinel" in fails[0]
    assert "1 of 4 pairs have no split normal fit" in fails[0] and "gamma_y reached its limit (5)" in fails[0]


@pytest.mark.parametrize("shift", [-1.0, 1.0])
def test_shifted_leakage_tail_fails_the_leakage_sentinel(case, shift, capsys):
    case.run()
    data, chosen = leakage_pairs(case)
    for index in chosen:
        data["pairs"][index]["models"][gates.YIELD_MODEL]["fit"]["mu_y"] += shift
    case.write_fit("both", data)
    with pytest.raises(HeldoutError, match="1 sentinels fail"):
        case.run()
    fails = sentinel_fails(capsys.readouterr().out)
    print(f"  {fails}")
    assert len(fails) == 1 and "linear-leakage sentinel" in fails[0] and fails[0].endswith("below 0.001")
    assert math.copysign(1.0, case.output()["sentinels"]["linear_leakage"]["z"]) == -shift


@pytest.mark.parametrize("garble", ["covariance", "parameter"])
def test_garbled_fit_of_the_leakage_state_fails(case, garble):
    case.run()
    data, chosen = leakage_pairs(case)
    model = data["pairs"][chosen[0]]["models"][gates.YIELD_MODEL]
    if garble == "covariance":
        model["covariance"] = [[1.0, 2.0]]
    else:
        del model["fit"]["rho"]
    case.write_fit("both", data)
    with pytest.raises(HeldoutError, match="linear-leakage sentinel") as caught:
        case.run()
    print(f"  {caught.value}")


# Counts and cells

@pytest.mark.parametrize("run", list(COUNTS))
@pytest.mark.parametrize("change", [-1, 1])
def test_counts_other_than_the_bounds_fail(case, run, change):
    case.write_bounds(counts={run: COUNTS[run] + change})
    with pytest.raises(HeldoutError, match="make bounds") as caught:
        case.run()
    print(f"  {caught.value}")
    assert f"{NAND2} {run}: {COUNTS[run]} samples, the bounds' {COUNTS[run] + change}" in str(caught.value)
    assert not heldout.output_path(case.build, case.kit).exists()


@pytest.mark.parametrize("cells", [("nand2_1", "xor2_1"), ("nand3_1",)])
def test_cells_other_than_the_bounds_fail(case, cells):
    case.write_bounds(cells=cells)
    with pytest.raises(HeldoutError, match="differ from the bounds' cells.*make bounds") as caught:
        case.run()
    print(f"  {caught.value}")


def test_kit_missing_from_the_bounds_fails(case):
    data = case.write_bounds()
    data["counts"] = {"sg13g2": data["counts"]["sky130hd"]}
    case.bounds.write_text(json.dumps(data))
    with pytest.raises(HeldoutError, match="no counts for sky130hd.*make bounds") as caught:
        case.run()
    print(f"  {caught.value}")


# Nominal values

@pytest.mark.parametrize("offset, fails", [(1.01e-6, True), (-1.01e-6, True), (0.99e-6, False), (-0.99e-6, False)])
def test_library_and_held_out_nominal_must_agree(case, offset, fails):
    frame, manifest = case.table("mismatch_heldout")
    column = "slew:B_Y_A1:rise:2_0"
    manifest["nominal"][column] *= 1 + offset
    case.rewrite_table("mismatch_heldout", frame, manifest)
    if fails:
        with pytest.raises(HeldoutError, match="the library and the run disagree") as caught:
            case.run()
        print(f"  {offset:+.2e}: {caught.value}")
        assert column in str(caught.value)
    else:
        case.run()
        print(f"  {offset:+.2e}: judged")


@pytest.mark.parametrize("offset, fails", [(1.01e-9, True), (-1.01e-9, True), (0.5e-9, False)])
@pytest.mark.parametrize("column", ["leakage:A1_B1", f"delay:A_Y_B1:fall:{REFERENCE}"])
def test_fit_and_held_out_nominal_must_agree(case, column, offset, fails):
    frame, manifest = case.table("both_fit")
    manifest["nominal"][column] *= 1 + offset
    case.rewrite_table("both_fit", frame, manifest)
    if fails:
        with pytest.raises(HeldoutError, match="in the held-out run and") as caught:
            case.run()
        print(f"  {column} {offset:+.2e}: {caught.value}")
        assert column in str(caught.value)
    else:
        case.run()
        print(f"  {column} {offset:+.2e}: judged")


# An NLDM index with points added between grid points

def template_nominal(kit, nominal):
    """The held-out run's nominal values of every template point's delay and slew, read from the tables by value."""
    tables = {(arc["input"], arc["output"], arc["when"]): arc for arc in nominal["cells"][NAND2]["arcs"]}
    values = {}
    for arc in read_cell(kit, NAND2).arcs:
        table = tables[(arc.input, arc.output, arc.when)]
        for edge in EDGES:
            for point, (slew, load) in sample_points(kit, "lvf", nominal["grid"]).items():
                for quantity, groups in TABLES.items():
                    values[f"{quantity}:{arc_label(arc)}:{edge}:{point}"] = table_value(
                        table[groups[edge]], nominal["index"], slew, load)
    return values


def test_nominal_check_finds_template_points_by_value_on_a_library_with_added_points(kit, nominal, widen, tmp_path):
    wide = widen(nominal)
    path = tmp_path / "wide.lib"
    write_liberty(wide, kit, path, lvf=library_content(kit, wide, lvf_arcs(kit, wide)))
    points = sample_points(kit, "lvf", wide["grid"])
    manifest = {"nominal": template_nominal(kit, nominal)}
    assert template_nominal(kit, wide) == manifest["nominal"]

    # grid point 1_1 is at position 2_1 of the library's index, whose position 1_1 holds an added entry
    found = library_arc(path, "A_Y_B1")
    table = found.tables["cell_rise"]
    print(f"  library slews {table.slews} ns, loads {table.loads} pF")
    assert len(table.slews) == 4 and len(table.loads) == 4
    at_position = table.values[1][1] * 1e-9
    assert abs(at_position / manifest["nominal"]["delay:A_Y_B1:rise:1_1"] - 1) > 1e-3
    for label in ("A_Y_B1", "B_Y_A1"):
        heldout._check_nominal(library_arc(path, label), label, manifest, points, list(points), f"wide {label}")
    print(f"  {len(manifest['nominal'])} template columns agree with the library")

    # a library whose index lacks a template point fails with the point named
    short = copy.deepcopy(wide)
    row = short["index"]["slew"].index(short["grid"]["slew"][1])
    del short["index"]["slew"][row]
    for arc in short["cells"][NAND2]["arcs"]:
        for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_energy", "fall_energy"):
            del arc[key][row]
    path = tmp_path / "short.lib"
    write_liberty(short, kit, path)
    with pytest.raises(HeldoutError, match="the library's cell_rise index has no point 1_0") as caught:
        heldout._check_nominal(library_arc(path, "A_Y_B1"), "A_Y_B1", manifest, points, list(points), "short")
    print(f"  index without the grid slew 1: {caught.value}")


def test_stage_passes_on_a_build_whose_index_has_added_points(kit, nominal, widen, tmp_path, capsys):
    case = make_case(tmp_path, kit, widen(nominal))
    data = case.run()
    printed = capsys.readouterr().out
    print(printed)
    assert "FAIL" not in printed and data["misses"] == [] and data["not_judged"] == []
    judged = {name: entry["judged"] for name, entry in data["classes"].items()}
    assert judged == {"delay_quantile": 8 * 13 * 4, "slew_quantile": 8 * 13 * 4, "delay_scale": 8,
                      "slew_scale": 8, "yield_both": 16 * 25, "yield_mismatch": 16 * 25}


# Unreadable inputs

def cut(path, share=0.5):
    text = Path(path).read_text()
    Path(path).write_text(text[:int(len(text) * share)])


def drop_column(case):
    frame, manifest = case.table("mismatch_heldout")
    case.rewrite_table("mismatch_heldout", frame.drop(columns=["delay:A_Y_B1:rise:1.5_0.5"]), manifest)


def drop_point(case):
    frame, manifest = case.table("mismatch_heldout")
    del manifest["points"]["0.5_1.5"]
    case.rewrite_table("mismatch_heldout", frame, manifest)


def nan_sample(case):
    frame, manifest = case.table("mismatch_heldout")
    frame.loc[7, "slew:A_Y_B1:fall:0_0"] = float("nan")
    case.rewrite_table("mismatch_heldout", frame, manifest)


def edit_manifest(run, change):
    def edit(case):
        path = case.folder(run) / "samples.json"
        data = json.loads(path.read_text())
        change(data)
        path.write_text(json.dumps(data))
    return edit


def edit_fit(mode, change):
    def edit(case):
        data = case.fit(mode)
        change(data)
        case.write_fit(mode, data)
    return edit


def edit_bounds(change):
    def edit(case):
        data = json.loads(case.bounds.read_text())
        change(data)
        case.bounds.write_text(json.dumps(data))
    return edit


def other_library(case, rename):
    """Write the main library without LVF, from nominal results that lack the cell or its B arc."""
    nominal = copy.deepcopy(case.nominal)
    cell = nominal["cells"].pop(NAND2)
    if rename:
        nominal["cells"]["sky130_fd_sc_hd__nand2_2"] = cell
    else:
        cell["arcs"] = [arc for arc in cell["arcs"] if arc["input"] == "A"]
        nominal["cells"][NAND2] = cell
    write_liberty(nominal, case.kit, case.library("main"))


def drop_sigma_group(case):
    """Cut the first ocv_sigma_rise_transition group out of the sample library."""
    lines = case.library("sample").read_text().splitlines()
    start = next(number for number, line in enumerate(lines) if "ocv_sigma_rise_transition" in line)
    indent = len(lines[start]) - len(lines[start].lstrip())
    end = next(number for number in range(start + 1, len(lines)) if lines[number] == " " * indent + "}")
    case.library("sample").write_text("\n".join(lines[:start] + lines[end + 1:]) + "\n")


def without_grid(path):
    data = json.loads(path.read_text())
    del data["grid"]
    path.write_text(json.dumps(data))


def first_model(data):
    return data["pairs"][0]["models"][gates.YIELD_MODEL]


BROKEN = {
    "held-out table missing": (lambda case: (case.folder("mismatch_heldout") / "samples.csv").unlink(),
                               "samples.csv missing"),
    "held-out table garbled": (lambda case: (case.folder("mismatch_heldout") / "samples.csv").write_text(
        (case.folder("mismatch_heldout") / "samples.csv").read_text().replace("e-", "x-", 1)), "truncated or edited"),
    "held-out table truncated": (lambda case: cut(case.folder("both_heldout") / "samples.csv"), "truncated or edited"),
    "held-out manifest missing": (lambda case: (case.folder("mismatch_heldout") / "samples.json").unlink(),
                                  "run the mc stage first"),
    "held-out manifest garbled": (lambda case: cut(case.folder("mismatch_heldout") / "samples.json"),
                                  "not readable"),
    "held-out manifest without points": (edit_manifest("mismatch_heldout", lambda data: data.pop("points")),
                                         "the manifest has no points"),
    "held-out manifest without columns": (edit_manifest("mismatch_heldout", lambda data: data.pop("columns")),
                                          "garbled samples or manifest"),
    "held-out manifest with a NaN nominal": (edit_manifest(
        "both_heldout", lambda data: data["nominal"].update({"leakage:A0_B0": float("nan")})), "not a finite number"),
    "held-out manifest of another run seed": (edit_manifest("mismatch_heldout", lambda data: data.update(
        run_seed=3)), "seeds are not run seed 3"),
    "held-out manifest of another mode": (edit_manifest("both_heldout", lambda data: data.update(mode="process")),
                                          "mode is 'process', not 'both'"),
    "held-out column missing": (drop_column, "no column delay:A_Y_B1:rise:1.5_0.5"),
    "held-out point missing": (drop_point, "are not the LVF and between points"),
    "held-out sample NaN": (nan_sample, "not a finite number"),
    "held-out point moved": (edit_manifest("mismatch_heldout", lambda data: data["points"]["1.5_0.5"].__setitem__(
        0, data["points"]["1.5_0.5"][0] * 1.001)), "the grid puts it at"),
    "fit run table missing": (lambda case: shutil.rmtree(case.folder("mismatch_fit")), "run the mc stage first"),
    "fit file missing": (lambda case: case.fit_path("both").unlink(), "missing: run the fit stage first"),
    "fit file garbled": (lambda case: case.fit_path("mismatch").write_text("{pairs: ["), "not readable JSON"),
    "fit file truncated": (lambda case: cut(case.fit_path("both")), "not readable JSON"),
    "fit file of another count": (edit_fit("both", lambda data: data.update(count=41)), "count is 41, not 40"),
    "fit file of another run seed": (edit_fit("mismatch", lambda data: data.update(run_seed=2)),
                                     "run_seed is 2, not 1"),
    "fit file of another mode": (edit_fit("mismatch", lambda data: data.update(mode="both")),
                                 "mode is 'both', not 'mismatch'"),
    "fit file of another kit": (edit_fit("both", lambda data: data.update(kit="nokit")), "kit is 'nokit'"),
    "fit file without a pair": (edit_fit("both", lambda data: data["pairs"].pop(5)), "pairs are not the held-out"),
    "fit file with a pair twice": (edit_fit("both", lambda data: data["pairs"].append(data["pairs"][0])),
                                   "1 repeated"),
    "fit file without the model": (edit_fit("both", lambda data: data["pairs"][0]["models"].pop(gates.YIELD_MODEL)),
                                   "has no split normal model"),
    "fit file with a NaN Y": (edit_fit("both", lambda data: first_model(data)["yield_model"][2].__setitem__(
        1, float("nan"))), "model Y is a NaN"),
    "fit file with a Y past 1": (edit_fit("both", lambda data: first_model(data)["yield_model"][4].__setitem__(
        4, 1.001)), "outside 0 .. 1"),
    "fit file of another point": (edit_fit("mismatch", lambda data: data.update(point="0_0")),
                                  "point is '0_0', not '1_1'"),
    "fit file with a short Y grid": (edit_fit("mismatch", lambda data: first_model(data)["yield_model"].pop()),
                                     "is not 5 x 5 budgets"),
    "fit file with a NaN budget": (edit_fit("mismatch", lambda data: data["pairs"][2]["budgets"]["delay"].__setitem__(
        0, float("nan"))), "is not a finite number"),
    "bounds missing": (lambda case: case.bounds.unlink(), "missing: run make bounds"),
    "bounds garbled": (lambda case: case.bounds.write_text("classes = 3"), "not readable JSON"),
    "bounds truncated": (lambda case: cut(case.bounds), "not readable JSON"),
    "bounds without a class": (edit_bounds(lambda data: data["classes"].pop("slew_scale")), "no class slew_scale"),
    "bounds with a NaN bound": (edit_bounds(lambda data: data["classes"]["yield_both"].update(bound=float("nan"))),
                                "yield_both bound: nan is not a positive finite number"),
    "bounds without the mismatch Y class": (edit_bounds(lambda data: data["classes"].pop("yield_mismatch")),
                                            "no class yield_mismatch"),
    "bounds without the both Y class": (edit_bounds(lambda data: data["classes"].pop("yield_both")),
                                        "no class yield_both"),
    "bounds with one Y class": (edit_bounds(lambda data: data["classes"].update(
        {"yield": data["classes"].pop("yield_both")})), "unknown classes yield,"),
    "bounds with a zero bound": (edit_bounds(lambda data: data["classes"]["delay_scale"].update(bound=0)),
                                 "delay_scale bound: 0 is not a positive finite number"),
    "bounds without a count": (edit_bounds(lambda data: data["counts"]["sky130hd"].pop("both_fit")),
                               "both_fit None missing or not a count"),
    "bounds with a bound off its standard error": (edit_bounds(lambda data: data["classes"]["slew_quantile"].update(
        bound=data["classes"]["slew_quantile"]["bound"] * 1.001)), "slew_quantile bound is"),
    "bounds of another generator": (edit_bounds(lambda data: data.update(generator="by hand")), "generator is"),
    "bounds with a text count": (edit_bounds(lambda data: data["counts"]["sky130hd"].update(release="400")),
                                 "release '400' missing or not a count"),
    "main library missing": (lambda case: case.library("main").unlink(), "is missing"),
    "sample library missing": (lambda case: case.library("sample").unlink(), "is missing"),
    "main library garbled": (lambda case: case.library("main").write_text(
        case.library("main").read_text().replace("values (", "values ((", 3)), "cannot parse"),
    "sample library truncated": (lambda case: cut(case.library("sample"), 0.6), "cannot parse"),
    "main library without the cell": (lambda case: other_library(case, rename=True), "has no cell " + NAND2),
    "main library without an arc": (lambda case: other_library(case, rename=False), "0 library arcs of sky130_fd_sc_hd__nand2_1 match B to Y"),
    "sample library with part of an arc's LVF": (drop_sigma_group, "holds only 7 of its 8 ocv_sigma tables"),
    "release file missing": (lambda case: case.release.unlink(), "missing"),
    "release file truncated": (lambda case: cut(case.release), "not readable JSON"),
    "nominal results missing": (lambda case: (case.build / "sky130hd" / "tt" / "nominal.json").unlink(),
                                "run the nominal stage first"),
    "nominal results without a grid": (lambda case: without_grid(case.build / "sky130hd" / "tt" / "nominal.json"),
                                       "the nominal results hold no grid"),
}


@pytest.mark.parametrize("name", list(BROKEN))
def test_unreadable_input_fails(case, name):
    # leave a result of an earlier run behind, which the failed run must not keep
    case.run()
    break_input, message = BROKEN[name]
    break_input(case)
    with pytest.raises(HeldoutError) as caught:
        case.run()
    print(f"  {name}: {caught.value}")
    assert message in str(caught.value)
    assert not heldout.output_path(case.build, case.kit).exists()


# Record of missed arcs

RECORD_COUNTS = {(NAND2, run): count for run, count in COUNTS.items()}


@pytest.fixture
def recording(case):
    """The case with the kit stage's models in its build, whose digests a record holds."""
    models.prepare(case.kit, case.build)
    return case


def lvf_miss(name, value, bound, library="main", arc="A_Y_B1"):
    """One LVF miss as summarise gives it."""
    label = {"kit": "sky130hd", "library": library, "cell": NAND2, "arc": arc, "edge": "fall",
             "quantity": name.split("_")[0]}
    if name.endswith("_quantile"):
        label.update(point="2_2", level=2.0)
    return {"class": name, "value": value, "bound": bound, "label": label,
            "text": f"FAIL {heldout.describe(name, label)} {heldout.value_text(name, value)} beyond {bound:.3g}"}


def yield_miss(value, bound):
    label = {"kit": "sky130hd", "mode": "both", "cell": NAND2, "arc": "A_Y_B1", "edge": "fall", "state": "A1_B1",
             "d0": 1.02, "d0_quantile": 0.9, "p0": 1.3, "p0_quantile": 0.9}
    return {"class": "yield_both", "value": value, "bound": bound, "label": label,
            "text": f"FAIL {heldout.describe('yield_both', label)} {heldout.value_text('yield_both', value)} "
                    f"beyond {bound:.3g}"}


def record(case, misses):
    """Record the misses, and read the record back as the Liberty writer does."""
    recorded = heldout.record_misses(case.kit, case.build, case.nominal["grid"], misses, case.write_bounds(),
                                     RECORD_COUNTS, case.release, case.misses)
    return recorded, lvf.read_misses(case.misses, case.kit)


def error_of(miss):
    return miss["text"][len("FAIL "):]


@pytest.mark.parametrize("order", ["first", "second"])
def test_record_keeps_the_miss_furthest_past_its_bound(recording, order):
    # the quantile goes further in its own unit, the scale a hair further relative to its bound
    quantile = lvf_miss("delay_quantile", -4.2, 3.5)
    scale = lvf_miss("delay_scale", 0.48 * (1 + JUST), 0.4)
    misses = [quantile, scale] if order == "first" else [scale, quantile]
    recorded, data = record(recording, misses)
    print(f"  {order}: recorded {recorded}, error '{data['arcs'][0]['error']}'")
    assert recorded == [("main", NAND2, "A_Y_B1")]
    (entry,) = data["arcs"]
    assert entry["error"] == error_of(scale)
    assert entry["count"] == COUNTS["release"] and entry["bounds_revision"] == "test"
    assert entry["digests"] == lvf.digests(recording.kit, recording.build, recording.nominal["grid"])

    # the digests need the nominal results' grid, because the template held here does not fit the kit's own
    with pytest.raises(LvfError, match="must rise from 0 to 9"):
        lvf.digests(recording.kit, recording.build)


def test_record_keeps_libraries_and_arcs_apart(recording):
    misses = [lvf_miss("slew_quantile", 3.9, 3.5), lvf_miss("slew_quantile", 4.4, 3.5, library="sample"),
              lvf_miss("delay_scale", -0.6, 0.4, arc="B_Y_A1")]
    recorded, data = record(recording, misses)
    found = {(entry["library"], entry["arc"]): (entry["count"], entry["error"]) for entry in data["arcs"]}
    print(f"  recorded {recorded}\n  counts {[entry['count'] for entry in data['arcs']]}")
    assert recorded == [("main", NAND2, "A_Y_B1"), ("main", NAND2, "B_Y_A1"), ("sample", NAND2, "A_Y_B1")]
    assert found == {("main", "A_Y_B1"): (COUNTS["release"], error_of(misses[0])),
                     ("sample", "A_Y_B1"): (COUNTS["mismatch_fit"], error_of(misses[1])),
                     ("main", "B_Y_A1"): (COUNTS["release"], error_of(misses[2]))}


def test_record_keeps_other_arcs_and_replaces_the_same_arc(recording):
    earlier = {"library": "main", "cell": NAND2, "arc": "B_Y_A1", "error": "earlier miss", "count": COUNTS["release"],
               "digests": lvf.digests(recording.kit, recording.build, recording.nominal["grid"]),
               "revision": "earlier", "bounds_revision": "earlier"}
    others = [earlier, {**earlier, "library": "sample", "arc": "A_Y_B1", "count": COUNTS["mismatch_fit"]}]
    data = lvf.empty_misses(recording.kit)
    data["arcs"] = others + [{**earlier, "arc": "A_Y_B1"}]
    lvf.write_file(recording.misses, data)

    miss = lvf_miss("delay_quantile", 3.8, 3.5)
    recorded, data = record(recording, [miss])
    now = [(entry["library"], entry["arc"], entry["error"]) for entry in data["arcs"]]
    print(f"  recorded {recorded}, record now {now}")
    assert recorded == [("main", NAND2, "A_Y_B1")]
    assert data["arcs"][:2] == others
    assert data["arcs"][2]["arc"] == "A_Y_B1" and data["arcs"][2]["library"] == "main"
    assert data["arcs"][2]["error"] == error_of(miss) and data["arcs"][2]["bounds_revision"] == "test"
    assert len(data["arcs"]) == 3


def test_yield_misses_are_not_recorded(recording):
    recorded, data = record(recording, [yield_miss(0.2, 0.1)])
    print(f"  Y miss alone: recorded {recorded}, arcs {data['arcs']}")
    assert recorded == [] and data["arcs"] == []

    miss = lvf_miss("slew_scale", -0.5, 0.4, library="sample", arc="B_Y_A1")
    recorded, data = record(recording, [yield_miss(0.2, 0.1), miss, yield_miss(-0.3, 0.1)])
    print(f"  with an LVF miss: recorded {recorded}")
    assert recorded == [("sample", NAND2, "B_Y_A1")]
    assert [(entry["library"], entry["arc"], entry["error"]) for entry in data["arcs"]] == [
        ("sample", "B_Y_A1", error_of(miss))]


def test_garbled_record_fails_and_is_kept(recording):
    recording.misses.parent.mkdir(parents=True, exist_ok=True)
    recording.misses.write_text('{"generator": "make heldout-record", "arcs": [')
    with pytest.raises(LvfError, match="not readable JSON") as caught:
        record(recording, [lvf_miss("delay_quantile", 3.8, 3.5)])
    print(f"  {caught.value}")
    assert recording.misses.read_text() == '{"generator": "make heldout-record", "arcs": ['


@pytest.mark.parametrize("name", ["delay_quantile", "slew_scale"])
def test_recording_run_returns_after_recording_lvf_misses(recording, name, capsys):
    value, line = PLANTS[name](recording)
    recording.write_bounds({name: abs(value) * (1 - JUST)})
    data = recording.run(record=recording.misses)
    printed = capsys.readouterr().out
    library, arc = line.split()[2], line.split()[4]
    lines = [text for text in printed.splitlines() if "recorded as missed" in text]
    print(f"  {name}: {lines}")
    assert lines == [f"sky130hd {library} {NAND2} {arc}: recorded as missed in {recording.misses}; write the "
                     f"libraries again, and the arc is left out"]
    assert [miss["class"] for miss in data["misses"]] == [name] and data == recording.output()

    # the record holds the one arc with the count of the fit it judged
    (entry,) = lvf.read_misses(recording.misses, recording.kit)["arcs"]
    assert (entry["library"], entry["cell"], entry["arc"]) == (library, NAND2, arc)
    assert f"FAIL {entry['error']}".startswith(line)
    assert entry["count"] == COUNTS["release" if library == "main" else "mismatch_fit"]


def test_recording_run_still_fails_on_a_yield_miss(recording):
    value, _ = plant_delay_quantile(recording)
    error, line = plant_yield_error(recording)
    recording.write_bounds({"delay_quantile": abs(value) * (1 - JUST), "yield_both": abs(error) * (1 - JUST)})
    with pytest.raises(HeldoutError, match="1 held-out values miss their bounds") as caught:
        recording.run(record=recording.misses)
    print(f"  {caught.value}")
    assert line[len("FAIL "):] in str(caught.value) and "delay quantile" not in str(caught.value)

    # the LVF miss is recorded all the same
    data = lvf.read_misses(recording.misses, recording.kit)
    assert [(entry["library"], entry["arc"]) for entry in data["arcs"]] == [("main", "A_Y_B1")]


def test_recording_run_with_only_a_yield_miss_writes_no_record(recording):
    error, _ = plant_yield_error(recording)
    recording.write_bounds({"yield_both": abs(error) * (1 - JUST)})
    with pytest.raises(HeldoutError, match="1 held-out values miss their bounds") as caught:
        recording.run(record=recording.misses)
    print(f"  {caught.value}")
    assert not recording.misses.exists()
