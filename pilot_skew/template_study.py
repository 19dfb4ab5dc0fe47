"""LVF template study"""

import argparse
import itertools
import json
import sys
from pathlib import Path

import numpy as np

from . import montecarlo, sigma
from .cells import read_cell
from .kits import get_kit
from .montecarlo import FIT_RUN, SampleError, read_table, sample_points, table_folder
from .nominal import arc_label, grid_of
from .project import ROOT, source_revision

STUDY_CELLS = {"sky130hd": ("nand3_1", "xor2_1"), "sg13g2": ("mux2_1", "xor2_1")}
COUNT = 100
BUILD = "build/study"
OUTPUT = ROOT / "doc" / "lvf_template.json"
DOCUMENT = ROOT / "doc" / "lvf_template.rst"

INTRODUCTION = """\
LVF template
============

.. This file is written by make lvf-template (pilot_skew/template_study.py)
   from doc/lvf_template.json; edit the generator, not this file.

OpenSTA interpolates an ``ocv_sigma`` table linearly in input slew and output
load between the points of its LVF template. Each kit's template is the
smallest subset of its 10 x 10 NLDM index that keeps both ends of both axes
and whose interpolated early and late sigma stays within {near:.0%} of the
sigma measured at {share:.0%} of the other index points, and within {far:.0%}
at all of them, for the delay and for the slew of every arc of the study
cells. Templates of up to {largest} x {largest} points are tried. An arc's
delay or slew that no such template meets is named below, and the template
is the smallest that meets all the others. Among templates of that size the
one with the smallest worst error of the named ones is taken, then the one
with the smallest worst error of the others.

Each sigma is taken about the study run's own nominal deck value, from the
split normal fitted to the column. The sampling error given below applies to
the measured sigma and to the template's own points alike, so a part of each
error is noise of the study itself. The table gives, for each arc's
delay and slew, the largest error over its edges, early and late, and the share
of errors within {near:.0%}, for the 3 x 3 template used before the study, for
the chosen one, and the best that any template of up to {largest} x {largest}
points reaches. The template positions are set in
``montecarlo.LVF_POSITIONS``, and a test compares them with this study.

"""

# A template must keep every column's early and late sigma within NEAR of the
# study's own at SHARE of the study's other points and within FAR at all of them.
NEAR, SHARE, FAR = 0.30, 0.95, 0.50
LARGEST_AXIS = 6
QUANTITIES = ("delay", "slew")
EDGES = ("rise", "fall")
SIDES = ("early", "late")

# replicates of the parametric bootstrap that gives the study's own sampling error
ERROR_REPLICATES = 200
ERROR_SEED = 20261221


class StudyError(Exception):
    pass


# Run

def row_build(build, row):
    return Path(build) / f"slew{row}"


def row_points(kit, row, grid=None):
    grid = grid or grid_of(kit)
    return {name: value for name, value in sample_points(kit, "grid", grid).items()
            if name.split("_")[0] == str(row)}


def _row_done(kit, short, build, row, count, points):
    folder = table_folder(row_build(build, row), kit, "mismatch", FIT_RUN, short)
    try:
        _, manifest = read_table(folder)
    except SampleError:
        return False
    return manifest["count"] == count and manifest["points"] == {name: list(value) for name, value in points.items()}


def run(kit, cells, build, count, workers=None):
    """Sample every slew row of every cell that has no whole table yet."""
    grid = grid_of(kit)
    for short in cells:
        for row in range(len(grid["slew"])):
            points = row_points(kit, row, grid)
            if _row_done(kit, short, build, row, count, points):
                print(f"{kit.short} {short} slew row {row}: whole, skipped", flush=True)
                continue
            montecarlo.run_stage(kit, [short], row_build(build, row), "mismatch", FIT_RUN, count,
                                 workers=workers, points=points)


# Fit

def _column_fit(values, nominal):
    try:
        fitted = sigma.fit_split_normal(values)
        early, late = sigma.sigmas(fitted, nominal)
    except sigma.LvfError as error:
        return None, str(error)
    return {"nominal": nominal, **fitted, "early": early, "late": late}, None


