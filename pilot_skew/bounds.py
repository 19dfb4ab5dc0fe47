"""Bounds of the held-out gates"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np
from scipy.special import ndtr, ndtri

from . import fit, lvf
from .cells import CellError, read_cell
from .density import FitError, SplitNormal
from .gates import CLASSES, LEVELS, QUANTITIES, YIELD_CLASSES, YIELD_MODEL, yield_class
from .kits import KitError, get_kit
from .montecarlo import FIT_RUN, SampleError, read_table, sample_points, state_label, table_folder
from .nominal import arc_label, grid_of
from .project import ROOT, read_json, source_revision
from .sigma import K, split_normal_quantile

GENERATOR = "make bounds"
FALSE_ALARM = 1e-3
EDGES = lvf.EDGES
LIBRARIES = ("main", "sample")
FIT_MODES = ("both", "mismatch")
COUNT_KEYS = ("mismatch_fit", "mismatch_heldout", "both_fit", "both_heldout", "release")
HELDOUT_KEYS = ("mismatch_heldout", "both_heldout")
UNITS = {"delay_quantile": "held-out sigma", "slew_quantile": "held-out sigma",
         "delay_scale": "ln of the spread ratio", "slew_scale": "ln of the spread ratio",
         **{name: "probability" for name in YIELD_CLASSES.values()}}
BUDGETS = len(fit.QUANTILES) ** 2

# central differences of Y take this fraction of each parameter, or of its standard error when larger
STEP = 1e-5

# a stored Y and the model's own must agree this closely
YIELD_TOLERANCE = 1e-9
CHECK_TOLERANCE = 1e-9


class BoundsError(Exception):
    pass


# Split normal of one variable

def _check_shape(left, right):
    for name, value in (("left", left), ("right", right)):
        if not (isinstance(value, (int, float, np.floating)) and math.isfinite(value) and value > 0):
            raise BoundsError(f"split normal {name} sigma {value!r} is not a positive number")


def _check_probability(probability):
    if not 0.0 < probability < 1.0:
        raise BoundsError(f"probability {probability!r} is not inside (0, 1)")


def information(left, right):
    """Expected Fisher information of one observation about (mode, left, right)."""
    _check_shape(left, right)
    total, half = left + right, math.sqrt(2.0 / math.pi)
    return np.array([
        [1.0 / (left * right), -2.0 * half / (total * left), 2.0 * half / (total * right)],
        [-2.0 * half / (total * left), 3.0 / (total * left) - 1.0 / total ** 2, -1.0 / total ** 2],
        [2.0 * half / (total * right), -1.0 / total ** 2, 3.0 / (total * right) - 1.0 / total ** 2]])


def standard_deviation(left, right):
    _check_shape(left, right)
    return math.sqrt((1.0 - 2.0 / math.pi) * (right - left) ** 2 + left * right)


def density_at_quantile(probability, mode, left, right):
    """Split normal density at its own quantile of probability."""
    _check_shape(left, right)
    _check_probability(probability)
    value = float(split_normal_quantile(probability, mode, left, right))
    scale = left if value < mode else right
    return 2.0 * math.exp(-0.5 * ((value - mode) / scale) ** 2) / (math.sqrt(2.0 * math.pi) * (left + right))


def quantile_gradient(probability, mode, left, right):
    """d q / d(mode, left, right) of sigma.split_normal_quantile, on the side that holds probability."""
    _check_shape(left, right)
    _check_probability(probability)
    total = left + right
    share = left / total
    by_left, by_right = right / total ** 2, -left / total ** 2

    # Differentiate through the share of mass below the mode too, because it moves the
    # normal argument of either side.
    if probability <= share:
        z = float(ndtri(probability / (2.0 * share)))
        by_share = -probability / (2.0 * share ** 2) / _phi(z)
        return np.array([1.0, z + left * by_share * by_left, left * by_share * by_right])
    z = float(ndtri(0.5 + (probability - share) / (2.0 * (1.0 - share))))
    by_share = (probability - 1.0) / (2.0 * (1.0 - share) ** 2) / _phi(z)
    return np.array([1.0, right * by_share * by_left, z + right * by_share * by_right])


def _phi(z):
    return math.exp(-0.5 * z * z) / math.sqrt(2.0 * math.pi)


# Standard errors in units of the point's standard deviation

def _count(count, name="count"):
    if isinstance(count, bool) or not isinstance(count, int) or count < 2:
        raise BoundsError(f"{name} {count!r} is not a whole number of at least 2")
    return count


def _shape(shape):
    mode, left, right = (shape.get(name) for name in ("mode", "left", "right"))
    _check_shape(left, right)
    if not (isinstance(mode, (int, float)) and math.isfinite(mode)):
        raise BoundsError(f"split normal mode {mode!r} is not a finite number")
    return float(mode), float(left), float(right)


def _fit_variance(gradient, shape, count):
    """g' I^-1 g / n for a gradient by (mode, left, right)."""
    _, left, right = _shape(shape)
    return float(gradient @ np.linalg.solve(information(left, right), gradient)) / _count(count, "fit count")


