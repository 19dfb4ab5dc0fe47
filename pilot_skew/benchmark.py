"""CI cost benchmark"""

import argparse
import json
import resource
import statistics
import subprocess
import sys
import tempfile
import time
from pathlib import Path

import numpy as np

from . import fit, models, montecarlo, nominal
from .cells import read_cell
from .density import BivariateNormal, LinearSkewness, LogarithmicSkewness, SkewedNormal, SplitNormal
from .kits import get_kit
from .project import source_revision
from .runner import Job, RunError, run_job, run_jobs, workers_from_environment

KITS = ("sky130hd", "sg13g2")
CELL = "inv_1"
REPEATS = 3
THREAD_COUNTS = (2, 1)


def timed_job(job, base):
    """Run one job and return its values, wall time and child CPU times."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.perf_counter()
    values = run_job(job, base)
    wall = time.perf_counter() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return values, wall, after.ru_utime - before.ru_utime, after.ru_stime - before.ru_stime


def thread_ratio(kit, build, repeats=REPEATS):
    """Time the nominal inv_1 deck with two threads and with one, alternating."""
    models.prepare(kit, build)
    cell = read_cell(kit, kit.cell_name(CELL))
    index = nominal.index_of(kit)
    arc = cell.arcs[0]
    deck = nominal.arc_deck(kit, cell, arc, index, build)
    expect = tuple(f"d_{point['tag']}" for point in nominal.arc_points(kit, arc, index))
    base = Path(build) / "run" / kit.short / "benchmark"

    # alternate the thread counts so that a busy spell hits both alike
    times = {count: [] for count in THREAD_COUNTS}
    results = {}
    for repeat in range(repeats):
        for count in THREAD_COUNTS:
            job = Job(f"threads{count}", kit.short, deck, expect, threads=count)
            values, wall, user, system = timed_job(job, base)
            times[count].append({"wall": wall, "user": user, "system": system})
            print(f"  {kit.short} {CELL} repeat {repeat + 1}: {count} threads, {wall:.2f} s wall, "
                  f"{user:.2f} s user, {system:.2f} s system", flush=True)
            if count in results and results[count] != values:
                raise RunError(f"{kit.short}: {count}-thread runs gave different values")
            results[count] = values

    # the thread count must not change a single printed value
    first, second = (results[count] for count in THREAD_COUNTS)
    differing = sorted(name for name in first if first[name] != second.get(name))
    if differing or first.keys() != second.keys():
        raise RunError(f"{kit.short}: thread counts disagree on {len(differing)} values")

    median = {count: {key: statistics.median(run[key] for run in runs) for key in ("wall", "user", "system")}
              for count, runs in times.items()}
    ratio = median[2]["wall"] / median[1]["wall"]
    print(f"  {kit.short}: median wall {median[2]['wall']:.2f} s with two threads, "
          f"{median[1]['wall']:.2f} s with one, ratio {ratio:.1f}, {len(first)} values identical",
          flush=True)

    # run one copy a worker at once, as the flow does
    workers = workers_from_environment()
    batches = {count: [] for count in THREAD_COUNTS}
    for repeat in range(repeats):
        for count in THREAD_COUNTS:
            jobs = [Job(f"batch{count}_{number}", kit.short, deck, expect, threads=count)
                    for number in range(workers)]
            start = time.perf_counter()
            values, failures = run_jobs(jobs, base, workers=workers, label=f"{count}-thread batch")
            batches[count].append(time.perf_counter() - start)
            if failures:
                raise RunError(f"{kit.short}: {len(failures)} batch jobs failed")
            if any(result != first for result in values.values()):
                raise RunError(f"{kit.short}: a {count}-thread batch job gave other values")
    batch = {count: statistics.median(walls) for count, walls in batches.items()}
    batch_ratio = batch[2] / batch[1]
    print(f"  {kit.short}: {workers} jobs at once, median wall {batch[2]:.2f} s with two threads, "
          f"{batch[1]:.2f} s with one, ratio {batch_ratio:.1f}", flush=True)
    return {"cell": kit.cell_name(CELL), "transients": len(expect), "repeats": repeats,
            "median": {str(count): value for count, value in median.items()},
            "ratio": ratio, "identical_values": len(first), "batch_workers": workers,
            "batch_median_wall": {str(count): value for count, value in batch.items()},
            "batch_ratio": batch_ratio}


def parse_cost(build, repeats=REPEATS):
    """Time the sky130 nand3_1 leakage deck with the pruned and the combined models."""
    kit = get_kit("sky130hd")
    models.prepare(kit, build)
    cell = read_cell(kit, kit.cell_name("nand3_1"))
    base = Path(build) / "run" / kit.short / "benchmark"
    times = {"pruned": [], "combined": []}
    results = {}
    for repeat in range(repeats):
        for label in times:
            deck, states = nominal.leakage_deck(kit, cell, build, full_models=label == "combined")
            job = Job(f"parse_{label}", kit.short, deck, tuple(f"p_{state['tag']}" for state in states))
            values, wall, user, system = timed_job(job, base)
            times[label].append(wall)
            results[label] = values
            print(f"  {kit.short} nand3_1 leakage deck, {label} models, repeat {repeat + 1}: "
                  f"{wall:.2f} s wall", flush=True)
    if results["pruned"] != results["combined"]:
        raise RunError("pruned and combined models disagree on the nand3_1 leakage deck")
    median = {label: statistics.median(walls) for label, walls in times.items()}
    print(f"  median {median['pruned']:.2f} s pruned, {median['combined']:.2f} s combined", flush=True)
    return {"cell": kit.cell_name("nand3_1"), "repeats": repeats, "median_wall": median}


# Monte Carlo cost

MC_CELLS = ("nand3_1", "xor2_1", "nor2_1", "a21oi_1", "mux2_1", "inv_1", "buf_1")

# deck kinds: mode, point sets
DECK_KINDS = {
    "mismatch": ("mismatch", ("lvf",)),
    "mismatch held-out": ("mismatch", ("lvf", "between")),
    "both": ("both", ("reference",)),
    "process": ("process", ("reference",)),
}


def deck_cost(kit, build, short, kind, repeats):
    """CPU seconds of one sample deck, the median over samples 0 to repeats - 1."""
    mode, sets = DECK_KINDS[kind]
    cell = read_cell(kit, kit.cell_name(short))
    points = {}
    for where in sets:
        points.update(montecarlo.sample_points(kit, where))
    base = Path(build) / "run" / kit.short / "benchmark"
    deck, _, columns = montecarlo.sample_deck(kit, cell, build, "nominal", points)
    measures = run_job(Job(f"mc_{short}_nominal", kit.short, deck, tuple(columns)), base)
    costs, walls = [], []
    for sample in range(repeats):
        deck, seed, columns = montecarlo.sample_deck(kit, cell, build, mode, points, 1, sample,
                                                     nominal=measures)
        _, wall, user, system = timed_job(Job(f"mc_{short}", kit.short, deck, tuple(columns), seed=seed), base)
        costs.append(user + system)
        walls.append(wall)
    transients = sum(1 for column in columns.values() if column.startswith("delay:"))
    cost = statistics.median(costs)
    print(f"  {kit.short} {short} {kind}: {transients} transients, {cost:.2f} s CPU a deck "
          f"({cost / transients * 1000:.1f} ms a transient), wall {statistics.median(walls):.2f} s",
          flush=True)
    return {"cpu": cost, "wall": statistics.median(walls), "transients": transients}


def stop_ratio(build, repeats, cells=("nand3_1", "xor2_1")):
    """Mismatch decks with the nominal deck's transient length and with the sample's, alternating."""
    output = {}
    for name in KITS:
        kit = get_kit(name)
        models.prepare(kit, build)
        base = Path(build) / "run" / kit.short / "benchmark"
        points = montecarlo.sample_points(kit, "lvf")
        for short in cells:
            cell = read_cell(kit, kit.cell_name(short))
            deck, _, columns = montecarlo.sample_deck(kit, cell, build, "nominal", points)
            measures = run_job(Job(f"stop_{short}_nominal", kit.short, deck, tuple(columns)), base)

            # a delay and slew of a second never shorten a transient
            lengths = {"nominal length": {measure: 1.0 for measure in measures}, "sample length": measures}
            costs = {label: [] for label in lengths}
            for sample in range(repeats):
                values = {}
                for label, nominal in lengths.items():
                    deck, seed, _ = montecarlo.sample_deck(kit, cell, build, "mismatch", points, 1, sample,
                                                           nominal=nominal)
                    job = Job(f"stop_{short}", kit.short, deck, tuple(columns), seed=seed)
                    values[label], _, user, system = timed_job(job, base)
                    costs[label].append(user + system)
                if values["nominal length"] != values["sample length"]:
                    raise RunError(f"{kit.short} {short} sample {sample}: the shorter transients changed a value")
            median = {label: statistics.median(values) for label, values in costs.items()}
            ratio = median["nominal length"] / median["sample length"]
            print(f"  {kit.short} {short}: {median['nominal length']:.2f} s with the nominal length, "
                  f"{median['sample length']:.2f} s with the sample's, ratio {ratio:.2f}, values identical",
                  flush=True)
            output[f"{kit.short} {short}"] = {"median_cpu": median, "ratio": ratio}
    return output


def monte_carlo_cost(build, repeats, cells=MC_CELLS):
    output = {"decks": {}}
    for name in KITS:
        kit = get_kit(name)
        models.prepare(kit, build)
        output["decks"][name] = {short: {kind: deck_cost(kit, build, short, kind, repeats)
                                         for kind in DECK_KINDS}
                                 for short in cells}
    return output


# Fit cost

FIT_REPEATS = 10
FIT_SEED = 1

# Shapes like the characterised pairs, with factors of 1.1 on D and 1.15 on y at the
# mode in every skewed model. The timed fits take their samples from the logarithmic one.
SHAPE = {"mu_d": 1.0, "sigma_d": 0.04, "mu_y": 0.0, "sigma_y": 0.25, "rho": -0.5}
SHAPES = {
    BivariateNormal: SHAPE,
    SplitNormal: {**SHAPE, "gamma_d": 1.1, "gamma_y": 1.15},
    LinearSkewness: {**SHAPE, "a_d": 0.3, "b_d": 0.8, "a_y": 1.5, "b_y": -0.35},
    LogarithmicSkewness: {**SHAPE, "a_d": 0.3, "b_d": 1.1, "a_y": 1.5, "b_y": 1.15},
}
SOURCE = LogarithmicSkewness
ROUTINES = {
    BivariateNormal: "closed-form Y grid",
    SplitNormal: "closed-form ln Z gradient and Y grid by quadrants",
    LinearSkewness: "ln Z gradient and Y grid on the panel grid",
    LogarithmicSkewness: "ln Z gradient and Y grid on the panel grid",
}


def cpu_seconds(call):
    start = time.process_time()
    result = call()
    return time.process_time() - start, result


def integrate(model, d0s, p0s):
    """ln Z with its gradient and the Y grid, as one likelihood evaluation and the scoring need them."""
    if isinstance(model, SkewedNormal):
        model.log_normalisation_gradient()
    return fit.yield_grid(model, d0s, p0s)


def integration_cost(cls, d0s, p0s, repeats):
    """Median CPU seconds of one integration, each repeat on a fresh model."""
    seconds, panel_seconds = [], []
    for _ in range(repeats):
        model = cls(**SHAPES[cls])
        seconds.append(cpu_seconds(lambda: integrate(model, d0s, p0s))[0])

        # time the split normal's panel grid too, which its closed form replaces in the fit
        if cls is SplitNormal:
            model, y0s = cls(**SHAPES[cls]), np.log(p0s)
            panel_seconds.append(cpu_seconds(lambda: SkewedNormal.yield_grid(model, d0s, y0s))[0])
    entry = {"routine": ROUTINES[cls], "cpu": statistics.median(seconds)}
    if panel_seconds:
        entry["panel grid Y"] = statistics.median(panel_seconds)
    return entry


def fit_cost(counts, repeats=FIT_REPEATS):
    """CPU seconds of each model's integration and fit, and of one error histogram."""
    source = SOURCE(**SHAPES[SOURCE])
    draws = {(count, repeat): source.draw(count, FIT_SEED + repeat)
             for count in counts for repeat in range(repeats)}
    output = {"source": {"model": SOURCE.name, "parameters": source.parameters(), "first_seed": FIT_SEED},
              "counts": list(counts), "repeats": repeats, "models": {}, "histogram": {}}

    # integrate on the budgets of the largest first draw
    d, y = draws[(max(counts), 0)]
    d0s, p0s = fit.budget_grid(d, np.exp(y))
    for cls in fit.MODELS:
        entry = integration_cost(cls, d0s, p0s, repeats)
        output["models"][cls.name] = {"integration": entry, "fit": {}}
        panel = ""
        if "panel grid Y" in entry:
            panel = f", {entry['panel grid Y'] * 1000:.2f} ms for Y on the panel grid"
        print(f"  {cls.name}: {entry['cpu'] * 1000:.2f} ms an integration ({entry['routine']}){panel}",
              flush=True)

    # fit every draw with each model in turn, so a busy spell hits all alike
    results = {key: {} for key in draws}
    seconds = {(cls.name, count): [] for cls in fit.MODELS for count in counts}
    for count in counts:
        for repeat in range(repeats):
            d, y = draws[(count, repeat)]
            d0s, p0s = fit.budget_grid(d, np.exp(y))
            for cls in fit.MODELS:
                spent, result = cpu_seconds(lambda: fit.fit_model(cls, d, y, d0s, p0s))
                seconds[(cls.name, count)].append(spent)
                results[(count, repeat)][cls.name] = result

    # keep failed fits in the medians, because CI spends their time too
    for cls in fit.MODELS:
        for count in counts:
            failures = [{"seed": FIT_SEED + repeat, "failure": results[(count, repeat)][cls.name]["failure"]}
                        for repeat in range(repeats) if "failure" in results[(count, repeat)][cls.name]]
            median = statistics.median(seconds[(cls.name, count)])
            output["models"][cls.name]["fit"][str(count)] = {"cpu": median, "fits": repeats,
                                                             "failures": failures}
            print(f"  {cls.name}, {count} samples: {median * 1000:.0f} ms a fit, "
                  f"{len(failures)} of {repeats} did not converge", flush=True)
            for failure in failures:
                print(f"    seed {failure['seed']}: {failure['failure']}", flush=True)

    # Write one histogram untimed first, because matplotlib loads its fonts on the first
    # figure of a process and CI pays that once a stage rather than once a pair.
    with tempfile.TemporaryDirectory() as folder:
        def write(count, repeat):
            errors = {name: result.get("errors") for name, result in results[(count, repeat)].items()}
            path = Path(folder) / f"{count}_{repeat}.png"
            return fit.write_error_histograms(errors, path, f"{count} samples, seed {FIT_SEED + repeat}")

        write(counts[0], 0)
        for count in counts:
            median = statistics.median(cpu_seconds(lambda: write(count, repeat))[0]
                                       for repeat in range(repeats))
            output["histogram"][str(count)] = {"cpu": median, "histograms": repeats}
            print(f"  error histogram of {len(fit.MODELS)} models, {count} samples: {median * 1000:.0f} ms",
                  flush=True)
    return output


