"""Monte Carlo samples"""

import ast
import hashlib
import json
import math
import time
from pathlib import Path

import numpy as np
import pandas as pd

from . import decks, models
from .cells import read_cell
from .nominal import LEAKAGE_GMIN, START, THRESHOLDS, arc_label, grid_of, point_timing, ramp_pwl
from .project import source_revision
from .runner import Job, run_jobs

MODES = ("mismatch", "process", "both")

# run seeds of the fit and held-out runs; any other run takes 3 and up
FIT_RUN = 1
HELDOUT_RUN = 2

# Sample seeds are run seed x 1 000 000 + sample index, so a run of a million
# samples or more would reach into the next run's seeds.
SEEDS_PER_RUN = 1_000_000
LARGEST_SEED = 2**31 - 1

# A sample's transient ends at this multiple of the time that the nominal
# output took to pass its far slew threshold, plus a fixed margin. The nominal
# deck's own length allows for a weak 10 kOhm drive and a settled output,
# which a delay and slew measure does not need.
STOP_FACTOR = 1.5
STOP_MARGIN = 20e-12

# ngspice takes its largest step from a fiftieth and its first step from a
# thousandth of the transient when those are smaller than the given step, so a
# transient kept at least this many steps long steps as the nominal deck does.
STOP_STEPS = 100

TABLE = "samples.csv"
MANIFEST = "samples.json"


class SampleError(Exception):
    pass


# Seeds

def sample_seed(run_seed, sample):
    return SEEDS_PER_RUN * run_seed + sample


def check_run(run_seed, count):
    if not isinstance(count, int) or count < 1:
        raise SampleError(f"sample count {count!r} must be a positive whole number")
    if count >= SEEDS_PER_RUN:
        raise SampleError(f"sample count {count} would reach the seeds of run {run_seed + 1}; "
                          f"a run holds fewer than {SEEDS_PER_RUN} samples")
    if not isinstance(run_seed, int) or run_seed < 1:
        raise SampleError(f"run seed {run_seed!r} must be a whole number from 1")
    if sample_seed(run_seed, count - 1) > LARGEST_SEED:
        raise SampleError(f"run seed {run_seed} gives sample seeds past {LARGEST_SEED}")


# Points

# Positions of each kit's LVF template on its grid. The template study chose
# sky130hd's (doc/lvf_template.rst); sg13g2 keeps the first, middle and last
# position until its study is whole. Every sample point is named by its grid
# positions, never by its place on the NLDM index, which may hold added points.
LVF_POSITIONS = {
    "sky130hd": {"slew": (0, 5, 6, 7, 8, 9), "load": (0, 2, 3, 4, 5, 9)},
    "sg13g2": {"slew": (0, 5, 9), "load": (0, 5, 9)},
}