def fit_quantile_error(level, shape, count):
    """Error of nominal + (|k|/3)(q(Phi(3 sign k)) - nominal) from a fit of count samples."""
    mode, left, right = _shape(shape)
    gradient = quantile_gradient(float(ndtr(K * math.copysign(1.0, level))), mode, left, right)
    spread = abs(level) / K * math.sqrt(_fit_variance(gradient, shape, count))
    return spread / standard_deviation(left, right)


def order_statistic_covariance(probabilities, densities, count):
    """min(pa, pb)(1 - max(pa, pb)) / (n f_a f_b) of the sample quantiles at probabilities."""
    probabilities = np.asarray(probabilities, dtype=float)
    densities = np.asarray(densities, dtype=float)
    if probabilities.shape != densities.shape or probabilities.ndim != 1:
        raise BoundsError("probabilities and densities must be two lists of one length")
    if not np.all((probabilities > 0) & (probabilities < 1)):
        raise BoundsError("a probability is not inside (0, 1)")
    if not np.all(np.isfinite(densities) & (densities > 0)):
        raise BoundsError("a density is not a positive number")
    low = np.minimum.outer(probabilities, probabilities)
    high = np.maximum.outer(probabilities, probabilities)
    return low * (1.0 - high) / (_count(count, "held-out count") * np.outer(densities, densities))


def held_quantile_error(level, shape, count):
    """Order-statistic error of the held-out sample quantile at Phi(k)."""
    mode, left, right = _shape(shape)
    probability = float(ndtr(level))
    density = density_at_quantile(probability, mode, left, right)
    variance = order_statistic_covariance([probability], [density], count)[0, 0]
    return math.sqrt(variance) / standard_deviation(left, right)


def point_terms(shape, fit_count, held_count, levels=LEVELS):
    """Quantile item errors at each level and the scale's per-point terms at one grid point.

    written is the point's (q(Phi(3)) - q(Phi(-3))) / sd and written_sd its error from the
    fit, measured is the held-out width sum_k sign(k) q(Phi(k)) / sd and measured_sd its
    order-statistic error.
    """
    mode, left, right = _shape(shape)
    sd = standard_deviation(left, right)
    quantile = [math.hypot(fit_quantile_error(level, shape, fit_count),
                           held_quantile_error(level, shape, held_count)) for level in levels]

    # pool the library side, both ends from one fit
    high, low = float(ndtr(K)), float(ndtr(-K))
    width = float(split_normal_quantile(high, mode, left, right) - split_normal_quantile(low, mode, left, right))
    difference = quantile_gradient(high, mode, left, right) - quantile_gradient(low, mode, left, right)
    written_sd = math.sqrt(_fit_variance(difference, shape, fit_count))

    # pool the held-out side through the order statistics
    signs = np.sign(np.asarray(levels, dtype=float))
    probabilities = ndtr(np.asarray(levels, dtype=float))
    values = split_normal_quantile(probabilities, mode, left, right)
    densities = [density_at_quantile(float(p), mode, left, right) for p in probabilities]
    covariance = order_statistic_covariance(probabilities, densities, held_count)
    return {"quantile": np.array(quantile), "written": width / sd, "written_sd": written_sd / sd,
            "measured": float(signs @ values) / sd,
            "measured_sd": math.sqrt(float(signs @ covariance @ signs)) / sd}