def fit_cell(kit, short, build, count):
    """Every column's split normal and sigmas on the whole grid, as {arc: {edge: {quantity: grid}}}."""
    kit_grid = grid_of(kit)
    rows, loads = len(kit_grid["slew"]), len(kit_grid["load"])
    cell = read_cell(kit, kit.cell_name(short))
    tables = []
    for row in range(rows):
        folder = table_folder(row_build(build, row), kit, "mismatch", FIT_RUN, short)
        try:
            frame, manifest = read_table(folder)
        except SampleError as error:
            raise StudyError(f"{kit.short} {short} slew row {row}: {error}") from None
        if manifest["count"] != count:
            raise StudyError(f"{folder}: {manifest['count']} samples, the study takes {count}")
        if manifest["points"] != {name: list(value) for name, value in row_points(kit, row, kit_grid).items()}:
            raise StudyError(f"{kit.short} {short} slew row {row}: {folder} holds samples of other points "
                             f"than this row of the grid")
        tables.append((frame, manifest))
    revisions = sorted({manifest["source_revision"] for _, manifest in tables})
    seconds = sum(manifest["seconds"] for _, manifest in tables)
    arcs = {}
    for arc in cell.arcs:
        label = arc_label(arc)
        arcs[label] = {}
        for edge in EDGES:
            arcs[label][edge] = {}
            for quantity in QUANTITIES:
                grid = {name: np.full((rows, loads), np.nan) for name in ("nominal", "mode", "left", "right",
                                                                            "early", "late")}
                failures = []
                for row, (frame, manifest) in enumerate(tables):
                    for load in range(loads):
                        column = f"{quantity}:{label}:{edge}:{row}_{load}"
                        if column not in frame.columns:
                            raise StudyError(f"{kit.short} {short}: samples have no column {column}")
                        fitted, error = _column_fit(frame[column].to_numpy(dtype=float),
                                                    float(manifest["nominal"][column]))
                        if fitted is None:
                            failures.append(f"{row}_{load}: {error}")
                            grid["nominal"][row, load] = float(manifest["nominal"][column])
                            continue
                        for name, value in fitted.items():
                            grid[name][row, load] = value
                arcs[label][edge][quantity] = {"grid": grid, "failures": failures}
    return arcs, revisions, seconds


# Templates

def weights(values, positions):
    """Linear interpolation in the index value from the template positions to every position."""
    values = np.asarray(values, dtype=float)
    matrix = np.zeros((values.size, len(positions)))
    for target, value in enumerate(values):
        upper = int(np.searchsorted(positions, target, side="left"))
        if positions[min(upper, len(positions) - 1)] == target:
            matrix[target, min(upper, len(positions) - 1)] = 1.0
            continue
        low, high = positions[upper - 1], positions[upper]
        share = (value - values[low]) / (values[high] - values[low])
        matrix[target, upper - 1], matrix[target, upper] = 1.0 - share, share
    return matrix


def axis_subsets(size, largest=LARGEST_AXIS):
    """Every rising set of positions that keeps both ends, of two to largest positions."""
    inner = range(1, size - 1)
    return [(0, *middle, size - 1) for count in range(0, largest - 1) for middle in itertools.combinations(inner, count)]


def template_errors(grids, index, slews, loads):
    """Relative error of the interpolated sigma at every point off the template, NaN where a fit failed.

    grids has shape (columns, slews, loads).
    """
    interpolated = np.einsum("ia,cab,jb->cij", weights(index["slew"], slews),
                             grids[:, list(slews)][:, :, list(loads)], weights(index["load"], loads))
    errors = interpolated / grids - 1.0
    off = np.ones(grids.shape[1:], dtype=bool)
    off[np.ix_(list(slews), list(loads))] = False
    return errors[:, off]


