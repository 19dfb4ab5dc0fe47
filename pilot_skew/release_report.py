"""Release yield report"""

import argparse
import sys
from pathlib import Path

from . import corners, fit, montecarlo, yield_gate, yields
from .audit import joined
from .corners import CornerError
from .kits import KitError, get_kit
from .models import SECTIONS
from .montecarlo import FIT_RUN, HELDOUT_RUN
from .project import CELLS, ROOT, source_revision
from .report import FIGURES, PAPER, PAPER_RATIOS, budget_text, model_ratios, pair_name, ratio_text
from .yields import MODEL_NAMES, YieldError

OUTPUT = ROOT / "reports"
WORST_COUNT = 10
CORNER_TITLE = "## Process spread against the kit's corners"


class ReleaseReportError(Exception):
    pass


def shown_path(path):
    """A path relative to the project where it lies inside it."""
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


# Picks

def most_skewed(pairs):
    """The pair whose ln P has the largest |skewness|; the first wins a tie."""
    if not pairs:
        raise ReleaseReportError("no pair to choose from")
    best = pairs[0]
    for pair in pairs[1:]:
        if abs(pair["moments"]["log_leakage"]["skewness"]) > abs(best["moments"]["log_leakage"]["skewness"]):
            best = pair
    return best


def yield_tables(pair):
    """Each model's Y on the pair's budget grid by the current code, None where it was not fitted."""
    d0s, p0s = pair["budgets"]["delay"], pair["budgets"]["leakage"]
    return {name: None if "failure" in model else yield_gate.model_yield(name, model["fit"], d0s, p0s)
            for name, model in pair["models"].items()}


def largest_errors(judged, count=WORST_COUNT):
    """The count judged items of largest |error|, largest first; the earlier item wins a tie."""

    # refuse an empty list and an error that is not finite
    yield_gate.worst(judged)

    return sorted(judged, key=lambda item: -abs(item["error"]))[:count]


def ordered_cells(kit, data):
    """The committed cells, the kit's seven in the project's order first, and the seven without an entry."""
    names = [kit.cell_name(short) for short in CELLS]
    present = [name for name in names if name in data["cells"]]
    present += sorted(name for name in data["cells"] if name not in names)
    absent = [name for name in names if name not in data["cells"]]
    return present, absent


def short_name(kit, name):
    return name[len(kit.prefix):] if name.startswith(kit.prefix) else name


# Inputs

def read_inputs(kit, yield_folder, bounds_path, corners_folder):
    """The kit's yield file, the bound file, the kit's misses and its corner results, each checked whole."""
    path = yields.yield_path(kit, yield_folder)
    data = yields.read_file(path, kit)
    if not data["cells"]:
        raise ReleaseReportError(f"{path}: the yield file holds no cell")
    bounds = yield_gate.read_bounds(bounds_path)
    misses_file = yield_gate.misses_path(kit, yield_folder)
    misses = yield_gate.read_misses(kit, yield_folder)
    corner_path = corners.results_path(kit, corners_folder)
    corner_data = corners.read_results(corner_path) if corner_path.exists() else None
    return {"path": path, "data": data, "bounds_path": Path(bounds_path), "bounds": bounds,
            "misses_path": misses_file, "misses_file": misses_file.exists(), "misses": misses,
            "corners_path": corner_path, "corners": corner_data}


# Sections

def opening_lines(kit, inputs):
    return [f"# Release yield of {kit.library} ({kit.corner})", "",
            f"This report gives the release yield evidence of {kit.short}. It reads the committed yield file "
            f"`{shown_path(inputs['path'])}`, the release Y gate's bound file and the kit's recorded misses, "
            f"and no simulation ran for it. It was written by `python -m pilot_skew.release_report` on source "
            f"revision {source_revision()}, whose code recomputed every model's Y from its committed parameters. "
            "Y = P(D <= D0, P <= P0) is the probability that a cell meets a delay budget D0 and a leakage "
            "budget P0 together. D is the delay of an arc edge at the reference point over its nominal delay, "
            "and P is the leakage of a state over its nominal leakage. A pair is one arc edge against one "
            "leakage state.", ""]