def neighbours(point, grid):
    """The four grid point names around a between point such as '2.5_7'."""
    positions = {}
    for name in grid:
        slew, load = (float(part) for part in name.split("_"))
        positions[(slew, load)] = name
    try:
        slew, load = (float(part) for part in point.split("_"))
    except ValueError:
        raise BoundsError(f"point name {point!r} is not slew_load") from None
    around = []
    for axis, value in ((0, slew), (1, load)):
        known = sorted({key[axis] for key in positions})
        below = [position for position in known if position < value]
        above = [position for position in known if position > value]
        if value in known or not below or not above:
            raise BoundsError(f"point {point} does not lie between grid points on both axes")
        around.append((below[-1], above[0]))
    names = [positions.get((i, j)) for i in around[0] for j in around[1]]
    if None in names:
        raise BoundsError(f"grid lacks a neighbour of point {point}")
    return names


def between_terms(point, terms):
    """Per-point terms of a between point, each the largest of its four grid neighbours.

    No fit exists between the grid points, so a between point takes the largest
    quantile item error of its neighbours at each level, and the largest of each
    scale term.
    """
    around = [terms[name] for name in neighbours(point, terms)]
    return {"quantile": np.max([entry["quantile"] for entry in around], axis=0),
            **{key: max(entry[key] for entry in around)
               for key in ("written", "written_sd", "measured", "measured_sd")}}


def scale_error(terms):
    """Error of ln(S_L / S_h) with each sum's errors added over the points.

    Every point of a sample shares one draw, so the points are taken as fully
    correlated, which bounds each sum's error from above.
    """
    terms = list(terms)
    if not terms:
        raise BoundsError("no points to pool")
    written, measured = sum(entry["written"] for entry in terms), sum(entry["measured"] for entry in terms)
    if not (written > 0 and measured > 0):
        raise BoundsError(f"a pooled spread is not positive (library {written:.4g}, held-out {measured:.4g})")
    written_sd = sum(entry["written_sd"] for entry in terms)
    measured_sd = sum(entry["measured_sd"] for entry in terms)
    return math.hypot(written_sd / written, measured_sd / measured)


def finite_array(value, shape, where):
    try:
        array = np.asarray(value, dtype=float)
    except (TypeError, ValueError):
        raise BoundsError(f"{where} is not numbers") from None
    if array.shape != shape:
        raise BoundsError(f"{where} has shape {array.shape}, not {shape}")
    if not np.all(np.isfinite(array)):
        raise BoundsError(f"{where} holds a NaN or infinite value")
    return array


def _yield_grid(parameters, d0s, y0s):
    return np.asarray(SplitNormal(**parameters).yield_at(d0s[:, None], y0s[None, :]), dtype=float)


def yield_gradient(parameters, d0s, y0s, scales):
    """dY / d(parameter) on the budget grid by central differences, one-sided at a limit."""
    gradient = []
    for name, scale in zip(SplitNormal.PARAMETERS, scales):
        step = STEP * max(abs(parameters[name]), scale)
        sides = []
        for sign in (1.0, -1.0):
            try:
                sides.append(_yield_grid({**parameters, name: parameters[name] + sign * step}, d0s, y0s))
            except FitError:
                sides.append(None)
        if sides[0] is not None and sides[1] is not None:
            slope = (sides[0] - sides[1]) / (2.0 * step)
        elif sides[0] is not None or sides[1] is not None:
            centre = _yield_grid(parameters, d0s, y0s)
            slope = (sides[0] - centre) / step if sides[0] is not None else (centre - sides[1]) / step
        else:
            raise BoundsError(f"Y cannot be evaluated on either side of {name} = {parameters[name]:.6g}")
        if not np.all(np.isfinite(slope)):
            raise BoundsError(f"dY/d{name} is not finite")
        gradient.append(slope)
    return np.array(gradient)


