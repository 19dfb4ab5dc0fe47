"""LVF sigmas from the mismatch fit run"""

import hashlib
import json
import math
import os
import re
import resource
import tempfile
import time
from pathlib import Path

from . import models, sigma
from .cells import read_cell
from .kits import KITS
from .montecarlo import (FIT_RUN, SampleError, lvf_positions, plan_digest, read_table, run_stage, sample_points,
                         table_folder)
from .nominal import arc_label, table_value
from .project import ROOT, clean_revision, ngspice_version, read_json, source_revision
from .sigma import LvfError, fit_split_normal

QUANTITIES = {"delay": {"rise": "cell_rise", "fall": "cell_fall"},
              "slew": {"rise": "rise_transition", "fall": "fall_transition"}}
EDGES = ("rise", "fall")
PARAMETERS = ("nominal", "mode", "left", "right")
DIGESTS = ("deck", "models", "ngspice", "plan")
FILE_KEYS = ("cells", "corner", "generator", "kit", "mode", "template")
DECK = ROOT / "decks" / "sample.sp.j2"
GENERATOR = "make lvf-release"

# the mismatch fit run against the nominal stage's tables at one point
NOMINAL_TOLERANCE = 1e-6

# a file that .include names, or that .lib names with a section (".lib NAME" alone opens a section)
DIRECTIVE = re.compile(r"^\s*\.(?:include|inc\s|lib\s+\S+\s+\S)", re.IGNORECASE)
FILE_NAME = re.compile(r"^\s*\.\w+\s+\"?([^\"\s]+)")


# Cell fit

def template(kit, grid):
    """Slews and loads of the kit's LVF template, a subset of the grid."""
    positions = lvf_positions(kit, grid)
    return {axis: [grid[axis][position] for position in positions[axis]] for axis in ("slew", "load")}


def template_points(kit, grid):
    """Names of the LVF template's points, one row a template slew."""
    names = list(sample_points(kit, "lvf", grid))
    width = len(lvf_positions(kit, grid)["load"])
    return [names[start:start + width] for start in range(0, len(names), width)]


def nominal_grid(nominal):
    """The grid of nominal results, on which every LVF point is named."""
    grid = nominal.get("grid") if isinstance(nominal, dict) else None
    if not (isinstance(grid, dict) and all(isinstance(grid.get(axis), list) and grid[axis]
                                           for axis in ("slew", "load"))):
        raise LvfError("the nominal results hold no grid of slews and loads; run the nominal stage again")
    return grid


def nominal_entry(table, nominal, slew, load):
    """A nominal table's entry at a point, found by its slew and load on the NLDM index."""
    index = nominal.get("index")
    if not (isinstance(index, dict) and all(isinstance(index.get(axis), list) for axis in ("slew", "load"))):
        raise LvfError("the nominal results hold no NLDM index of slews and loads")
    try:
        return float(table_value(table, index, slew, load))
    except ValueError as error:
        raise LvfError(f"the nominal results' tables lack the point: {error}") from None
    except IndexError:
        raise LvfError(f"a nominal table is smaller than its NLDM index of {len(index['slew'])} x "
                       f"{len(index['load'])} points") from None


def _arc_key(arc):
    return (arc["input"], arc["output"], arc.get("when", ""))


