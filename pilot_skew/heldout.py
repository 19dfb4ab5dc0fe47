"""Held-out gates"""

import json
import math
from pathlib import Path

import numpy as np

from . import gates, lvf, sentinels
from .bounds import BoundsError, read_bounds
from .cells import CellError, read_cell
from .chain import ChainError, Table, find_arc, read_library
from .fit import fit_folder
from .gates import GateError
from .liberty import LVF_GROUPS, NANOSECOND, PICOFARAD
from .montecarlo import (FIT_RUN, HELDOUT_RUN, SampleError, read_table, reference_point, sample_points,
                         table_folder)
from .nominal import arc_label
from .project import ROOT, read_json, source_revision
from .sigma import LvfError, fit_split_normal, sigmas

BOUNDS = ROOT / "doc" / "bounds.json"
EDGES = ("rise", "fall")
SIDES = ("early", "late")
LIBRARIES = ("", "_sample")
YIELD_MODES = tuple(gates.YIELD_CLASSES)
YIELD_NAMES = tuple(gates.YIELD_CLASSES.values())

# the runs whose counts a bound was derived at, and the release LVF run
RUNS = {"mismatch_fit": ("mismatch", FIT_RUN), "mismatch_heldout": ("mismatch", HELDOUT_RUN),
        "both_fit": ("both", FIT_RUN), "both_heldout": ("both", HELDOUT_RUN)}
COUNTS = tuple(RUNS) + ("release",)
RERUN = "the bounds hold only at the counts and cells they were derived at, so run make bounds"

# the library's nominal tables against the held-out run's own nominal deck
LIBRARY_TOLERANCE = 1e-6

# the fit and held-out runs read the same nominal deck
RUN_TOLERANCE = 1e-9


class HeldoutError(Exception):
    pass


# Bounds

def _read_bounds(path):
    """The bounds file as bounds.read_bounds checks it."""
    try:
        return read_bounds(path)
    except BoundsError as error:
        raise HeldoutError(str(error)) from None


def check_counts(bounds, kit, cells, counts):
    """Refuse to judge runs whose cells or counts differ from the bounds'.

    counts maps (cell, run name) to the samples of that run, with run names as
    in COUNTS.
    """
    wanted = sorted(kit.cell_name(cell) for cell in bounds["cells"])
    given = sorted(kit.cell_name(cell) for cell in cells)
    if given != wanted:
        raise HeldoutError(f"{kit.short}: cells {', '.join(given)} differ from the bounds' cells "
                           f"{', '.join(wanted)}; {RERUN}")
    expected = bounds["counts"].get(kit.short)
    if expected is None:
        raise HeldoutError(f"the bounds give no counts for {kit.short}; {RERUN}")
    problems = [f"  {cell} {name}: {count} samples, the bounds' {expected[name]}"
                for (cell, name), count in sorted(counts.items()) if count != expected[name]]
    missing = [f"  {kit.cell_name(cell)} {name}: no count" for cell in cells for name in COUNTS
               if (kit.cell_name(cell), name) not in counts]
    if problems or missing:
        raise HeldoutError(f"{kit.short}: counts differ from the bounds'; {RERUN}\n"
                           + "\n".join(problems + missing))


# Runs

