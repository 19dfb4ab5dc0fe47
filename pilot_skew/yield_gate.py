"""Release yield gate"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import brentq
from scipy.special import ndtri

from . import bounds, fit, lvf, pending, yields
from .density import FitError
from .kits import KitError, get_kit
from .project import ROOT, read_json, source_revision
from .yields import MODEL_NAMES, YieldError

GENERATOR = "make yield-bounds"
MISSES_GENERATOR = "make yield-record"
BOUNDS = ROOT / "doc" / "yield_bounds.json"
FALSE_ALARM = 1e-3
UNIT = "probability"
CLASSES = {cls.name: cls for cls in fit.MODELS}

# central differences of Y take this fraction of each parameter, or of its standard error when larger
STEP = 1e-5

# the normal quantile of power 0.99 beside the bound
POWER = 0.99
CHECK_TOLERANCE = 1e-9

# the row that must list a kit's recorded misses
PENDING_KEY = "pilot-skew:yield:{kit}"


def model_of(name, parameters):
    """The fitted model named name from its stored parameters."""
    try:
        return CLASSES[name](**{key: parameters[key] for key in CLASSES[name].PARAMETERS})
    except KeyError as error:
        raise YieldError(f"{name}: no parameter {error}") from None
    except FitError as error:
        raise YieldError(f"{name}: {error}") from None


def model_yield(name, parameters, d0s, p0s):
    """Y of a stored model on the budget grid, rows D0 and columns P0, by the current code."""
    try:
        grid = np.asarray(fit.yield_grid(model_of(name, parameters), d0s, p0s), dtype=float)
    except FitError as error:
        raise YieldError(f"{name}: {error}") from None
    if grid.shape != (len(d0s), len(p0s)) or not np.all(np.isfinite(grid)):
        raise YieldError(f"{name}: Y on the budget grid is not a finite {len(d0s)} x {len(p0s)} table")
    return grid


def pair_errors(pair):
    """Model Y less the held-out Y on the pair's grid, for each fitted model."""
    d0s, p0s = pair["budgets"]["delay"], pair["budgets"]["leakage"]
    held = np.asarray(pair["heldout"]["yield"], dtype=float)
    return {name: model_yield(name, model["fit"], d0s, p0s) - held
            for name, model in pair["models"].items() if "failure" not in model}


def gradient(name, parameters, covariance, d0s, p0s):
    """dY / d(parameter) on the budget grid by central differences, one-sided where a side cannot be evaluated."""
    names = CLASSES[name].PARAMETERS
    scales = np.sqrt(np.maximum(np.diag(np.asarray(covariance, dtype=float)), 0.0))
    rows = []
    for parameter, scale in zip(names, scales):
        step = STEP * max(abs(parameters[parameter]), scale)
        sides = []
        for sign in (1.0, -1.0):
            try:
                sides.append(model_yield(name, {**parameters, parameter: parameters[parameter] + sign * step},
                                         d0s, p0s))
            except YieldError:
                sides.append(None)
        if sides[0] is not None and sides[1] is not None:
            rows.append((sides[0] - sides[1]) / (2.0 * step))
        elif sides[0] is not None or sides[1] is not None:
            centre = model_yield(name, parameters, d0s, p0s)
            rows.append((sides[0] - centre) / step if sides[0] is not None else (centre - sides[1]) / step)
        else:
            raise YieldError(f"{name}: Y cannot be evaluated on either side of {parameter} = "
                             f"{parameters[parameter]:.6g}")
    return np.array(rows)


def standard_errors(name, model, d0s, p0s, held_count):
    """Standard error of the held-out Y error on the grid: the held-out binomial and the fit's covariance."""
    parameters = model["fit"]
    covariance = np.asarray(model["covariance"], dtype=float)
    centre = np.clip(model_yield(name, parameters, d0s, p0s), 0.0, 1.0)
    slope = gradient(name, parameters, covariance, d0s, p0s)
    fitted = np.einsum("iab,ij,jab->ab", slope, covariance, slope)
    if np.any(fitted < -1e-12):
        raise YieldError(f"{name}: covariance is not positive semidefinite (g' C g = {fitted.min():.3g})")
    return np.sqrt(centre * (1.0 - centre) / held_count + np.maximum(fitted, 0.0))


def normal_quantile(false_alarm, comparisons):
    """Two-sided normal quantile of a Bonferroni share of false_alarm, as the held-out bounds take it."""
    try:
        return bounds.normal_quantile(false_alarm, comparisons)
    except bounds.BoundsError as error:
        raise YieldError(str(error)) from None


def largest(items):
    """The (error, where) pair with the largest error; the first wins a tie."""
    try:
        return bounds.largest(items)
    except bounds.BoundsError as error:
        raise YieldError(str(error)) from None