def fit_cell(kit, cell_name, frame, manifest, nominal):
    """The split normal of every arc edge of one cell at each LVF point, with its nominal value.

    nominal is the nominal stage's results, whose tables the Liberty build takes
    the sigmas about; the fit run's own nominal deck must agree with them.
    """
    grid = nominal_grid(nominal)
    if nominal["cells"].get(cell_name) is None:
        raise LvfError(f"{cell_name} is not in the nominal results")
    tables = {_arc_key(arc): arc for arc in nominal["cells"][cell_name]["arcs"]}
    points = sample_points(kit, "lvf", grid)
    missing = sorted(set(points) - set(manifest["points"]))
    if missing:
        raise LvfError(f"{cell_name}: the samples lack LVF points {', '.join(missing)}")

    arcs = []
    for arc in read_cell(kit, cell_name).arcs:
        label = arc_label(arc)
        key = (arc.input, arc.output, arc.when)
        if key not in tables:
            raise LvfError(f"{cell_name}: arc {label} is not in the nominal results")

        # check every column against the nominal stage first, because a mismatch fails the cell
        columns = {}
        for edge in EDGES:
            for point, (slew, load) in points.items():
                for quantity, groups in QUANTITIES.items():
                    column = f"{quantity}:{label}:{edge}:{point}"
                    if column not in frame.columns or column not in manifest["nominal"]:
                        raise LvfError(f"{cell_name}: samples have no column {column}")
                    try:
                        reference = nominal_entry(tables[key][groups[edge]], nominal, slew, load)
                    except LvfError as error:
                        raise LvfError(f"{cell_name} {column}: {error}") from None
                    own = float(manifest["nominal"][column])
                    if abs(own - reference) > NOMINAL_TOLERANCE * abs(reference):
                        raise LvfError(f"{cell_name} {column}: the fit run's nominal deck gives {own:.7g}, "
                                       f"the nominal stage {reference:.7g}")
                    columns[(edge, point, quantity)] = (column, reference)

        # fit each column; one that fails takes its whole arc out
        entry = {"label": label, "input": arc.input, "output": arc.output, "when": arc.when}
        edges = {edge: {point: {} for point in points} for edge in EDGES}
        try:
            for (edge, point, quantity), (column, reference) in columns.items():
                try:
                    fitted = fit_split_normal(frame[column].to_numpy(dtype=float))
                    sigma.sigmas(fitted, reference, sigma.K)
                except LvfError as error:
                    raise LvfError(f"{quantity} {edge} at {point}: {error}") from None
                edges[edge][point][quantity] = {"nominal": reference, **fitted}
            entry["edges"] = edges
        except LvfError as error:
            entry["failure"] = str(error)
        arcs.append(entry)
    return arcs


# Digests of what made the samples

def _file_label(path):
    """A model file's name below $PDK_ROOT, or its last three parts for the build's own copies."""
    path = Path(os.path.abspath(path))
    root = os.environ.get("PDK_ROOT")
    if root and path.is_relative_to(os.path.abspath(root)):
        return "$PDK_ROOT/" + str(path.relative_to(os.path.abspath(root)))
    return "$BUILD/" + "/".join(path.parts[-3:])


def _model_text(path):
    """A model file's text with each included path cut to its file name.

    The build's pruned copies name the folder they were written in, and a
    clean clone or a fault's copy writes them elsewhere, so only the contents
    of the files, each digested on its own, may count.
    """
    lines = []
    for line in Path(path).read_text(errors="replace").splitlines():
        if DIRECTIVE.match(line):
            named = FILE_NAME.match(line).group(1)
            line = line.replace(named, Path(named).name, 1)
        lines.append(line)
    return "\n".join(lines)


def _section(text, name):
    """Lines of one .lib section, or every line when name is None."""
    if name is None:
        return text.splitlines()
    lines, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".lib" and words[1].lower() == name.lower():
            inside = True
        elif inside and words and words[0].lower() == ".endl":
            return lines
        elif inside:
            lines.append(line)
    raise LvfError(f"section {name} not found")


def model_files(first, section=None):
    """The file that a .lib line names and every file that its section includes, in the order reached."""
    found, queue = [], [(Path(first), section)]
    while queue:
        path, name = queue.pop(0)
        if path in found:
            continue
        if not path.exists():
            raise LvfError(f"model file {path} is missing")
        found.append(path)
        try:
            lines = _section(path.read_text(errors="replace"), name)
        except LvfError as error:
            raise LvfError(f"{path}: {error}") from None
        for line in lines:
            if DIRECTIVE.match(line):
                words = line.split()
                target = Path(FILE_NAME.match(line).group(1))
                inner = words[2] if words[0].lower() == ".lib" else None
                queue.append((target if target.is_absolute() else path.parent / target, inner))
    return found


def model_digests(kit, build, mode):
    """SHA-256 of every model file that a mode's sample deck reads, by label."""
    line = models.model_lines(kit, build, mode)
    first = line.splitlines()[0]
    if not DIRECTIVE.match(first):
        raise LvfError(f"cannot read the model file from '{line}'")
    return {_file_label(path): hashlib.sha256(_model_text(path).encode()).hexdigest()
            for path in model_files(FILE_NAME.match(first).group(1), first.split()[-1])}


def digests(kit, build, grid=None):
    """SHA-256 of the mismatch model files, the sample deck template and the LVF deck plan, and ngspice's version.

    grid is the grid of the nominal results, the kit's own when None.
    """
    try:
        plan = plan_digest(sample_points(kit, "lvf", grid))
    except SampleError as error:
        raise LvfError(str(error)) from None
    return {"models": model_digests(kit, build, "mismatch"),
            "deck": hashlib.sha256(DECK.read_bytes()).hexdigest(),
            "plan": plan, "ngspice": ngspice_version(LvfError)}