def run_lines(kit, inputs):
    """The mode, seeds, counts, point and revisions of every entry, the cells not run and the bound."""
    data, bounds = inputs["data"], inputs["bounds"]
    present, absent = ordered_cells(kit, data)
    point = montecarlo.reference_point(kit)
    slew, load = montecarlo.sample_points(kit, "reference")[point]
    lines = ["## What was run", "",
             f"Every entry comes from the both mode, which reads the kit's process section "
             f"`{SECTIONS[(kit.short, 'process')]}` and its mismatch section `{SECTIONS[(kit.short, 'mismatch')]}` "
             f"together, composed by the kit stage as `{SECTIONS[(kit.short, 'both')]}`. The fit run has run seed "
             f"{FIT_RUN} and is the only run that the four models were fitted to. The held-out run has run seed "
             f"{HELDOUT_RUN}, and no fit reads it. The kit's reference point is {point}, an input slew of "
             f"{slew * 1e12:.1f} ps and a load of {load * 1e15:.2f} fF, the middle slew and load of the grid.", "",
             "| Cell | Fit samples | Held-out samples | Point | Pairs | Entry made on source revision |",
             "|---|---|---|---|---|---|"]
    for name in present:
        entry = data["cells"][name]
        lines.append(f"| {short_name(kit, name)} | {entry['counts']['fit']} | {entry['counts']['heldout']} | "
                     f"{entry['point']} | {len(entry['pairs'])} | {entry['source_revision']} |")

    # state the cells without an entry
    sentences = []
    elsewhere = [short_name(kit, name) for name in present if data["cells"][name]["point"] != point]
    if elsewhere:
        sentences.append(f"The {joined(elsewhere)} {'entry was' if len(elsewhere) == 1 else 'entries were'} "
                         f"taken at a point other than the kit's reference point.")
    if absent:
        names = joined([short_name(kit, name) for name in absent])
        verb = "has" if len(absent) == 1 else "have"
        sentences.append(f"Not run: {names} {verb} no entry in the yield file yet, so no figure below covers "
                         f"{'it' if len(absent) == 1 else 'them'}.")
    else:
        sentences.append(f"Every one of the kit's {len(CELLS)} cells has an entry.")
    lines += ["", " ".join(sentences), ""]

    # name the bound and whether it fits this file
    entry = bounds["class"]
    where = f" ({entry['where']})" if isinstance(entry.get("where"), str) else ""
    lines.append(f"The release Y gate judges every model's Y on every pair against one bound on |model Y - "
                 f"held-out Y| of {entry['bound']:.4f}, read from `{shown_path(inputs['bounds_path'])}`. "
                 f"`{bounds['generator']}` derived it on source revision {bounds['source_revision']}. It is the "
                 f"largest standard error of a model's Y, {entry['largest_standard_error']:.4g}{where}, times "
                 f"{bounds['normal_quantile']:.3f}, the normal quantile that holds the family-wise false-alarm "
                 f"rate of the gate's {bounds['comparisons']} comparisons at {bounds['false_alarm']:g}.")
    lines += [""] + bound_fit_lines(kit, data, bounds)
    return lines


def bound_fit_lines(kit, data, bounds):
    """A sentence on whether the bound was derived for this file's cells and counts."""
    counts = bounds["counts"].get(kit.short)
    if counts is None:
        return [f"The bound file does not cover {kit.short}, so the release gate refuses this yield file until "
                "`make yield-bounds` derives the bound again.", ""]
    problems = []
    if sorted(bounds["cells"].get(kit.short, [])) != sorted(data["cells"]):
        problems.append("other cells")
    for run, label in (("fit", "fit"), ("heldout", "held-out")):
        found = sorted({entry["counts"][run] for entry in data["cells"].values()})
        if found != [counts[run]]:
            problems.append(f"a {label} count of {counts[run]} where this file holds {joined(map(str, found))}")
    if problems:
        return [f"The bound was derived for {joined(problems)}, so the release gate refuses this yield file "
                "until `make yield-bounds` derives the bound again. The errors below are still judged against "
                "it.", ""]
    return [f"The bound was derived for these cells at {counts['fit']} fit and {counts['heldout']} held-out "
            "samples a cell.", ""]