# CI projection

BUDGET_CORE_MINUTES = 100

# Figures for stages not built yet. Each is an estimate, and the projection
# marks it so.
ESTIMATES = {
    # the nominal deck, screening (2T + 1) and the CCRD of t = 6 (77 runs) of
    # nand3_1 in the mismatch mode, each costed as a deck of the both mode
    "rsm_decks": {"sky130hd": 1 + 2 * 6 + 1 + 77, "sg13g2": 1 + 2 * 24 + 1 + 77},
    # a path Monte Carlo of three cells at the reference point, 100 samples a kit
    "path_samples": 100,
    "path_cells": 3,
    # the LVF fit of the four sampled cells, the stale check's digests and two
    # start-ups; the fits of IHP nand3_1 and xor2_1 at 50 samples took 0.37
    # and 0.48 s on source revision 5336154
    "lvf_seconds": 6.0,
}

RELEASE_COUNTS = {"mismatch": 500, "both": 1000, "process": 1000}

# samples a cell of make lvf-release in each kit, as the Makefile sets them
LVF_COUNTS = {"sky130hd": 120, "sg13g2": 250}


def release_hours(costs):
    """Core-hours of the release profile's Monte Carlo, every cell of both kits."""
    seconds = 0.0
    for cells in costs["decks"].values():
        for entry in cells.values():
            seconds += RELEASE_COUNTS["mismatch"] * (entry["mismatch"]["cpu"] + entry["mismatch held-out"]["cpu"])
            seconds += 2 * RELEASE_COUNTS["both"] * entry["both"]["cpu"]
            seconds += RELEASE_COUNTS["process"] * entry["process"]["cpu"]
    return seconds / 3600