def _digest_change(stored, current):
    """What changed between two digest maps, or None."""
    for key, text in (("deck", "the sample deck template"), ("plan", "the sample deck's plan (montecarlo.py)"),
                      ("ngspice", "the ngspice version")):
        if stored[key] != current[key]:
            return f"{text} changed"
    changed = changed_models(stored["models"], current["models"])
    if changed:
        return f"model files changed ({', '.join(changed)})"
    return None


def _check_digests(digest, where):
    if not (isinstance(digest, dict) and sorted(digest) == sorted(DIGESTS)
            and isinstance(digest["models"], dict) and digest["models"]
            and all(isinstance(value, str) for value in digest["models"].values())
            and all(isinstance(digest[key], str) for key in DIGESTS if key != "models")):
        raise LvfError(f"{where}: digests must name the models, the deck, the plan and ngspice, and nothing else")


# Parameter files

def release_path(kit, folder=ROOT / "liberty" / "lvf"):
    return Path(folder) / f"{kit.short}_{kit.corner}.json"


def sample_path(build, kit):
    return Path(build) / kit.short / kit.corner / "lvf" / f"mismatch_run{FIT_RUN}.json"


def misses_path(kit, folder=ROOT / "liberty" / "lvf"):
    return Path(folder) / f"{kit.short}_{kit.corner}_misses.json"


def empty_file(kit, grid, generator=GENERATOR):
    return {"generator": generator, "kit": kit.short, "corner": kit.corner, "mode": "mismatch",
            "template": template(kit, grid), "cells": {}}


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LvfError(f"{where}: {value!r} is not a finite number")
    return float(value)


def _positive(value, where):
    if _number(value, where) <= 0:
        raise LvfError(f"{where}: {value!r} is not a positive number")
    return float(value)


def _check_arc(arc, points, where):
    for key in ("label", "input", "output", "when"):
        if not isinstance(arc.get(key), str):
            raise LvfError(f"{where}: arc without a '{key}'")
    where = f"{where} arc {arc['label']}"
    if "failure" in arc:
        if not isinstance(arc["failure"], str) or "edges" in arc:
            raise LvfError(f"{where}: a failed arc holds its reason and no sigmas")
        return
    edges = arc.get("edges")
    if not isinstance(edges, dict) or sorted(edges) != sorted(EDGES):
        raise LvfError(f"{where}: edges must be {' and '.join(EDGES)}")
    for edge in EDGES:
        if not isinstance(edges[edge], dict) or sorted(edges[edge]) != sorted(points):
            raise LvfError(f"{where} {edge}: points must be the template's {len(points)}")
        for point in points:
            for quantity in QUANTITIES:
                values = edges[edge][point].get(quantity) if isinstance(edges[edge][point], dict) else None
                if not isinstance(values, dict):
                    raise LvfError(f"{where} {edge} {point}: no {quantity}")
                place = f"{where} {edge} {point} {quantity}"
                if sorted(values) != sorted(PARAMETERS):
                    raise LvfError(f"{place}: holds {', '.join(sorted(values))}, not exactly "
                                   f"{', '.join(PARAMETERS)}")

                # a 50 % delay can be negative at a slow input and a small load, as the tables hold it
                positive = ("left", "right") + (("nominal",) if quantity == "slew" else ())
                for name in PARAMETERS:
                    check = _positive if name in positive else _number
                    check(values[name], f"{place} {name}")