def fit_lines(kit, data):
    """Median and worst R2, RMSE and SSE of every cell and model, with the failed fits."""
    present, _ = ordered_cells(kit, data)
    lines = ["## Fits of the four models", "",
             "Each model was fitted by maximum likelihood to every pair of the fit run. R2, RMSE and SSE compare "
             "its density with the histogram density of the fit samples over every bin, empty bins included. "
             "The median is taken over the pairs that the model was fitted on, and the worst pair has the "
             "lowest R2 or the highest RMSE or SSE, the first such pair on a tie. Failed counts the pairs "
             "whose fit did not converge, ended on a bound or had a singular information matrix. Those pairs "
             "hold no figure and are left out of every table.", "",
             "| Cell | Model | Failed | Median R2 | Worst R2 | Median RMSE | Worst RMSE | Median SSE | Worst SSE |",
             "|---|---|---|---|---|---|---|---|---|"]
    for name in present:
        pairs = data["cells"][name]["pairs"]
        summary = fit.summary(pairs)
        for model in MODEL_NAMES:
            cells = []
            for key, _, digits in FIGURES:
                found = summary[model][key]
                if found is None:
                    cells += ["-", "not fitted"]
                else:
                    cells += [f"{found['median']:{digits}}", f"{found['worst']:{digits}} ({pair_name(found)})"]
            lines.append(f"| {short_name(kit, name)} | {model} | {len(summary[model]['failed'])} of {len(pairs)} | "
                         + " | ".join(cells) + " |")
    return lines + [""]


def yield_lines(kit, data):
    """Each cell's most skewed pair's Y of every model beside the held-out Y."""
    present, _ = ordered_cells(kit, data)
    lines = ["## Y against the held-out run", "",
             "For each cell the table takes the pair whose ln P is most skewed, the largest |skewness| of the "
             "fit samples' ln P, the first such pair on a tie. The budgets D0 (rows) and P0 (columns) lie at "
             "the 10, 25, 50, 75 and 90 % quantiles of the pair's fit samples. Each entry gives Y in the order "
             f"{' / '.join(MODEL_NAMES)} / held-out. A model's Y is recomputed here from its committed "
             "parameters, held-out is the fraction of held-out samples within both budgets, and - marks a "
             "model that was not fitted on the pair.", ""]
    for name in present:
        pair = most_skewed(data["cells"][name]["pairs"])
        grids = yield_tables(pair)
        held = pair["heldout"]["yield"]
        skewness = pair["moments"]["log_leakage"]["skewness"]
        budgets = pair["budgets"]
        heads = [f"P0 {budget_text(pair, 'leakage', index)}" for index in range(len(budgets["leakage"]))]
        lines += [f"### {short_name(kit, name)}", "",
                  f"The pair {pair_name(pair)}, whose ln P has a skewness of {skewness:.3f}.", "",
                  "| D0 | " + " | ".join(heads) + " |", "|---|" + "---|" * len(heads)]
        for row in range(len(budgets["delay"])):
            entries = []
            for column in range(len(budgets["leakage"])):
                values = ["-" if grids[model] is None else f"{grids[model][row, column]:.3f}"
                          for model in MODEL_NAMES]
                entries.append(" / ".join(values + [f"{held[row][column]:.3f}"]))
            lines.append(f"| {budget_text(pair, 'delay', row)} | " + " | ".join(entries) + " |")
        lines.append("")
    return lines


def judge_cells(kit, data, bound):
    """The release gate's judgement of every cell, cell by cell with progress."""
    present, _ = ordered_cells(kit, data)
    judged = []
    for name in present:
        found = yield_gate.judge(kit, {"cells": {name: data["cells"][name]}}, bound)
        past = sum(1 for item in found if not item["pass"])
        print(f"{kit.short} {short_name(kit, name)}: Y of {len(found)} pair models recomputed, {past} past the "
              f"bound", flush=True)
        judged += found
    return judged