def yield_errors(model, budgets, held_count, where="pair"):
    """Errors of the held-out Y error on the budget grid of one fitted pair, rows D0 and columns P0.

    model is the fit file's split normal entry with fit, covariance and yield_model.
    """
    names = SplitNormal.PARAMETERS
    size = len(fit.QUANTILES)
    parameters = model.get("fit")
    if not isinstance(parameters, dict) or sorted(parameters) != sorted(names):
        raise BoundsError(f"{where}: fit parameters must be {', '.join(names)}")
    values = finite_array([parameters[name] for name in names], (len(names),), f"{where} fit")
    parameters = dict(zip(names, map(float, values)))
    covariance = finite_array(model.get("covariance"), (len(names), len(names)), f"{where} covariance")
    if np.any(np.diag(covariance) < 0):
        raise BoundsError(f"{where}: covariance has a negative variance")
    scale = np.sqrt(np.outer(np.diag(covariance), np.diag(covariance)))
    if np.any(np.abs(covariance - covariance.T) > 1e-8 * scale):
        raise BoundsError(f"{where}: covariance is not symmetric")
    stored = finite_array(model.get("yield_model"), (size, size), f"{where} yield_model")
    d0s = finite_array(budgets.get("delay"), (size,), f"{where} delay budgets")
    p0s = finite_array(budgets.get("leakage"), (size,), f"{where} leakage budgets")
    if np.any(p0s <= 0):
        raise BoundsError(f"{where}: a leakage budget is not positive")
    y0s = np.log(p0s)

    # check that the model gives its own stored Y
    try:
        centre = _yield_grid(parameters, d0s, y0s)
    except FitError as error:
        raise BoundsError(f"{where}: {error}") from None
    if np.max(np.abs(centre - stored)) > YIELD_TOLERANCE:
        raise BoundsError(f"{where}: stored Y differs from its model's by {np.max(np.abs(centre - stored)):.3g}")
    if not np.all((stored >= 0) & (stored <= 1)):
        raise BoundsError(f"{where}: a model Y lies outside 0 .. 1")

    gradient = yield_gradient(parameters, d0s, y0s, np.sqrt(np.diag(covariance)))
    fitted = np.einsum("iab,ij,jab->ab", gradient, covariance, gradient)
    if np.any(fitted < -1e-12):
        raise BoundsError(f"{where}: covariance is not positive semidefinite (g' C g = {fitted.min():.3g})")
    return np.sqrt(stored * (1.0 - stored) / _count(held_count, "held-out count") + np.maximum(fitted, 0.0))


# Family-wise error

def normal_quantile(false_alarm, comparisons):
    """Two-sided normal quantile of a Bonferroni share of false_alarm."""
    if not (isinstance(false_alarm, (int, float)) and 0.0 < false_alarm < 1.0):
        raise BoundsError(f"false-alarm rate {false_alarm!r} is not inside (0, 1)")
    if isinstance(comparisons, bool) or not isinstance(comparisons, int) or comparisons < 1:
        raise BoundsError(f"comparison count {comparisons!r} is not a positive whole number")
    return float(ndtri(1.0 - false_alarm / (2.0 * comparisons)))


def comparisons(cells, points):
    """Every comparison the held-out stage can judge on these cells.

    points is the count of judged points an arc edge, the LVF template's and
    those between them. Quantiles and scales count per library, Y per pair of
    the both and mismatch fit files, all from each cell's arcs and leakage states.
    """
    total = 0
    for cell in cells:
        arcs, states = len(cell.arcs), len(cell.states())
        if arcs == 0 or states == 0:
            raise BoundsError(f"{cell.name}: no arcs or no leakage states to judge")
        edges = arcs * len(EDGES)
        total += edges * points * len(LEVELS) * len(QUANTITIES) * len(LIBRARIES)
        total += edges * len(QUANTITIES) * len(LIBRARIES)
        total += edges * states * len(FIT_MODES) * BUDGETS
    return total