def judge(errors):
    """(share within NEAR, largest error) of one arc's errors; a NaN counts as a miss."""
    magnitude = np.abs(errors)
    finite = np.isfinite(magnitude)
    within = float(np.mean(finite & (magnitude <= NEAR)))
    largest = float(np.max(np.where(finite, magnitude, np.inf)))
    return within, largest


def passes(within, largest):
    return within >= SHARE and largest <= FAR


def arc_grids(study):
    """{(cell, arc, quantity): array (columns, slews, loads)} of every early and late sigma of the kit's study."""
    grids = {}
    for short, arcs in study.items():
        for label, edges in arcs.items():
            for quantity in QUANTITIES:
                grids[(short, label, quantity)] = np.array([edges[edge][quantity]["grid"][side]
                                                            for edge in EDGES for side in SIDES])
    return grids


def figures_of(index, grids, slews, loads):
    return {key: judge(template_errors(grid, index, slews, loads)) for key, grid in grids.items()}


def choose(index, grids):
    """The smallest template that meets every group that some template meets, with every template's figures.

    A group is one arc's delay or slew. Among the smallest templates the one
    with the smallest worst error of the groups that no template meets is
    taken, then the one with the smallest worst error of the others. Returns
    the positions, the chosen template's figures and each group's best share
    and smallest largest error over all templates.
    """
    subsets = {axis: axis_subsets(len(index[axis])) for axis in ("slew", "load")}
    tried = [(slews, loads, figures_of(index, grids, slews, loads))
             for slews in subsets["slew"] for loads in subsets["load"]]
    reach = {key: {"within": max(figures[key][0] for _, _, figures in tried),
                   "largest": min(figures[key][1] for _, _, figures in tried),
                   "met": any(passes(*figures[key]) for _, _, figures in tried)} for key in grids}
    met = [key for key in grids if reach[key]["met"]]
    unmet = [key for key in grids if not reach[key]["met"]]

    def worst(figures, keys):
        return max((figures[key][1] for key in keys), default=0.0)

    best = None
    for slews, loads, figures in tried:
        if not all(passes(*figures[key]) for key in met):
            continue
        rank = (len(slews) * len(loads), worst(figures, unmet), worst(figures, met), len(slews))
        if best is None or rank < best[0]:
            best = (rank, slews, loads, figures)
    if best is None:
        raise StudyError(f"no template of at most {LARGEST_AXIS} x {LARGEST_AXIS} points meets every group that "
                         f"some template meets: " + ", ".join(" ".join(key) for key in met))
    _, slews, loads, figures = best
    return {"slew": list(slews), "load": list(loads)}, figures, reach


# Sampling error