def check_file(data, kit, grid, where):
    """Refuse a parameter file that is not whole."""
    if not isinstance(data, dict):
        raise LvfError(f"{where}: not a mapping")
    unknown = sorted(set(data) - set(FILE_KEYS))
    if unknown:
        raise LvfError(f"{where}: holds {', '.join(unknown)}, which the file has no place for "
                       f"(a Liberty build takes the sigmas from the fitted parameters)")
    for key, value in (("kit", kit.short), ("corner", kit.corner), ("mode", "mismatch")):
        if data.get(key) != value:
            raise LvfError(f"{where}: {key} is {data.get(key)!r}, not {value!r}")
    if not isinstance(data.get("generator"), str) or "*/" in data["generator"]:
        raise LvfError(f"{where}: no generator, or one that would close the Liberty comment")
    shape = data.get("template")
    if not (isinstance(shape, dict) and sorted(shape) == ["load", "slew"]
            and all(isinstance(shape[axis], list) and len(shape[axis]) >= 2 for axis in shape)):
        raise LvfError(f"{where}: template must give two slews and two loads at least")
    for axis in ("slew", "load"):
        values = [_positive(value, f"{where} template {axis}") for value in shape[axis]]
        if any(high <= low for low, high in zip(values, values[1:])):
            raise LvfError(f"{where}: template {axis} {shape[axis]} does not rise strictly")
    cells = data.get("cells")
    if not isinstance(cells, dict):
        raise LvfError(f"{where}: no cells")

    # a file on another template reads with points of its own sizes, and is stale as a whole
    points = [f"{i}_{j}" for i in range(len(shape["slew"])) for j in range(len(shape["load"]))]
    if shape == template(kit, grid):
        points = list(sample_points(kit, "lvf", grid))
    for name, entry in cells.items():
        if not isinstance(entry, dict):
            raise LvfError(f"{where} {name}: not a mapping")
        for key, kind in (("count", int), ("run_seed", int), ("source_revision", str),
                          ("digests", dict), ("arcs", list)):
            if not isinstance(entry.get(key), kind) or isinstance(entry.get(key), bool):
                raise LvfError(f"{where} {name}: '{key}' missing or not a {kind.__name__}")
        if entry["run_seed"] != FIT_RUN:
            raise LvfError(f"{where} {name}: run seed {entry['run_seed']}, LVF comes from the fit run {FIT_RUN}")
        if entry["count"] < sigma.MIN_SAMPLES:
            raise LvfError(f"{where} {name}: {entry['count']} samples, at least {sigma.MIN_SAMPLES} are needed")
        if "verdict" not in entry:
            raise LvfError(f"{where} {name}: no verdict (null until the release held-out run judges it)")
        _check_digests(entry["digests"], f"{where} {name}")
        verdict = entry.get("verdict")
        if verdict is not None and not (isinstance(verdict, dict) and isinstance(verdict.get("pass"), bool)
                                        and isinstance(verdict.get("error"), str)):
            raise LvfError(f"{where} {name}: verdict must be null or {{pass, error}}")
        if not entry["arcs"]:
            raise LvfError(f"{where} {name}: no arcs")
        keys = set()
        for arc in entry["arcs"]:
            if not isinstance(arc, dict):
                raise LvfError(f"{where} {name}: an arc is not a mapping")
            _check_arc(arc, points, f"{where} {name}")
            key = (arc["input"], arc["output"], arc["when"])
            if key in keys:
                raise LvfError(f"{where} {name}: arc {arc['label']} appears twice")
            keys.add(key)
    return data


def read_file(path, kit, grid):
    return check_file(read_json(path, LvfError), kit, grid, str(path))