def largest(items):
    """The (error, where) pair with the largest error; the first wins a tie."""
    best = None
    for error, where in items:
        if not (math.isfinite(error) and error >= 0):
            raise BoundsError(f"{where}: standard error {error!r} is not a finite non-negative number")
        if best is None or error > best[0]:
            best = (float(error), where)
    if best is None:
        raise BoundsError("no standard error to bound")
    return best


# Inputs

def _lvf_arcs(data, kit, cell, where):
    """The LVF file's arcs of one cell by (input, output, when), exactly the cell's own."""
    entry = data["cells"].get(cell.name)
    if entry is None:
        raise BoundsError(f"{where} has no entry for {cell.name}")
    arcs = {(arc["input"], arc["output"], arc["when"]): arc for arc in entry["arcs"]}
    own = {(arc.input, arc.output, arc.when) for arc in cell.arcs}
    if set(arcs) != own:
        raise BoundsError(f"{where}: the arcs of {cell.name} differ from its netlist's")
    return entry, arcs


def _fit_count(build, kit, mode, short):
    """Count of the fit run from its samples manifest, read through read_table."""
    try:
        _, manifest = read_table(table_folder(build, kit, mode, FIT_RUN, short))
    except SampleError as error:
        raise BoundsError(str(error)) from None
    if manifest.get("run_seed") != FIT_RUN:
        raise BoundsError(f"{kit.short} {mode} {short}: samples are from run seed {manifest.get('run_seed')}")
    return int(manifest["count"])


def _one_count(values, what):
    counts = sorted(set(values.values()))
    if len(counts) != 1:
        listed = ", ".join(f"{name} {count}" for name, count in values.items())
        raise BoundsError(f"{what} differ between cells ({listed}); the bounds take one count a kit")
    return counts[0]


def _fit_file(build, kit, mode, short, cell, count):
    """The fit file's pairs by (arc, edge, state), exactly the cell's own."""
    path = fit.fit_folder(build, kit, mode, FIT_RUN) / f"{short}.json"
    data = read_json(path, BoundsError, f"run the fit stage of {mode} run {FIT_RUN}")
    if not isinstance(data, dict) or not isinstance(data.get("pairs"), list):
        raise BoundsError(f"{path}: no list of pairs")
    for key, value in (("kit", kit.short), ("mode", mode), ("run_seed", FIT_RUN), ("count", count)):
        if data.get(key) != value:
            raise BoundsError(f"{path}: {key} is {data.get(key)!r}, not {value!r}")
    pairs = {}
    for record in data["pairs"]:
        if not isinstance(record, dict) or not all(isinstance(record.get(key), str)
                                                   for key in ("arc", "edge", "state")):
            raise BoundsError(f"{path}: a pair lacks its arc, edge or state")
        key = (record["arc"], record["edge"], record["state"])
        if key in pairs:
            raise BoundsError(f"{path}: pair {' '.join(key)} appears twice")
        if not isinstance(record.get("budgets"), dict) or not isinstance(record.get("models"), dict):
            raise BoundsError(f"{path}: pair {' '.join(key)} has no budgets or models")
        if record.get("samples") != count:
            raise BoundsError(f"{path}: pair {' '.join(key)} was fitted on {record.get('samples')!r} "
                              f"samples, the run holds {count}")
        pairs[key] = record
    expected = {(arc_label(arc), edge, state_label(vector))
                for arc in cell.arcs for edge in EDGES for vector, _ in cell.states()}
    if set(pairs) != expected:
        missing, extra = sorted(expected - set(pairs)), sorted(set(pairs) - expected)
        raise BoundsError(f"{path}: pairs differ from the cell's arcs and states "
                          f"(missing {len(missing)}, unknown {len(extra)})")
    return path, pairs