def sampling_error(study, count, replicates=ERROR_REPLICATES, seed=ERROR_SEED):
    """Relative standard error of the early and late sigma at count samples, by a parametric bootstrap.

    Each column is drawn from its own fitted split normal at the four corners
    and the middle of the grid and fitted again; it gives the median and the
    largest relative standard error over those columns.
    """
    rng = np.random.default_rng(seed)
    errors = []
    for arcs in study.values():
        for edges in arcs.values():
            for quantities in edges.values():
                for fitted in quantities.values():
                    grid = fitted["grid"]
                    rows, loads = grid["mode"].shape
                    for row, load in ((0, 0), (0, loads - 1), (rows - 1, 0), (rows - 1, loads - 1),
                                      (rows // 2, loads // 2)):
                        mode, left, right = (grid[name][row, load] for name in ("mode", "left", "right"))
                        if not np.isfinite(mode):
                            continue
                        truth = [grid[side][row, load] for side in SIDES]
                        draws = []
                        for _ in range(replicates):
                            values = sigma.split_normal_quantile(rng.random(count), mode, left, right)
                            refit, _ = _column_fit(values, grid["nominal"][row, load])
                            if refit is not None:
                                draws.append([refit[side] for side in SIDES])
                        if len(draws) < replicates // 2:
                            raise StudyError(f"sampling error: {len(draws)} of {replicates} refits at "
                                             f"{row}_{load} gave a split normal")
                        draws = np.array(draws)
                        errors.append(np.std(draws, axis=0, ddof=1) / np.array(truth))
    if not errors:
        raise StudyError("sampling error: no column has a fitted split normal")
    errors = np.array(errors)
    return {side: {"median": float(np.median(errors[:, number])), "largest": float(np.max(errors[:, number]))}
            for number, side in enumerate(SIDES)}


# Evidence

def _grid_json(grid):
    return {name: [[None if not np.isfinite(value) else float(f"{value:.6g}") for value in row] for row in values]
            for name, values in grid.items() if name in ("nominal", "mode", "left", "right")}


def _figures_json(figures, reach=None):
    rows = []
    for (short, label, quantity), (within, largest) in sorted(figures.items()):
        row = {"cell": short, "arc": label, "quantity": quantity, "within": round(within, 4),
               "largest": round(largest, 4), "passes": passes(within, largest)}
        if reach is not None:
            found = reach[(short, label, quantity)]
            row["best"] = {"within": round(found["within"], 4), "largest": round(found["largest"], 4),
                           "met": found["met"]}
        rows.append(row)
    return rows


def study_kit(kit, build, count):
    kit_grid = grid_of(kit)
    study, revisions, seconds = {}, set(), 0.0
    for short in STUDY_CELLS[kit.short]:
        arcs, cell_revisions, cell_seconds = fit_cell(kit, short, build, count)
        study[short] = arcs
        revisions.update(cell_revisions)
        seconds += cell_seconds
    grids = arc_grids(study)
    chosen, figures, reach = choose(kit_grid, grids)
    # the template before the study: the first, middle and last position of each axis
    old = {axis: [0, len(kit_grid[axis]) // 2, len(kit_grid[axis]) - 1] for axis in ("slew", "load")}
    old_figures = figures_of(kit_grid, grids, old["slew"], old["load"])
    failures = [f"{short} {label} {edge} {quantity} at {text}" for short, arcs in study.items()
                for label, edges in arcs.items() for edge, quantities in edges.items()
                for quantity, fitted in quantities.items() for text in fitted["failures"]]
    entry = {
        "cells": list(STUDY_CELLS[kit.short]), "count": count, "run_seed": FIT_RUN,
        "samples_revisions": sorted(revisions), "seconds": round(seconds, 1),
        "index": kit_grid, "fit_failures": failures,
        "sampling_error": sampling_error(study, count),
        "old": {"positions": old, "arcs": _figures_json(old_figures)},
        "chosen": {"positions": chosen, "arcs": _figures_json(figures, reach)},
        "columns": {short: {label: {edge: {quantity: _grid_json(fitted["grid"])
                                           for quantity, fitted in quantities.items()}
                                    for edge, quantities in edges.items()}
                            for label, edges in arcs.items()} for short, arcs in study.items()},
    }
    return entry


def _rst_table(rows, header):
    widths = [max(len(str(row[i])) for row in rows + [header]) for i in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(text).ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(text).ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule]


def _positions_text(index, positions, axis, unit, scale):
    return ", ".join(f"{index[axis][position] * scale:.4g}" for position in positions[axis]) + f" {unit}"


def rst_lines(data):
    """The study's table of doc/lvf_template.rst, one section a kit."""
    lines = []
    for kit_name, entry in data["kits"].items():
        index = entry["index"]
        chosen, old = entry["chosen"]["positions"], entry["old"]["positions"]
        title = f"{kit_name}"
        lines += [title, "-" * len(title), ""]
        lines.append(f"The study ran {entry['count']} mismatch samples (run seed {entry['run_seed']}) of "
                     f"{' and '.join(entry['cells'])} at all {len(index['slew'])} x {len(index['load'])} points, "
                     f"on {', '.join(entry['samples_revisions'])}, in {entry['seconds'] / 3600:.1f} hours of "
                     f"wall time. The chosen template has {len(chosen['slew'])} x {len(chosen['load'])} points, at "
                     f"positions {chosen['slew']} of the slew index and {chosen['load']} of the load index:")
        lines += ["", f"* input slew {_positions_text(index, chosen, 'slew', 'ns', 1e9)}",
                  f"* output load {_positions_text(index, chosen, 'load', 'pF', 1e12)}", ""]
        error = entry["sampling_error"]
        lines.append(f"The study's own relative standard error of a sigma at {entry['count']} samples is "
                     f"{error['early']['median']:.0%} (largest {error['early']['largest']:.0%}) for early and "
                     f"{error['late']['median']:.0%} (largest {error['late']['largest']:.0%}) for late, from "
                     f"{ERROR_REPLICATES} parametric bootstrap replicates of each column at the grid's corners "
                     f"and middle.")
        unmet = [arc for arc in entry["chosen"]["arcs"] if not arc["best"]["met"]]
        if unmet:
            lines.append(f"No template of at most {data['largest_axis']} x {data['largest_axis']} points meets "
                         f"the limits for the {', '.join(sorted({arc['quantity'] for arc in unmet}))} of these "
                         f"arcs: " + ", ".join(f"{arc['cell']} {arc['arc']} {arc['quantity']}" for arc in unmet)
                         + ". The best columns give the share within and the smallest worst error that any "
                         "template reaches for each.")
        if entry["fit_failures"]:
            lines.append("These columns had no split normal fit, so every arc that holds one fails the limits: "
                         + "; ".join(entry["fit_failures"]) + ".")
        lines.append("")
        old_arcs = {(arc["cell"], arc["arc"], arc["quantity"]): arc for arc in entry["old"]["arcs"]}
        rows = []
        for arc in entry["chosen"]["arcs"]:
            before = old_arcs[(arc["cell"], arc["arc"], arc["quantity"])]
            rows.append((arc["cell"], arc["arc"], arc["quantity"], f"{before['largest']:.0%}",
                         f"{before['within']:.0%}", f"{arc['largest']:.0%}", f"{arc['within']:.0%}",
                         "yes" if arc["passes"] else "no", f"{arc['best']['largest']:.0%}",
                         f"{arc['best']['within']:.0%}"))
        lines += _rst_table(rows, ("cell", "arc", "quantity", "3 x 3 worst", "3 x 3 within", "chosen worst",
                                   "chosen within", "meets", "best worst", "best within"))
        lines.append("")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pilot_skew.template_study", description=__doc__.splitlines()[0])
    parser.add_argument("action", choices=("run", "choose"))
    parser.add_argument("--kit", action="append", required=True)
    parser.add_argument("--count", type=int, default=COUNT)
    parser.add_argument("--build", default=BUILD)
    parser.add_argument("--output", default=str(OUTPUT))
    options = parser.parse_args(argv)
    try:
        if options.action == "run":
            for name in options.kit:
                kit = get_kit(name)
                run(kit, STUDY_CELLS[kit.short], options.build, options.count)
            return 0
        output = Path(options.output)
        data = json.loads(output.read_text()) if output.exists() else {}
        data.update({"generator": "make lvf-template", "source_revision": source_revision(),
                     "near": NEAR, "share": SHARE, "far": FAR, "largest_axis": LARGEST_AXIS})
        data.setdefault("kits", {})
        for name in options.kit:
            kit = get_kit(name)
            data["kits"][kit.short] = study_kit(kit, options.build, options.count)
            chosen = data["kits"][kit.short]["chosen"]
            print(f"{kit.short}: template slews {chosen['positions']['slew']} loads {chosen['positions']['load']}",
                  flush=True)
        output.write_text(json.dumps(data, indent=1) + "\n")
        print(f"wrote {output}")
        text = INTRODUCTION.format(near=NEAR, share=SHARE, far=FAR, largest=LARGEST_AXIS)
        DOCUMENT.write_text(text + "\n".join(rst_lines(data)).rstrip() + "\n")
        print(f"wrote {DOCUMENT}")
        return 0
    except (StudyError, SampleError) as error:
        print(f"template study: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