def gate_lines(kit, inputs, judged):
    """The ten largest Y errors of the kit, and the counts past the bound and recorded."""
    bound = inputs["bounds"]["class"]["bound"]
    known = yield_gate.missed_models(inputs["misses"])

    def recorded(item):
        return item["model"] in known.get((item["cell"], item["arc"], item["edge"], item["state"]), {})

    past = [item for item in judged if not item["pass"]]
    listed = [item for item in past if recorded(item)]
    lines = ["## The release gate's worst errors", "",
             "The release gate takes each fitted model's largest |model Y - held-out Y| of a pair over the 25 "
             "budgets, with Y recomputed by the current code, and fails when it lies past the bound. A pair "
             "model is one model on one pair. These are the "
             f"{min(WORST_COUNT, len(judged))} largest of the kit's {len(judged)} pair models, the earlier one "
             "on a tie.", "",
             "| Cell | Pair | Model | D0 | P0 | Model Y - held-out Y | Past the bound | Recorded |",
             "|---|---|---|---|---|---|---|---|"]
    for item in largest_errors(judged):
        pair = next(pair for pair in inputs["data"]["cells"][item["cell"]]["pairs"]
                    if (pair["arc"], pair["edge"], pair["state"]) == (item["arc"], item["edge"], item["state"]))
        row, column = fit.QUANTILES.index(item["d0_quantile"]), fit.QUANTILES.index(item["p0_quantile"])
        lines.append(f"| {short_name(kit, item['cell'])} | {pair_name(item)} | {item['model']} | "
                     f"{budget_text(pair, 'delay', row)} | {budget_text(pair, 'leakage', column)} | "
                     f"{item['error']:+.4f} | {'no' if item['pass'] else 'yes'} | "
                     f"{'yes' if recorded(item) else 'no'} |")

    # count the misses and their records
    record = shown_path(inputs["misses_path"])
    if past:
        sentences = [f"{len(past)} of the {len(judged)} pair models lie past the bound of {bound:.4f}."]
    else:
        sentences = [f"None of the {len(judged)} pair models lies past the bound of {bound:.4f}."]
    if not inputs["misses_file"]:
        sentences.append(f"The kit has no misses file (`{record}`), so no pair model is recorded as a miss.")
    elif past:
        counted = {0: "None of them is recorded as a miss", 1: "1 of them is recorded as a miss"}.get(
            len(listed), f"{len(listed)} of them are recorded as misses")
        sentences.append(f"{counted} in `{record}`.")

    # name the records that no longer miss, which fail the gate
    missing = {(item["cell"], item["arc"], item["edge"], item["state"], item["model"]) for item in past}
    settled = sum(1 for key, models in known.items() for model in models if (*key, model) not in missing)
    if settled:
        listing = "model that no longer lies" if settled == 1 else "models that no longer lie"
        sentences.append(f"`{record}` also lists {settled} pair {listing} past the bound, and the gate fails "
                         "until the record drops them.")
    return lines + ["", " ".join(sentences), ""]