def _place(kit, cell, pair, name=None):
    text = f"{kit.short} {cell[len(kit.prefix):]} {pair['arc']} {pair['edge']} / {pair['state']}"
    return f"{text} {name}" if name else text


# Smallest change caught

def rho_change(name, model, d0s, p0s, errors, bound, direction):
    """Smallest |change of rho| that moves Y on the grid past the bound with power 0.99, or None."""
    parameters = model["fit"]
    base = model_yield(name, parameters, d0s, p0s)
    margin = float(ndtri(POWER))
    limit = 0.999 - direction * parameters["rho"]

    def excess(change):
        try:
            moved = model_yield(name, {**parameters, "rho": parameters["rho"] + direction * change}, d0s, p0s)
        except YieldError:
            return -1.0
        return float(np.max(np.abs(moved - base) - margin * errors)) - bound

    if limit <= 0 or excess(limit) <= 0:
        return None
    return brentq(excess, 0.0, limit, xtol=1e-4)


def derive(kits, folder=yields.FOLDER):
    """The release Y class's bound from the committed models and counts; no held-out Y is read."""
    items, counts, cells, judged = [], {}, {}, 0
    per_pair = []
    for kit in kits:
        data = yields.read_file(yields.yield_path(kit, folder), kit)
        if not data["cells"]:
            raise YieldError(f"{kit.short}: the yield file holds no cell")
        held = yields_count(data, kit, "heldout")
        counts[kit.short] = {"fit": yields_count(data, kit, "fit"), "heldout": held}
        cells[kit.short] = sorted(data["cells"])
        for cell, entry in data["cells"].items():
            for pair in entry["pairs"]:
                d0s, p0s = pair["budgets"]["delay"], pair["budgets"]["leakage"]
                for name, model in pair["models"].items():
                    if "failure" in model:
                        continue
                    errors = standard_errors(name, model, d0s, p0s, held)
                    judged += errors.size
                    where = _place(kit, cell, pair, name)
                    items.append((float(errors.max()), where))
                    per_pair.append((kit, cell, pair, name, model, errors))
        print(f"{kit.short}: standard errors of {len(cells[kit.short])} cells", flush=True)
    z = normal_quantile(FALSE_ALARM, judged)
    error, where = largest(items)
    bound = z * error

    # find the smallest Y shift and rho change that the bound catches with power 0.99
    margin = float(ndtri(POWER))
    shifts = sorted(bound + margin * float(errors[2, 2]) for *_, errors in per_pair)
    changes = []
    for kit, cell, pair, name, model, errors in per_pair:
        d0s, p0s = pair["budgets"]["delay"], pair["budgets"]["leakage"]
        found = [rho_change(name, model, d0s, p0s, errors, bound, direction) for direction in (1.0, -1.0)]
        found = [value for value in found if value is not None]
        if found:
            changes.append((min(found), _place(kit, cell, pair, name)))
    smallest = min(changes) if changes else None
    return {"generator": GENERATOR, "source_revision": source_revision(), "false_alarm": FALSE_ALARM,
            "comparisons": judged, "normal_quantile": z, "cells": cells, "counts": counts,
            "class": {"bound": bound, "unit": UNIT, "largest_standard_error": error, "where": where},
            "power": {"level": POWER,
                      "median_shift_at_median_budget": float(np.median(shifts)),
                      "smallest_shift_at_median_budget": shifts[0],
                      "smallest_rho_change": None if smallest is None else
                      {"change": smallest[0], "where": smallest[1]},
                      "median_rho_change": float(np.median([value for value, _ in changes])) if changes else None,
                      "pairs_without_a_rho_change": len(per_pair) - len(changes)}}


def yields_count(data, kit, run):
    found = sorted({entry["counts"][run] for entry in data["cells"].values()})
    if len(found) != 1:
        raise YieldError(f"{kit.short}: {run} counts differ between cells ({found}); the bound takes one count a kit")
    return found[0]