def lvf_release_hours(costs):
    """Core-hours of make lvf-release, the mismatch fit run of every cell of both kits."""
    return sum(LVF_COUNTS[kit] * entry["mismatch"]["cpu"]
               for kit, cells in costs["decks"].items() for entry in cells.values()) / 3600


def pairs_of(kit, short):
    cell = read_cell(kit, kit.cell_name(short))
    return 2 * len(cell.arcs) * len(cell.states())


def fit_seconds(fits, count):
    """Median CPU seconds of a fit of each model at count samples with its failures, and of a histogram."""
    models = {}
    for cls in fit.MODELS:
        try:
            entry = fits["models"][cls.name]["fit"][str(count)]
            models[cls.name] = (entry["cpu"], len(entry["failures"]), entry["fits"])
        except KeyError:
            raise RunError(f"the fits measure has no {cls.name} fit cost at {count} samples: "
                           f"run the 'fits' measure with this count") from None
    try:
        histogram = fits["histogram"][str(count)]["cpu"]
    except KeyError:
        raise RunError(f"the fits measure has no error histogram cost at {count} samples: "
                       f"run the 'fits' measure with this count") from None
    return models, histogram


def projection(costs, fits, stages, cells, mismatch_count, both_count):
    """Core-minutes of every CI line on a two-core machine, as (line, minutes, source)."""
    decks = costs["decks"]
    counts = (mismatch_count, both_count)
    measured = {count: fit_seconds(fits, count) for count in counts}

    lines = []
    for name in ("kit", "nominal", "liberty and paths", "sweep", "heldout", "release yield gate", "tests", "signoff"):
        if name not in stages:
            raise RunError(f"no measured CPU time for the {name} step")
    lines.append(("kit stage (pruning, variation audit)", stages["kit"] / 60, "measured"))
    lines.append(("nominal, 7 cells of both kits", stages["nominal"] / 60, "measured"))

    # Monte Carlo runs of the sampled cells
    mismatch = held_out = both = pair_count = reference = 0.0
    for kit_name in KITS:
        kit = get_kit(kit_name)
        for short in cells:
            entry = decks[kit_name][short]
            mismatch += mismatch_count * entry["mismatch"]["cpu"]
            held_out += mismatch_count * entry["mismatch held-out"]["cpu"]
            both += 2 * both_count * entry["both"]["cpu"]
            pair_count += pairs_of(kit, short)
        reference += ESTIMATES["rsm_decks"][kit_name] * decks[kit_name]["nand3_1"]["both"]["cpu"]
    lines.append((f"mismatch fit run, {mismatch_count} samples a cell", mismatch / 60, "measured decks"))
    lines.append((f"mismatch held-out run with the between points, {mismatch_count} samples",
                  held_out / 60, "measured decks"))
    lines.append((f"both mode, fit and held-out runs, {both_count} samples each", both / 60, "measured decks"))

    # fits and error histograms of the CI pairs
    pairs = int(pair_count)
    for cls in fit.MODELS:
        seconds = pair_count * sum(measured[count][0][cls.name][0] for count in counts)
        failed = sum(measured[count][0][cls.name][1] for count in counts)
        timed = sum(measured[count][0][cls.name][2] for count in counts)
        lines.append((f"{cls.name} fits, {pairs} pairs at {mismatch_count} and at {both_count} samples",
                      seconds / 60, f"measured fits, {failed} of {timed} did not converge"))
    histograms = pair_count * sum(measured[count][1] for count in counts)
    lines.append((f"error histograms of {len(fit.MODELS)} models, {pairs} pairs in each of two modes",
                  histograms / 60, "measured histograms"))
    lines.append(("response surface of nand3_1, mismatch mode", reference / 60, "estimate from measured decks"))

    # the statistical faults' refits and gates run inside signoff, whose line measures them
    lines.append(("held-out gates and sentinels of both kits", stages["heldout"] / 60, "measured"))
    lines.append(("release Y gate of every committed cell of both kits, with the stale check",
                  stages["release yield gate"] / 60, "measured"))
    lines.append(("LVF fits of the sampled cells and the stale check", ESTIMATES["lvf_seconds"] / 60,
                  "estimate from measured fits"))
    lines.append(("liberty, mapping and timing", stages["liberty and paths"] / 60, "measured"))
    lines.append(("between-points sweep of every table of both kits", stages["sweep"] / 60, "measured"))
    path = 2 * ESTIMATES["path_samples"] * ESTIMATES["path_cells"] * max(
        decks[kit_name]["nand3_1"]["both"]["cpu"] for kit_name in KITS)
    lines.append(("path Monte Carlo", path / 60, "estimate from measured decks"))
    lines.append(("signoff run of the main and sample libraries of both kits, the faults planted in the "
                  "main library's runs with each fault's build and its patched and clean-copy runs",
                  stages["signoff"] / 60, "measured"))
    lines.append(("tests", stages["tests"] / 60, "measured"))
    return lines