def _quantity(entry, edge, point, quantity, where):
    try:
        return entry["edges"][edge][point][quantity]
    except (KeyError, TypeError):
        raise BoundsError(f"{where}: no {quantity} {edge} at point {point}") from None


# Derivation

def _library_items(kit, short, label, library, entry, shapes, fit_count, held_count, grid, between, items):
    """Add one arc's quantile and scale items in one library."""
    for edge in EDGES:
        for quantity in QUANTITIES:
            terms = {}
            for point in grid:
                shape = _quantity(shapes, edge, point, quantity, f"{kit.short} {short} {label}")
                _quantity(entry, edge, point, quantity, f"{kit.short} {library} library {short} {label}")
                terms[point] = point_terms(shape, fit_count, held_count)
            for point in between:
                terms[point] = between_terms(point, {name: terms[name] for name in grid})
            where = f"{kit.short} {library} library {short} {label} {edge} {quantity}"
            for point, values in terms.items():
                for level, error in zip(LEVELS, values["quantile"]):
                    items[f"{quantity}_quantile"].append((float(error), f"{where} at {point}, level {level:+g}"))
            items[f"{quantity}_scale"].append((scale_error(terms.values()), where))


def _kit_items(build, kit, cells, counts, release, items):
    """Add every item of one kit and return its counts."""
    kit_grid = grid_of(kit)
    grid = list(sample_points(kit, "lvf", kit_grid))
    between = list(sample_points(kit, "between", kit_grid))
    try:
        committed = lvf.read_file(lvf.release_path(kit, release), kit, kit_grid)
        sampled = lvf.read_file(lvf.sample_path(build, kit), kit, kit_grid)
    except lvf.LvfError as error:
        raise BoundsError(str(error)) from None
    read = {short: read_cell(kit, kit.cell_name(short)) for short in cells}

    # read the counts of the release, the fit runs and CI's own LVF fit
    release_counts, fit_counts = {}, {mode: {} for mode in FIT_MODES}
    for short, cell in read.items():
        release_counts[short] = _lvf_arcs(committed, kit, cell, "the committed LVF file")[0]["count"]
        for mode in FIT_MODES:
            fit_counts[mode][short] = _fit_count(build, kit, mode, short)
        own = _lvf_arcs(sampled, kit, cell, "CI's LVF fit")[0]["count"]
        if own != fit_counts["mismatch"][short]:
            raise BoundsError(f"{kit.short} {short}: CI's LVF fit holds {own} samples, "
                              f"mismatch run {FIT_RUN} {fit_counts['mismatch'][short]}")
    kit_counts = {"mismatch_fit": _one_count(fit_counts["mismatch"], f"{kit.short} mismatch fit counts"),
                  "mismatch_heldout": counts["mismatch_heldout"],
                  "both_fit": _one_count(fit_counts["both"], f"{kit.short} both fit counts"),
                  "both_heldout": counts["both_heldout"],
                  "release": _one_count(release_counts, f"{kit.short} release counts")}
    library_counts = {"main": kit_counts["release"], "sample": kit_counts["mismatch_fit"]}

    for short, cell in read.items():
        _, release_arcs = _lvf_arcs(committed, kit, cell, "the committed LVF file")
        _, sample_arcs = _lvf_arcs(sampled, kit, cell, "CI's LVF fit")
        judged = {library: 0 for library in LIBRARIES}
        for arc in cell.arcs:
            key, label = (arc.input, arc.output, arc.when), arc_label(arc)
            entries = {"main": release_arcs[key], "sample": sample_arcs[key]}

            # Take the shape from the release fit, the best estimate for both libraries, and from
            # CI's own fit where the release fit failed.
            shapes = entries["main"] if "failure" not in entries["main"] else entries["sample"]
            for library in LIBRARIES:
                if "failure" in entries[library]:
                    print(f"{kit.short} {library} library {short} {label}: not judged, "
                          f"{entries[library]['failure']}", flush=True)
                    continue
                _library_items(kit, short, label, library, entries[library], shapes, library_counts[library],
                               counts["mismatch_heldout"], grid, between, items)
                judged[library] += 1

        # add Y of every fitted pair of both fit files
        skipped, fitted = 0, 0
        for mode in FIT_MODES:
            held_count = counts[f"{mode}_heldout"]
            path, pairs = _fit_file(build, kit, mode, short, cell, kit_counts[f"{mode}_fit"])
            for (label, edge, state), record in pairs.items():
                model = record["models"].get(YIELD_MODEL)
                where = f"{kit.short} {mode} fit {short} {label} {edge} / {state}"
                if not isinstance(model, dict):
                    raise BoundsError(f"{path}: {where} has no {YIELD_MODEL} entry")
                if "failure" in model:
                    skipped += 1
                    continue
                errors = yield_errors(model, record["budgets"], held_count, where)
                quantiles = record["budgets"].get("quantiles")
                if not (isinstance(quantiles, list) and len(quantiles) == len(fit.QUANTILES)):
                    raise BoundsError(f"{where}: budget quantiles must list {len(fit.QUANTILES)} values")
                for i, d_quantile in enumerate(quantiles):
                    for j, p_quantile in enumerate(quantiles):
                        items[yield_class(mode)].append(
                            (float(errors[i, j]), f"{where}, D0 at q{d_quantile:g} and P0 at q{p_quantile:g}"))
                fitted += 1
        print(f"{kit.short} {short}: {judged['main']} of {len(cell.arcs)} arcs in the main library, "
              f"{judged['sample']} in the sample library, Y of {fitted} pairs"
              + (f", {skipped} pairs without a {YIELD_MODEL} fit skipped" if skipped else ""), flush=True)
    return kit_counts, list(read.values()), len(grid) + len(between)