def write_file(path, data):
    """Write beside the target and rename, so a stop never leaves half a file."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.", suffix=".tmp")
    with os.fdopen(handle, "w") as stream:
        stream.write(json.dumps(data, indent=1, sort_keys=False) + "\n")
    os.chmod(temporary, 0o644)
    os.replace(temporary, path)


# Arcs that CI's held-out gate missed

MISSES_GENERATOR = "make heldout-record"
LIBRARIES = ("main", "sample")


def empty_misses(kit):
    return {"generator": MISSES_GENERATOR, "kit": kit.short, "corner": kit.corner, "arcs": []}


def check_misses(data, kit, where):
    """Refuse a record of missed arcs that is not whole."""
    if not isinstance(data, dict):
        raise LvfError(f"{where}: not a mapping")
    for key, value in (("generator", MISSES_GENERATOR), ("kit", kit.short), ("corner", kit.corner)):
        if data.get(key) != value:
            raise LvfError(f"{where}: {key} is {data.get(key)!r}, not {value!r}")
    if not isinstance(data.get("arcs"), list):
        raise LvfError(f"{where}: no list of arcs")
    seen = set()
    for number, record in enumerate(data["arcs"], 1):
        place = f"{where} arc {number}"
        if not isinstance(record, dict):
            raise LvfError(f"{place}: not a mapping")
        for key in ("cell", "arc", "error", "revision", "bounds_revision"):
            if not isinstance(record.get(key), str) or not record[key]:
                raise LvfError(f"{place}: '{key}' missing or not text")
        if record.get("library") not in LIBRARIES:
            raise LvfError(f"{place}: library {record.get('library')!r} is not one of {', '.join(LIBRARIES)}")
        if not record["cell"].startswith(kit.prefix):
            raise LvfError(f"{place}: {record['cell']} is not a {kit.short} cell")
        _check_digests(record.get("digests"), place)
        count = record.get("count")
        if isinstance(count, bool) or not isinstance(count, int) or count < sigma.MIN_SAMPLES:
            raise LvfError(f"{place}: count {count!r} is not the whole count of the judged fit")
        key = (record["library"], record["cell"], record["arc"])
        if key in seen:
            raise LvfError(f"{place}: {record['library']} {record['cell']} {record['arc']} appears twice")
        seen.add(key)
    return data


def read_misses(path, kit):
    """The record of missed arcs; a kit with no record has none."""
    if not Path(path).exists():
        return empty_misses(kit)
    return check_misses(read_json(path, LvfError), kit, str(path))


def missed_arcs(data, library):
    """{cell: {arc label: error}} of one library."""
    arcs = {}
    for record in data["arcs"]:
        if record["library"] == library:
            arcs.setdefault(record["cell"], {})[record["arc"]] = record["error"]
    return arcs


def miss_stale_reason(record, entry, current):
    """Why a missed arc's record no longer describes the LVF it judged, or None.

    entry is the cell's entry in the file that the record's library takes its LVF
    from: the committed file for the main library, the build's own fit for the sample one.
    """
    source = "the committed file" if record["library"] == "main" else "this build's own fit"
    change = _digest_change(record["digests"], current)
    if change:
        return f"{change} since it was judged"
    if entry is None:
        return f"its cell has no entry in {source}"
    if record["count"] != entry["count"]:
        return f"it judged a fit of {record['count']} samples, {source} has {entry['count']}"
    if record["arc"] not in {arc["label"] for arc in entry["arcs"]}:
        return f"{source} has no arc {record['arc']} in the cell"
    return None


# Stale entries

def file_stale_reason(data, kit, grid):
    """Why no entry of a file fits a build with this grid and LVF template, or None."""
    if data["template"] != template(kit, grid):
        return f"the file's LVF template {data['template']} is not the kit's {template(kit, grid)}"
    return None


def changed_models(stored, now):
    """Model files added, dropped or changed between two digest maps, sorted."""
    return sorted(set(stored) ^ set(now) | {name for name in set(stored) & set(now) if stored[name] != now[name]})


def stale_reason(entry, cell_name, kit, nominal, current):
    """Why an entry no longer fits the nominal stage and files of this build, or None."""
    change = _digest_change(entry["digests"], current)
    if change:
        return change
    cell = nominal["cells"].get(cell_name)
    if cell is None:
        return "the cell is not in the nominal results"
    tables = {_arc_key(arc): arc for arc in cell["arcs"]}
    keys = {(arc["input"], arc["output"], arc["when"]) for arc in entry["arcs"]}
    if keys != set(tables):
        return "its arcs are not the nominal stage's arcs"
    known = sample_points(kit, "lvf", nominal_grid(nominal))
    for arc in entry["arcs"]:
        for edge, points in arc.get("edges", {}).items():
            for point, values in points.items():
                if point not in known:
                    return f"{arc['label']} {edge} has a point {point}, which is not on the LVF template"
                slew, load = known[point]
                for quantity, groups in QUANTITIES.items():
                    table = tables[(arc["input"], arc["output"], arc["when"])][groups[edge]]
                    try:
                        value = nominal_entry(table, nominal, slew, load)
                    except LvfError as error:
                        return f"{arc['label']} {edge} at {point}: {error}"
                    if values[quantity]["nominal"] != value:
                        return (f"nominal {quantity} of {arc['label']} {edge} at {point} is "
                                f"{value:.7g}, the entry was fitted about {values[quantity]['nominal']:.7g}")
    return None


def arc_sigmas(arc):
    """Early and late sigma of every column of a fitted arc, about its nominal value.

    They are taken at build time with the current quantile code and k, so the
    file holds none. A sigma that is not positive fails with the column named.
    """
    edges = {}
    for edge, points in arc["edges"].items():
        edges[edge] = {}
        for point, quantities in points.items():
            edges[edge][point] = {}
            for quantity, values in quantities.items():
                fitted = {name: values[name] for name in ("mode", "left", "right")}
                try:
                    early, late = sigma.sigmas(fitted, values["nominal"], sigma.K)
                except LvfError as error:
                    raise LvfError(f"{quantity} {edge} at {point}: {error}") from None
                edges[edge][point][quantity] = {"nominal": values["nominal"], "early": early, "late": late}
    return edges


def select(kit, data, nominal, current, cells=None, missed=None):
    """The arcs whose LVF a library may carry, with sigmas, and a note for every cell or arc left out or open.

    Notes are (cell, kind, text) with kind 'missing', 'stale', 'failed', 'arc', 'missed' or
    'not judged'. missed maps a cell to the labels of its arcs that CI's held-out gate missed.
    """
    missed = missed or {}
    chosen, notes = {}, []
    whole = file_stale_reason(data, kit, nominal_grid(nominal))
    for name in sorted(cells if cells is not None else nominal["cells"]):
        entry = data["cells"].get(name)
        if entry is None:
            notes.append((name, "missing", "no LVF entry"))
            continue
        reason = whole or stale_reason(entry, name, kit, nominal, current)
        if reason:
            notes.append((name, "stale", reason))
            continue
        verdict = entry.get("verdict")
        if verdict is not None and not verdict["pass"]:
            notes.append((name, "failed", f"held-out verdict failed, {verdict['error']}"))
            continue
        if verdict is None:
            notes.append((name, "not judged", "the release held-out run has not judged it"))
        arcs = {}
        for arc in entry["arcs"]:
            if "failure" in arc:
                notes.append((name, "arc", f"{arc['label']}: {arc['failure']}"))
            elif arc["label"] in missed.get(name, {}):
                notes.append((name, "missed", f"{arc['label']}: CI's held-out gate missed it, "
                                              f"{missed[name][arc['label']]}"))
            else:
                try:
                    edges = arc_sigmas(arc)
                except LvfError as error:
                    notes.append((name, "arc", f"{arc['label']}: {error}"))
                    continue
                arcs[(arc["input"], arc["output"], arc["when"])] = {**arc, "edges": edges}
        chosen[name] = arcs
    return chosen, notes


# Stages

def read_nominal(build, kit):
    return read_json(Path(build) / kit.short / kit.corner / "nominal.json", LvfError,
                     "run the nominal stage first")


def _cpu_seconds():
    return sum(getattr(resource.getrusage(who), field) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)
               for field in ("ru_utime", "ru_stime"))


def cell_entry(kit, short, build, nominal, current, generator_run, revision, rerun):
    """Fit one cell's mismatch fit run into an entry of the parameter file.

    rerun is the command that samples the cell again.
    """
    name = kit.cell_name(short)
    try:
        frame, manifest = read_table(table_folder(build, kit, "mismatch", FIT_RUN, short))
    except SampleError as error:
        raise LvfError(str(error)) from None
    plan = manifest.get("plan")
    if plan != current["plan"]:
        found = f"plan {plan[:12]}" if isinstance(plan, str) else "the manifest names no plan"
        raise LvfError(f"{name}: the samples were made by another deck plan ({found}, this build's "
                       f"{current['plan'][:12]}); sample the cell again with {rerun}")
    arcs = fit_cell(kit, name, frame, manifest, nominal)
    return {"count": int(manifest["count"]), "run_seed": int(manifest["run_seed"]),
            "source_revision": revision, "samples_revision": manifest["source_revision"],
            **generator_run, "digests": current, "verdict": None, "arcs": arcs}


def _report(kit, name, entry):
    failed = [arc for arc in entry["arcs"] if "failure" in arc]
    print(f"{kit.short} {name}: LVF of {len(entry['arcs']) - len(failed)} of {len(entry['arcs'])} arcs "
          f"from {entry['count']} samples", flush=True)
    for arc in failed:
        print(f"  {name} {arc['label']}: LVF fit failed, {arc['failure']}", flush=True)


def result_files(folder=ROOT / "liberty" / "lvf"):
    """The part's own result files, which it may change while it runs."""
    return [release_path(kit, folder) for kit in KITS.values()]