def _number(value, where, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise HeldoutError(f"{where}: {value!r} is not a finite number")
    if positive and value <= 0:
        raise HeldoutError(f"{where}: {value!r} is not positive")
    return float(value)


def _check_manifest(manifest, where):
    points = manifest.get("points")
    if not isinstance(points, dict) or not points:
        raise HeldoutError(f"{where}: the manifest has no points")
    for name, value in points.items():
        if not (isinstance(value, list) and len(value) == 2):
            raise HeldoutError(f"{where}: point {name} is not [slew, load]")
        for number in value:
            _number(number, f"{where} point {name}", positive=True)
    nominal = manifest.get("nominal")
    if not isinstance(nominal, dict) or not nominal:
        raise HeldoutError(f"{where}: the manifest has no nominal values")
    for column, value in nominal.items():
        _number(value, f"{where} nominal {column}")
    if manifest.get("reference_point") not in points:
        raise HeldoutError(f"{where}: reference point {manifest.get('reference_point')!r} is not among its points")


def read_run(build, kit, mode, run_seed, cell):
    """Samples and manifest of one run of one cell, refused unless whole."""
    short = kit.cell_name(cell)[len(kit.prefix):]
    folder = table_folder(build, kit, mode, run_seed, short)
    try:
        frame, manifest = read_table(folder)
    except SampleError as error:
        raise HeldoutError(str(error)) from None
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        raise HeldoutError(f"{folder}: garbled samples or manifest ({error!r})") from None
    expected = {"kit": kit.short, "corner": kit.corner, "cell": kit.cell_name(cell), "mode": mode,
                "run_seed": run_seed}
    for key, value in expected.items():
        if manifest.get(key) != value:
            raise HeldoutError(f"{folder}: manifest {key} is {manifest.get(key)!r}, not {value!r}")
    _check_manifest(manifest, str(folder))
    return frame, manifest


def heldout_points(kit, manifest, grid, where):
    """The held-out run's points, exactly the LVF template's and the points between them.

    Returns every point by name as (slew, load) and the names of the template's.
    """
    template = sample_points(kit, "lvf", grid)
    expected = {**template, **sample_points(kit, "between", grid)}
    found = manifest["points"]
    if sorted(found) != sorted(expected):
        raise HeldoutError(f"{where}: points {sorted(found)} are not the LVF and between points "
                           f"{sorted(expected)}")
    for name, value in expected.items():
        if not all(math.isclose(got, want, rel_tol=RUN_TOLERANCE) for got, want in zip(found[name], value)):
            raise HeldoutError(f"{where}: point {name} is at {found[name]}, the grid puts it at {list(value)}")
    return {name: tuple(found[name]) for name in expected}, list(template)


def release_counts(path, kit, cells, grid):
    """Samples of each sampled cell's committed LVF entry."""
    try:
        data = lvf.read_file(path, kit, grid)
    except LvfError as error:
        raise HeldoutError(str(error)) from None
    counts = {}
    for cell in cells:
        entry = data["cells"].get(kit.cell_name(cell))
        if entry is None:
            raise HeldoutError(f"{path}: no LVF entry for {kit.cell_name(cell)}, so its release count is unknown")
        counts[kit.cell_name(cell)] = entry["count"]
    return counts


# LVF gate

def _si(table):
    return Table(tuple(value / NANOSECOND for value in table.slews),
                 tuple(value / PICOFARAD for value in table.loads),
                 tuple(tuple(value / NANOSECOND for value in row) for row in table.values))


def library_arc(library_cell, arc, where):
    """The one library arc with the cell arc's pins and an equivalent when."""
    try:
        return find_arc(library_cell, arc.input, arc.output, arc.when)
    except ChainError as error:
        raise HeldoutError(f"{where}: {error}") from None


def arc_tables(library_arc, where):
    """Nominal, early and late tables in SI units by (quantity, edge), or None for an arc without LVF."""
    present = [(group, side) in library_arc.sigmas for groups in LVF_GROUPS.values()
               for group in groups.values() for side in SIDES]
    if not any(present):
        return None
    if not all(present):
        raise HeldoutError(f"{where}: the library holds only {sum(present)} of its {len(present)} ocv_sigma tables")
    tables = {}
    for quantity, groups in lvf.QUANTITIES.items():
        for edge, group in groups.items():
            if group not in library_arc.tables:
                raise HeldoutError(f"{where}: the library has no {group} table")
            sigma = LVF_GROUPS[quantity][edge]
            tables[(quantity, edge)] = {"nominal": _si(library_arc.tables[group]),
                                        **{side: _si(library_arc.sigmas[(sigma, side)]) for side in SIDES}}
    return tables


def _library_position(values, value):
    """The position of a value on one axis of a library table's index, or None."""
    found = [position for position, known in enumerate(values)
             if math.isclose(known, value, rel_tol=LIBRARY_TOLERANCE)]
    return found[0] if len(found) == 1 else None


def _check_nominal(library_arc, label, manifest, points, template, where):
    """The library's nominal tables at every LVF template point against the held-out run's nominal deck.

    Each point is found on the library's index by its slew and load, which
    the index may hold at other positions than the point's name gives.
    """
    for quantity, groups in lvf.QUANTITIES.items():
        for edge, group in groups.items():
            if group not in library_arc.tables:
                raise HeldoutError(f"{where}: the library has no {group} table")
            table = _si(library_arc.tables[group])
            for point in template:
                column = f"{quantity}:{label}:{edge}:{point}"
                if column not in manifest["nominal"]:
                    raise HeldoutError(f"{where}: the held-out run has no nominal {column}")
                slew, load = points[point]
                row, place = _library_position(table.slews, slew), _library_position(table.loads, load)
                if row is None or place is None:
                    raise HeldoutError(f"{where}: the library's {group} index has no point {point} "
                                       f"({slew:.6g} s, {load:.6g} F)")
                try:
                    reference = table.values[row][place]
                except IndexError:
                    raise HeldoutError(f"{where}: the library's {group} table is smaller than its index") from None
                own = manifest["nominal"][column]
                if abs(own - reference) > LIBRARY_TOLERANCE * abs(reference):
                    raise HeldoutError(f"{where} {column}: the library gives {reference:.7g}, the held-out run's "
                                       f"nominal deck {own:.7g}, so the library and the run disagree")


def judge_lvf(kit, cell, library_cell, frame, manifest, points, template, library):
    """Quantile errors and scales of every arc, edge and quantity of one cell in one library.

    cell is the cell as read_cell gives it, library_cell the library's (chain.Cell),
    frame and manifest the held-out run, points every judged point by name as
    (slew, load) and template the names of those on the LVF template. Returns
    the judged items by class, as (value, label), the arcs not judged and the
    written sigma pairs at the template points.
    """
    items = {name: [] for name in gates.LVF_CLASSES}
    not_judged, pairs = [], []
    for arc in cell.arcs:
        label = arc_label(arc)
        where = f"{kit.short} {library} {cell.name} {label}"
        found = library_arc(library_cell, arc, where)
        _check_nominal(found, label, manifest, points, template, where)
        tables = arc_tables(found, where)
        if tables is None:
            not_judged.append({"kit": kit.short, "library": library, "cell": cell.name, "arc": label,
                               "reason": "not judged (no LVF)"})
            continue
        for edge in EDGES:
            for quantity in lvf.QUANTITIES:
                samples = {}
                for point in points:
                    column = f"{quantity}:{label}:{edge}:{point}"
                    if column not in frame.columns:
                        raise HeldoutError(f"{where}: the held-out samples have no column {column}")
                    samples[point] = frame[column].to_numpy(dtype=float)
                try:
                    result = gates.judge_points(tables[(quantity, edge)], samples, points)
                except (GateError, ValueError, TypeError) as error:
                    raise HeldoutError(f"{where} {edge} {quantity}: {error}") from None
                base = {"kit": kit.short, "library": library, "cell": cell.name, "arc": label, "edge": edge,
                        "quantity": quantity}
                for row, point in enumerate(result["points"]):
                    for column, level in enumerate(result["levels"]):
                        items[f"{quantity}_quantile"].append(
                            (float(result["errors"][row][column]), {**base, "point": point, "level": level}))
                items[f"{quantity}_scale"].append((float(result["scale"]), base))

                # keep the template points' sigma pairs for the swap sentinel
                for row, point in enumerate(result["points"]):
                    if point in template:
                        column = f"{quantity}:{label}:{edge}:{point}"
                        pairs.append({"early": float(result["early"][row]), "late": float(result["late"][row]),
                                      "run": f"{cell.name} mismatch", "column": column, "source": library,
                                      "label": f"{library} {cell.name} {column}"})
    return items, not_judged, pairs


# Y gate

def _pair_key(pair, where):
    if not isinstance(pair, dict):
        raise HeldoutError(f"{where}: a pair is not a mapping")
    for key in ("arc", "edge", "state"):
        if not isinstance(pair.get(key), str):
            raise HeldoutError(f"{where}: a pair has no {key}")
    return pair["arc"], pair["edge"], pair["state"]


def _budgets(pair, where):
    budgets = pair.get("budgets")
    if not isinstance(budgets, dict):
        raise HeldoutError(f"{where}: no budgets")
    lists = []
    for key in ("quantiles", "delay", "leakage"):
        values = budgets.get(key)
        if not isinstance(values, list) or not values:
            raise HeldoutError(f"{where}: budgets {key} is not a list")
        lists.append([_number(value, f"{where} budgets {key}") for value in values])
    quantiles, d0s, p0s = lists
    if not len(quantiles) == len(d0s) == len(p0s):
        raise HeldoutError(f"{where}: {len(quantiles)} budget quantiles for {len(d0s)} D0 and {len(p0s)} P0")
    return quantiles, d0s, p0s


def _normalised(column, frame, manifest, fit_manifest, where):
    """Held-out values of one column over its nominal, which both runs must share."""
    if column not in frame.columns:
        raise HeldoutError(f"{where}: the held-out samples have no column {column}")
    own = manifest["nominal"].get(column)
    fitted = fit_manifest["nominal"].get(column)
    if own is None or fitted is None:
        raise HeldoutError(f"{where}: the {'held-out' if own is None else 'fit'} run has no nominal {column}")
    if not own > 0:
        raise HeldoutError(f"{where}: nominal {column} is {own:.6g}, not positive")
    if abs(own - fitted) > RUN_TOLERANCE * abs(fitted):
        raise HeldoutError(f"{where}: nominal {column} is {own:.10g} in the held-out run and {fitted:.10g} "
                           f"in the fit run")
    return frame[column].to_numpy(dtype=float) / own


def judge_yield(kit, cell_name, mode, fit_data, fit_manifest, frame, manifest):
    """Y errors of the project's model for every pair of one cell's fit file in one mode.

    fit_data is the fit file, fit_manifest the fit run's manifest, and frame and
    manifest the held-out run. Returns the judged items as (value, label) and
    the pairs whose model was not fitted.
    """
    where = f"{kit.short} {mode} {cell_name}"
    if not isinstance(fit_data, dict):
        raise HeldoutError(f"{where}: the fit file is not a mapping")
    expected = {"kit": kit.short, "cell": cell_name, "mode": mode, "run_seed": FIT_RUN,
                "count": fit_manifest["count"], "point": manifest["reference_point"]}
    for key, value in expected.items():
        if fit_data.get(key) != value:
            raise HeldoutError(f"{where}: the fit file's {key} is {fit_data.get(key)!r}, not {value!r}")
    if fit_manifest["reference_point"] != manifest["reference_point"]:
        raise HeldoutError(f"{where}: the fit run's reference point {fit_manifest['reference_point']} is not "
                           f"the held-out run's {manifest['reference_point']}")
    point = manifest["reference_point"]
    pairs = fit_data.get("pairs")
    if not isinstance(pairs, list) or not pairs:
        raise HeldoutError(f"{where}: the fit file has no pairs")

    # every delay column at the reference point against every leakage state, once
    arcs = [column.split(":")[1:3] for column in frame.columns
            if column.startswith("delay:") and column.split(":")[-1] == point]
    states = [column.split(":", 1)[1] for column in frame.columns if column.startswith("leakage:")]
    wanted = sorted((arc, edge, state) for arc, edge in arcs for state in states)
    keys = [_pair_key(pair, where) for pair in pairs]
    if sorted(keys) != wanted:
        missing, extra = sorted(set(wanted) - set(keys)), sorted(set(keys) - set(wanted))
        raise HeldoutError(f"{where}: the fit file's pairs are not the held-out run's (missing {missing}, "
                           f"unknown {extra}, {len(keys) - len(set(keys))} repeated)")

    items, not_judged = [], []
    for (arc, edge, state), pair in zip(keys, pairs):
        here = f"{where} {arc} {edge} / {state}"
        model = pair.get("models", {}).get(gates.YIELD_MODEL) if isinstance(pair.get("models"), dict) else None
        if not isinstance(model, dict):
            raise HeldoutError(f"{here}: the fit file has no {gates.YIELD_MODEL} model")
        if "failure" in model:
            not_judged.append({"kit": kit.short, "mode": mode, "cell": cell_name, "arc": arc, "edge": edge,
                               "state": state, "reason": f"{gates.YIELD_MODEL} not fitted: {model['failure']}"})
            continue
        if "yield_model" not in model:
            raise HeldoutError(f"{here}: the {gates.YIELD_MODEL} model has no yield_model")
        quantiles, d0s, p0s = _budgets(pair, here)
        d = _normalised(f"delay:{arc}:{edge}:{point}", frame, manifest, fit_manifest, here)
        p = _normalised(f"leakage:{state}", frame, manifest, fit_manifest, here)
        try:
            errors = gates.yield_errors(model["yield_model"], d, p, d0s, p0s)
        except (GateError, ValueError, TypeError) as error:
            raise HeldoutError(f"{here}: {error}") from None
        base = {"kit": kit.short, "mode": mode, "cell": cell_name, "arc": arc, "edge": edge, "state": state}
        for row, d0 in enumerate(d0s):
            for column, p0 in enumerate(p0s):
                items.append((float(errors[row][column]),
                              {**base, "d0": d0, "d0_quantile": quantiles[row], "p0": p0,
                               "p0_quantile": quantiles[column]}))
    return items, not_judged


# Sentinels

def both_pairs(name, frame, manifest):
    """Sigma pairs of the both fit run's delays over their nominal, and the columns whose fit failed."""
    pairs, left_out = [], []
    for column in frame.columns:
        if not column.startswith("delay:"):
            continue
        where = f"{name} both fit run {column}"
        values = _normalised(column, frame, manifest, manifest, where)
        try:
            early, late = sigmas(fit_split_normal(values), 1.0)
        except LvfError as error:
            left_out.append(f"{column}: {error}")
            continue
        pairs.append({"early": early, "late": late, "run": f"{name} both", "column": column, "source": "both",
                      "label": f"both {name} {column}"})
    return pairs, left_out


def held_out_runs(names, runs, pairs):
    """The held-out rows of every column that a pair names, by run, the both runs over their nominal."""
    found = {}
    for name in names:
        for kind, run in (("mismatch", "mismatch_heldout"), ("both", "both_heldout")):
            columns = sorted({pair["column"] for pair in pairs if pair["run"] == f"{name} {kind}"})
            if not columns:
                continue
            frame, manifest = runs[(name, run)]
            where = f"{name} {run}"
            values = []
            for column in columns:
                if kind == "both":
                    values.append(_normalised(column, frame, manifest, runs[(name, "both_fit")][1], where))
                elif column not in frame.columns:
                    raise HeldoutError(f"{where}: the held-out samples have no column {column}")
                else:
                    values.append(frame[column].to_numpy(dtype=float))
            found[f"{name} {kind}"] = (columns, np.column_stack(values))
    return found


def swap_sentinel(kit, names, runs, library_pairs):
    """The pooled asymmetry of every written sigma pair of both libraries and the both fit runs."""
    pairs, left_out = list(library_pairs), []
    for name in names:
        found, lost = both_pairs(name, *runs[(name, "both_fit")])
        pairs += found
        left_out += [f"{name} {item}" for item in lost]
    try:
        result = sentinels.swap_statistic(pairs, sentinels.held_out_asymmetries(held_out_runs(names, runs, pairs)))
    except GateError as error:
        raise HeldoutError(f"{kit.short} swap sentinel: {error}") from None
    passed = sentinels.swap_verdict(result)
    sources = ", ".join(f"{source} {sum(1 for pair in pairs if pair['source'] == source)}"
                        for source in ("main", "sample", "both"))
    text = (f"{kit.short} swap sentinel z {result['z']:+.3g} (pooled asymmetry {result['statistic']:.4g}, "
            f"error {result['standard_error']:.4g}) over {result['pairs']} sigma pairs ({sources})")
    if not passed:
        text = (f"FAIL {text} below -{sentinels.SWAP_THRESHOLD:.3g}: the written late less early sigmas "
                "oppose the held-out quantile asymmetry")
    return {**result, "threshold": -sentinels.SWAP_THRESHOLD, "pass": passed, "left_out": left_out,
            "text": text}


def leakage_sentinel(kit, names, runs, build):
    """Split normal Y at the leakage-tail budget of the widest state against the both held-out run."""
    spreads = []
    for name in names:
        frame, manifest = runs[(name, "both_fit")]
        for column in frame.columns:
            if column.startswith("leakage:"):
                values = _normalised(column, frame, manifest, manifest, f"{name} both fit run")
                try:
                    spreads.append((sentinels.log_spread(values, f"{name} {column}"), (name, column)))
                except GateError as error:
                    raise HeldoutError(f"{kit.short} linear-leakage sentinel: {error}") from None
    try:
        spread, (name, column) = sentinels.widest(spreads)
    except GateError as error:
        raise HeldoutError(f"{kit.short} linear-leakage sentinel: {error}") from None
    state = column.split(":", 1)[1]
    where = f"{kit.short} linear-leakage sentinel {name} {state}"
    fit_frame, fit_manifest = runs[(name, "both_fit")]
    frame, manifest = runs[(name, "both_heldout")]
    p0 = sentinels.tail_budget(_normalised(column, fit_frame, fit_manifest, fit_manifest, where))
    held = _normalised(column, frame, manifest, fit_manifest, where)

    # every pair of the state, each of which must have the project's model
    short = name[len(kit.prefix):]
    fit_data = read_json(fit_folder(build, kit, "both", FIT_RUN) / f"{short}.json", HeldoutError,
                         "run the fit stage first")
    chosen = [(f"{pair.get('arc')} {pair.get('edge')}", (pair.get("models") or {}).get(gates.YIELD_MODEL))
              for pair in fit_data.get("pairs") or [] if isinstance(pair, dict) and pair.get("state") == state]
    if not chosen:
        raise HeldoutError(f"{where}: the both fit file has no pair of the state")
    base = {"cell": name, "state": state, "spread": spread, "p0": p0, "false_alarm": sentinels.FALSE_ALARM}
    try:
        yields, errors, unfitted = sentinels.tail_yields(chosen, p0)
        if unfitted:
            text = (f"FAIL {where}: {len(unfitted)} of {len(chosen)} pairs have no {gates.YIELD_MODEL} fit, so the "
                    f"tail Y cannot be judged ({unfitted[0]})")
            return {**base, "pass": False, "unfitted": unfitted, "text": text}
        result = sentinels.leakage_statistic(yields, errors, held, p0)
    except GateError as error:
        raise HeldoutError(f"{where}: {error}") from None
    passed = sentinels.leakage_verdict(result)
    text = (f"{where} (ln P spread {spread:.3g}): model Y {result['model']:.4g} (fit error "
            f"{result['fit_error']:.3g}), held-out {result['below']} of {result['held_out_count']} at P0 {p0:.4g} "
            f"(q{sentinels.TAIL_QUANTILE:g}), two-sided probability {result['probability']:.3g}, z {result['z']:+.3g}")
    if not passed:
        text = f"FAIL {text}, below {sentinels.FALSE_ALARM:g}"
    return {**base, **result, "pass": passed, "unfitted": [], "text": text}


# Results

def describe(name, label):
    """One line naming where a judged value was found."""
    if name in YIELD_NAMES:
        return (f"{label['kit']} {label['mode']} {label['cell']} {label['arc']} {label['edge']} {label['state']} "
                f"yield at D0 {label['d0']:.4g} (q{label['d0_quantile']:g}) P0 {label['p0']:.4g} "
                f"(q{label['p0_quantile']:g})")
    text = f"{label['kit']} {label['library']} {label['cell']} {label['arc']} {label['edge']} {label['quantity']}"
    if name.endswith("_scale"):
        return f"{text} scale"
    return f"{text} quantile at {label['point']} k={label['level']:+g}"


def value_text(name, value):
    if name.endswith("_scale"):
        return f"ln {value:.3g}"
    if name in YIELD_NAMES:
        return f"error {value:+.3g}"
    return f"error {value:+.3g} sigma"


def summarise(items, bounds, names=gates.CLASSES):
    """Worst value, count and misses of each class; a class with nothing judged fails."""
    summary, misses = {}, []
    for name in names:
        found = items.get(name) or []
        if not found:
            raise HeldoutError(f"class {name}: nothing was judged")
        bound = bounds["classes"][name]["bound"]
        try:
            value, label = gates.worst(found)
        except GateError as error:
            raise HeldoutError(f"class {name}: {error}") from None
        missed = [{"class": name, "value": item, "bound": bound, "label": where,
                   "text": f"FAIL {describe(name, where)} {value_text(name, item)} beyond {bound:.3g}"}
                  for item, where in found if abs(item) > bound]
        summary[name] = {"worst": value, "label": label, "text": describe(name, label), "bound": bound,
                         "unit": bounds["classes"][name]["unit"], "judged": len(found), "misses": len(missed)}
        misses += missed
    return summary, misses


def verdict(items, bounds):
    """{pass, error} over the items of one cell, or None where nothing was judged.

    The error names the item that comes nearest its bound, or goes furthest past it.
    """
    ranked = [(abs(value) / bounds["classes"][name]["bound"], name, value, label)
              for name, found in items.items() for value, label in found]
    if not ranked:
        return None
    share, name, value, label = max(ranked, key=lambda item: item[0])
    bound = bounds["classes"][name]["bound"]
    return {"pass": share <= 1.0,
            "error": f"{name} {value_text(name, value)} of bound {bound:.3g} at {describe(name, label)}"}


def _cell_items(items, cell_name, key=None, value=None):
    return {name: [(number, label) for number, label in found
                   if label["cell"] == cell_name and (key is None or label[key] == value)]
            for name, found in items.items()}


def _shown(path):
    """A path as the project names it, relative to its root where it lies inside."""
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def output_path(build, kit):
    return Path(build) / kit.short / kit.corner / "heldout" / "gates.json"


def _write(path, data):
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f".{path.name}.tmp")
    temporary.write_text(json.dumps(data, indent=1) + "\n")
    temporary.replace(path)


