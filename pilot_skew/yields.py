"""Release yield evidence"""

import argparse
import hashlib
import math
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from . import bounds, fit, lvf, models, montecarlo
from .cells import CellError, read_cell
from .density import FitError
from .kits import KitError, get_kit
from .montecarlo import FIT_RUN, HELDOUT_RUN, SampleError, read_table, reference_point, state_label, table_folder
from .nominal import arc_label
from .project import CELLS, ROOT, clean_revision, ngspice_version, read_json
from .runner import workers_from_environment

GENERATOR = "make yield-release"
MODE = "both"
KITS = ("sky130hd", "sg13g2")
FOLDER = ROOT / "yield"
DECK = ROOT / "decks" / "sample.sp.j2"
PLAN_SOURCE = "pilot_skew/montecarlo.py"
MODEL_NAMES = tuple(cls.name for cls in fit.MODELS)
MERIT = ("r2", "rmse", "sse")

# the release run's own samples, apart from CI's runs in the same build
RELEASE_BUILD = "release"

# the run's nominal deck against the nominal stage, relative
NOMINAL_TOLERANCE = 1e-6

# the held-out run reads the fit run's nominal deck
RUN_TOLERANCE = 1e-9


class YieldError(Exception):
    pass


# Digests of what made the samples

def plan(kit, text=None):
    """Digest of the deck plan at the reference point, of this montecarlo.py or of an earlier text of it."""
    try:
        return montecarlo.plan_digest(montecarlo.sample_points(kit, "reference"), text)
    except (SampleError, SyntaxError) as error:
        raise YieldError(f"cannot digest the deck plan ({error})") from None


def digests(kit, build):
    """SHA-256 of the both mode's model files, the sample deck template and the deck plan, and ngspice's version."""
    try:
        files = lvf.model_digests(kit, build, MODE)
    except lvf.LvfError as error:
        raise YieldError(str(error)) from None
    return {"models": files, "deck": hashlib.sha256(DECK.read_bytes()).hexdigest(),
            "plan": plan(kit), "ngspice": ngspice_version(YieldError)}


def convert_plan(data, kit, source_at):
    """Give entries whose plan digest is of the whole montecarlo.py the digest of its planning parts.

    source_at(revision) returns montecarlo.py's text at a revision. An entry is
    converted only when that text, at the revision that made its samples,
    hashes to the stored digest, so the new digest is of the same code.
    """
    converted = []
    for name, entry in data["cells"].items():
        stored = entry["digests"]["plan"]
        text = source_at(entry["samples_revision"])
        if hashlib.sha256(text.encode()).hexdigest() != stored:
            if stored == plan(kit, text):
                continue
            raise YieldError(f"{name}: {PLAN_SOURCE} at {entry['samples_revision']} does not hash to the "
                             f"entry's plan digest, so the entry cannot be converted")
        entry["digests"]["plan"] = plan(kit, text)
        converted.append(name)
    return converted


def git_source(revision, path=PLAN_SOURCE, root=ROOT):
    """A tracked file's text at a revision."""
    try:
        return subprocess.run(["git", "-C", str(root), "show", f"{revision}:{path}"], capture_output=True,
                              check=True).stdout.decode()
    except (OSError, subprocess.CalledProcessError) as error:
        raise YieldError(f"cannot read {path} at {revision} with git ({error})") from None


# Clean tree

def result_files(folder=FOLDER):
    """The part's own result files, which it may change while it runs."""
    return [yield_path(kit, folder) for kit in map(get_kit, KITS)]


# File

def yield_path(kit, folder=FOLDER):
    return Path(folder) / f"{kit.short}_{kit.corner}.json"


def empty_file(kit):
    return {"generator": GENERATOR, "kit": kit.short, "corner": kit.corner, "mode": MODE,
            "quantiles": list(fit.QUANTILES), "budgets": fit.BUDGETS, "models": list(MODEL_NAMES),
            "cells": {}}