def run_release(kit, cells, build, count, path=None, workers=None, root=ROOT):
    """The mismatch fit run of each cell at count, merged into the committed file cell by cell.

    Each entry is written from a work tree whose tracked files other than the
    result files are committed, and names HEAD's revision.
    """
    path = Path(path) if path else release_path(kit)
    allowed = result_files(path.parent) + [path]
    clean_revision(allowed, LvfError, root)
    nominal = read_nominal(build, kit)
    grid = nominal_grid(nominal)
    models.prepare(kit, build)
    current = digests(kit, build, grid)
    data = read_file(path, kit, grid) if path.exists() else empty_file(kit, grid)
    whole = file_stale_reason(data, kit, grid)
    if whole:
        print(f"{kit.short}: every entry of {path} is stale, because {whole}", flush=True)
        data = empty_file(kit, grid)
    failed = []
    for short in cells:
        name = kit.cell_name(short)
        entry = data["cells"].get(name)
        if (entry and entry["count"] == count and entry["run_seed"] == FIT_RUN
                and stale_reason(entry, name, kit, nominal, current) is None):
            print(f"{kit.short} {name}: LVF entry of {count} samples is current, skipped", flush=True)
            continue

        # check the tree again before each cell, because a part runs for hours
        revision = clean_revision(allowed, LvfError, root)

        # run and fit one cell, then merge it at once so a stop loses only this cell
        cpu, wall = _cpu_seconds(), time.monotonic()
        # a cell whose samples failed gets no entry, and the run goes on with the others
        try:
            run_stage(kit, [short], build, "mismatch", FIT_RUN, count, workers=workers)
        except SampleError as error:
            failed.append(f"  {name}: {error}")
            print(f"{kit.short} {name}: FAILED, no entry written", flush=True)
            continue
        timing = {"cpu_seconds": round(_cpu_seconds() - cpu, 1),
                  "seconds": round(time.monotonic() - wall, 1)}
        entry = cell_entry(kit, short, build, nominal, current, timing, revision,
                           RENEW.format(kit=kit.short, cell=short))
        data["cells"][name] = entry
        data["cells"] = dict(sorted(data["cells"].items()))
        check_file(data, kit, grid, str(path))
        write_file(path, data)
        _report(kit, name, entry)
        print(f"{kit.short} {name}: merged into {path} ({timing['cpu_seconds']} CPU s, "
              f"{timing['seconds']} s)", flush=True)
    if failed:
        raise LvfError(f"{kit.short}: {len(failed)} cells failed\n" + "\n".join(failed))
    return path