def record_misses(kit, build, grid, misses, bounds, counts, release, path):
    """Add every LVF arc that missed to the kit's record, which the Liberty writer leaves out.

    Each arc is recorded once a library, with its worst miss and the digests and
    count of the fit that it judged, so that a new fit makes the record stale.
    grid is the grid of the nominal results, whose LVF points the plan digest covers.
    """
    record = lvf.read_misses(path, kit)
    current = lvf.digests(kit, build, grid)
    worst = {}
    for miss in misses:
        label = miss["label"]
        if miss["class"] in YIELD_NAMES:
            continue
        key = (label["library"], label["cell"], label["arc"])
        if key not in worst or abs(miss["value"]) / miss["bound"] > abs(worst[key]["value"]) / worst[key]["bound"]:
            worst[key] = miss
    kept = [entry for entry in record["arcs"] if (entry["library"], entry["cell"], entry["arc"]) not in worst]
    for (library, cell, arc), miss in sorted(worst.items()):
        count = counts[(cell, "release" if library == "main" else "mismatch_fit")]
        kept.append({"library": library, "cell": cell, "arc": arc, "error": miss["text"][len("FAIL "):],
                     "count": count, "digests": current, "revision": source_revision(),
                     "bounds_revision": bounds["source_revision"]})
    record["arcs"] = kept
    lvf.check_misses(record, kit, str(path))
    lvf.write_file(path, record)
    return sorted(worst)


