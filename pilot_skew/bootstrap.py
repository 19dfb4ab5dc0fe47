"""Bootstrap of the held-out gates"""

import argparse
import hashlib
import json
import math
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy import stats
from scipy.special import ndtr, ndtri

from . import fit, gates, lvf
from .bounds import BoundsError, read_bounds
from .cells import CellError, read_cell
from .chain import Table
from .density import FitError, SplitNormal
from .gates import CLASSES, LEVELS, QUANTITIES, YIELD_CLASSES, GateError, yield_class
from .kits import KitError, get_kit
from .montecarlo import (FIT_RUN, SampleError, lvf_positions, read_table, reference_point, sample_points,
                         state_label, table_folder)
from .nominal import arc_label
from .project import ROOT, source_revision
from .runner import run_tasks, workers_from_environment
from .sigma import LvfError, fit_split_normal, sigmas, split_normal_quantile

GENERATOR = "make bootstrap"
CHUNK = 20
POWER = 0.99
PERCENTILES = (50.0, 99.0, 99.9)
PERCENTILE_METHOD = "higher"
NOTHING_JUDGED = "nothing judged"
KIT_NUMBERS = {"sky130hd": 1, "sg13g2": 2}
LIBRARIES = ("main", "sample")
RUNS = tuple(YIELD_CLASSES)
EDGES = lvf.EDGES
TABLE_GROUPS = lvf.QUANTITIES
MEDIAN_BUDGET = (len(fit.QUANTILES) // 2, len(fit.QUANTILES) // 2)
SEEDS = "numpy.random.default_rng(numpy.random.SeedSequence([kit number, replicate]))"

# Anchor each between marginal at the nominal table's value there, because the bilinear
# mode of its neighbours lies up to 25 late sigmas off it (the committed sg13g2 nand3_1
# fit, slew at 7_2.5), which no library error would explain.
BETWEEN_MODE = ("nominal at the point plus the bilinear combination of the neighbours' mode - nominal; "
                "left and right the bilinear combination of the neighbours'")

# eigenvalues of a correlation below this share of the largest are rounding and count as 0
EIGEN_FLOOR = 1e-12

# a truth value is digested at this many significant digits, so the last bit of a sum cannot refuse a chunk
DIGEST_DIGITS = 12

# a bound of the LVF classes counts as unchanged within this share of itself
SAME_BOUND = 1e-12


class BootstrapError(Exception):
    pass


# Copula

def normal_scores(values):
    """Phi^-1((rank - 0.5) / n) of every column, ties at their mean rank."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 2 or values.shape[0] < 2:
        raise BootstrapError(f"normal scores need samples in rows, got shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise BootstrapError("samples hold a NaN or infinite value")
    return ndtri((stats.rankdata(values, axis=0) - 0.5) / values.shape[0])


def score_correlation(values, columns):
    """Correlation of the columns' normal scores, refused where a column has no spread."""
    scores = normal_scores(values)
    flat = np.ptp(scores, axis=0) == 0
    if np.any(flat):
        raise BootstrapError(f"column {columns[int(np.argmax(flat))]} has no spread, so it has no correlation")
    return np.corrcoef(scores, rowvar=False)


def copula_factor(correlation):
    """Rows F with F F' the input's correlation, negative eigenvalues set to 0 and rescaled to unit diagonal."""
    correlation = np.asarray(correlation, dtype=float)
    if correlation.ndim != 2 or correlation.shape[0] != correlation.shape[1] or correlation.shape[0] == 0:
        raise BootstrapError(f"correlation of shape {correlation.shape} is not square")
    if not np.all(np.isfinite(correlation)):
        raise BootstrapError("correlation holds a NaN or infinite value")
    if np.max(np.abs(correlation - correlation.T)) > 1e-12:
        raise BootstrapError("correlation is not symmetric")
    values, vectors = np.linalg.eigh(correlation)
    keep = values > EIGEN_FLOOR * values[-1]
    rows = vectors[:, keep] * np.sqrt(values[keep])
    lengths = np.linalg.norm(rows, axis=1)
    if not np.all(lengths > 0):
        raise BootstrapError("a column keeps no variance once the negative eigenvalues are dropped")
    return rows / lengths[:, None]


def split_normal_values(latent, mode, left, right):
    """Split normal values at standard normal latents, with each tail taken from its own side's probability."""
    latent = np.asarray(latent, dtype=float)
    below, above = ndtr(latent), ndtr(-latent)
    low = split_normal_quantile(below, mode, left, right)
    high = split_normal_quantile(above, mode, left, right, upper=True)
    return np.where(below <= left / (left + right), low, high)


# Between points

def bilinear_weights(template, slew, load):
    """Weight of every 3 x 3 template point (rows by slew) in chain.Table.lookup at one point."""
    slews, loads = tuple(template["slew"]), tuple(template["load"])
    weights = np.zeros((len(slews), len(loads)))
    for row in range(len(slews)):
        for column in range(len(loads)):
            basis = tuple(tuple(1.0 if (i, j) == (row, column) else 0.0 for j in range(len(loads)))
                          for i in range(len(slews)))
            weights[row, column] = Table(slews, loads, basis).lookup(slew, load)
    return weights


def between_row(rows, weights):
    """Factor row of a between latent, the weighted sum of its neighbours' latents at unit variance."""
    combined = np.asarray(weights, dtype=float).ravel() @ np.asarray(rows, dtype=float)
    length = float(np.linalg.norm(combined))
    if not length > 0:
        raise BootstrapError("the neighbours' weighted latent has no variance")
    return combined / length


def between_shape(weights, shapes, nominals, nominal):
    """(mode, left, right) at a between point from its neighbours' shapes and nominals and its own nominal."""
    weights = np.asarray(weights, dtype=float).ravel()
    shapes = np.asarray(shapes, dtype=float)
    offset = weights @ (shapes[:, 0] - np.asarray(nominals, dtype=float))
    return np.array([nominal + offset, weights @ shapes[:, 1], weights @ shapes[:, 2]])


# Truth

@dataclass
class Block:
    """Columns drawn together through one Gaussian copula."""

    columns: list
    shapes: np.ndarray
    rows: np.ndarray

    def draw(self, rng, count):
        latent = rng.standard_normal((count, self.rows.shape[1])) @ self.rows.T
        values = split_normal_values(latent, self.shapes[:, 0], self.shapes[:, 1], self.shapes[:, 2])
        return dict(zip(self.columns, values.T))


@dataclass
class Truth:
    kit: str
    cell: str
    short: str
    counts: dict
    template: dict
    points: dict
    grid: list
    positions: dict
    arcs: list
    states: list
    reference: str
    nominal_tables: dict
    nominal_values: dict
    mismatch: Block
    heldout: Block
    both: Block
    inputs: dict = field(default_factory=dict)
    digest: str = ""

    @property
    def units(self):
        return [f"{label} {edge} {quantity}" for label in self.arcs for edge in EDGES for quantity in QUANTITIES]

    @property
    def pairs(self):
        return [f"{label} {edge} / {state}" for label in self.arcs for edge in EDGES for state in self.states]


def _column(quantity, label, edge, point):
    return f"{quantity}:{label}:{edge}:{point}"


def _fit_shape(values, where):
    try:
        fitted = fit_split_normal(values)
    except LvfError as error:
        raise BootstrapError(f"{where}: {error}") from None
    return [fitted["mode"], fitted["left"], fitted["right"]]


def _fit_run(build, kit, mode, short, count):
    try:
        frame, manifest = read_table(table_folder(build, kit, mode, FIT_RUN, short))
    except SampleError as error:
        raise BootstrapError(str(error)) from None
    if manifest.get("run_seed") != FIT_RUN:
        raise BootstrapError(f"{kit.short} {mode} {short}: samples are from run seed {manifest.get('run_seed')}")
    if manifest["count"] != count:
        raise BootstrapError(f"{kit.short} {mode} run {FIT_RUN} {short} holds {manifest['count']} samples, "
                             f"the bounds were set for {count}")
    return frame, manifest


def _sample_column(frame, manifest, column, where):
    if column not in frame.columns or column not in manifest["nominal"]:
        raise BootstrapError(f"{where}: samples have no column {column}")
    return frame[column].to_numpy(dtype=float), float(manifest["nominal"][column])


def _positive(value, where):
    if not (math.isfinite(value) and value > 0):
        raise BootstrapError(f"{where} is {value!r}, not a positive number")
    return value


def _log_leakage(frame, manifest, column, where):
    values, reference = _sample_column(frame, manifest, column, where)
    _positive(reference, f"{where}: nominal {column}")
    if np.any(values <= 0):
        raise BootstrapError(f"{where}: {column} holds a leakage that is not positive")
    return np.log(values / reference)


def _rounded(value):
    if isinstance(value, dict):
        return {str(key): _rounded(item) for key, item in value.items()}
    if isinstance(value, (list, tuple, np.ndarray)):
        return [_rounded(item) for item in value]
    if isinstance(value, (float, np.floating)):
        return float(f"{float(value):.{DIGEST_DIGITS}g}")
    return value


def _file_digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def _relative(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def build_truth(kit, short, build, counts, release=None):
    """The truth model of one cell from the release LVF fit and the CI fit runs; no held-out run is read."""
    name = kit.cell_name(short)
    short = name[len(kit.prefix):]
    where = f"{kit.short} {short}"
    nominal = lvf.read_nominal(build, kit)
    grid, index = lvf.nominal_grid(nominal), nominal["index"]
    template = lvf.template(kit, grid)
    release_path = lvf.release_path(kit, release) if release else lvf.release_path(kit)
    committed = lvf.read_file(release_path, kit, grid)
    stale = lvf.file_stale_reason(committed, kit, grid)
    if stale:
        raise BootstrapError(f"{release_path}: {stale}")
    entry = committed["cells"].get(name)
    if entry is None:
        raise BootstrapError(f"{release_path} has no entry for {name}")
    if entry["count"] != counts["release"]:
        raise BootstrapError(f"{where}: the release fit holds {entry['count']} samples, "
                             f"the bounds were set for {counts['release']}")

    # arcs of the netlist, with their release fit and nominal tables
    cell = read_cell(kit, name)
    if nominal["cells"].get(name) is None:
        raise BootstrapError(f"{name} is not in the nominal results")
    stage = {(arc["input"], arc["output"], arc["when"]): arc for arc in nominal["cells"][name]["arcs"]}
    fitted = {(arc["input"], arc["output"], arc["when"]): arc for arc in entry["arcs"]}
    grid_points = sample_points(kit, "lvf", grid)
    between_points = sample_points(kit, "between", grid)
    positions = lvf_positions(kit, grid)
    places = {point: (positions["slew"].index(int(point.split("_")[0])),
                      positions["load"].index(int(point.split("_")[1]))) for point in grid_points}
    labels, nominal_tables, nominal_values, grid_shapes = [], {}, {}, {}
    for arc in cell.arcs:
        key, label = (arc.input, arc.output, arc.when), arc_label(arc)
        if key not in stage or key not in fitted:
            raise BootstrapError(f"{where}: arc {label} is missing from the nominal results or the release fit")
        if "failure" in fitted[key]:
            raise BootstrapError(f"{where}: the release fit of arc {label} failed ({fitted[key]['failure']}), "
                                 "so the truth has no marginal for it")
        labels.append(label)
        for edge in EDGES:
            for quantity, groups in TABLE_GROUPS.items():
                rows = stage[key][groups[edge]]
                table = Table(tuple(index["slew"]), tuple(index["load"]), tuple(tuple(row) for row in rows))
                nominal_tables[(label, edge, quantity)] = table
                for point, (slew, load) in grid_points.items():
                    column = _column(quantity, label, edge, point)
                    shape = fitted[key]["edges"][edge][point][quantity]
                    value = table.lookup(slew, load)
                    if abs(shape["nominal"] - value) > lvf.NOMINAL_TOLERANCE * abs(value):
                        raise BootstrapError(f"{where} {column}: the release fit was taken about "
                                             f"{shape['nominal']:.7g}, the nominal stage gives {value:.7g}")
                    nominal_values[column] = value
                    grid_shapes[column] = [shape["mode"], shape["left"], shape["right"]]
    states = [state_label(vector) for vector, _ in cell.states()]

    # mismatch columns: grid delays and slews from the release fit, leakage from CI's fit run
    frame, manifest = _fit_run(build, kit, "mismatch", short, counts["mismatch_fit"])
    columns = list(grid_shapes)
    shapes = [grid_shapes[column] for column in columns]
    samples = []
    for column in columns:
        samples.append(_sample_column(frame, manifest, column, f"{where} mismatch run {FIT_RUN}")[0])
    for state in states:
        column = f"leakage:{state}"
        values = _log_leakage(frame, manifest, column, f"{where} mismatch run {FIT_RUN}")
        shapes.append(_fit_shape(values, f"{where} mismatch run {FIT_RUN} {column}"))
        samples.append(values)
        columns.append(column)
    mismatch_correlation = score_correlation(np.column_stack(samples), columns)
    rows = copula_factor(mismatch_correlation)
    mismatch = Block(columns, np.array(shapes, dtype=float), rows)

    # between columns from their four neighbours on the LVF template
    between_columns, between_shapes, between_rows, between_weights = [], [], [], {}
    ordered = sorted(grid_points, key=lambda point: places[point])
    for point, (slew, load) in between_points.items():
        weights = bilinear_weights(template, slew, load)
        between_weights[point] = weights
        flat = np.array([weights[places[neighbour]] for neighbour in ordered])
        for label in labels:
            for edge in EDGES:
                for quantity in QUANTITIES:
                    neighbours = [_column(quantity, label, edge, neighbour) for neighbour in ordered]
                    indices = [columns.index(column) for column in neighbours]
                    between_rows.append(between_row(rows[indices], flat))
                    between_shapes.append(between_shape(
                        flat, [grid_shapes[column] for column in neighbours],
                        [nominal_values[column] for column in neighbours],
                        nominal_tables[(label, edge, quantity)].lookup(slew, load)))
                    between_columns.append(_column(quantity, label, edge, point))
    heldout = Block(columns + between_columns, np.vstack([mismatch.shapes, between_shapes]),
                    np.vstack([rows, between_rows]))

    # both columns: D at the reference point and log leakage, all from CI's both fit run
    reference = reference_point(kit, grid)
    both_frame, both_manifest = _fit_run(build, kit, "both", short, counts["both_fit"])
    both_columns, both_shapes, both_samples = [], [], []
    for label in labels:
        for edge in EDGES:
            column = _column("delay", label, edge, reference)
            values, value = _sample_column(both_frame, both_manifest, column, f"{where} both run {FIT_RUN}")
            both_samples.append(values / _positive(value, f"{where} both run {FIT_RUN}: nominal {column}"))
            _positive(nominal_values[column], f"{where}: nominal stage {column}")
            both_columns.append(column)
    for state in states:
        column = f"leakage:{state}"
        both_samples.append(_log_leakage(both_frame, both_manifest, column, f"{where} both run {FIT_RUN}"))
        both_columns.append(column)
    for column, values in zip(both_columns, both_samples):
        both_shapes.append(_fit_shape(values, f"{where} both run {FIT_RUN} {column}"))
    both_correlation = score_correlation(np.column_stack(both_samples), both_columns)
    both = Block(both_columns, np.array(both_shapes, dtype=float), copula_factor(both_correlation))

    truth = Truth(kit=kit.short, cell=name, short=short, counts=dict(counts), template=template,
                  points={**grid_points, **between_points}, grid=list(grid_points), positions=places,
                  arcs=labels, states=states, reference=reference, nominal_tables=nominal_tables,
                  nominal_values=nominal_values, mismatch=mismatch, heldout=heldout, both=both)

    # digest what the truth is made of, and name the files it came from
    content = {"kit": kit.short, "cell": name, "counts": counts, "template": template,
               "points": truth.points, "mismatch": {"columns": columns, "shapes": mismatch.shapes,
                                                    "correlation": mismatch_correlation},
               "between": {"columns": between_columns, "shapes": between_shapes, "weights": between_weights,
                           "mode": BETWEEN_MODE},
               "both": {"columns": both_columns, "shapes": both.shapes, "correlation": both_correlation},
               "nominal": {" ".join(key): table.values for key, table in nominal_tables.items()}}
    truth.digest = hashlib.sha256(json.dumps(_rounded(content), sort_keys=True).encode()).hexdigest()
    nominal_path = Path(build) / kit.short / kit.corner / "nominal.json"
    truth.inputs = {
        "digest": truth.digest,
        "release": {"path": _relative(release_path), "sha256": _file_digest(release_path),
                    "count": entry["count"], "source_revision": entry["source_revision"]},
        "mismatch_fit": {"path": _relative(table_folder(build, kit, "mismatch", FIT_RUN, short)),
                         "sha256": manifest["sha256"], "count": manifest["count"],
                         "source_revision": manifest["source_revision"]},
        "both_fit": {"path": _relative(table_folder(build, kit, "both", FIT_RUN, short)),
                     "sha256": both_manifest["sha256"], "count": both_manifest["count"],
                     "source_revision": both_manifest["source_revision"]},
        "nominal": {"path": _relative(nominal_path), "sha256": _file_digest(nominal_path)},
        "mismatch_columns": len(columns), "mismatch_rank": int(rows.shape[1]),
        "between_columns": len(between_columns), "both_columns": len(both_columns),
        "both_rank": int(both.rows.shape[1]), "between_mode": BETWEEN_MODE,
    }
    return truth


# One replicate

def library_tables(truth, draw):
    """Early and late 3 x 3 tables of every arc edge and quantity refitted from one draw, and the arcs left out."""
    size = (len(truth.template["slew"]), len(truth.template["load"]))
    tables, left_out = {}, []
    for label in truth.arcs:
        arc = {}
        try:
            for edge in EDGES:
                for quantity in QUANTITIES:
                    early, late = np.zeros(size), np.zeros(size)
                    for point in truth.grid:
                        column = _column(quantity, label, edge, point)
                        try:
                            fitted = fit_split_normal(draw[column])
                            early[truth.positions[point]], late[truth.positions[point]] = sigmas(
                                fitted, truth.nominal_values[column])
                        except LvfError as error:
                            raise LvfError(f"{quantity} {edge} at {point}: {error}") from None
                    arc[(edge, quantity)] = {
                        side: Table(tuple(truth.template["slew"]), tuple(truth.template["load"]),
                                    tuple(map(tuple, values)))
                        for side, values in (("early", early), ("late", late))}
        except LvfError as error:
            left_out.append(f"{label}: {error}")
            continue
        tables[label] = arc
    return tables, left_out


def factor_interval(result, quantile_bound, scale_bound):
    """Factors c on the early and late sigmas at which no item of one judge_points result misses.

    Each quantile error is linear in c and the scale is ln c plus its value at 1, so the
    factors that pass form one closed interval. Returns [low, high], or [] where none pass.
    """
    levels = np.asarray(result["levels"], dtype=float)
    sigma = np.asarray(result["sigma"], dtype=float)[:, None]
    offset = (np.asarray(result["nominal"], dtype=float)[:, None] - np.asarray(result["empirical"])) / sigma
    written = np.where(levels > 0, np.asarray(result["late"])[:, None], np.asarray(result["early"])[:, None])
    slope = levels * written / sigma
    ends = np.stack([(-quantile_bound - offset) / slope, (quantile_bound - offset) / slope])
    low = max(float(np.max(np.min(ends, axis=0))), math.exp(-scale_bound - result["scale"]))
    high = min(float(np.min(np.max(ends, axis=0))), math.exp(scale_bound - result["scale"]))
    return [low, high] if low <= high else []


def _worst(items):
    """The largest |value| and its place, or None where every arc or pair was left out."""
    if not items:
        return {"value": None, "where": NOTHING_JUDGED}
    value, where = gates.worst(items)
    return {"value": float(value), "where": where}


def _pair_samples(truth, run, draw, label, edge, state):
    """D and y of one pair from a draw."""
    column = _column("delay", label, edge, truth.reference)
    if run == "both":
        return draw[column], draw[f"leakage:{state}"]
    return draw[column] / truth.nominal_values[column], draw[f"leakage:{state}"]


def replicate(truth, bounds, number):
    """Every gate statistic of one replicate, its factor intervals and its Y errors at the median budget."""
    start = time.process_time()
    rng = np.random.default_rng(np.random.SeedSequence([KIT_NUMBERS[truth.kit], number]))
    counts = truth.counts

    # draw every sample of the replicate in a fixed order
    draws = {"sample": truth.mismatch.draw(rng, counts["mismatch_fit"]),
             "main": truth.mismatch.draw(rng, counts["release"]),
             "heldout": truth.heldout.draw(rng, counts["mismatch_heldout"])}
    fit_draws = {"mismatch": draws["sample"], "both": truth.both.draw(rng, counts["both_fit"])}
    held_draws = {"mismatch": draws["heldout"], "both": truth.both.draw(rng, counts["both_heldout"])}

    # refit both libraries and judge their quantiles and scales
    items = {name: [] for name in CLASSES}
    factors, left_out = {}, {}
    for library in LIBRARIES:
        tables, left_out[library] = library_tables(truth, draws[library])
        factors[library] = {unit: None for unit in truth.units}
        for label, arc in tables.items():
            for edge in EDGES:
                for quantity in QUANTITIES:
                    judged = {"nominal": truth.nominal_tables[(label, edge, quantity)], **arc[(edge, quantity)]}
                    samples = {point: draws["heldout"][_column(quantity, label, edge, point)]
                               for point in truth.points}
                    result = gates.judge_points(judged, samples, truth.points)
                    where = f"{library} {label} {edge}"
                    for point, errors in zip(result["points"], result["errors"]):
                        items[f"{quantity}_quantile"] += [(float(error), f"{where} at {point}, level {level:+g}")
                                                          for level, error in zip(LEVELS, errors)]
                    items[f"{quantity}_scale"].append((result["scale"], where))
                    factors[library][f"{label} {edge} {quantity}"] = factor_interval(
                        result, bounds[f"{quantity}_quantile"], bounds[f"{quantity}_scale"])

    # fit the split normal of every pair and judge its Y
    unfitted, median = {}, {}
    for run in RUNS:
        run_items, unfitted[run], median[run] = [], [], {}
        for label in truth.arcs:
            for edge in EDGES:
                for state in truth.states:
                    pair = f"{label} {edge} / {state}"
                    d, y = _pair_samples(truth, run, fit_draws[run], label, edge, state)
                    try:
                        model = fit.fit_skewed(SplitNormal, d, y)["model"]
                        d0s, p0s = fit.budget_grid(d, np.exp(y))
                        model_yield = fit.yield_grid(model, d0s, p0s)
                    except FitError as error:
                        unfitted[run].append(f"{pair}: {error}")
                        median[run][pair] = None
                        continue
                    held_d, held_y = _pair_samples(truth, run, held_draws[run], label, edge, state)
                    errors = gates.yield_errors(model_yield, held_d, np.exp(held_y), d0s, p0s)
                    run_items += [(float(errors[i, j]), f"{run} {pair}, D0 q{d_quantile:g} P0 q{p_quantile:g}")
                                  for i, d_quantile in enumerate(fit.QUANTILES)
                                  for j, p_quantile in enumerate(fit.QUANTILES)]
                    median[run][pair] = float(errors[MEDIAN_BUDGET])
        items[yield_class(run)] += run_items
    return {"replicate": number, "cpu_seconds": round(time.process_time() - start, 4),
            "worst": {name: _worst(items[name]) for name in CLASSES}, "left_out": left_out,
            "unfitted": unfitted, "factors": factors, "median_yield": median}


# Power

def power_limit(intervals, start, direction=1, power=POWER):
    """The nearest value beyond start at which at least power of the replicates miss.

    intervals holds per replicate the closed [low, high] of values that pass, or []
    where every value misses. The search runs above start (direction 1) or below it
    (direction -1). Where the share first reaches power just past a replicate's
    limit, that limit is returned. None means no value reaches it.
    """
    if not intervals:
        return None
    sign = 1.0 if direction > 0 else -1.0
    lows = np.array([sign * (interval[0] if sign > 0 else interval[1]) if interval else np.inf
                     for interval in intervals])
    highs = np.array([sign * (interval[1] if sign > 0 else interval[0]) if interval else -np.inf
                      for interval in intervals])
    here = sign * start
    needed = math.ceil(round(power * len(intervals), 9))
    limits = np.concatenate([lows, highs])
    limits = np.unique(np.concatenate([[here], limits[np.isfinite(limits) & (limits > here)]]))

    def caught(probes):
        return np.sum((probes[:, None] < lows[None, :]) | (probes[:, None] > highs[None, :]), axis=1)

    # a limit counts where the share is reached at it or in the open span above it
    spans = np.append(0.5 * (limits[:-1] + limits[1:]), limits[-1] + max(1.0, abs(limits[-1])))
    reached = (caught(limits) >= needed) | (caught(spans) >= needed)
    if not np.any(reached):
        return None
    return float(sign * limits[int(np.argmax(reached))])


def shift_intervals(errors, bound):
    """Per replicate the shifts added to its Y error that keep it within the bound."""
    return [[-bound - error, bound - error] for error in errors]


def _extent(values):
    """Smallest and largest value of a {where: value} mapping with where each is set, None values aside."""
    known = [(value, where) for where, value in values.items() if value is not None]
    if not known:
        return {"smallest": None, "smallest_at": None, "largest": None, "largest_at": None}
    low = min(known, key=lambda item: item[0])
    high = max(known, key=lambda item: item[0])
    return {"smallest": low[0], "smallest_at": low[1], "largest": high[0], "largest_at": high[1]}


def power_figures(truth, records, bounds):
    """Factors on the sigmas and Y shifts caught with POWER, each as its range over arc edges or pairs."""
    factors = {}
    for library in LIBRARIES:
        above, below, judged = {}, {}, {}
        for unit in truth.units:
            intervals = [record["factors"][library][unit] for record in records
                         if record["factors"][library][unit] is not None]
            judged[unit] = len(intervals)
            above[unit] = power_limit(intervals, 1.0, 1)
            below[unit] = power_limit(intervals, 1.0, -1)
        factors[library] = {"above": _extent(above), "below": _extent(below),
                            "fewest_judged": min(judged.values()) if judged else 0}
    shifts = {}
    for run in RUNS:
        raise_by, lower_by, judged = {}, {}, {}
        for pair in truth.pairs:
            errors = [record["median_yield"][run][pair] for record in records
                      if record["median_yield"][run][pair] is not None]
            judged[pair] = len(errors)
            intervals = shift_intervals(errors, bounds[yield_class(run)])
            raise_by[pair] = power_limit(intervals, 0.0, 1)
            lowest = power_limit(intervals, 0.0, -1)
            lower_by[pair] = None if lowest is None else -lowest
        shifts[run] = {"raise": _extent(raise_by), "lower": _extent(lower_by),
                       "fewest_judged": min(judged.values()) if judged else 0}
    return {"power": POWER, "budget": {"d0_quantile": fit.QUANTILES[MEDIAN_BUDGET[0]],
                                       "p0_quantile": fit.QUANTILES[MEDIAN_BUDGET[1]]},
            "sigma_factors": factors, "yield_shifts": shifts}


# Chunks

def chunk_folder(work, kit, short):
    return Path(work) / kit.short / kit.corner / "bootstrap" / short


def chunk_settings(truth, bounds, first, count):
    return {"kit": truth.kit, "cell": truth.cell, "counts": dict(truth.counts),
            "kit_number": KIT_NUMBERS[truth.kit], "replicates": [first, first + count - 1],
            "truth": truth.digest, "bounds": {name: bounds[name] for name in CLASSES}}


def _finite(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BootstrapError(f"{where}: {value!r} is not a finite number")


def check_record(record, truth, number, where):
    """Refuse a replicate record that is not whole."""
    where = f"{where} replicate {number}"
    if not isinstance(record, dict) or record.get("replicate") != number:
        raise BootstrapError(f"{where}: missing or out of order")
    _finite(record.get("cpu_seconds"), f"{where} cpu_seconds")
    worst = record.get("worst")
    if not isinstance(worst, dict) or sorted(worst) != sorted(CLASSES):
        raise BootstrapError(f"{where}: worst values must cover {', '.join(CLASSES)}")
    for name in CLASSES:
        if not isinstance(worst[name], dict) or not isinstance(worst[name].get("where"), str):
            raise BootstrapError(f"{where}: worst {name} has no place")
        if worst[name].get("value") is not None or worst[name]["where"] != NOTHING_JUDGED:
            _finite(worst[name].get("value"), f"{where} worst {name}")
    for key, names in (("unfitted", RUNS), ("median_yield", RUNS), ("left_out", LIBRARIES),
                       ("factors", LIBRARIES)):
        if not isinstance(record.get(key), dict) or sorted(record[key]) != sorted(names):
            raise BootstrapError(f"{where}: {key} must cover {', '.join(names)}")
    for run in RUNS:
        if not (isinstance(record["unfitted"][run], list)
                and all(isinstance(item, str) for item in record["unfitted"][run])):
            raise BootstrapError(f"{where}: unfitted {run} is not a list of reasons")
        errors = record["median_yield"][run]
        if not isinstance(errors, dict) or sorted(errors) != sorted(truth.pairs):
            raise BootstrapError(f"{where}: median_yield {run} must cover the cell's pairs")
        for pair, value in errors.items():
            if value is not None:
                _finite(value, f"{where} median_yield {run} {pair}")
    for library in LIBRARIES:
        if not (isinstance(record["left_out"][library], list)
                and all(isinstance(item, str) for item in record["left_out"][library])):
            raise BootstrapError(f"{where}: left_out {library} is not a list of reasons")
        intervals = record["factors"][library]
        if not isinstance(intervals, dict) or sorted(intervals) != sorted(truth.units):
            raise BootstrapError(f"{where}: factors {library} must cover the cell's arc edges")
        for unit, interval in intervals.items():
            if interval is None or interval == []:
                continue
            if not (isinstance(interval, list) and len(interval) == 2):
                raise BootstrapError(f"{where}: factors {library} {unit} is not [low, high], [] or null")
            for value in interval:
                _finite(value, f"{where} factors {library} {unit}")
            if not 0 < interval[0] <= interval[1]:
                raise BootstrapError(f"{where}: factors {library} {unit} {interval} is not a positive interval")
    return record


def read_chunk(path, settings, truth):
    """The records of a finished chunk, refused if it was written with other settings or is not whole."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise BootstrapError(f"{path}: not readable JSON, truncated or garbled ({error}); remove it") from None
    if not isinstance(data, dict) or not isinstance(data.get("settings"), dict):
        raise BootstrapError(f"{path}: no settings; remove it")
    if data["settings"] != settings:
        differ = sorted(key for key in set(settings) | set(data["settings"])
                        if settings.get(key) != data["settings"].get(key))
        raise BootstrapError(f"{path} was written with other settings ({', '.join(differ)} differ); "
                             "remove it or run with the settings it holds")
    records = data.get("records")
    first, last = settings["replicates"]
    if not isinstance(records, list) or len(records) != last - first + 1:
        raise BootstrapError(f"{path}: holds {len(records) if isinstance(records, list) else 'no'} records, "
                             f"not {last - first + 1}")
    for number, record in zip(range(first, last + 1), records):
        check_record(record, truth, number, str(path))
    return records


def write_chunk(path, settings, records):
    lvf.write_file(path, {"settings": settings, "source_revision": source_revision(), "records": records})


def _chunk_plan(replicates, chunk):
    return [(first, min(chunk, replicates - first)) for first in range(0, replicates, chunk)]


# Workers

_STATE = {}


def _start_worker(state):
    _STATE.update(state)


def _run_chunk(kit, first, count):
    truth, bounds = _STATE[kit]
    records = []
    for number in range(first, first + count):
        try:
            records.append(replicate(truth, bounds, number))
        except GateError as error:
            raise BootstrapError(f"{kit} {truth.short} replicate {number}: {error}") from None
    return kit, first, records


def run_chunks(jobs, replicates, workers, chunk=CHUNK):
    """Finish every chunk of each job's truth, skipping those already written.

    jobs maps a kit to (truth, bounds, folder). Returns the records of each kit in order.
    """
    records, pending, paths = {}, [], {}
    for kit, (truth, bounds, folder) in jobs.items():
        plan = _chunk_plan(replicates, chunk)
        records[kit] = {}
        for number, (first, count) in enumerate(plan):
            path = Path(folder) / f"chunk_{number:04d}.json"
            settings = chunk_settings(truth, bounds, first, count)
            paths[(kit, first)] = (path, settings, number, len(plan))
            if path.exists():
                records[kit][first] = read_chunk(path, settings, truth)
                print(f"{kit} {truth.short}: chunk {number + 1}/{len(plan)} already done, skipped", flush=True)
            else:
                pending.append((kit, first, count))

    def finish(kit, first, result):
        path, settings, number, total = paths[(kit, first)]
        write_chunk(path, settings, result)
        records[kit][first] = result
        cpu = sum(record["cpu_seconds"] for record in result) / len(result)
        worst = max(_magnitude(record["worst"][yield_class(run)]["value"]) for record in result for run in RUNS)
        print(f"{kit} {jobs[kit][0].short}: chunk {number + 1}/{total} (replicates {first} to "
              f"{first + len(result) - 1}) written, {cpu:.2f} CPU s a replicate, largest |Y error| "
              f"{worst:.3f}", flush=True)

    state = {kit: (truth, bounds) for kit, (truth, bounds, _) in jobs.items()}
    run_tasks(pending, _run_chunk, _start_worker, state, finish, workers)
    return {kit: [record for first in sorted(chunks) for record in chunks[first]]
            for kit, chunks in records.items()}


# Summary

def _magnitude(value):
    """|value|, with a replicate that judged nothing taken as a miss of any size."""
    return math.inf if value is None else abs(value)


def _percentiles(values):
    """Percentiles of |value| as order statistics at or above each rank, null where a replicate judged nothing."""
    found = np.percentile([_magnitude(value) for value in values], PERCENTILES, method=PERCENTILE_METHOD)
    entry = {key: float(value) if math.isfinite(value) else None
             for key, value in zip(("p50", "p99", "p99_9"), found)}
    entry["unjudged"] = sum(1 for value in values if value is None)
    return entry


def _failures(records, key, names):
    result = {}
    for name in names:
        lists = [record[key][name] for record in records]
        first = next((reasons[0] for reasons in lists if reasons), None)
        result[name] = {"count": sum(len(reasons) for reasons in lists),
                        "replicates": sum(1 for reasons in lists if reasons), "first": first}
    return result


def summarise(truth, records, bounds_data, bounds_path, chunk=CHUNK):
    """One kit's section of the summary file."""
    classes = {}
    for name in CLASSES:
        values = [record["worst"][name]["value"] for record in records]
        largest = max(records, key=lambda record: _magnitude(record["worst"][name]["value"]))
        bound = bounds_data["classes"][name]["bound"]
        entry = _percentiles(values)
        classes[name] = {**entry, "bound": bound, "unit": bounds_data["classes"][name]["unit"],
                         "under": entry["p99"] is not None and entry["p99"] <= bound,
                         "largest": {"value": largest["worst"][name]["value"], "replicate": largest["replicate"],
                                     "where": largest["worst"][name]["where"]}}
    cpu = [record["cpu_seconds"] for record in records]
    bounds = {name: bounds_data["classes"][name]["bound"] for name in CLASSES}
    return {"cell": truth.cell, "replicates": len(records), "chunk": chunk,
            "seeds": {"generator": SEEDS, "kit_number": KIT_NUMBERS[truth.kit],
                      "replicates": [records[0]["replicate"], records[-1]["replicate"]]},
            "counts": truth.counts, "truth": truth.inputs,
            "bounds": {"path": _relative(bounds_path), "source_revision": bounds_data["source_revision"]},
            "classes": classes,
            "failed_fits": {"lvf_arcs_left_out": _failures(records, "left_out", LIBRARIES),
                            "yield_fits": _failures(records, "unfitted", RUNS)},
            "power": power_figures(truth, records, bounds),
            "cpu_seconds": {"per_replicate": float(np.mean(cpu)), "largest": float(np.max(cpu)),
                            "total": float(np.sum(cpu))}}


def write_summary(path, sections):
    """Merge each kit's section into the summary file, keeping the other kits' sections."""
    path = Path(path)
    kits = {}
    if path.exists():
        try:
            data = json.loads(path.read_text())
        except (json.JSONDecodeError, UnicodeDecodeError) as error:
            raise BootstrapError(f"{path}: not readable JSON ({error}); remove it") from None
        if not (isinstance(data, dict) and data.get("generator") == GENERATOR
                and isinstance(data.get("kits"), dict)):
            raise BootstrapError(f"{path} is not a bootstrap summary; remove it")
        kits = data["kits"]
    kits.update(sections)
    lvf.write_file(path, {"generator": GENERATOR, "source_revision": source_revision(), "power": POWER,
                          "percentiles": list(PERCENTILES), "kits": dict(sorted(kits.items()))})
    return path


def _number_text(value):
    return "none" if value is None else f"{value:.4g}"


def summary_lines(kit, section):
    lines = []
    for name in CLASSES:
        entry = section["classes"][name]
        verdict = "under the bound" if entry["under"] else "OVER the bound"
        unjudged = f", {entry['unjudged']} replicates judged nothing" if entry["unjudged"] else ""
        lines.append(f"{kit} {name}: 50 % {_number_text(entry['p50'])}, 99 % {_number_text(entry['p99'])}, "
                     f"99.9 % {_number_text(entry['p99_9'])}, bound {entry['bound']:.4g}, "
                     f"99th {verdict}{unjudged}")
    for library, entry in section["power"]["sigma_factors"].items():
        above, below = entry["above"], entry["below"]
        lines.append(f"{kit} {library} library: sigma factors caught with power {POWER:g} above 1 from "
                     f"{_number_text(above['smallest'])} ({above['smallest_at']}) to "
                     f"{_number_text(above['largest'])} ({above['largest_at']}), below 1 from "
                     f"{_number_text(below['largest'])} ({below['largest_at']}) to "
                     f"{_number_text(below['smallest'])} ({below['smallest_at']})")
    for run, entry in section["power"]["yield_shifts"].items():
        lines.append(f"{kit} {run} Y at the median budget: shifts caught with power {POWER:g} from "
                     f"{_number_text(entry['raise']['smallest'])} to {_number_text(entry['raise']['largest'])} "
                     f"upwards, {_number_text(entry['lower']['smallest'])} to "
                     f"{_number_text(entry['lower']['largest'])} downwards")
    arcs, pairs = section["failed_fits"]["lvf_arcs_left_out"], section["failed_fits"]["yield_fits"]
    lines.append(f"{kit} failed fits: LVF arcs left out "
                 + ", ".join(f"{name} {value['count']}" for name, value in arcs.items())
                 + "; Y fits " + ", ".join(f"{name} {value['count']}" for name, value in pairs.items())
                 + f"; {section['cpu_seconds']['per_replicate']:.2f} CPU s a replicate")
    return lines


# Summary with one Y class

def _largest_rank(count):
    """Whether the 99.9th percentile of count values is their largest, as _percentiles takes it."""
    return int(np.percentile(np.arange(count), PERCENTILES[-1], method=PERCENTILE_METHOD)) == count - 1


def _shifted(extent, delta):
    return {key: value + delta if key in ("smallest", "largest") and value is not None else value
            for key, value in extent.items()}


def split_section(section, bounds_data, bounds_path):
    """One kit's section with its one Y class set out in the per-run Y classes of bounds_data.

    Each run's percentiles are the ones its replicates already hold. A shift caught at the
    median budget moves by exactly the change of the bound when no replicate of the run
    misses unshifted at either bound, which the run's largest Y error shows.
    """
    classes = {name: dict(entry) for name, entry in section["classes"].items()}
    if "yield" not in classes or any(name in classes for name in YIELD_CLASSES.values()):
        raise BootstrapError("the section holds no single Y class to split")
    for name in gates.LVF_CLASSES:
        old, new = classes[name]["bound"], bounds_data["classes"][name]["bound"]
        if abs(old - new) > SAME_BOUND * abs(new):
            raise BootstrapError(f"the {name} bound moved from {old!r} to {new!r}, so its replicates must "
                                 "be judged again; run make bootstrap")
    single = classes.pop("yield")
    runs = single.get("runs")
    if not isinstance(runs, dict) or sorted(runs) != sorted(RUNS):
        raise BootstrapError(f"the Y class has no percentiles of each run ({', '.join(RUNS)})")
    if not _largest_rank(section["replicates"]):
        raise BootstrapError(f"the 99.9th percentile of {section['replicates']} replicates is not their largest, "
                             "so it cannot show that every Y error lies inside the bounds")

    # set each run's class and move its shifts by the change of its bound
    power = {**section["power"], "yield_shifts": {}}
    for run in RUNS:
        name, entry = yield_class(run), runs[run]
        for key in ("p50", "p99", "p99_9"):
            if entry.get(key) is not None:
                _finite(entry[key], f"Y {run} {key}")
        if entry.get("p99_9") is None or entry.get("unjudged") != 0:
            raise BootstrapError(f"a replicate judged no Y of the {run} run, so its shifts cannot be moved")
        bound = bounds_data["classes"][name]["bound"]
        if not entry["p99_9"] < min(bound, single["bound"]):
            raise BootstrapError(f"the largest Y error of the {run} run, {entry['p99_9']:.4g}, reaches the bound "
                                 f"{min(bound, single['bound']):.4g}, so its shifts do not move with the bound; "
                                 "run make bootstrap")
        classes[name] = {key: entry[key] for key in ("p50", "p99", "p99_9", "unjudged")}
        classes[name].update(bound=bound, unit=bounds_data["classes"][name]["unit"], under=entry["p99"] <= bound)
        delta = bound - single["bound"]
        shifts = section["power"]["yield_shifts"][run]
        power["yield_shifts"][run] = {**shifts, "raise": _shifted(shifts["raise"], delta),
                                      "lower": _shifted(shifts["lower"], delta)}
    return {**section, "classes": {name: classes[name] for name in CLASSES}, "power": power,
            "bounds": {"path": _relative(bounds_path), "source_revision": bounds_data["source_revision"]},
            "split_yield": {"bounds_source_revision": section["bounds"]["source_revision"],
                            "yield_bound": single["bound"], "source_revision": source_revision()}}


def split_summary(path, bounds_path):
    """Rewrite every kit's section of a summary with one Y class in the per-run classes."""
    path = Path(path)
    bounds_data = read_bounds(bounds_path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise BootstrapError(f"{path} missing: run make bootstrap") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise BootstrapError(f"{path}: not readable JSON ({error})") from None
    if not (isinstance(data, dict) and data.get("generator") == GENERATOR and isinstance(data.get("kits"), dict)
            and data["kits"]):
        raise BootstrapError(f"{path} is not a bootstrap summary")
    sections = {}
    for kit, section in data["kits"].items():
        try:
            sections[kit] = split_section(section, bounds_data, bounds_path)
        except BootstrapError as error:
            raise BootstrapError(f"{path} {kit}: {error}") from None
        except (KeyError, TypeError, AttributeError) as error:
            raise BootstrapError(f"{path} {kit}: a field is missing or wrong ({error!r})") from None
    lvf.write_file(path, {**data, "kits": sections})
    return sections


def run(kits, cell, replicates, build, bounds_path, output, workers=1, release=None, work=None, chunk=CHUNK):
    """Bootstrap one cell of each kit, write its section of the summary and return the sections."""
    if isinstance(replicates, bool) or not isinstance(replicates, int) or replicates < 1:
        raise BootstrapError(f"replicate count {replicates!r} is not a positive whole number")
    bounds_data = read_bounds(bounds_path)
    bounds = {name: bounds_data["classes"][name]["bound"] for name in CLASSES}
    jobs = {}
    for name in kits:
        kit = get_kit(name)
        if kit.short not in KIT_NUMBERS:
            raise BootstrapError(f"kit {kit.short} has no seed number")
        short = kit.cell_name(cell)[len(kit.prefix):]
        if short not in bounds_data["cells"]:
            raise BootstrapError(f"{bounds_path} was set for cells {', '.join(bounds_data['cells'])}, not {short}")
        counts = bounds_data["counts"].get(kit.short)
        if counts is None:
            raise BootstrapError(f"{bounds_path} has no counts for {kit.short}")
        truth = build_truth(kit, short, build, counts, release)
        print(f"{kit.short} {short}: truth {truth.digest[:12]} of {truth.inputs['mismatch_columns']} mismatch "
              f"columns (rank {truth.inputs['mismatch_rank']}), {truth.inputs['between_columns']} between columns "
              f"and {truth.inputs['both_columns']} both columns", flush=True)
        jobs[kit.short] = (truth, bounds, chunk_folder(work or build, kit, short))
    records = run_chunks(jobs, replicates, workers, chunk)
    sections = {kit: summarise(jobs[kit][0], records[kit], bounds_data, bounds_path, chunk) for kit in jobs}
    write_summary(output, sections)
    for kit, section in sections.items():
        for line in summary_lines(kit, section):
            print(line, flush=True)
    print(f"wrote {output}", flush=True)
    return sections


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pilot_skew.bootstrap",
                                     description="confirm the held-out gates' bounds by a parametric bootstrap")
    parser.add_argument("--kit", action="append", help="sky130hd or sg13g2; may be given twice")
    parser.add_argument("--cell", default="nand3_1")
    parser.add_argument("--replicates", type=int, default=1000)
    parser.add_argument("--build", default="build")
    parser.add_argument("--bounds", default="doc/bounds.json")
    parser.add_argument("--workers", type=int, default=workers_from_environment())
    parser.add_argument("--output", default="doc/bootstrap.json")
    parser.add_argument("--release", default=None, help="folder of the committed LVF files")
    parser.add_argument("--work", default=None, help="folder that holds the chunks (default the build folder)")
    parser.add_argument("--split-yield", action="store_true",
                        help="rewrite the output's one Y class in the bounds' per-run classes, running no replicate")
    options = parser.parse_args(argv)
    if not (options.kit or options.split_yield):
        parser.error("name at least one --kit")
    try:
        if options.split_yield:
            sections = split_summary(options.output, options.bounds)
            for kit, section in sections.items():
                for line in summary_lines(kit, section):
                    print(line, flush=True)
            print(f"wrote {options.output}", flush=True)
        else:
            sections = run(options.kit, options.cell, options.replicates, options.build, options.bounds,
                           options.output, workers=options.workers, release=options.release, work=options.work)
    except (BootstrapError, BoundsError, lvf.LvfError, SampleError, KitError, CellError, GateError) as error:
        print(f"bootstrap: {error}", file=sys.stderr)
        return 1
    over = [f"{kit} {name}" for kit, section in sections.items() for name in CLASSES
            if not section["classes"][name]["under"]]
    if over:
        print(f"bootstrap: the 99th percentile lies over the bound in {', '.join(over)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