def _positive(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise YieldError(f"{where}: {value!r} is not a positive finite number")
    return float(value)


def check_bounds(data, where="yield bounds"):
    """Refuse a bounds mapping that is not whole."""
    if not isinstance(data, dict):
        raise YieldError(f"{where}: not a mapping")
    for key in ("generator", "source_revision", "false_alarm", "comparisons", "normal_quantile", "cells",
                "counts", "class"):
        if key not in data:
            raise YieldError(f"{where}: no '{key}'")
    if data["generator"] != GENERATOR:
        raise YieldError(f"{where}: generator is {data['generator']!r}, not {GENERATOR!r}")
    z = normal_quantile(data["false_alarm"], data["comparisons"])
    if abs(_positive(data["normal_quantile"], f"{where} normal_quantile") - z) > CHECK_TOLERANCE * z:
        raise YieldError(f"{where}: normal_quantile is not that of its false alarm and comparisons")
    entry = data["class"]
    if not isinstance(entry, dict):
        raise YieldError(f"{where}: class is not a mapping")
    bound = _positive(entry.get("bound"), f"{where} bound")
    error = _positive(entry.get("largest_standard_error"), f"{where} largest_standard_error")
    if abs(bound - z * error) > CHECK_TOLERANCE * bound:
        raise YieldError(f"{where}: bound {bound} is not {z:.6g} times {error}")
    for key in ("cells", "counts"):
        if not isinstance(data[key], dict) or not data[key]:
            raise YieldError(f"{where}: {key} must map each kit")
    if sorted(data["cells"]) != sorted(data["counts"]):
        raise YieldError(f"{where}: cells and counts must name the same kits")
    for kit, counts in data["counts"].items():
        for run in ("fit", "heldout"):
            value = counts.get(run) if isinstance(counts, dict) else None
            if isinstance(value, bool) or not isinstance(value, int) or value < fit.MIN_SAMPLES:
                raise YieldError(f"{where} counts {kit}: {run} {value!r} is not a count")
    return data


def read_bounds(path=BOUNDS):
    return check_bounds(read_json(path, YieldError, "run make yield-bounds"), str(path))


# Misses

def misses_path(kit, folder=yields.FOLDER):
    return Path(folder) / f"{kit.short}_{kit.corner}_misses.json"


def empty_misses(kit):
    return {"generator": MISSES_GENERATOR, "kit": kit.short, "corner": kit.corner, "misses": []}


def check_misses(data, kit, where):
    if not isinstance(data, dict):
        raise YieldError(f"{where}: not a mapping")
    for key, value in (("generator", MISSES_GENERATOR), ("kit", kit.short), ("corner", kit.corner)):
        if data.get(key) != value:
            raise YieldError(f"{where}: {key} is {data.get(key)!r}, not {value!r}")
    if not isinstance(data.get("misses"), list):
        raise YieldError(f"{where}: no list of misses")
    seen = set()
    for number, miss in enumerate(data["misses"], 1):
        place = f"{where} miss {number}"
        if not isinstance(miss, dict):
            raise YieldError(f"{place}: not a mapping")
        for key in ("cell", "arc", "edge", "state", "model", "revision", "bounds_revision"):
            if not isinstance(miss.get(key), str) or not miss[key]:
                raise YieldError(f"{place}: '{key}' missing or not text")
        if miss["model"] not in MODEL_NAMES:
            raise YieldError(f"{place}: model {miss['model']!r} is not one of {', '.join(MODEL_NAMES)}")
        if not miss["cell"].startswith(kit.prefix):
            raise YieldError(f"{place}: {miss['cell']} is not a {kit.short} cell")
        for key in ("error", "bound"):
            value = miss.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise YieldError(f"{place}: {key} {value!r} is not a number")
        key = (miss["cell"], miss["arc"], miss["edge"], miss["state"], miss["model"])
        if key in seen:
            raise YieldError(f"{place}: {' '.join(key)} appears twice")
        seen.add(key)
    return data


def read_misses(kit, folder=yields.FOLDER):
    path = misses_path(kit, folder)
    if not path.exists():
        return empty_misses(kit)
    return check_misses(read_json(path, YieldError), kit, str(path))


def missed_models(record):
    """{(cell, arc, edge, state): {model: error}} of a kit's recorded misses."""
    found = {}
    for miss in record["misses"]:
        found.setdefault((miss["cell"], miss["arc"], miss["edge"], miss["state"]), {})[miss["model"]] = miss["error"]
    return found


# Gate

def judge(kit, data, bound):
    """Every fitted model's worst Y error on each pair, and those past the bound."""
    judged = []
    for cell, entry in data["cells"].items():
        for pair in entry["pairs"]:
            errors = pair_errors(pair)
            for name, grid in errors.items():
                index = np.unravel_index(int(np.argmax(np.abs(grid))), grid.shape)
                value = float(grid[index])
                judged.append({"cell": cell, "arc": pair["arc"], "edge": pair["edge"], "state": pair["state"],
                               "model": name, "error": value, "pass": abs(value) <= bound,
                               "d0_quantile": fit.QUANTILES[index[0]], "p0_quantile": fit.QUANTILES[index[1]]})
    return judged


def worst(judged):
    """The judged item with the largest |error|; the first wins a tie."""
    best = None
    for item in judged:
        if not math.isfinite(item["error"]):
            raise YieldError(f"{item['cell']} {item['arc']}: error is not a finite number")
        if best is None or abs(item["error"]) > abs(best["error"]):
            best = item
    if best is None:
        raise YieldError("nothing to judge")
    return best


def item_text(kit, item):
    return (f"{kit.short} release yield {item['cell']} {item['arc']} {item['edge']} / {item['state']} "
            f"{item['model']} error {item['error']:+.3g} at D0 q{item['d0_quantile']:g} P0 q{item['p0_quantile']:g}")


def run_gate(kit, build, bounds_path=BOUNDS, folder=yields.FOLDER, record=False, pending_path=None):
    """Judge every committed model's Y, recomputed by the current code, against the committed held-out Y."""
    bounds = read_bounds(bounds_path)
    data = yields.read_file(yields.yield_path(kit, folder), kit)
    if sorted(data["cells"]) != sorted(bounds["cells"].get(kit.short, [])):
        raise YieldError(f"{kit.short}: the yield file's cells differ from the bounds' cells; run make yield-bounds")
    for run in ("fit", "heldout"):
        if yields_count(data, kit, run) != bounds["counts"][kit.short][run]:
            raise YieldError(f"{kit.short}: {run} count {yields_count(data, kit, run)} differs from the bounds' "
                             f"{bounds['counts'][kit.short][run]}; run make yield-bounds")
    problems = yields.check_stale(kit, build, yields.yield_path(kit, folder))
    if problems:
        raise YieldError(f"{kit.short}: " + "; ".join(problems))
    bound = bounds["class"]["bound"]
    judged = judge(kit, data, bound)
    known = missed_models(read_misses(kit, folder))
    misses = [item for item in judged if not item["pass"]]
    unlisted = [item for item in misses
                if item["model"] not in known.get((item["cell"], item["arc"], item["edge"], item["state"]), {})]
    missing = {(item["cell"], item["arc"], item["edge"], item["state"], item["model"]) for item in misses}
    settled = [f"{' '.join(key[:2])} {key[2]} / {key[3]} {model}" for key, models in known.items()
               for model in models if (*key, model) not in missing]
    for item in misses:
        print(("listed miss: " if item not in unlisted else "FAIL ") + item_text(kit, item), flush=True)
    top = worst(judged)
    print(f"{kit.short} release yield gate: {len(judged)} pair models judged against bound {bound:.4g}, "
          f"{len(misses)} past it ({len(misses) - len(unlisted)} listed), worst {item_text(kit, top)}", flush=True)

    if record and unlisted:
        record_misses(kit, unlisted, bounds, folder)
        print(f"{kit.short}: recorded {len(unlisted)} misses in {misses_path(kit, folder)}", flush=True)
        unlisted = []
    rows = pending.read_rows(Path(pending_path or ROOT / "signoff" / "pending").read_text())
    key = PENDING_KEY.format(kit=kit.short)
    problems = [f"FAIL {item_text(kit, item)} beyond {bound:.3g}" for item in unlisted]
    problems += [f"the record lists {text}, which no longer misses; remove it" for text in settled]
    if (known or misses) and key not in {row for row, _ in rows}:
        problems.append(f"signoff/pending has no row {key} for the listed misses")
    if not known and not misses and key in {row for row, _ in rows}:
        problems.append(f"signoff/pending row {key} stands, but no model misses")
    if problems:
        raise YieldError(f"{kit.short}: release yield gate failed\n" + "\n".join(f"  {text}" for text in problems))
    return judged


def record_misses(kit, items, bounds, folder=yields.FOLDER):
    record = read_misses(kit, folder)
    for item in items:
        record["misses"].append({"cell": item["cell"], "arc": item["arc"], "edge": item["edge"],
                                 "state": item["state"], "model": item["model"], "error": item["error"],
                                 "bound": bounds["class"]["bound"], "revision": source_revision(),
                                 "bounds_revision": bounds["source_revision"]})
    check_misses(record, kit, str(misses_path(kit, folder)))
    lvf.write_file(misses_path(kit, folder), record)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pilot_skew.yield_gate",
                                     description="the release Y gate and its bound")
    parser.add_argument("command", choices=("gate", "bounds", "record"))
    parser.add_argument("--kit", action="append", required=True)
    parser.add_argument("--build", default="build")
    parser.add_argument("--bounds", default=str(BOUNDS))
    options = parser.parse_args(argv)
    try:
        kits = [get_kit(name) for name in options.kit]
        if options.command == "bounds":
            data = check_bounds(derive(kits), "derived yield bounds")
            lvf.write_file(options.bounds, data)
            print(f"wrote {options.bounds}: bound {data['class']['bound']:.4g} {UNIT} from the largest standard "
                  f"error {data['class']['largest_standard_error']:.4g} at {data['class']['where']}, "
                  f"{data['comparisons']} comparisons", flush=True)
            return 0
        failed = []
        for kit in kits:
            try:
                run_gate(kit, options.build, options.bounds, record=options.command == "record")
            except YieldError as error:
                print(f"yield gate: {error}", file=sys.stderr, flush=True)
                failed.append(kit.short)
        if failed:
            return 1
    except (YieldError, KitError, lvf.LvfError, pending.PendingError) as error:
        print(f"yield gate: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
