"""Yield query"""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
from matplotlib.ticker import FixedLocator, FuncFormatter, NullFormatter

from . import yield_gate, yields
from .kits import ALIASES, KITS
from .yields import MODEL_NAMES, YieldError

TIME_UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "\u00b5s": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
POWER_UNITS = {"W": 1.0, "mW": 1e-3, "uW": 1e-6, "\u00b5W": 1e-6, "nW": 1e-9, "pW": 1e-12, "fW": 1e-15,
               "aW": 1e-18}
NUMBER = re.compile(r"(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
EDGES = ("rise", "fall")
STATUSES = ("ok", "refused", "not fitted")

# a budget on the grid, or on an end of the sample range, equals that value to this share of it
GRID_TOLERANCE = 1e-9

# g' C g below this is a covariance that is not positive semidefinite, not rounding
VARIANCE_FLOOR = -1e-12

PLOT_POINTS = 41
PLOT_MARGIN = 0.15
CONTOURS = (0.01, 0.05, 0.1, 0.25, 0.5, 0.75, 0.9, 0.95, 0.99)

COLUMNS = ("kit", "cell", "arc", "edge", "state", "model", "d0_s", "p0_w", "d0_normalised", "p0_normalised",
           "y", "standard_error", "heldout_y", "best", "status", "extrapolating", "grid_error",
           "recorded_error", "reason")


class QueryError(Exception):
    pass


class Parser(argparse.ArgumentParser):
    """Argument parser whose usage errors exit with status 1 like every other error of the query."""

    def error(self, message):
        raise QueryError(f"{message}\n{self.format_usage().strip()}")


# Units

def parse_quantity(text, units, kind, example):
    """A positive finite value in base units from a number and a unit, as in 200ps."""
    names = ", ".join(name for name in units if name.isascii())
    hint = f"give a positive number and a unit with no sign, as in {example} (units {names})"
    found = NUMBER.match(text.strip())
    if found is None:
        raise QueryError(f"{kind} {text!r} is not a number with a unit; {hint}")
    unit = text.strip()[found.end():].strip()
    if not unit:
        raise QueryError(f"{kind} {text!r} has no unit; {hint}")
    if unit not in units:
        raise QueryError(f"{kind} {text!r} has unknown unit {unit!r}; {hint}")
    value = float(found.group()) * units[unit]
    if not math.isfinite(value) or value <= 0:
        raise QueryError(f"{kind} {text!r} is not a positive finite value; {hint}")
    return value


def parse_time(text):
    return parse_quantity(text, TIME_UNITS, "time", "200ps or 1.5ns")


def parse_power(text):
    return parse_quantity(text, POWER_UNITS, "power", "40pW or 1.2nW")


def unit_scale(value, units):
    """The ASCII unit whose scale puts value between 1 and 1000, and that scale."""
    ranked = sorted(((scale, name) for name, scale in units.items() if name.isascii()), reverse=True)
    for scale, name in ranked:
        if value >= scale:
            return name, scale
    return ranked[-1][1], ranked[-1][0]


def format_quantity(value, units):
    name, scale = unit_scale(value, units)
    return f"{value / scale:.5g} {name}"


# File

def query_kit(name):
    """The kit of a name or alias; the query reads no kit file, so PDK_ROOT need not be set."""
    key = ALIASES.get(name, name)
    if key not in KITS:
        known = ", ".join(sorted(KITS) + sorted(ALIASES))
        raise QueryError(f"unknown kit {name!r} (known: {known})")
    return KITS[key]


def read_release(kit, folder):
    path = yields.yield_path(kit, folder)
    if not path.is_file():
        raise QueryError(f"{kit.short}: no committed yield file {path}; the release yield run "
                         f"(make yield-release) writes it")
    return path, yields.read_file(path, kit)


def pair_name(pair):
    return f"{pair['arc']} {pair['edge']} / {pair['state']}"


def find_cell(kit, data, path, cell):
    name = kit.cell_name(cell)
    if name not in data["cells"]:
        committed = ", ".join(key[len(kit.prefix):] for key in sorted(data["cells"])) or "none"
        raise QueryError(f"{kit.short}: no committed yield model of cell {name} in {path}; "
                         f"cells with committed models: {committed}")
    return name, data["cells"][name]


def select_pairs(name, entry, arc=None, edge=None, state=None):
    """The cell's pairs that match every filter given, in file order."""
    pairs = entry["pairs"]
    for key, value in (("arc", arc), ("edge", edge), ("state", state)):
        known = sorted({pair[key] for pair in pairs})
        if value is not None and value not in known:
            raise QueryError(f"{name} has no {key} {value!r}; its {key}s are {', '.join(known)}")
    chosen = [pair for pair in pairs
              if (arc is None or pair["arc"] == arc) and (edge is None or pair["edge"] == edge)
              and (state is None or pair["state"] == state)]
    if not chosen:
        names = "; ".join(pair_name(pair) for pair in pairs)
        raise QueryError(f"{name} has no pair with these filters; its pairs are {names}")
    return chosen


# Answer

def grid_index(value, grid):
    """Index of the grid value that value equals to GRID_TOLERANCE of it, or None."""
    for index, point in enumerate(grid):
        if abs(value - point) <= GRID_TOLERANCE * abs(point):
            return index
    return None


def standard_error(name, model, d0, p0):
    """Delta-method standard error of Y at one normalised budget from the stored covariance."""
    covariance = np.asarray(model["covariance"], dtype=float)
    slope = yield_gate.gradient(name, model["fit"], covariance, [d0], [p0])[:, 0, 0]
    variance = float(slope @ covariance @ slope)
    if variance < VARIANCE_FLOOR:
        raise YieldError(f"{name}: covariance is not positive semidefinite (g' C g = {variance:.3g})")
    return math.sqrt(max(variance, 0.0))


def best_model(errors):
    """The model with the smallest worst grid error; the first in model order wins a tie."""
    if not errors:
        return None
    return min(errors, key=lambda name: (errors[name], MODEL_NAMES.index(name)))


def answer_pair(pair, d0, p0, missed):
    """Y of every model of one pair at budget d0 (s), p0 (W), with what the release gate says of each."""
    nominal = pair["nominal"]
    d0_normalised, p0_normalised = d0 / nominal["delay"], p0 / nominal["leakage"]
    budgets = pair["budgets"]

    # look the budget up on the held-out grid
    row = grid_index(d0_normalised, budgets["delay"])
    column = grid_index(p0_normalised, budgets["leakage"])
    held = None if row is None or column is None else float(pair["heldout"]["yield"][row][column])

    # name each axis outside the fit samples
    outside = []
    for axis, value in (("delay", d0_normalised), ("leakage", p0_normalised)):
        low, high = pair["range"][axis]
        if not low - GRID_TOLERANCE * abs(low) <= value <= high + GRID_TOLERANCE * abs(high):
            outside.append({"axis": axis, "value": value, "low": low, "high": high})

    # judge the models the gate has not refused on the 5 x 5 grid
    judged = {key: model for key, model in pair["models"].items() if key not in missed}
    errors = {key: float(np.max(np.abs(grid)))
              for key, grid in yield_gate.pair_errors({**pair, "models": judged}).items()}
    best = best_model(errors)

    models = []
    for key in MODEL_NAMES:
        model = pair["models"][key]
        item = {"model": key, "y": None, "standard_error": None, "grid_error": None, "recorded_error": None,
                "reason": None, "best": key == best}
        if "failure" in model:
            item.update(status="not fitted", reason=model["failure"])
        elif key in missed:
            item.update(status="refused", recorded_error=float(missed[key]))
        else:
            y = yield_gate.model_yield(key, model["fit"], [d0_normalised], [p0_normalised])[0, 0]
            item.update(status="ok", y=float(y), standard_error=standard_error(key, model, d0_normalised,
                                                                             p0_normalised),
                        grid_error=errors[key])
        models.append(item)
    return {"pair": pair, "d0": d0, "p0": p0, "d0_normalised": d0_normalised, "p0_normalised": p0_normalised,
            "heldout": held, "grid_point": None if held is None else (row, column), "outside": outside,
            "best": best, "models": models}


def ask(kit, folder, cell, d0, p0, arc=None, edge=None, state=None):
    """The committed file's path and entry, the cell's full name and the answer of every chosen pair."""
    path, data = read_release(kit, folder)
    name, entry = find_cell(kit, data, path, cell)
    pairs = select_pairs(name, entry, arc, edge, state)
    missed = yield_gate.missed_models(yield_gate.read_misses(kit, folder))
    answers = [answer_pair(pair, d0, p0, missed.get((name, pair["arc"], pair["edge"], pair["state"]), {}))
               for pair in pairs]
    return path, entry, name, answers


# Output

def shown_path(path):
    """A path relative to the project where it lies inside it."""
    path = Path(path).resolve()
    return str(path.relative_to(yields.ROOT)) if path.is_relative_to(yields.ROOT) else str(path)


def text_lines(kit, path, entry, name, answers):
    counts = entry["counts"]
    d0, p0 = answers[0]["d0"], answers[0]["p0"]
    lines = [f"{kit.short} {name}: Y = P(D <= {format_quantity(d0, TIME_UNITS)}, "
             f"P <= {format_quantity(p0, POWER_UNITS)}) from {shown_path(path)}",
             f"fit run {counts['fit']} samples, held-out run {counts['heldout']} samples, "
             f"source revision {entry['source_revision']}"]
    width = max(map(len, MODEL_NAMES))
    for answer in answers:
        pair = answer["pair"]
        nominal = pair["nominal"]
        lines += ["", f"{pair_name(pair)}: nominal delay {format_quantity(nominal['delay'], TIME_UNITS)}, "
                      f"leakage {format_quantity(nominal['leakage'], POWER_UNITS)}; "
                      f"D0 = {answer['d0_normalised']:.6g} and P0 = {answer['p0_normalised']:.6g} of nominal"]
        for item in answer["outside"]:
            side = "below" if item["value"] < item["low"] else "above"
            lines.append(f"  warning: the {item['axis']} budget lies {side} the fit samples' range "
                         f"({item['low']:.6g} to {item['high']:.6g} of nominal), so the models are extrapolating")
        for item in answer["models"]:
            label = item["model"].ljust(width)
            if item["status"] == "ok":
                lines.append(f"  {label}  Y = {item['y']:.6g} +- {item['standard_error']:.2g}   "
                             f"worst grid error {item['grid_error']:.3f}" + ("   best" if item["best"] else ""))
            elif item["status"] == "refused":
                lines.append(f"  {label}  refused: recorded as a release gate miss with held-out error "
                             f"{item['recorded_error']:+.3f}")
            else:
                lines.append(f"  {label}  not fitted: {item['reason']}")
        if answer["heldout"] is None:
            lines.append("  held-out Y: the budget is not on the pair's 5 x 5 budget grid")
        else:
            row, column = answer["grid_point"]
            quantiles = pair["budgets"]["quantiles"]
            share = round(answer["heldout"] * counts["heldout"])
            lines.append(f"  held-out Y: {answer['heldout']:.6g} ({share} of {counts['heldout']} samples, "
                         f"grid point D0 q{quantiles[row]:g}, P0 q{quantiles[column]:g})")
        if answer["best"] is None:
            lines.append("  best model: none, since every model is refused or not fitted")
        else:
            lines.append(f"  best model by the release gate: {answer['best']} (worst |model Y - held-out Y| "
                         f"{min(item['grid_error'] for item in answer['models'] if item['best']):.3f} "
                         f"over the 5 x 5 grid)")
    return lines


def _cell(value):
    return "" if value is None else repr(value)


def csv_rows(kit, name, answers):
    rows = []
    for answer in answers:
        pair = answer["pair"]
        for item in answer["models"]:
            rows.append({"kit": kit.short, "cell": name, "arc": pair["arc"], "edge": pair["edge"],
                         "state": pair["state"], "model": item["model"], "d0_s": repr(answer["d0"]),
                         "p0_w": repr(answer["p0"]), "d0_normalised": repr(answer["d0_normalised"]),
                         "p0_normalised": repr(answer["p0_normalised"]), "y": _cell(item["y"]),
                         "standard_error": _cell(item["standard_error"]), "heldout_y": _cell(answer["heldout"]),
                         "best": "yes" if item["best"] else "no", "status": item["status"],
                         "extrapolating": "yes" if answer["outside"] else "no",
                         "grid_error": _cell(item["grid_error"]), "recorded_error": _cell(item["recorded_error"]),
                         "reason": item["reason"] or ""})
    return rows


def write_csv(stream, rows):
    writer = csv.DictWriter(stream, fieldnames=COLUMNS, lineterminator="\n")
    writer.writeheader()
    writer.writerows(rows)


# Plot

def plot_axis(values, logarithmic):
    """PLOT_POINTS values over the span of values widened by PLOT_MARGIN each side."""
    values = np.log(values) if logarithmic else np.asarray(values, dtype=float)
    low, high = float(values.min()), float(values.max())
    span = max(high - low, 0.05 * max(abs(low), abs(high), 1.0))
    axis = np.linspace(low - PLOT_MARGIN * span, high + PLOT_MARGIN * span, PLOT_POINTS)
    return np.exp(axis) if logarithmic else axis


def write_plot(path, kit, name, answer):
    """Y contours of the pair's best model around the budget, with the held-out grid and the budget."""
    pair, best = answer["pair"], answer["best"]
    if best is None:
        raise QueryError(f"{name} {pair_name(pair)}: no model is judged best (each is refused or not fitted), "
                         f"so there are no contours to plot")
    budgets, nominal = pair["budgets"], pair["nominal"]
    d_axis = plot_axis(list(budgets["delay"]) + [answer["d0_normalised"]], False)
    p_axis = plot_axis(list(budgets["leakage"]) + [answer["p0_normalised"]], True)
    grid = yield_gate.model_yield(best, pair["models"][best]["fit"], d_axis, p_axis)

    # plot in the units the nominal values read best in
    time_unit, time_scale = unit_scale(nominal["delay"], TIME_UNITS)
    power_unit, power_scale = unit_scale(nominal["leakage"], POWER_UNITS)
    d_scale, p_scale = nominal["delay"] / time_scale, nominal["leakage"] / power_scale

    figure = Figure(figsize=(7.5, 5.6))
    FigureCanvasAgg(figure)
    axes = figure.add_subplot()
    axes.set_yscale("log")
    d_plot, p_plot = d_axis * d_scale, p_axis * p_scale
    filled = axes.contourf(d_plot, p_plot, grid.T, levels=np.linspace(0.0, 1.0, 21), cmap="Blues", alpha=0.6)
    figure.colorbar(filled, ax=axes, label=f"{best} Y")
    levels = [level for level in CONTOURS if grid.min() < level < grid.max()]
    if levels:
        lines = axes.contour(d_plot, p_plot, grid.T, levels=levels, colors="navy", linewidths=0.8)
        axes.clabel(lines, fmt="%g", fontsize=7)

    # label the log axis in plain numbers
    ticks = [float(f"{value:.2g}") for value in np.geomspace(p_plot[0], p_plot[-1], 6)]
    axes.yaxis.set_major_locator(FixedLocator(ticks))
    axes.yaxis.set_major_formatter(FuncFormatter(lambda value, _: f"{value:g}"))
    axes.yaxis.set_minor_formatter(NullFormatter())

    # mark the held-out Y of the grid, labels above and below by turns so that they stay apart
    held = np.asarray(pair["heldout"]["yield"], dtype=float)
    d_points, p_points = np.meshgrid(np.asarray(budgets["delay"]) * d_scale,
                                     np.asarray(budgets["leakage"]) * p_scale, indexing="ij")
    axes.scatter(d_points.ravel(), p_points.ravel(), s=14, color="black", label="held-out Y")
    for row in range(held.shape[0]):
        for column in range(held.shape[1]):
            axes.annotate(f"{held[row, column]:.2f}", (d_points[row, column], p_points[row, column]),
                          textcoords="offset points", xytext=(-8, 5 if row % 2 == 0 else -11), fontsize=6)

    # mark the budget
    budget = next(item["y"] for item in answer["models"] if item["model"] == best)
    axes.scatter([answer["d0_normalised"] * d_scale], [answer["p0_normalised"] * p_scale], marker="*", s=150,
                 color="crimson", label=f"budget, Y {budget:.3f}")
    axes.legend(fontsize=7, loc="best")
    axes.set_xlabel(f"D0 ({time_unit})")
    axes.set_ylabel(f"P0 ({power_unit})")
    axes.set_title(f"{kit.short} {name[len(kit.prefix):]} {pair_name(pair)}: {best} Y and held-out Y "
                   f"on the budget grid", fontsize=9)
    try:
        figure.savefig(path, dpi=100, format="png")
    except OSError as error:
        raise QueryError(f"cannot write the plot {path} ({error})") from None
    return path


# Command

def parser():
    found = Parser(prog="pilot-skew yield",
                   description="Y = P(D <= D0, P <= P0) of a cell from the committed release yield file")
    found.add_argument("--kit", required=True, help="sky130hd or sg13g2")
    found.add_argument("--cell", required=True, help="short (nand3_1) or full cell name")
    found.add_argument("--d0", required=True, help="delay budget with its unit, as in 200ps or 1.5ns")
    found.add_argument("--p0", required=True, help="leakage budget with its unit, as in 40pW or 1.2nW")
    found.add_argument("--arc", help="only this arc, as in A_Y")
    found.add_argument("--edge", help="only this output edge, rise or fall")
    found.add_argument("--state", help="only this leakage state, as in A0_B1_C1")
    found.add_argument("--format", choices=("text", "csv"), default="text")
    found.add_argument("--plot", help="write a PNG of the best model's Y contours of the one chosen pair")
    found.add_argument("--folder", default=str(yields.FOLDER),
                       help="folder of the committed yield files (default: the project's yield folder)")
    return found


def joined_budgets(argv):
    """argv with each budget joined to its option, so that argparse takes -5ps as a value, not an option."""
    argv, joined = list(argv), []
    while argv:
        part = argv.pop(0)
        if part in ("--d0", "--p0") and argv:
            part = f"{part}={argv.pop(0)}"
        joined.append(part)
    return joined


def main(argv=None):
    try:
        options = parser().parse_args(joined_budgets(sys.argv[1:] if argv is None else argv))
        kit = query_kit(options.kit)
        d0, p0 = parse_time(options.d0), parse_power(options.p0)
        if options.edge is not None and options.edge not in EDGES:
            raise QueryError(f"edge {options.edge!r} is not rise or fall")
        path, entry, name, answers = ask(kit, Path(options.folder), options.cell, d0, p0,
                                         options.arc, options.edge, options.state)
        if options.plot and len(answers) != 1:
            names = "; ".join(pair_name(answer["pair"]) for answer in answers)
            raise QueryError(f"--plot needs exactly one pair, and the query chose {len(answers)} ({names}); "
                             f"name it with --arc, --edge and --state")

        # write the plot first, so that a plot that fails leaves no answer behind
        if options.plot:
            write_plot(options.plot, kit, name, answers[0])
        if options.format == "csv":
            write_csv(sys.stdout, csv_rows(kit, name, answers))
        else:
            print("\n".join(text_lines(kit, path, entry, name, answers)))
        if options.plot:
            print(f"wrote {options.plot}", file=sys.stderr if options.format == "csv" else sys.stdout)
    except (QueryError, YieldError) as error:
        print(f"pilot-skew yield: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