def run_sample(kit, cells, build):
    """Fit the CI run's sampled cells into the build's own parameter file."""
    nominal = read_nominal(build, kit)
    grid = nominal_grid(nominal)
    current = digests(kit, build, grid)
    data = empty_file(kit, grid, generator="make ci (python -m pilot_skew.cli lvf)")
    revision = source_revision()
    for short in cells:
        entry = cell_entry(kit, short, build, nominal, current, {}, revision, f"make mc KITS={kit.short}")
        data["cells"][kit.cell_name(short)] = entry
        _report(kit, kit.cell_name(short), entry)
    path = sample_path(build, kit)
    check_file(data, kit, grid, str(path))
    write_file(path, data)
    print(f"wrote {path}", flush=True)
    return path


# Libraries

def _revisions(entries):
    return ", ".join(sorted({entry["source_revision"] for entry in entries})) or "none"


def _cell_names(kit, names):
    return ", ".join(name[len(kit.prefix):] for name in names)


def library_lvf(kit, build, nominal, sample=False, path=None, misses=None):
    """What the main or the sample library writes as LVF, and the notes of what it leaves out.

    The main library takes every cell from the committed file. The sample
    library takes the cells of the build's own fit run from that run and the
    others from the committed file. An arc that CI's held-out gate missed in a
    library is left out of it; the sample library's committed cells follow the
    main library's record.
    """
    grid = nominal_grid(nominal)
    current = digests(kit, build, grid)
    path = Path(path) if path else release_path(kit)
    committed = read_file(path, kit, grid)
    record = read_misses(Path(misses) if misses else misses_path(kit, path.parent), kit)
    chosen, notes = select(kit, committed, nominal, current, missed=missed_arcs(record, "main"))
    sources = [f"{path.relative_to(ROOT) if path.is_relative_to(ROOT) else path} ({committed['generator']}, "
               f"{_counts(committed)}, source revisions {_revisions(committed['cells'].values())})"]
    if sample:
        own_path = sample_path(build, kit)
        own = read_file(own_path, kit, grid)
        sampled = sorted(own["cells"])
        own_chosen, own_notes = select(kit, own, nominal, current, cells=sampled,
                                       missed=missed_arcs(record, "sample"))
        for name in sampled:
            chosen.pop(name, None)
        notes = [note for note in notes if note[0] not in sampled]
        notes += [note for note in own_notes if note[1] != "not judged"]
        chosen.update(own_chosen)
        sources.insert(0, f"{_cell_names(kit, sampled)} from this build's fit run ({_counts(own)})")
    comment = [f"LVF: ocv_sigma tables give early and late sigmas for sta_pocv_quantile k = {sigma.K:g},",
               "   taken from the split normal fitted to each arc's delay and slew in the mismatch",
               f"   Monte Carlo fit run (run seed {FIT_RUN}) about the nominal tables, from"]
    comment += [f"   {source}" for source in sources]
    left = sorted(set(nominal["cells"]) - {name for name, arcs in chosen.items() if arcs})
    if left:
        comment.append(f"   Cells without LVF: {_cell_names(kit, left)}.")
    partial = [f"{name[len(kit.prefix):]} {text.split(':')[0]}" for name, kind, text in notes
               if kind in ("arc", "missed") and name not in left]
    if partial:
        comment.append(f"   Arcs without LVF: {', '.join(partial)}.")
    shape = {**template(kit, grid), "points": template_points(kit, grid)}
    return {"template": shape, "cells": chosen, "comment": comment}, notes