def reference_positions(grid):
    """The middle position of each grid axis, where the both and process runs sample."""
    return {axis: len(values) // 2 for axis, values in grid.items()}


def lvf_positions(kit, grid=None):
    """Positions of the kit's LVF template on each grid axis, checked against the grid."""
    grid = grid or grid_of(kit)
    if kit.short not in LVF_POSITIONS:
        raise SampleError(f"kit {kit.short} has no LVF template (known: {', '.join(LVF_POSITIONS)})")
    positions = LVF_POSITIONS[kit.short]
    for axis, values in grid.items():
        chosen = positions[axis]
        if (len(chosen) < 2 or chosen[0] != 0 or chosen[-1] != len(values) - 1
                or any(b <= a for a, b in zip(chosen, chosen[1:]))):
            raise SampleError(f"{kit.short} LVF template {axis} positions {chosen} must rise from 0 "
                              f"to {len(values) - 1}, the ends of the grid")
    return {axis: tuple(positions[axis]) for axis in grid}


def position_text(position):
    return f"{position:g}"


def value_at(values, position):
    """The index value at a whole or fractional position, geometric between neighbours."""
    low = math.floor(position)
    if position == low:
        return values[low]
    share = position - low
    return values[low] ** (1 - share) * values[low + 1] ** share


def _middles(positions):
    return [(low + high) / 2 for low, high in zip(positions, positions[1:])]


def sample_points(kit, where, grid=None):
    """Points by name as (slew, load) for 'reference', 'lvf', 'between' or 'grid'.

    Names are grid positions ('5_5', '7.5_4.5'). 'between' holds the middle of
    each square of neighbouring LVF template points; 'grid' holds every point
    of the grid.
    """
    grid = grid or grid_of(kit)
    if where == "reference":
        middle = reference_positions(grid)
        pairs = [(middle["slew"], middle["load"])]
    elif where in ("lvf", "between"):
        positions = lvf_positions(kit, grid)
        slews, loads = positions["slew"], positions["load"]
        if where == "between":
            slews, loads = _middles(slews), _middles(loads)
        pairs = [(i, j) for i in slews for j in loads]
    elif where == "grid":
        pairs = [(i, j) for i in range(len(grid["slew"])) for j in range(len(grid["load"]))]
    else:
        raise SampleError(f"unknown point set '{where}' (known: reference, lvf, between, grid)")
    return {f"{position_text(i)}_{position_text(j)}": (value_at(grid["slew"], i),
                                                      value_at(grid["load"], j))
            for i, j in pairs}


def reference_point(kit, grid=None):
    (name, _), = sample_points(kit, "reference", grid).items()
    return name


# The parts of this module that plan a sample deck's points and transients. A
# run's plan digest covers their source and the run's points, so an edit
# elsewhere in the module, or of another run's points, leaves its samples current.
PLAN_PARTS = ("SEEDS_PER_RUN", "STOP_FACTOR", "STOP_MARGIN", "STOP_STEPS", "sample_seed", "value_at",
              "state_label", "sample_stop", "deck_plan", "variable_subckt", "sample_deck")


def plan_digest(points, text=None):
    """SHA-256 of the planning parts' source and of the points {name: (slew, load)}.

    text is this module's source, or an earlier revision's to digest what made
    earlier samples.
    """
    text = Path(__file__).read_text() if text is None else text
    found = {}
    for node in ast.parse(text).body:
        names = ([node.name] if isinstance(node, ast.FunctionDef)
                 else [target.id for target in node.targets if isinstance(target, ast.Name)]
                 if isinstance(node, ast.Assign) else [])
        for name in names:
            if name in PLAN_PARTS:
                found[name] = ast.get_source_segment(text, node)
    missing = [name for name in PLAN_PARTS if name not in found]
    if missing:
        raise SampleError(f"the deck plan's source lacks {', '.join(missing)}")
    content = {"parts": [found[name] for name in PLAN_PARTS],
               "points": {name: [float(value) for value in points[name]] for name in sorted(points)}}
    return hashlib.sha256(json.dumps(content, sort_keys=True).encode()).hexdigest()


# Decks

def state_label(vector):
    return "_".join(f"{pin}{level}" for pin, level in vector.items())


def sample_stop(ramp, stop, step, delay, slew):
    """End of a sample's transient from the nominal delay and slew of its point."""
    far = ramp * THRESHOLDS["delay"] + delay + slew
    return min(stop, max(START + STOP_FACTOR * far + STOP_MARGIN, STOP_STEPS * step))


def deck_plan(kit, cell, points, nominal=None):
    """Transients of one sample deck, and the table column of each measure.

    With the nominal run's values, each transient ends soon after the output's
    far slew threshold; without them it runs as long as the nominal deck.
    """
    transients, columns = [], {}
    low, high = THRESHOLDS["slew_low"] * kit.vdd, THRESHOLDS["slew_high"] * kit.vdd
    for number, arc in enumerate(cell.arcs):
        side = dict(arc.side)
        for point_number, (name, (slew, load)) in enumerate(points.items()):
            ramp, stop, step = point_timing(slew, load)
            for input_rises in (True, False):
                output_rises = input_rises == (arc.sense == "positive_unate")
                edge = "rise" if output_rises else "fall"
                tag = f"{number}_{point_number}_{edge[0]}"
                end = stop
                if nominal is not None:
                    end = sample_stop(ramp, stop, step, nominal[f"d_{tag}"], nominal[f"t_{tag}"])
                inputs = []
                for pin in cell.inputs:
                    if pin == arc.input:
                        inputs.append((pin, ramp_pwl(input_rises, ramp, kit.vdd)))
                    else:
                        level = kit.vdd * side[pin]
                        inputs.append((pin, f"0 {level}"))
                transients.append({
                    "tag": tag, "inputs": inputs, "input": arc.input,
                    "load": f"{load:.6g}", "step": f"{step:.6g}", "stop": f"{end:.6g}",
                    "input_edge": "rise" if input_rises else "fall", "output_edge": edge,
                    "slew_from": f"{low if output_rises else high:.6g}",
                    "slew_to": f"{high if output_rises else low:.6g}",
                })
                label = f"{arc_label(arc)}:{edge}:{name}"
                columns[f"d_{tag}"] = f"delay:{label}"
                columns[f"t_{tag}"] = f"slew:{label}"
    states = []
    for number, (vector, _) in enumerate(cell.states()):
        states.append({"tag": str(number), "levels": [(pin, kit.vdd * vector[pin]) for pin in cell.inputs]})
        columns[f"p_{number}"] = f"leakage:{state_label(vector)}"
    return transients, states, columns


def variable_subckt(kit, cell, values):
    """The cell's subcircuit with each variable 'INSTANCE:parameter' set on its instance."""
    names = models.VARIABLES[kit.short]
    settings = {}
    for variable, value in values.items():
        instance, _, parameter = variable.partition(":")
        if parameter not in names:
            raise SampleError(f"{cell.name}: {variable} is not a variable of {kit.short} "
                              f"(parameters {', '.join(names)})")
        settings.setdefault(instance.upper(), []).append(f"{names[parameter]}={float(value):.10g}")
    lines = []
    for line in decks.subckt_text(cell).splitlines():
        instance = line.split()[0].upper() if line.strip() else ""
        if instance in settings:
            line = f"{line} {' '.join(settings.pop(instance))}"
        lines.append(line)
    if settings:
        raise SampleError(f"{cell.name} has no instance {', '.join(sorted(settings))}")
    return "\n".join(lines)


def sample_deck(kit, cell, build, mode, points, run_seed=None, sample=None, nominal=None, variables=None):
    """One deck that measures every arc at every point and every state's leakage.

    nominal holds the nominal deck's measures, which shorten each transient. With
    variables ({'INSTANCE:parameter': z}) the deck draws nothing and sets each z.
    """
    if len(cell.outputs) != 1:
        raise SampleError(f"{cell.name}: a sample deck drives one output, the cell has {len(cell.outputs)}")
    seed = None if mode == "nominal" or variables is not None else sample_seed(run_seed, sample)
    if mode != "nominal" and nominal is None:
        raise SampleError(f"{cell.name}: a {mode} sample deck needs the nominal deck's measures")
    transients, states, columns = deck_plan(kit, cell, points, nominal)
    supplies = decks.supply_levels(kit, cell)
    if variables is None:
        model_text, subckt = models.model_lines(kit, build, mode), decks.subckt_text(cell)
    else:
        model_text = models.model_lines(kit, build, mode, variables=True)
        subckt = variable_subckt(kit, cell, variables)
    deck = decks.render(
        "sample.sp.j2",
        cell=cell.name, kit=kit.short, corner=kit.corner, mode=mode, run_seed=run_seed,
        sample=sample, seed=seed, models=model_text,
        subckt=subckt, temp=kit.temp, supplies=supplies,
        inputs=cell.inputs, ports=cell.ports, output=cell.outputs[0],
        states=states, all_sources=[pin for pin, _ in supplies] + list(cell.inputs),
        transients=transients, half=kit.vdd * THRESHOLDS["delay"],
        gmin=f"{LEAKAGE_GMIN:.3g}", abstol=f"{kit.leakage_abstol:.3g}",
    )
    return deck, seed, columns


# Samples table

def table_folder(build, kit, mode, run_seed, cell_short):
    return Path(build) / kit.short / kit.corner / "mc" / f"{mode}_run{run_seed}" / cell_short


def file_digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def write_table(folder, frame, manifest):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    table = folder / TABLE
    frame.to_csv(table, index=False)
    manifest = {**manifest, "rows": len(frame), "columns": list(frame.columns),
                "sha256": file_digest(table)}
    (folder / MANIFEST).write_text(json.dumps(manifest, indent=1) + "\n")
    return table


def read_table(folder):
    """The samples of one cell, mode and run seed, refused unless whole."""
    folder = Path(folder)
    manifest_path, table = folder / MANIFEST, folder / TABLE
    if not manifest_path.exists():
        raise SampleError(f"{manifest_path} missing: run the mc stage first")
    try:
        manifest = json.loads(manifest_path.read_text())
    except json.JSONDecodeError as error:
        raise SampleError(f"{manifest_path}: not readable ({error})") from None
    if manifest.get("failures"):
        first = manifest["failures"][0]
        where = "the nominal deck" if first["seed"] is None else f"seed {first['seed']}"
        raise SampleError(f"{folder}: {len(manifest['failures'])} decks failed, "
                          f"first {where}: {first['error']}")
    if not table.exists():
        raise SampleError(f"{table} missing")
    if file_digest(table) != manifest.get("sha256"):
        raise SampleError(f"{table} differs from the table its manifest describes (truncated or edited)")

    # check the content too, so a manifest written by hand cannot pass a bad table
    frame = pd.read_csv(table)
    if list(frame.columns) != manifest["columns"]:
        raise SampleError(f"{table}: columns differ from the manifest")
    if len(frame) != manifest["rows"] or len(frame) != manifest["count"]:
        raise SampleError(f"{table}: {len(frame)} rows, the manifest says {manifest['count']} samples")
    expected = [sample_seed(manifest["run_seed"], sample) for sample in range(manifest["count"])]
    if frame["seed"].tolist() != expected:
        raise SampleError(f"{table}: seeds are not run seed {manifest['run_seed']} samples 0 to "
                          f"{manifest['count'] - 1} in order")
    values = frame.drop(columns=["sample", "seed"])
    numbers = values.apply(pd.to_numeric, errors="coerce")
    if not np.isfinite(numbers.to_numpy(dtype=float)).all():
        column = numbers.columns[~np.isfinite(numbers.to_numpy(dtype=float)).all(axis=0)][0]
        raise SampleError(f"{table}: column {column} holds a value that is not a finite number")
    return frame, manifest


# Stage

def point_set(mode, between):
    if mode == "mismatch":
        return ("lvf", "between") if between else ("lvf",)
    if between:
        raise SampleError(f"between points are measured in the mismatch mode only, not in '{mode}'")
    return ("reference",)


def run_stage(kit, cell_names, build, mode, run_seed, count, between=False, workers=None, points=None):
    """Run every sample of every cell and write one table a cell.

    points ({name: (slew, load)}) replaces the mode's own point sets, for a study.
    """
    if mode not in MODES:
        raise SampleError(f"unknown mode '{mode}' (known: {', '.join(MODES)})")
    check_run(run_seed, count)
    models.prepare(kit, build)
    grid = grid_of(kit)
    if points is None:
        points = {}
        for where in point_set(mode, between):
            points.update(sample_points(kit, where, grid))
    elif between or not points:
        raise SampleError("a run given its own points takes no between points, and needs one point at least")
    cells = [(name, read_cell(kit, kit.cell_name(name))) for name in cell_names]

    # run one nominal deck a cell first, since its measures set the sample decks' lengths
    base = Path(build) / "run" / kit.short / "mc" / f"{mode}_run{run_seed}"
    label = f"{kit.short} {mode} run {run_seed}"
    plans, jobs = {}, []
    for short, cell in cells:
        deck, _, columns = sample_deck(kit, cell, build, "nominal", points)
        jobs.append(Job(f"nominal_{short}", kit.short, deck, tuple(columns)))
        plans[short] = columns
    start = time.monotonic()
    results, failures = run_jobs(jobs, base, workers, label=f"{label} nominal")

    # then one deck a sample of every cell whose nominal deck ran
    jobs = []
    for short, cell in cells:
        if f"nominal_{short}" in failures:
            continue
        for sample in range(count):
            deck, seed, _ = sample_deck(kit, cell, build, mode, points, run_seed, sample,
                                        nominal=results[f"nominal_{short}"])
            jobs.append(Job(f"{short}_{sample:06d}", kit.short, deck, tuple(plans[short]), seed=seed))
    print(f"{label}: {len(cells)} cells, {count} samples each, {len(points)} points, "
          f"{len(jobs)} decks", flush=True)
    sampled, sample_failures = run_jobs(jobs, base, workers, label=label)
    results.update(sampled)
    failures.update(sample_failures)
    seconds = time.monotonic() - start

    # write each cell's table, or its failures
    failed_cells = []
    for short, cell in cells:
        columns = plans[short]
        folder = table_folder(build, kit, mode, run_seed, short)
        manifest = {"kit": kit.short, "corner": kit.corner, "cell": cell.name, "mode": mode,
                    "run_seed": run_seed, "count": count, "models": models.model_lines(kit, build, mode),
                    "points": {name: list(value) for name, value in points.items()},
                    "reference_point": reference_point(kit, grid), "plan": plan_digest(points),
                    "source_revision": source_revision(), "seconds": round(seconds, 1)}
        errors = []
        if f"nominal_{short}" in failures:
            errors.append({"seed": None, "error": failures[f"nominal_{short}"]})
        for sample in range(count):
            name = f"{short}_{sample:06d}"
            if name in failures:
                errors.append({"seed": sample_seed(run_seed, sample), "error": failures[name]})
        if errors:
            folder.mkdir(parents=True, exist_ok=True)
            (folder / TABLE).unlink(missing_ok=True)
            (folder / MANIFEST).write_text(json.dumps({**manifest, "failures": errors}, indent=1) + "\n")
            failed_cells.append((short, errors))
            continue
        manifest["nominal"] = {column: results[f"nominal_{short}"][measure]
                               for measure, column in columns.items()}
        rows = []
        for sample in range(count):
            values = results[f"{short}_{sample:06d}"]
            row = {"sample": sample, "seed": sample_seed(run_seed, sample)}
            row.update({column: values[measure] for measure, column in columns.items()})
            rows.append(row)
        table = write_table(folder, pd.DataFrame(rows), manifest)
        print(f"wrote {table} ({count} samples)", flush=True)

    # fail the cells whose samples failed, listing every failed seed
    if failed_cells:
        lines = []
        for short, errors in failed_cells:
            if errors[0]["seed"] is None:
                lines.append(f"  {short}: the nominal deck failed, so none of its {count} samples ran")
            else:
                lines.append(f"  {short}: {len(errors)} of {count} samples failed")
            lines += [f"    {'nominal deck' if error['seed'] is None else 'seed ' + str(error['seed'])}: "
                      f"{error['error']}" for error in errors]
        raise SampleError(f"{label}: {len(failed_cells)} cells failed\n" + "\n".join(lines))
    return seconds