def projection_table(lines, budget=BUDGET_CORE_MINUTES):
    total = sum(minutes for _, minutes, _ in lines)
    rows = ["| CI line | Core-minutes | Source |", "|---|---|---|"]
    rows += [f"| {line} | {minutes:.1f} | {source} |" for line, minutes, source in lines]
    rows.append(f"| total | {total:.1f} | of {budget} on two cores |")
    return total, "\n".join(rows)


def stage_cost(build):
    """CPU seconds of each CI step outside the Monte Carlo, run in CI's order."""
    python = sys.executable
    stage = [python, "-m", "pilot_skew.cli"]
    kits = ["--kit", "sky130hd", "--kit", "sg13g2", "--build", str(build)]
    steps = {
        "tests": [[python, "-m", "pytest", "-q"]],
        "kit": [stage + ["kit"] + kits],
        "nominal": [stage + ["nominal"] + kits],
        "liberty and paths": [stage + ["liberty"] + kits, stage + ["paths"] + kits],
        "sweep": [[python, "-m", "pilot_skew.sweep"] + kits],
        "heldout": [stage + ["heldout"] + kits + ["--cells", "nand3_1", "xor2_1"]],
        "release yield gate": [[python, "-m", "pilot_skew.yield_gate", "gate"] + kits],
        "signoff": [["signoff", "run", f"signoff/{kit}.toml", *variant] for kit in KITS
                    for variant in ([], ["-D", "variant=_sample"])],
    }
    result = {}
    for name, commands in steps.items():
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        start = time.perf_counter()
        for command in commands:
            process = subprocess.run(command, stdout=subprocess.DEVNULL, stderr=subprocess.PIPE, text=True)
            if process.returncode != 0:
                raise RunError(f"{' '.join(command)} failed: {process.stderr.strip()[-400:]}")
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        result[name] = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
        print(f"  {name}: {result[name] / 60:.1f} core-minutes, {time.perf_counter() - start:.0f} s wall",
              flush=True)
    return result