def _counts(data):
    counts = sorted({entry["count"] for entry in data["cells"].values()})
    return f"{' or '.join(map(str, counts)) or 'no'} samples a cell"


def note_lines(kit, notes):
    lines = []
    for name, kind, text in notes:
        action = {"missing": "written without LVF", "stale": "written without LVF",
                  "failed": "written without LVF", "arc": "arc written without LVF",
                  "missed": "arc written without LVF", "not judged": "LVF entry"}[kind]
        lines.append(f"{kit.short} {name}: {action}, {kind}: {text}")
    return lines


# Stale check

RENEW = "make lvf-release KITS={kit} LVF_CELLS={cell}"


def _row_problems(notes, allowed, keys, prefix, settled):
    """Open cells without their pending row, and rows for cells that are neither open nor allowed."""
    problems = []
    open_cells = {name for name, _, _ in notes}
    for name in sorted(open_cells):
        if f"{prefix}{name}" not in keys:
            problems.append(f"{name}: open ({'; '.join(t for n, _, t in notes if n == name)}) "
                            f"but signoff/pending has no row {prefix}{name}")
    for key in sorted(keys):
        if key.startswith(prefix) and key[len(prefix):] not in open_cells | allowed:
            problems.append(f"signoff/pending row {key} stands, but {settled}")
    return problems


def check_stale(kit, build, pending_rows, path=None):
    """Problems with the committed file and the sample fit against this build and the open items list.

    Every open cell of the main library needs a row pilot-skew:lvf:CELL, and every
    sampled cell with an arc left out of the sample library a row pilot-skew:lvf-sample:CELL.
    """
    nominal = read_nominal(build, kit)
    _, notes = library_lvf(kit, build, nominal, path=path)
    problems = [f"{name}: committed LVF entry is stale ({text}); renew it with "
                + RENEW.format(kit=kit.short, cell=name[len(kit.prefix):])
                for name, kind, text in notes if kind == "stale"]

    # a missed arc's record holds only while the LVF it judged is unchanged
    grid = nominal_grid(nominal)
    release = Path(path) if path else release_path(kit)
    sources = {"main": read_file(release, kit, grid)}
    if sample_path(build, kit).exists():
        sources["sample"] = read_file(sample_path(build, kit), kit, grid)
    current = digests(kit, build, grid)
    for record in read_misses(misses_path(kit, release.parent), kit)["arcs"]:
        # a build without its own fit has no sample library for a sample record to act on
        if record["library"] not in sources:
            continue
        reason = miss_stale_reason(record, sources[record["library"]]["cells"].get(record["cell"]), current)
        if reason:
            problems.append(f"{record['cell']} {record['arc']}: the record that CI's held-out gate missed it "
                            f"in the {record['library']} library is stale ({reason}); remove it and judge "
                            f"again with make heldout-record")
    keys = {key for key, _ in pending_rows if key.startswith(("pilot-skew:lvf:", "pilot-skew:lvf-sample:"))}
    keys = {key for key in keys if key.split(":", 2)[2].startswith(kit.prefix)}
    stale = {name for name, kind, _ in notes if kind == "stale"}
    problems += _row_problems([note for note in notes if note[1] != "stale"], stale,
                              {key for key in keys if key.startswith("pilot-skew:lvf:")},
                              "pilot-skew:lvf:", "the cell's LVF is written and judged")

    # the build's own fit of the sampled cells, where there is one
    if sample_path(build, kit).exists():
        _, sample_notes = library_lvf(kit, build, nominal, sample=True, path=path)
        sampled = set(read_file(sample_path(build, kit), kit, grid)["cells"])
        own = [note for note in sample_notes if note[0] in sampled]
        problems += [f"{name}: this build's own LVF fit is {kind} ({text})" for name, kind, text in own
                     if kind not in ("arc", "missed")]
        problems += _row_problems([note for note in own if note[1] in ("arc", "missed")], set(),
                                  {key for key in keys if key.startswith("pilot-skew:lvf-sample:")},
                                  "pilot-skew:lvf-sample:", "every arc of the cell has LVF in the sample library")
    return problems