def derive(build, kits, cells, counts, release=None):
    """Bounds of every held-out class at the given held-out counts, as doc/bounds.json holds them.

    No held-out sample is read: counts gives mismatch_heldout and both_heldout, and
    the fit counts come from the fit runs' manifests.
    """
    release = Path(release) if release else ROOT / "liberty" / "lvf"
    counts = {key: _count(counts.get(key) if isinstance(counts, dict) else None, key) for key in HELDOUT_KEYS}
    if not kits or not cells:
        raise BoundsError("name at least one kit and one cell")
    items = {name: [] for name in CLASSES}
    all_counts, total = {}, 0
    for name in kits:
        try:
            kit = get_kit(name)
            kit_counts, read, points = _kit_items(build, kit, cells, counts, release, items)
        except (KitError, CellError) as error:
            raise BoundsError(str(error)) from None
        all_counts[kit.short] = kit_counts
        total += comparisons(read, points)
    z = normal_quantile(FALSE_ALARM, total)
    classes = {}
    for name in CLASSES:
        error, where = largest(items[name])
        classes[name] = {"bound": z * error, "unit": UNITS[name], "largest_standard_error": error, "where": where}
        print(f"{name}: {len(items[name])} items, largest standard error {error:.4g} at {where}", flush=True)
    return {"generator": GENERATOR, "source_revision": source_revision(), "false_alarm": FALSE_ALARM,
            "comparisons": total, "normal_quantile": z, "cells": list(cells), "counts": all_counts,
            "classes": classes}


# Bounds file

def _positive_number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise BoundsError(f"{where}: {value!r} is not a positive finite number")
    return float(value)


def _close(value, expected, where):
    if abs(value - expected) > CHECK_TOLERANCE * abs(expected):
        raise BoundsError(f"{where} is {value:.10g}, not {expected:.10g}")