def print_projection(args):
    """Print the projected CI from the last mc, fits and stages measures."""
    folder = Path(args.build) / "benchmark"
    try:
        measured = {}
        for name in ("mc", "fits", "stages"):
            path = folder / f"{name}.json"
            if not path.exists():
                raise RunError(f"{path} missing: run the '{name}' measure first")
            measured[name] = json.loads(path.read_text())
        lines = projection(measured["mc"]["mc"], measured["fits"]["fits"], measured["stages"]["stages"],
                           args.cells, args.mismatch_count, args.both_count)
    except (RunError, KeyError) as error:
        print(f"benchmark: {error}", file=sys.stderr)
        return 1
    total, table = projection_table(lines)
    sources = ", ".join(f"{label} from revision {measured[name]['revision']} ({measured[name]['started']})"
                        for name, label in (("mc", "deck costs"), ("fits", "fit costs"), ("stages", "steps")))
    print(f"CI sample {', '.join(args.cells)} with {args.mismatch_count} mismatch and {args.both_count} "
          f"both samples a seed, {sources}\n")
    print(table)
    timed = {short for cells in measured["mc"]["mc"]["decks"].values() for short in cells}
    hours = release_hours(measured["mc"]["mc"])
    if timed != set(MC_CELLS):
        print(f"\nThe deck costs cover {', '.join(sorted(timed))} only, so the release profile is not projected.")
    else:
        print(f"\nThe release profile's Monte Carlo ({RELEASE_COUNTS['mismatch']} mismatch samples a seed in "
              f"the fit and held-out runs, {RELEASE_COUNTS['both']} both samples a seed, "
              f"{RELEASE_COUNTS['process']} process samples, every cell of both kits) comes to "
              f"{hours:.1f} core-hours, {hours / 8:.1f} hours on eight cores. Its LVF part, make lvf-release "
              f"at {LVF_COUNTS['sky130hd']} (sky130hd) and {LVF_COUNTS['sg13g2']} (sg13g2) mismatch samples a "
              f"cell, comes to {lvf_release_hours(measured['mc']['mc']):.1f} core-hours.")
    if total > BUDGET_CORE_MINUTES:
        print(f"benchmark: {total:.0f} core-minutes is over the {BUDGET_CORE_MINUTES} of a two-core CI",
              file=sys.stderr)
        return 1
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="pilot_skew.benchmark")
    parser.add_argument("measure", choices=["threads", "parse", "mc", "fits", "stop", "stages", "projection"])
    parser.add_argument("--build", default="build")
    parser.add_argument("--repeats", type=int,
                        help=f"{FIT_REPEATS} for the fits measure and {REPEATS} for the others unless given")
    parser.add_argument("--cells", nargs="+", default=["nand3_1", "xor2_1"],
                        help="projection: the CI sample of cells")
    parser.add_argument("--mc-cells", nargs="+", default=list(MC_CELLS),
                        help="mc: the cells whose decks are timed; the release profile needs all of them")
    parser.add_argument("--mismatch-count", type=int, default=50,
                        help="fits and projection: samples a seed of the mismatch runs")
    parser.add_argument("--both-count", type=int, default=200,
                        help="fits and projection: samples a seed of the both runs")
    args = parser.parse_args(argv)
    if args.repeats is None:
        args.repeats = FIT_REPEATS if args.measure == "fits" else REPEATS
    if args.repeats < 1:
        parser.error("--repeats must be at least 1")
    if args.measure == "projection":
        return print_projection(args)

    output = {"revision": source_revision(), "started": time.strftime("%Y-%m-%d %H:%M:%S")}
    try:
        if args.measure == "threads":
            output["kits"] = {name: thread_ratio(get_kit(name), args.build, args.repeats) for name in KITS}
        elif args.measure == "parse":
            output["parse"] = parse_cost(args.build, args.repeats)
        elif args.measure == "mc":
            output["mc"] = monte_carlo_cost(args.build, args.repeats, args.mc_cells)
        elif args.measure == "fits":
            counts = sorted({args.mismatch_count, args.both_count})
            output["fits"] = fit_cost(counts, args.repeats)
        elif args.measure == "stop":
            output["stop"] = stop_ratio(args.build, args.repeats)
        else:
            output["stages"] = stage_cost(args.build)
    except RunError as error:
        print(f"benchmark: {error}", file=sys.stderr)
        return 1
    path = Path(args.build) / "benchmark" / f"{args.measure}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(output, indent=1))
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
