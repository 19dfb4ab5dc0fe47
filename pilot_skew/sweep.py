"""Between-points sweep of the NLDM tables"""

import argparse
import json
import math
import sys
from pathlib import Path

from . import chain, models, nominal
from .cells import read_cell
from .kits import KitError, get_kit
from .project import CELLS, source_revision
from .runner import Job, RunError, run_jobs, workers_from_environment

# the requirements' bound against direct transistor-level runs
BOUND_SHARE = 0.05
BOUND_FLOOR = 2e-12

TABLES = {"delay": {"rise": "cell_rise", "fall": "cell_fall"},
          "slew": {"rise": "rise_transition", "fall": "fall_transition"}}
MEASURES = {"delay": "d", "slew": "t"}
NANOSECOND = 1e9
PICOFARAD = 1e12


class SweepError(Exception):
    pass


# Points

def axis_positions(positions):
    """The grid positions of one axis's index points and the middle of every interval."""
    middles = [(low + high) / 2 for low, high in zip(positions, positions[1:])]
    return sorted(set(positions) | set(middles))


def position_text(position):
    return f"{position:g}"


def sweep_points(grid, positions):
    """Points by name 'i_j' on grid positions, where i or j lies between index points.

    positions gives the grid positions of the index points of each axis. Each
    sweep point is the geometric middle of its interval, and the other axis takes
    both its index points and its middles.
    """
    points = {}
    for i in axis_positions(positions["slew"]):
        for j in axis_positions(positions["load"]):
            if i in positions["slew"] and j in positions["load"]:
                continue
            points[f"{position_text(i)}_{position_text(j)}"] = (nominal.grid_value(grid["slew"], i),
                                                                nominal.grid_value(grid["load"], j))
    return points


def tag(name):
    """A measure-safe tag of a point name."""
    return name.replace(".", "p")


def rows(points):
    """The points grouped by slew position, one deck a group."""
    groups = {}
    for name, value in points.items():
        groups.setdefault(name.split("_")[0], {})[name] = value
    return groups


# Judging

def bound(reference):
    """5 % of the ngspice value or 2 ps, whichever is larger."""
    return max(BOUND_SHARE * abs(reference), BOUND_FLOOR)


def judge(library, reference):
    """Error of a library value against ngspice, its bound and its share of the bound."""
    for value, what in ((library, "library"), (reference, "ngspice")):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SweepError(f"{what} value {value!r} is not a finite number")
    error = library - reference
    limit = bound(reference)
    return {"library_value": library, "ngspice": reference, "error": error, "bound": limit,
            "share": abs(error) / limit}


def worst(items):
    """The item with the largest share of its bound; the first wins a tie."""
    chosen = None
    for item in items:
        if chosen is None or item["share"] > chosen["share"]:
            chosen = item
    if chosen is None:
        raise SweepError("nothing to judge")
    return chosen


def library_arc(library_cell, arc, where):
    """The one library arc with the cell arc's pins and an equivalent when."""
    try:
        return chain.find_arc(library_cell, arc.input, arc.output, arc.when)
    except chain.ChainError as error:
        raise SweepError(f"{where}: {error}") from None


def check_index(table, index, where):
    """A library table must lie on the index that the sweep points are the middles of."""
    for axis, values, scale in (("slew", table.slews, NANOSECOND), ("load", table.loads, PICOFARAD)):
        expected = [value * scale for value in index[axis]]
        if len(values) != len(expected) or any(abs(got - want) > 1e-6 * want for got, want in zip(values, expected)):
            raise SweepError(f"{where}: {axis} index {list(values)} is not this build's NLDM index "
                             f"{[float(f'{value:.6g}') for value in expected]}, so write the libraries again")


def lookup(table, slew, load):
    """A Liberty table's value in seconds at a slew in seconds and a load in farads."""
    return table.lookup(slew * NANOSECOND, load * PICOFARAD) / NANOSECOND


def judge_arc(library_arc_found, values, points, where):
    """Every judged item of one arc, from its ngspice measures by tag and its library tables."""
    items = []
    for quantity, groups in TABLES.items():
        for edge, group in groups.items():
            table = library_arc_found.tables.get(group)
            if table is None:
                raise SweepError(f"{where}: the library has no {group} table")
            for name, (slew, load) in points.items():
                measure = f"{MEASURES[quantity]}_{tag(name)}_{edge[0]}"
                if measure not in values:
                    raise SweepError(f"{where}: no ngspice measure {measure}")
                try:
                    item = judge(lookup(table, slew, load), values[measure])
                except SweepError as error:
                    raise SweepError(f"{where} {quantity} {edge} at {name}: {error}") from None
                items.append({"quantity": quantity, "edge": edge, "point": name, **item})
    return items


# Stage

def sweep_jobs(kit, cells, build, index, points):
    """One deck an arc and slew position, with the measures it must print."""
    jobs, plan = [], []
    for cell in cells:
        for arc in cell.arcs:
            label = nominal.arc_label(arc)
            for row, row_points in rows(points).items():
                tagged = {tag(name): value for name, value in row_points.items()}
                deck = nominal.arc_deck(kit, cell, arc, index, build, points=tagged)
                expect = tuple(f"{kind}_{point['tag']}"
                               for point in nominal.arc_points(kit, arc, points=tagged) for kind in ("d", "t", "v"))
                name = f"sweep_{cell.name}_{label}_{tag(row)}"
                jobs.append(Job(name=name, kit=kit.short, deck=deck, expect=expect))
                plan.append((cell, arc, name, row_points))
    return jobs, plan