def ratio_lines(kit, data):
    """The paper's improvement ratios beside the kit's own, pooled over every pair."""
    pairs = [pair for entry in data["cells"].values() for pair in entry["pairs"]]
    reference = MODEL_NAMES[0]
    paper = PAPER_RATIOS["logarithmic skewness"]
    lines = ["## Improvement ratios", "",
             f"The abstract of \"{PAPER}\" gives the skewness models "
             f"{PAPER_RATIOS['linear skewness']['r2']:g} (linear) and {paper['r2']:g} (logarithmic) times the "
             f"R2 of the {reference}, and {paper['rmse']:g} % lower RMSE and {paper['sse']:g} % lower SSE with "
             "logarithmic skewness. The table prints them in parentheses beside the kit's own ratios over "
             f"its {len(pairs)} pairs. The R2 ratio is a model's median R2 over the median R2 of the "
             f"{reference}. The RMSE and SSE reductions are 1 minus the median over the pairs of the model's "
             f"figure over the {reference}'s on the same pair, in percent. Each is taken over the pairs where "
             f"both models were fitted. R2 is at most 1, so the R2 ratio cannot exceed 1 over the {reference}'s "
             "median R2. The paper's ratios are given for comparison only, and no figure here is required to "
             "reach them.", "",
             "| Model | Compared pairs | R2 ratio (paper) | RMSE reduction (paper) | SSE reduction (paper) |",
             "|---|---|---|---|---|"]
    for cls in fit.SKEWED:
        ratios = model_ratios(pairs, cls.name, reference)
        given = PAPER_RATIOS.get(cls.name, {})
        lines.append(f"| {cls.name} | {ratios['compared']} of {len(pairs)} | "
                     f"{ratio_text(ratios['r2'], given.get('r2'), '.3f', '')} | "
                     f"{ratio_text(ratios['rmse'], given.get('rmse'), '.1f', ' %')} | "
                     f"{ratio_text(ratios['sse'], given.get('sse'), '.1f', ' %')} |")
    return lines + [""]


def corner_section(kit, inputs):
    """The corner comparison's lines under this report's title, or a sentence that it has not been run."""
    if inputs["corners"] is None:
        return [CORNER_TITLE, "",
                f"The corner comparison of {kit.short} has not been run, so this report cannot yet set the "
                "process spread against the kit's ss and ff corners. `make corners` runs it.", ""]
    try:
        lines = corners.corner_lines({kit.short: inputs["corners"]})
    except (KeyError, TypeError, AttributeError, ValueError) as error:
        raise CornerError(f"{inputs['corners_path']}: a field is missing or wrong ({error!r})") from None
    if lines and lines[0].startswith("## "):
        lines = lines[1:]
    return [CORNER_TITLE] + lines + ([""] if lines and lines[-1] else [])


def release_report(kit, yield_folder=yields.FOLDER, bounds_path=yield_gate.BOUNDS, corners_folder=corners.FOLDER):
    """Markdown of one kit's release yield from the committed files alone."""
    inputs = read_inputs(kit, yield_folder, bounds_path, corners_folder)
    data = inputs["data"]
    present, absent = ordered_cells(kit, data)
    pairs = sum(len(data["cells"][name]["pairs"]) for name in present)
    print(f"{kit.short}: read {shown_path(inputs['path'])}, {len(present)} cells with {pairs} pairs, "
          f"{len(absent)} not run", flush=True)
    judged = judge_cells(kit, data, inputs["bounds"]["class"]["bound"])
    lines = opening_lines(kit, inputs)
    lines += run_lines(kit, inputs)
    lines += fit_lines(kit, data)
    lines += yield_lines(kit, data)
    lines += gate_lines(kit, inputs, judged)
    lines += ratio_lines(kit, data)
    lines += corner_section(kit, inputs)
    return "\n".join(lines).rstrip() + "\n"


def report_path(kit, folder=OUTPUT):
    return Path(folder) / f"{kit.short}_{kit.corner}_release.md"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pilot_skew.release_report",
                                     description="write reports/KIT_tt_release.md of each kit from the committed "
                                                 "yield file, bound and misses alone")
    parser.add_argument("--kit", action="append", required=True)
    parser.add_argument("--output-folder", default=str(OUTPUT))
    parser.add_argument("--yield-folder", default=str(yields.FOLDER))
    parser.add_argument("--bounds", default=str(yield_gate.BOUNDS))
    parser.add_argument("--corners-folder", default=str(corners.FOLDER))
    options = parser.parse_args(argv)

    # write nothing unless every kit's report is whole
    texts = {}
    try:
        for name in options.kit:
            kit = get_kit(name)
            texts[report_path(kit, options.output_folder)] = release_report(
                kit, options.yield_folder, options.bounds, options.corners_folder)
    except (ReleaseReportError, YieldError, CornerError, KitError) as error:
        print(f"release report: {error}", file=sys.stderr, flush=True)
        return 1
    for path, text in texts.items():
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        print(f"wrote {path}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