def check_bounds(data, where="bounds"):
    """Refuse a bounds mapping that is not whole."""
    if not isinstance(data, dict):
        raise BoundsError(f"{where}: not a mapping")
    for key in ("generator", "source_revision", "false_alarm", "comparisons", "normal_quantile",
                "cells", "counts", "classes"):
        if key not in data:
            raise BoundsError(f"{where}: no '{key}'")
    if data["generator"] != GENERATOR:
        raise BoundsError(f"{where}: generator is {data['generator']!r}, not {GENERATOR!r}")
    if not isinstance(data["source_revision"], str):
        raise BoundsError(f"{where}: source_revision is not text")
    false_alarm = _positive_number(data["false_alarm"], f"{where} false_alarm")
    if false_alarm >= 1:
        raise BoundsError(f"{where}: false_alarm {false_alarm} is not below 1")
    total = data["comparisons"]
    if isinstance(total, bool) or not isinstance(total, int) or total < 1:
        raise BoundsError(f"{where}: comparisons {total!r} is not a positive whole number")
    z = _positive_number(data["normal_quantile"], f"{where} normal_quantile")
    _close(z, normal_quantile(false_alarm, total), f"{where} normal_quantile")
    cells = data["cells"]
    if not (isinstance(cells, list) and cells and all(isinstance(cell, str) for cell in cells)
            and len(set(cells)) == len(cells)):
        raise BoundsError(f"{where}: cells must list the sampled cells once each")

    # check one count of each kind for every kit
    counts = data["counts"]
    if not isinstance(counts, dict) or not counts:
        raise BoundsError(f"{where}: counts must map each kit to its counts")
    for kit, entry in counts.items():
        if not isinstance(entry, dict):
            raise BoundsError(f"{where} counts {kit}: not a mapping")
        for key in COUNT_KEYS:
            value = entry.get(key)
            if isinstance(value, bool) or not isinstance(value, int) or value < 2:
                raise BoundsError(f"{where} counts {kit}: {key} {value!r} missing or not a count")

    # check each class's bound against its largest error
    classes = data["classes"]
    if not isinstance(classes, dict):
        raise BoundsError(f"{where}: classes is not a mapping")
    unknown = sorted(set(classes) - set(CLASSES))
    if unknown:
        raise BoundsError(f"{where}: unknown classes {', '.join(unknown)}, the gates judge {', '.join(CLASSES)}")
    for name in CLASSES:
        entry = classes.get(name)
        if not isinstance(entry, dict):
            raise BoundsError(f"{where}: no class {name}")
        bound = _positive_number(entry.get("bound"), f"{where} {name} bound")
        error = _positive_number(entry.get("largest_standard_error"), f"{where} {name} largest_standard_error")
        for key in ("unit", "where"):
            if not isinstance(entry.get(key), str):
                raise BoundsError(f"{where} {name}: no '{key}'")
        _close(bound, z * error, f"{where} {name} bound")
    return data


def read_bounds(path):
    return check_bounds(read_json(path, BoundsError, "run make bounds"), str(path))


def table_lines(data):
    lines = [f"{'class':<16}{'bound':>10}  {'unit':<24}{'largest SE':>11}  where"]
    for name in CLASSES:
        entry = data["classes"][name]
        lines.append(f"{name:<16}{entry['bound']:>10.4g}  {entry['unit']:<24}"
                     f"{entry['largest_standard_error']:>11.4g}  {entry['where']}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pilot_skew.bounds",
                                     description="derive the held-out gates' bounds from the fits' standard errors")
    parser.add_argument("--build", default="build")
    parser.add_argument("--kit", action="append", required=True)
    parser.add_argument("--cells", nargs="+", required=True)
    parser.add_argument("--mismatch-heldout", type=int, required=True)
    parser.add_argument("--both-heldout", type=int, required=True)
    parser.add_argument("--release", default=None, help="folder of the committed LVF files")
    parser.add_argument("--output", default="doc/bounds.json")
    options = parser.parse_args(argv)
    try:
        data = derive(options.build, options.kit, options.cells,
                      {"mismatch_heldout": options.mismatch_heldout, "both_heldout": options.both_heldout},
                      release=options.release)
        check_bounds(data, "derived bounds")
    except BoundsError as error:
        print(f"bounds: {error}", file=sys.stderr)
        return 1
    lvf.write_file(options.output, data)
    print(f"wrote {options.output} ({data['comparisons']} comparisons, normal quantile "
          f"{data['normal_quantile']:.4f})")
    print("\n".join(table_lines(data)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