# Stage

def run_stage(kit, cells, build, bounds_path=BOUNDS, libraries=LIBRARIES, release=None, record=None):
    """Judge the libraries' LVF and the fit files' Y against the held-out runs of the sampled cells.

    With record, the path of the kit's record of missed arcs, every LVF arc that
    misses is added to it instead of failing the stage; a Y miss still fails.
    """
    build = Path(build)
    path = output_path(build, kit)

    # drop the last result first, so a run that stops early leaves no verdict behind
    path.unlink(missing_ok=True)
    bounds = _read_bounds(bounds_path)
    try:
        grid = lvf.nominal_grid(lvf.read_nominal(build, kit))
    except LvfError as error:
        raise HeldoutError(f"{kit.short}: {error}") from None
    names = [kit.cell_name(cell) for cell in cells]
    release = Path(release) if release else lvf.release_path(kit)

    # read every run and compare the counts with the bounds' before anything is judged
    runs, counts = {}, {}
    for name in names:
        for run, (mode, run_seed) in RUNS.items():
            runs[(name, run)] = read_run(build, kit, mode, run_seed, name)
            counts[(name, run)] = runs[(name, run)][1]["count"]
    for name, count in release_counts(release, kit, names, grid).items():
        counts[(name, "release")] = count
    check_counts(bounds, kit, names, counts)

    # read the libraries, both of which must exist
    library_cells, library_paths = {}, {}
    for suffix in libraries:
        library = suffix.lstrip("_") or "main"
        library_paths[library] = build / "liberty" / f"{kit.short}_{kit.corner}{suffix}.lib"
        try:
            library_cells[library] = read_library(library_paths[library])
        except ChainError as error:
            raise HeldoutError(f"{kit.short} {library} library: {error}") from None

    # judge LVF in each library
    items = {name: [] for name in gates.CLASSES}
    not_judged, swap_pairs = [], []
    for name in names:
        try:
            cell = read_cell(kit, name)
        except CellError as error:
            raise HeldoutError(f"{name}: {error}") from None
        frame, manifest = runs[(name, "mismatch_heldout")]
        points, template = heldout_points(kit, manifest, grid, f"{kit.short} {name} held-out run")
        for library, cells_of in library_cells.items():
            if name not in cells_of:
                raise HeldoutError(f"{library_paths[library]} has no cell {name}")
            found, skipped, pairs = judge_lvf(kit, cell, cells_of[name], frame, manifest, points, template,
                                              library)
            swap_pairs += pairs
            for key, values in found.items():
                items[key] += values
            not_judged += skipped
            judged = sum(len(values) for key, values in found.items() if key.endswith("_scale"))
            print(f"{kit.short} {library} {name}: {judged} arc edge quantities judged at {len(points)} points, "
                  f"{len(skipped)} arcs without LVF", flush=True)

    # judge Y of each mode
    for mode in YIELD_MODES:
        for name in names:
            short = name[len(kit.prefix):]
            fit_path = fit_folder(build, kit, mode, FIT_RUN) / f"{short}.json"
            fit_data = read_json(fit_path, HeldoutError, "run the fit stage first")
            frame, manifest = runs[(name, f"{mode}_heldout")]
            fit_manifest = runs[(name, f"{mode}_fit")][1]
            if manifest["reference_point"] != reference_point(kit, grid):
                raise HeldoutError(f"{kit.short} {mode} {name}: held-out reference point "
                                   f"{manifest['reference_point']}, the kit's is {reference_point(kit, grid)}")
            found, skipped = judge_yield(kit, name, mode, fit_data, fit_manifest, frame, manifest)
            items[gates.yield_class(mode)] += found
            not_judged += skipped
            print(f"{kit.short} {mode} {name}: {len(found)} Y errors judged, {len(skipped)} pairs without "
                  f"a {gates.YIELD_MODEL} fit", flush=True)

    # judge the sentinels
    swap = swap_sentinel(kit, names, runs, swap_pairs)
    leakage = leakage_sentinel(kit, names, runs, build)
    failed_sentinels = [entry["text"] for entry in (swap, leakage) if not entry["pass"]]

    # sum up each class, and give each cell its verdict
    summary, misses = summarise(items, bounds)
    lvf_items = {key: items[key] for key in gates.LVF_CLASSES}
    yield_items = {key: items[key] for key in YIELD_NAMES}
    verdicts = {library: {name: verdict(_cell_items(lvf_items, name, "library", library), bounds)
                          for name in names} for library in library_cells}
    yield_verdicts = {name: verdict(_cell_items(yield_items, name), bounds) for name in names}
    first = {run: counts[(names[0], run)] for run in COUNTS}
    data = {"kit": kit.short, "corner": kit.corner, "source_revision": source_revision(),
            "bounds": {"path": _shown(bounds_path), "source_revision": bounds["source_revision"],
                       "generator": bounds["generator"], "false_alarm": bounds["false_alarm"]},
            "runs": {run: {"mode": mode, "run_seed": run_seed, "count": first[run]}
                     for run, (mode, run_seed) in RUNS.items()},
            "release": {"path": _shown(release), "count": first["release"]},
            "cells": names, "libraries": {library: str(value) for library, value in library_paths.items()},
            "yield_model": gates.YIELD_MODEL, "levels": list(gates.LEVELS),
            "classes": summary, "verdicts": verdicts, "yield_verdicts": yield_verdicts,
            "not_judged": not_judged, "misses": misses,
            "sentinels": {"false_alarm": sentinels.FALSE_ALARM, "swap": swap, "linear_leakage": leakage}}
    _write(path, data)

    # report what was not judged, every miss and the worst of each class
    for entry in not_judged:
        where = entry.get("library") or entry.get("mode")
        pair = f" {entry['edge']} / {entry['state']}" if "state" in entry else ""
        print(f"{entry['kit']} {where} {entry['cell']} {entry['arc']}{pair}: {entry['reason']}", flush=True)
    for miss in misses:
        print(miss["text"], flush=True)
    print(f"{kit.short} held-out gates, worst of each class:", flush=True)
    print(f"  {'class':<15} {'worst':>10} {'bound':>8} {'judged':>7} {'misses':>7}  where", flush=True)
    for name, entry in summary.items():
        print(f"  {name:<15} {entry['worst']:>10.4g} {entry['bound']:>8.4g} {entry['judged']:>7} "
              f"{entry['misses']:>7}  {entry['text']}", flush=True)
    for line in [f"{kit.short} both fit run {item}: left out of the swap sentinel" for item in swap["left_out"]]:
        print(line, flush=True)
    print(swap["text"], flush=True)
    print(leakage["text"], flush=True)
    print(f"wrote {path}", flush=True)
    if record is not None and any(miss["class"] not in YIELD_NAMES for miss in misses):
        recorded = record_misses(kit, build, grid, misses, bounds, counts, release, Path(record))
        for library, cell, arc in recorded:
            print(f"{kit.short} {library} {cell} {arc}: recorded as missed in {record}; write the libraries "
                  f"again, and the arc is left out", flush=True)
        misses = [miss for miss in misses if miss["class"] in YIELD_NAMES]
    if misses or failed_sentinels:
        raise HeldoutError(f"{kit.short}: {len(misses)} held-out values miss their bounds and "
                           f"{len(failed_sentinels)} sentinels fail\n"
                           + "\n".join(f"  {text}" for text in [miss["text"] for miss in misses] + failed_sentinels))
    return data