def library_paths(build, kit):
    folder = Path(build) / "liberty"
    paths = [folder / f"{kit.short}_{kit.corner}.lib"]
    sample = folder / f"{kit.short}_{kit.corner}_sample.lib"
    if sample.exists():
        paths.append(sample)
    return paths


def run_stage(kit, cell_names, build, workers=None):
    """Run every sweep point of every arc and judge each written library's tables against it."""
    build = Path(build)
    path = build / kit.short / kit.corner / "sweep.json"
    path.unlink(missing_ok=True)
    models.prepare(kit, build)
    grid, index = nominal.grid_of(kit), nominal.index_of(kit)
    points = sweep_points(grid, nominal.index_positions(kit))
    cells = [read_cell(kit, kit.cell_name(name)) for name in cell_names]

    # read the libraries first, so a missing one fails before the runs
    libraries = {}
    for library_path in library_paths(build, kit):
        try:
            libraries[library_path] = chain.read_library(library_path)
        except chain.ChainError as error:
            raise SweepError(str(error)) from None
        for cell in cells:
            if cell.name not in libraries[library_path]:
                raise SweepError(f"{library_path} has no cell {cell.name}")
            for arc in libraries[library_path][cell.name].arcs:
                for group, table in arc.tables.items():
                    check_index(table, index, f"{library_path.name} {cell.name} {group}")

    # run the decks; a failed or unsettled point fails the stage
    jobs, plan = sweep_jobs(kit, cells, build, index, points)
    print(f"{kit.short} sweep: {len(points)} points an arc, {len(jobs)} decks", flush=True)
    results, failures = run_jobs(jobs, build / "run" / kit.short / "sweep", workers, label=f"{kit.short} sweep")
    if failures:
        lines = "\n".join(f"  {name}: {error}" for name, error in sorted(failures.items()))
        raise SweepError(f"{len(failures)} sweep decks failed:\n{lines}")
    values = {}
    for cell, arc, name, row_points in plan:
        for point in nominal.arc_points(kit, arc, points={tag(p): v for p, v in row_points.items()}):
            try:
                nominal.check_settled(kit, results[name], point["tag"], point["output_edge"] == "rise")
            except RunError as error:
                raise SweepError(f"{cell.name} {nominal.arc_label(arc)}: {error}") from None
        values.setdefault((cell.name, nominal.arc_label(arc)), {}).update(results[name])

    # judge each library
    report = {"kit": kit.short, "corner": kit.corner, "index": index, "points": len(points),
              "bound": {"share": BOUND_SHARE, "floor": BOUND_FLOOR},
              "source_revision": source_revision(), "libraries": {}}
    misses = []
    for library_path, library in libraries.items():
        entry = {}
        for cell in cells:
            arcs = {}
            for arc in cell.arcs:
                label = nominal.arc_label(arc)
                where = f"{library_path.name} {cell.name} {label}"
                items = judge_arc(library_arc(library[cell.name], arc, where), values[(cell.name, label)],
                                  points, where)
                arcs[label] = {f"{quantity}_{edge}": worst([item for item in items if item["quantity"] == quantity
                                                              and item["edge"] == edge])
                               for quantity in TABLES for edge in TABLES[quantity]}
                misses += [{"library": library_path.name, "cell": cell.name, "arc": label, **item}
                           for item in items if item["share"] > 1]
            entry[cell.name] = arcs
        report["libraries"][library_path.name] = entry
    report["misses"] = misses
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(report, indent=1) + "\n")
    print(f"wrote {path}", flush=True)
    return report


def summary_lines(report):
    """One line a cell and library with its worst item, then every miss."""
    lines = []
    for library, cells in report["libraries"].items():
        for cell, arcs in cells.items():
            label, key, item = max(((label, key, item) for label, tables in arcs.items()
                                    for key, item in tables.items()), key=lambda entry: entry[2]["share"])
            lines.append(f"{library} {cell}: worst {item['share']:.2f} of the bound, {label} {key} at "
                         f"{item['point']}, {item['error'] * 1e12:+.2f} ps "
                         f"({item['error'] / item['ngspice']:+.1%}) against {item['ngspice'] * 1e12:.2f} ps")
    for miss in report["misses"]:
        lines.append(f"miss: {miss['library']} {miss['cell']} {miss['arc']} {miss['quantity']} {miss['edge']} "
                     f"at {miss['point']}: {miss['library_value'] * 1e12:.2f} ps against "
                     f"{miss['ngspice'] * 1e12:.2f} ps, {miss['error'] * 1e12:+.2f} ps "
                     f"({miss['error'] / miss['ngspice']:+.1%}), bound {miss['bound'] * 1e12:.2f} ps")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pilot_skew.sweep",
                                     description="judge the written NLDM tables between their points against ngspice")
    parser.add_argument("--kit", required=True, action="append")
    parser.add_argument("--cells", nargs="+", default=list(CELLS))
    parser.add_argument("--build", default="build")
    parser.add_argument("--workers", type=int, default=workers_from_environment())
    args = parser.parse_args(argv)
    failed = False
    try:
        for name in args.kit:
            kit = get_kit(name)
            report = run_stage(kit, args.cells, args.build, args.workers)
            for line in summary_lines(report):
                print(f"{kit.short} sweep: {line}", flush=True)
            if report["misses"]:
                print(f"{kit.short} sweep: {len(report['misses'])} table values miss the bound", flush=True)
                failed = True
    except (KitError, RunError, SweepError, chain.ChainError) as error:
        print(f"pilot-skew sweep: {error}", file=sys.stderr)
        return 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
