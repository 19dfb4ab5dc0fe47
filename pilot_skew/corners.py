"""Process spread against the kits' corners"""

import argparse
import json
import math
import resource
import sys
import time
from pathlib import Path

import numpy as np

from . import models, montecarlo
from .cells import CellError, read_cell
from .kits import KitError, get_kit
from .montecarlo import FIT_RUN, SampleError
from .nominal import grid_of
from .project import CELLS, ROOT, read_json, source_revision
from .runner import Job, RunError, run_jobs, workers_from_environment

GENERATOR = "make corners"
CORNERS = ("tt", "ss", "ff")
FOLDER = ROOT / "corners"

# corner sections of each kit's own library
LIBRARIES = {"sky130hd": f"{models.SKY130_COMBINED}/sky130.lib.spice",
             "sg13g2": f"{models.IHP_MODELS}/cornerMOSlv.lib"}
SECTIONS = {"sky130hd": {"tt": "tt", "ss": "ss", "ff": "ff"},
            "sg13g2": {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff"}}
IHP_CORNER_INCLUDES = ("sg13g2_moslv_mod.lib",)

KINDS = ("delay", "leakage")
RATIOS = ("ss_tt", "tt_ff")
ENTRY_KEYS = ("tt", "ss", "ff", "mean", "sigma") + RATIOS

# A corner counts as near the process run's 3 sigmas when it lies this many
# process sigmas from tt.
NEAR = (2.0, 4.0)

# what the variation audit found each kit's process section to vary
VARIATION = {
    "sky130hd": "The variation audit found that sky130's `mc` section draws `lint` and `wint` afresh "
                "for every transistor, so the process run varies each transistor's length and width "
                "on its own and holds no die-wide draw. It leaves `delvto` and the junction "
                "capacitances fixed.",
    "sg13g2": "The variation audit found that IHP's `mos_tt_stat` section varies 32 global model "
              "parameters (17 of the NMOS and 15 of the PMOS, among them `ctl`, `vfbo`, `dphibo`, "
              "`toxo` and the junction capacitance factors), each one draw a sample that every "
              "transistor of its device model shares. It draws nothing for each transistor on its "
              "own, and PMOS `muew` and `dphiblw` stay fixed.",
}


class CornerError(Exception):
    pass


# Corner decks

def corner_section(kit, corner):
    if corner not in CORNERS:
        raise CornerError(f"unknown corner '{corner}' (known: {', '.join(CORNERS)})")
    return SECTIONS[kit.short][corner]


def check_section(kit, library, section):
    """Refuse a corner section that draws any variation."""
    body = models.section_lines(library, section)
    if kit.short == "sky130hd":
        switches = {name.upper(): value for name, value in models.params_of(body).items()
                    if name.upper() in ("MC_MM_SWITCH", "MC_PR_SWITCH")}
        if switches != {"MC_MM_SWITCH": "0", "MC_PR_SWITCH": "0"}:
            raise KitError(f"{library}: section {section} sets switches {switches}, "
                           f"expected MC_MM_SWITCH=0 and MC_PR_SWITCH=0")
        return
    includes = tuple(models.includes_of(body))
    if includes != IHP_CORNER_INCLUDES or any("agauss" in text.lower() for text in body):
        raise KitError(f"{library}: section {section} includes {', '.join(includes) or 'nothing'} "
                       f"or draws agauss, expected only {', '.join(IHP_CORNER_INCLUDES)}")


def corner_models(kit, corner):
    section = corner_section(kit, corner)
    library = kit.path(LIBRARIES[kit.short])
    check_section(kit, library, section)
    return f'.lib "{library}" {section}'


def corner_deck(kit, cell, build, corner, grid=None):
    """The nominal sample deck at the reference point, with the corner's section of the kit library.

    sky130 reads the kit's combined library rather than the pruned copy, which
    holds the tt section only.
    """
    points = montecarlo.sample_points(kit, "reference", grid)
    deck, _, columns = montecarlo.sample_deck(kit, cell, build, "nominal", points)
    nominal_models = models.model_lines(kit, build, "nominal")
    if deck.count(nominal_models) != 1:
        raise CornerError(f"{cell.name}: the nominal sample deck holds its model line "
                          f"{deck.count(nominal_models)} times, expected once")

    # name the corner and swap the model line
    _, body = deck.split("\n", 1)
    title = f"* {cell.name} {kit.short} corner {corner} section {corner_section(kit, corner)}"
    deck = f"{title}\n{body.replace(nominal_models, corner_models(kit, corner))}"
    return deck, columns


def run_corners(kit, cell_names, build, workers=None):
    """Every corner deck of every cell, as {cell: {corner: {column: value}}}."""
    grid = grid_of(kit)
    jobs, plans = [], {}
    for short in cell_names:
        cell = read_cell(kit, kit.cell_name(short))
        for corner in CORNERS:
            deck, columns = corner_deck(kit, cell, build, corner, grid)
            jobs.append(Job(f"{short}_{corner}", kit.short, deck, tuple(columns)))
            plans[short] = columns
    base = Path(build) / "run" / kit.short / "corners"
    results, failures = run_jobs(jobs, base, workers, label=f"{kit.short} corners")
    if failures:
        lines = "\n".join(f"  {error}" for _, error in sorted(failures.items()))
        raise CornerError(f"{kit.short}: {len(failures)} corner decks failed:\n{lines}")
    return {short: {corner: {column: results[f"{short}_{corner}"][measure]
                             for measure, column in plans[short].items()}
                    for corner in CORNERS}
            for short in cell_names}


# Process run

def process_table(build, kit, short, count):
    """The process fit run of one cell, refused unless it is the run asked for."""
    folder = montecarlo.table_folder(build, kit, "process", FIT_RUN, short)
    frame, manifest = montecarlo.read_table(folder)
    wanted = {"mode": "process", "run_seed": FIT_RUN, "count": count,
              "reference_point": montecarlo.reference_point(kit)}
    odd = [f"{key} {manifest.get(key)!r} (expected {value!r})" for key, value in wanted.items()
           if manifest.get(key) != value]
    if odd:
        raise CornerError(f"{folder}: {', '.join(odd)}")
    return frame, manifest


def check_typical(short, typical, nominal):
    """The tt corner deck must give the nominal run's values to every printed digit."""
    if set(typical) != set(nominal):
        first = sorted(set(typical) ^ set(nominal))[0]
        raise CornerError(f"{short}: the tt corner deck and the process run's nominal deck "
                          f"differ in their columns, first {first}")
    differ = [column for column in nominal if typical[column] != nominal[column]]
    if differ:
        first = differ[0]
        raise CornerError(f"{short}: the tt corner deck differs from the process run's nominal deck "
                          f"in {len(differ)} values, first {first}: {typical[first]} against {nominal[first]}")


# Statistics

def scaled(kind, value, where):
    """A delay as it is, a leakage as ln P."""
    value = float(value)
    if not math.isfinite(value):
        raise CornerError(f"{where}: {value} is not a finite number")
    if kind == "delay":
        return value
    if value <= 0:
        raise CornerError(f"{where}: leakage {value} W is not positive, so ln P has no value")
    return math.log(value)


def column_summary(frame, corners):
    """Corner values, process mean and sigma (ddof 1) and both ratios of every delay and leakage column."""
    columns = [column for column in corners.get("tt", {}) if column.split(":")[0] in KINDS]
    if not columns:
        raise CornerError("the tt corner results hold no delay or leakage column")
    for corner in CORNERS:
        if corner not in corners:
            raise CornerError(f"no {corner} corner results")
        held = [column for column in corners[corner] if column.split(":")[0] in KINDS]
        if set(held) != set(columns):
            first = sorted(set(held) ^ set(columns))[0]
            raise CornerError(f"the {corner} corner results differ from the tt ones in column {first}")
    sampled = [column for column in frame.columns if column.split(":")[0] in KINDS]
    if set(sampled) != set(columns):
        first = sorted(set(sampled) ^ set(columns))[0]
        where = "samples table" if first not in sampled else "corner results"
        raise CornerError(f"column {first} is missing from the {where}")

    # scale each column and compare the corners with the spread
    summary = {}
    for column in columns:
        kind = column.split(":")[0]
        values = np.array([scaled(kind, value, f"samples {column}") for value in frame[column]])
        if len(values) < 2:
            raise CornerError(f"{column}: {len(values)} samples give no sigma")
        sigma = float(np.std(values, ddof=1))
        if not sigma > 0:
            raise CornerError(f"{column}: the process samples do not vary, so no ratio has a unit")
        entry = {corner: scaled(kind, corners[corner][column], f"{corner} {column}") for corner in CORNERS}
        entry.update(mean=float(np.mean(values)), sigma=sigma,
                     ss_tt=(entry["ss"] - entry["tt"]) / sigma, tt_ff=(entry["tt"] - entry["ff"]) / sigma)
        summary[column] = entry
    return summary


def span(values):
    """Smallest and largest of the values."""
    values = list(values)
    if not values:
        raise CornerError("no ratio to span")
    return min(values), max(values)


def kind_sizes(cells, kind):
    """Sizes of both ratios of every column of one kind."""
    return [abs(entry[ratio]) for columns in cells.values() for column, entry in columns.items()
            if column.split(":")[0] == kind for ratio in RATIOS]


def placement(sizes):
    """Where ratios lie against the band around 3 process sigmas: 'near', 'outside', 'inside' or 'mixed'."""
    low, high = NEAR
    if all(low <= size <= high for size in sizes):
        return "near", f"all within {low:g} to {high:g} sigmas"
    if all(size > high for size in sizes):
        return "outside", f"all beyond {high:g} sigmas"
    if all(size < low for size in sizes):
        return "inside", f"all short of {low:g} sigmas"
    within = sum(low <= size <= high for size in sizes)
    return "mixed", f"{within} of {len(sizes)} ratios within {low:g} to {high:g} sigmas"


def consequence(delay, leakage):
    """What the placements of the delay and leakage ratios say of the process section."""
    if delay == "near" and leakage == "near":
        return "can stand for die-to-die variation"
    if delay == "near":
        return "can stand for die-to-die variation in delay but not in leakage"
    if delay == "outside":
        return "spreads much less than the corners and cannot stand for die-to-die variation"
    if delay == "inside":
        return "spreads much more than the corners and cannot stand for die-to-die variation"
    return "cannot stand for die-to-die variation as it is"


def kit_sentence(kit_short, cells):
    section = models.SECTIONS[(kit_short, "process")]
    delay, leakage = kind_sizes(cells, "delay"), kind_sizes(cells, "leakage")
    (delay_place, delay_text), (leakage_place, leakage_text) = placement(delay), placement(leakage)
    return (f"In {kit_short} ss and ff lie {span(delay)[0]:.1f} to {span(delay)[1]:.1f} process sigmas "
            f"from tt in delay, {delay_text}, and {span(leakage)[0]:.1f} to {span(leakage)[1]:.1f} in "
            f"ln leakage, {leakage_text}, so its process section `{section}` "
            f"{consequence(delay_place, leakage_place)}.")


# Results file

def results_path(kit, folder=FOLDER):
    return Path(folder) / f"{kit.short}_{kit.corner}.json"


def compact_text(data):
    """The results as JSON with one line a column."""
    head = json.dumps({key: value for key, value in data.items() if key != "cells"})[:-1]
    cells = []
    for cell, columns in data["cells"].items():
        rows = ",\n".join(f"  {json.dumps(column)}: {json.dumps(entry)}" for column, entry in columns.items())
        cells.append(f" {json.dumps(cell)}: {{\n{rows}\n }}")
    text = head + ', "cells": {\n' + ",\n".join(cells) + "\n}}\n"
    if json.loads(text) != data:
        raise CornerError("the compact results text does not read back as the results")
    return text


def read_results(path):
    """A written results file, refused unless every column holds every value."""
    data = read_json(path, CornerError, missing="run make corners")
    for key in ("kit", "generator", "count", "run_seed", "source_revision", "sections", "process_section",
                "reference_point", "slew", "load", "cells"):
        if key not in data:
            raise CornerError(f"{path}: no '{key}'")
    if not data["cells"]:
        raise CornerError(f"{path}: no cells")
    for cell, columns in data["cells"].items():
        if not columns:
            raise CornerError(f"{path}: {cell} holds no column")
        for column, entry in columns.items():
            missing = [key for key in ENTRY_KEYS if not isinstance(entry.get(key), (int, float))]
            if missing:
                raise CornerError(f"{path}: {cell} {column} has no number '{missing[0]}'")
            if column.split(":")[0] not in KINDS:
                raise CornerError(f"{path}: {cell} column {column} is neither a delay nor a leakage")
    return data


# Stage

def run(kit, cell_names, build, count, workers=None, folder=FOLDER):
    """Run the corner decks and the process fit run, and write the comparison."""
    montecarlo.check_run(FIT_RUN, count)

    # Take the revision before the run, because the tree may move on while it runs.
    revision = source_revision()
    wall, cpu = time.monotonic(), cpu_seconds()
    models.prepare(kit, build)
    print(f"{kit.short}: corner decks of {len(cell_names)} cells", flush=True)
    corners = run_corners(kit, cell_names, build, workers)
    print(f"{kit.short}: process run {FIT_RUN}, {count} samples a cell", flush=True)
    montecarlo.run_stage(kit, cell_names, build, "process", FIT_RUN, count, workers=workers)

    # compare each cell's corners with its process samples
    cells = {}
    for short in cell_names:
        frame, manifest = process_table(build, kit, short, count)
        check_typical(short, corners[short]["tt"], manifest["nominal"])
        cells[short] = column_summary(frame, corners[short])
        print(f"{kit.short} {short}: {len(cells[short])} columns compared", flush=True)

    # write the results
    (name, (slew, load)), = montecarlo.sample_points(kit, "reference", grid_of(kit)).items()
    data = {"kit": kit.short, "corner": kit.corner, "generator": GENERATOR, "count": count,
            "run_seed": FIT_RUN, "source_revision": revision,
            "sections": {corner: corner_section(kit, corner) for corner in CORNERS},
            "process_section": models.SECTIONS[(kit.short, "process")],
            "reference_point": name, "slew": slew, "load": load,
            "units": "delay in s; leakage as ln P with P in W, its mean, sigma and ratios in ln P too",
            "sigma": "sample standard deviation (ddof 1) of the process run",
            "wall_seconds": round(time.monotonic() - wall, 1),
            "cpu_seconds": round(cpu_seconds() - cpu, 1), "cells": cells}
    path = results_path(kit, folder)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(compact_text(data))
    print(f"wrote {path}", flush=True)
    print(kit_sentence(kit.short, cells), flush=True)
    return data


def cpu_seconds():
    """CPU time of this process and of every finished child, ngspice included."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


# Report section

def column_label(column):
    parts = column.split(":")
    if parts[0] == "delay":
        return f"delay {parts[1]} {parts[2]}"
    return f"ln P {parts[1]}"


def mean_text(column, value):
    return f"{value * 1e12:.2f} ps" if column.startswith("delay:") else f"{value:.3f}"


def sigma_text(column, value):
    return f"{value * 1e12:.3f} ps" if column.startswith("delay:") else f"{value:.4f}"


def corner_lines(data):
    """Markdown of the corners against the process spread, from {kit: results}."""
    if not data:
        raise CornerError("no corner results to report")
    lines = ["## Process spread against the corners", "",
             "For every cell of each kit the nominal sample deck ran at the reference point (the middle "
             "slew and load of the grid) once with each of the kit's tt, ss and ff sections, and "
             "the process-mode Monte Carlo ran on the same point. The table gives the process run's mean "
             "and sigma (the sample standard deviation) of each arc edge's delay and of each state's ln P, "
             "with P the leakage in W, and how far ss and ff lie from tt in those sigmas. Leakage is "
             "compared as ln P throughout. Its ratios are negative where ss leaks less than tt and ff "
             f"more. A corner counts as near 3 sigmas when it lies {NEAR[0]:g} to {NEAR[1]:g} process "
             "sigmas from tt. No mismatch section and no other temperature or supply ran here.", ""]
    for kit_short, results in data.items():
        if results.get("kit") != kit_short:
            raise CornerError(f"the results given as {kit_short} are of kit {results.get('kit')}")
        sections = results.get("sections", {})
        lines += [f"### {kit_short}", "",
                  f"The corner sections were {', '.join(f'`{sections.get(corner)}`' for corner in CORNERS)} "
                  f"and the process section `{results.get('process_section')}`, with "
                  f"{results['count']} samples a cell of run seed {results['run_seed']} at point "
                  f"{results['reference_point']} ({results['slew'] * 1e12:.1f} ps, "
                  f"{results['load'] * 1e15:.2f} fF), on source revision {results['source_revision']}. "
                  f"{VARIATION[kit_short]}", "",
                  "| Cell | Column | Process mean | Process sigma | (ss - tt) / sigma | (tt - ff) / sigma |",
                  "|---|---|---|---|---|---|"]
        for cell, columns in results["cells"].items():
            for column, entry in columns.items():
                lines.append(f"| {cell} | {column_label(column)} | {mean_text(column, entry['mean'])} | "
                             f"{sigma_text(column, entry['sigma'])} | {entry['ss_tt']:.2f} | "
                             f"{entry['tt_ff']:.2f} |")
        lines += ["", kit_sentence(kit_short, results["cells"]), ""]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pilot_skew.corners",
                                     description="compare the kits' ss and ff corners with the process spread")
    parser.add_argument("--kit", action="append", required=True)
    parser.add_argument("--cells", nargs="+", default=list(CELLS))
    parser.add_argument("--count", type=int, default=200)
    parser.add_argument("--build", default="build/corners")
    parser.add_argument("--workers", type=int, default=workers_from_environment())
    options = parser.parse_args(argv)
    try:
        for name in options.kit:
            run(get_kit(name), options.cells, options.build, options.count, workers=options.workers)
    except (CornerError, SampleError, KitError, CellError, RunError) as error:
        print(f"corners: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