def _number(value, where, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise YieldError(f"{where}: {value!r} is not a finite number")
    if positive and value <= 0:
        raise YieldError(f"{where}: {value!r} is not positive")
    return float(value)


def _numbers(value, shape, where):
    try:
        return bounds.finite_array(value, shape, where)
    except bounds.BoundsError as error:
        raise YieldError(str(error)) from None


def _check_model(name, model, where):
    if not isinstance(model, dict):
        raise YieldError(f"{where}: not a mapping")
    if "failure" in model:
        if not isinstance(model["failure"], str) or "fit" in model:
            raise YieldError(f"{where}: a failed model holds its reason and no parameters")
        return
    cls = {cls.name: cls for cls in fit.MODELS}[name]
    parameters = model.get("fit")
    if not isinstance(parameters, dict) or sorted(parameters) != sorted(cls.PARAMETERS):
        raise YieldError(f"{where}: parameters must be {', '.join(cls.PARAMETERS)}")
    for parameter in cls.PARAMETERS:
        _number(parameters[parameter], f"{where} {parameter}")
    size = len(cls.PARAMETERS)
    covariance = _numbers(model.get("covariance"), (size, size), f"{where} covariance")
    if np.any(np.diag(covariance) < 0):
        raise YieldError(f"{where}: covariance has a negative variance")
    merit = model.get("merit")
    if not isinstance(merit, dict):
        raise YieldError(f"{where}: no merit figures")
    for key in MERIT:
        _number(merit.get(key), f"{where} {key}")


def _check_pair(pair, counts, where):
    if not isinstance(pair, dict):
        raise YieldError(f"{where}: a pair is not a mapping")
    for key in ("arc", "edge", "state"):
        if not isinstance(pair.get(key), str) or not pair[key]:
            raise YieldError(f"{where}: a pair has no {key}")
    if pair["edge"] not in lvf.EDGES:
        raise YieldError(f"{where}: edge {pair['edge']!r} is not rise or fall")
    where = f"{where} {pair['arc']} {pair['edge']} / {pair['state']}"
    nominal = pair.get("nominal")
    if not isinstance(nominal, dict):
        raise YieldError(f"{where}: no nominal values")
    for key in ("delay", "leakage"):
        _number(nominal.get(key), f"{where} nominal {key}", positive=True)
    size = len(fit.QUANTILES)
    budgets = pair.get("budgets")
    if not isinstance(budgets, dict):
        raise YieldError(f"{where}: no budgets")
    if budgets.get("quantiles") != list(fit.QUANTILES):
        raise YieldError(f"{where}: budget quantiles must be {list(fit.QUANTILES)}")
    for key in ("delay", "leakage"):
        values = _numbers(budgets.get(key), (size,), f"{where} {key} budgets")
        if np.any(np.diff(values) < 0):
            raise YieldError(f"{where}: {key} budgets are not in rising order")
    if np.any(np.asarray(budgets["leakage"]) <= 0):
        raise YieldError(f"{where}: a leakage budget is not positive")
    ranges = pair.get("range")
    if not isinstance(ranges, dict):
        raise YieldError(f"{where}: no sample range")
    for key in ("delay", "leakage"):
        low, high = _numbers(ranges.get(key), (2,), f"{where} {key} range")
        if not low < high:
            raise YieldError(f"{where}: {key} range {low} .. {high} is empty")
    found = pair.get("moments")
    if not isinstance(found, dict):
        raise YieldError(f"{where}: no sample moments")
    for axis in ("delay", "log_leakage"):
        values = found.get(axis)
        if not isinstance(values, dict):
            raise YieldError(f"{where}: no moments of {axis}")
        for key in ("mean", "sigma", "skewness"):
            _number(values.get(key), f"{where} {axis} {key}")
    _number(found.get("correlation"), f"{where} correlation")
    held = pair.get("heldout")
    if not isinstance(held, dict):
        raise YieldError(f"{where}: no held-out Y")
    grid = _numbers(held.get("yield"), (size, size), f"{where} held-out Y")
    if np.any((grid < 0) | (grid > 1)):
        raise YieldError(f"{where}: a held-out Y lies outside 0 .. 1")
    counted = np.round(grid * counts["heldout"])
    if np.max(np.abs(counted - grid * counts["heldout"])) > 1e-6:
        raise YieldError(f"{where}: a held-out Y is no whole share of {counts['heldout']} samples")
    found = pair.get("models")
    if not isinstance(found, dict) or sorted(found) != sorted(MODEL_NAMES):
        raise YieldError(f"{where}: models must be {', '.join(MODEL_NAMES)}")
    for name in MODEL_NAMES:
        _check_model(name, found[name], f"{where} {name}")


def check_file(data, kit, where):
    """Refuse a yield file that is not whole."""
    if not isinstance(data, dict):
        raise YieldError(f"{where}: not a mapping")
    for key, value in (("generator", GENERATOR), ("kit", kit.short), ("corner", kit.corner), ("mode", MODE),
                       ("quantiles", list(fit.QUANTILES)), ("models", list(MODEL_NAMES))):
        if data.get(key) != value:
            raise YieldError(f"{where}: {key} is {data.get(key)!r}, not {value!r}")
    cells = data.get("cells")
    if not isinstance(cells, dict):
        raise YieldError(f"{where}: no cells")
    for name, entry in cells.items():
        place = f"{where} {name}"
        if not isinstance(entry, dict):
            raise YieldError(f"{place}: not a mapping")
        if not name.startswith(kit.prefix):
            raise YieldError(f"{place}: not a {kit.short} cell")
        for key, kind in (("counts", dict), ("run_seeds", dict), ("point", str), ("source_revision", str),
                          ("digests", dict), ("samples", dict), ("pairs", list)):
            if not isinstance(entry.get(key), kind):
                raise YieldError(f"{place}: '{key}' missing or not a {kind.__name__}")
        counts = entry["counts"]
        for run in ("fit", "heldout"):
            count = counts.get(run)
            if isinstance(count, bool) or not isinstance(count, int) or count < fit.MIN_SAMPLES:
                raise YieldError(f"{place}: {run} count {count!r} is not a count of at least {fit.MIN_SAMPLES}")
            if not isinstance(entry["samples"].get(run), str) or len(entry["samples"][run]) != 64:
                raise YieldError(f"{place}: no SHA-256 of the {run} samples table")
        if entry["run_seeds"] != {"fit": FIT_RUN, "heldout": HELDOUT_RUN}:
            raise YieldError(f"{place}: run seeds must be fit {FIT_RUN} and held-out {HELDOUT_RUN}")
        digest = entry["digests"]
        if not (isinstance(digest.get("models"), dict) and digest["models"]
                and all(isinstance(digest.get(key), str) for key in ("deck", "plan", "ngspice"))):
            raise YieldError(f"{place}: digests must name the models, the deck, the plan and ngspice")
        if not entry["pairs"]:
            raise YieldError(f"{place}: no pairs")
        keys = set()
        for pair in entry["pairs"]:
            _check_pair(pair, counts, place)
            key = (pair["arc"], pair["edge"], pair["state"])
            if key in keys:
                raise YieldError(f"{place}: pair {' '.join(key)} appears twice")
            keys.add(key)
    return data


def read_file(path, kit):
    return check_file(read_json(path, YieldError, f"run {GENERATOR}"), kit, str(path))


# Stale entries

def nominal_values(kit, cell_name, nominal):
    """The nominal stage's delay at the reference point of every arc edge and leakage of every state."""
    cell = nominal["cells"].get(cell_name)
    if cell is None:
        return None
    try:
        (point, (slew, load)), = montecarlo.sample_points(kit, "reference", lvf.nominal_grid(nominal)).items()
        own = read_cell(kit, cell_name)
    except (lvf.LvfError, CellError) as error:
        raise YieldError(str(error)) from None
    tables = {(arc["input"], arc["output"], arc.get("when", "")): arc for arc in cell["arcs"]}
    delays = {}
    for arc in own.arcs:
        table = tables.get((arc.input, arc.output, arc.when))
        if table is None:
            return None
        for edge in lvf.EDGES:
            try:
                delays[(arc_label(arc), edge)] = lvf.nominal_entry(table[f"cell_{edge}"], nominal, slew, load)
            except lvf.LvfError as error:
                raise YieldError(f"{cell_name} {arc_label(arc)} {edge} at the reference point {point}: "
                                 f"{error}") from None
    leakage = {entry["when"]: float(entry["power"]) for entry in cell["leakage"]}
    leakages = {}
    for vector, when in own.states():
        if when not in leakage:
            return None
        leakages[state_label(vector)] = leakage[when]
    return delays, leakages


def _differs(value, reference):
    return abs(value - reference) > NOMINAL_TOLERANCE * abs(reference)


def stale_reason(entry, cell_name, kit, nominal, current):
    """Why an entry no longer fits this build's nominal stage and files, or None."""
    for key, text in (("deck", "the sample deck template"), ("plan", "the sample deck's plan (montecarlo.py)"),
                      ("ngspice", "the ngspice version")):
        if entry["digests"].get(key) != current[key]:
            return f"{text} changed"
    changed = lvf.changed_models(entry["digests"]["models"], current["models"])
    if changed:
        return f"model files changed ({', '.join(changed)})"
    values = nominal_values(kit, cell_name, nominal)
    if values is None:
        return "the cell, an arc or a leakage state is not in the nominal results"
    delays, leakages = values
    keys = {(pair["arc"], pair["edge"], pair["state"]) for pair in entry["pairs"]}
    if keys != {(arc, edge, state) for arc, edge in delays for state in leakages}:
        return "its pairs are not the nominal stage's arc edges and leakage states"
    for pair in entry["pairs"]:
        delay, leakage = delays[(pair["arc"], pair["edge"])], leakages[pair["state"]]
        if _differs(pair["nominal"]["delay"], delay):
            return (f"nominal delay of {pair['arc']} {pair['edge']} is {delay:.7g} s, the entry was fitted "
                    f"about {pair['nominal']['delay']:.7g} s")
        if _differs(pair["nominal"]["leakage"], leakage):
            return (f"nominal leakage of {pair['state']} is {leakage:.7g} W, the entry was fitted about "
                    f"{pair['nominal']['leakage']:.7g} W")
    return None


# Release run

def _fit_task(d, p):
    record = fit.fit_pair(d, p)
    for model in record["models"].values():
        model.pop("errors", None)
    return record


def _model_entry(model):
    if "failure" in model:
        return {"failure": model["failure"]}
    return {"fit": model["fit"], "stderr": model["stderr"], "covariance": model["covariance"],
            "merit": {key: model["merit"][key] for key in MERIT}}


def _columns(frame, manifest, point):
    arcs = [column for column in frame.columns if column.startswith("delay:") and column.endswith(f":{point}")]
    states = [column for column in frame.columns if column.startswith("leakage:")]
    if not arcs or not states:
        raise YieldError(f"{manifest['cell']}: the samples have no delay at {point} or no leakage")
    return arcs, states


def _nominal(column, manifest, held_manifest):
    value = manifest["nominal"].get(column)
    other = held_manifest["nominal"].get(column)
    if value is None or other is None:
        raise YieldError(f"{manifest['cell']}: a run has no nominal {column}")
    if not value > 0:
        raise YieldError(f"{manifest['cell']}: nominal {column} is {value:.6g}, not positive")
    if abs(value - other) > RUN_TOLERANCE * abs(value):
        raise YieldError(f"{manifest['cell']}: nominal {column} is {value:.10g} in the fit run and "
                         f"{other:.10g} in the held-out run")
    return float(value)


def cell_entry(kit, short, build, nominal, current, revision, timing, workers):
    """Fit the four models to every pair of one cell's fit run and count its held-out Y."""
    name = kit.cell_name(short)
    runs = {}
    for run, seed in (("fit", FIT_RUN), ("heldout", HELDOUT_RUN)):
        try:
            runs[run] = read_table(table_folder(build, kit, MODE, seed, short))
        except SampleError as error:
            raise YieldError(str(error)) from None
    (frame, manifest), (held, held_manifest) = runs["fit"], runs["heldout"]
    try:
        point = reference_point(kit, lvf.nominal_grid(nominal))
    except lvf.LvfError as error:
        raise YieldError(str(error)) from None
    for where, found in (("fit", manifest), ("held-out", held_manifest)):
        if found["reference_point"] != point:
            raise YieldError(f"{name}: the {where} run's reference point is {found['reference_point']}, "
                             f"the kit's {point}")
        if found.get("plan") != current["plan"]:
            raise YieldError(f"{name}: the {where} run's samples were made by another deck plan; sample the "
                             f"cell again with make yield-release KITS={kit.short} YIELD_CELLS={short}")

    # check the run's nominal deck against the nominal stage
    values = nominal_values(kit, name, nominal)
    if values is None:
        raise YieldError(f"{name}: not whole in the nominal results")
    delays, leakages = values
    arcs, states = _columns(frame, manifest, point)
    references = {}
    for column in arcs + states:
        references[column] = _nominal(column, manifest, held_manifest)
        parts = column.split(":")
        stage = delays.get((parts[1], parts[2])) if parts[0] == "delay" else leakages.get(parts[1])
        if stage is None or _differs(references[column], stage):
            raise YieldError(f"{name} {column}: the run's nominal deck gives {references[column]:.7g}, "
                             f"the nominal stage {stage}")

    # fit every pair in worker processes
    tasks, keys = [], []
    for arc in arcs:
        for state in states:
            d = frame[arc].to_numpy(dtype=float) / references[arc]
            p = frame[state].to_numpy(dtype=float) / references[state]
            tasks.append((d, p))
            keys.append((arc, state))
    if workers > 1:
        with ProcessPoolExecutor(max_workers=min(workers, len(tasks))) as pool:
            records = list(pool.map(_fit_task, *zip(*tasks)))
    else:
        records = [_fit_task(*task) for task in tasks]

    pairs = []
    for (arc, state), (d, p), record in zip(keys, tasks, records):
        d0s, p0s = record["budgets"]["delay"], record["budgets"]["leakage"]
        held_d = held[arc].to_numpy(dtype=float) / references[arc]
        held_p = held[state].to_numpy(dtype=float) / references[state]
        _, label, edge, _ = arc.split(":")
        pairs.append({
            "arc": label, "edge": edge, "state": state.split(":", 1)[1],
            "nominal": {"delay": references[arc], "leakage": references[state]},
            "range": {"delay": [float(d.min()), float(d.max())], "leakage": [float(p.min()), float(p.max())]},
            "budgets": record["budgets"],
            "moments": {"delay": record["delay"], "log_leakage": record["log_leakage"],
                        "correlation": record["correlation"]},
            "models": {model: _model_entry(record["models"][model]) for model in MODEL_NAMES},
            "heldout": {"yield": fit.empirical_yield(held_d, held_p, d0s, p0s).tolist()},
        })
    return {"counts": {"fit": int(manifest["count"]), "heldout": int(held_manifest["count"])},
            "run_seeds": {"fit": FIT_RUN, "heldout": HELDOUT_RUN}, "point": point,
            "source_revision": revision, "samples_revision": manifest["source_revision"],
            "samples": {"fit": manifest["sha256"], "heldout": held_manifest["sha256"]},
            **timing, "digests": current, "pairs": pairs}


def run_release(kit, cells, build, count, path=None, workers=None, root=ROOT):
    """The both fit and held-out runs of each cell at count, fitted and merged into the yield file cell by cell."""
    workers = workers or workers_from_environment()
    path = Path(path) if path else yield_path(kit)
    release_build = Path(build) / RELEASE_BUILD
    nominal = lvf.read_nominal(build, kit)
    models.prepare(kit, release_build)
    current = digests(kit, release_build)
    data = read_file(path, kit) if path.exists() else empty_file(kit)
    failed = []
    for short in cells:
        name = kit.cell_name(short)
        entry = data["cells"].get(name)
        if (entry and entry["counts"] == {"fit": count, "heldout": count}
                and stale_reason(entry, name, kit, nominal, current) is None):
            print(f"{kit.short} {name}: yield entry of {count} samples a seed is current, skipped", flush=True)
            continue

        # refuse a dirty tree before each cell, since the revision names the code that made it
        revision = clean_revision(result_files(path.parent) + [path], YieldError, root)
        cpu, wall = lvf._cpu_seconds(), time.monotonic()
        try:
            for seed in (FIT_RUN, HELDOUT_RUN):
                montecarlo.run_stage(kit, [short], release_build, MODE, seed, count, workers=workers)
            timing = {"cpu_seconds": round(lvf._cpu_seconds() - cpu, 1)}
            entry = cell_entry(kit, short, release_build, nominal, current, revision, timing, workers)
        except (SampleError, YieldError, FitError) as error:
            failed.append(f"  {name}: {error}")
            print(f"{kit.short} {name}: FAILED, no entry written ({error})", flush=True)
            continue
        entry["cpu_seconds"] = round(lvf._cpu_seconds() - cpu, 1)
        entry["seconds"] = round(time.monotonic() - wall, 1)
        data["cells"][name] = entry
        data["cells"] = dict(sorted(data["cells"].items()))
        check_file(data, kit, str(path))
        lvf.write_file(path, data)
        unfitted = sum(1 for pair in entry["pairs"] for model in pair["models"].values() if "failure" in model)
        print(f"{kit.short} {name}: {len(entry['pairs'])} pairs, {unfitted} model fits failed, merged into "
              f"{path} ({entry['cpu_seconds']} CPU s, {entry['seconds']} s)", flush=True)
    if failed:
        raise YieldError(f"{kit.short}: {len(failed)} cells failed\n" + "\n".join(failed))
    return path


def check_stale(kit, build, path=None):
    """Problems with the committed yield file against this build's nominal stage and files."""
    path = Path(path) if path else yield_path(kit)
    if not path.exists():
        return []
    data = read_file(path, kit)
    nominal = lvf.read_nominal(build, kit)
    current = digests(kit, build)
    problems = []
    for name, entry in data["cells"].items():
        reason = stale_reason(entry, name, kit, nominal, current)
        if reason:
            problems.append(f"{name}: committed yield entry is stale ({reason}); renew it with "
                            f"make yield-release KITS={kit.short} YIELD_CELLS={name[len(kit.prefix):]}")
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pilot_skew.yields",
                                     description="the release both runs of each cell, fitted and committed cell by cell")
    parser.add_argument("command", choices=("release", "check", "convert-plan"))
    parser.add_argument("--kit", action="append", required=True)
    parser.add_argument("--cells", nargs="+", default=list(CELLS))
    parser.add_argument("--count", type=int)
    parser.add_argument("--build", default="build")
    parser.add_argument("--workers", type=int, default=workers_from_environment())
    options = parser.parse_args(argv)
    try:
        problems = []
        for name in options.kit:
            kit = get_kit(name)
            if options.command == "convert-plan":
                path = yield_path(kit)
                data = read_file(path, kit)
                converted = convert_plan(data, kit, git_source)
                check_file(data, kit, str(path))
                lvf.write_file(path, data)
                print(f"{kit.short}: plan digest converted in {len(converted)} entries of {path}", flush=True)
            elif options.command == "release":
                if options.count is None:
                    raise YieldError("the release run needs --count")
                run_release(kit, options.cells, options.build, options.count, workers=options.workers)
            else:
                found = check_stale(kit, options.build)
                problems += found
                for problem in found:
                    print(f"{kit.short} yield-check: {problem}", file=sys.stderr, flush=True)
        if problems:
            raise YieldError(f"{len(problems)} committed yield entries are stale")
    except (YieldError, KitError, lvf.LvfError, SampleError, FitError) as error:
        print(f"yields: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
