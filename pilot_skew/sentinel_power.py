"""Power of the sentinels"""

import argparse
import hashlib
import inspect
import json
import math
import sys
import time
from pathlib import Path

import numpy as np
from scipy.special import ndtri

from . import fit, lvf, sentinels
from .bootstrap import KIT_NUMBERS, BootstrapError, build_truth
from .bounds import BoundsError, read_bounds
from .cells import CellError
from .density import FitError, SplitNormal
from .gates import QUANTITIES, GateError
from .kits import KitError, get_kit
from .montecarlo import SampleError
from .project import source_revision
from .runner import run_tasks, workers_from_environment
from .sigma import LvfError, fit_split_normal, sigmas

GENERATOR = "make sentinel-power"
CHUNK = 20
POWER = 0.99
SEEDS = "numpy.random.default_rng(numpy.random.SeedSequence([kit number, 8, replicate]))"
STREAM = 8
EDGES = lvf.EDGES

# the two-sided normal point of the false alarm, for the count estimate from the mean z alone
LEAKAGE_Z = float(-ndtri(sentinels.FALSE_ALARM / 2.0))
LIBRARIES = ("main", "sample")

# what each swap case pools: the correct build, the fault as its CI build writes it (the
# patched module makes the committed entries stale, so the main library carries no LVF),
# and a swap in every source
SWAP_CASES = {"correct": {"main": False, "sample": False, "both": False},
              "fault": {"sample": True, "both": True},
              "every source swapped": {"main": True, "sample": True, "both": True}}


class PowerError(Exception):
    pass


# Swap sentinel

def sigma_pairs(values, nominal):
    """(early, late) of the fit and of the fit with its sides swapped, or None where the fit fails."""
    try:
        fitted = fit_split_normal(values)
        swapped = {"mode": fitted["mode"], "left": fitted["right"], "right": fitted["left"]}
        return sigmas(fitted, nominal), sigmas(swapped, nominal)
    except LvfError:
        return None


def library_pairs(truth, draw, source):
    """Correct and swapped sigma pairs of every grid column, with an arc left out where one fit fails."""
    found = {False: [], True: []}
    left_out = 0
    for label in truth.arcs:
        arc = {False: [], True: []}
        for edge in EDGES:
            for quantity in QUANTITIES:
                for point in truth.grid:
                    column = f"{quantity}:{label}:{edge}:{point}"
                    result = sigma_pairs(draw[column], truth.nominal_values[column])
                    if result is None:
                        arc = None
                        break
                    for swapped, (early, late) in zip((False, True), result):
                        arc[swapped].append({"early": early, "late": late, "run": f"{truth.short} mismatch",
                                             "column": column, "label": f"{source} {truth.short} {column}"})
                if arc is None:
                    break
            if arc is None:
                break
        if arc is None:
            left_out += 1
            continue
        for swapped in (False, True):
            found[swapped] += arc[swapped]
    return found, left_out


def both_pairs(truth, draw):
    """Correct and swapped sigma pairs of the both run's delays, whose draws are over the nominal."""
    found = {False: [], True: []}
    left_out = 0
    for column in truth.both.columns:
        if not column.startswith("delay:"):
            continue
        result = sigma_pairs(draw[column], 1.0)
        if result is None:
            left_out += 1
            continue
        for swapped, (early, late) in zip((False, True), result):
            found[swapped].append({"early": early, "late": late, "run": f"{truth.short} both", "column": column,
                                   "label": f"both {truth.short} {column}"})
    return found, left_out


# Linear-leakage sentinel

def _tail_of_fit(d, y, y0):
    result = fit.fit_skewed(SplitNormal, d, y)
    return sentinels.tail_yield(result["model"].parameters(), result["covariance"], y0)


def leakage_case(truth, fit_draw, held_draw, state, linear):
    """z of the sentinel on one draw, or the pairs that could not be fitted."""
    log_p = fit_draw[f"leakage:{state}"]
    p = np.exp(log_p)
    p0 = sentinels.tail_budget(p)
    y, y0 = (p, p0) if linear else (log_p, math.log(p0))
    yields, errors, unfitted = [], [], []
    for column in truth.both.columns:
        if not column.startswith("delay:"):
            continue
        try:
            value, error = _tail_of_fit(fit_draw[column], y, y0)
        except FitError as failure:
            unfitted.append(f"{column}: {failure}")
            continue
        yields.append(value)
        errors.append(error)
    if unfitted:
        return {"z": None, "unfitted": unfitted}
    result = sentinels.leakage_statistic(yields, errors, np.exp(held_draw[f"leakage:{state}"]), p0)
    return {"z": result["z"], "probability": result["probability"], "unfitted": [], "model": result["model"],
            "fit_error": result["fit_error"], "below": result["below"], "p0": p0}


# One replicate

def replicate(truths, number):
    start = time.process_time()
    kit = truths[0].kit
    rng = np.random.default_rng(np.random.SeedSequence([KIT_NUMBERS[kit], STREAM, number]))

    # draw every run of every cell in a fixed order
    draws = {}
    for truth in truths:
        counts = truth.counts
        draws[truth.short] = {"sample": truth.mismatch.draw(rng, counts["mismatch_fit"]),
                              "main": truth.mismatch.draw(rng, counts["release"]),
                              "heldout": truth.heldout.draw(rng, counts["mismatch_heldout"]),
                              "both_fit": truth.both.draw(rng, counts["both_fit"]),
                              "both_heldout": truth.both.draw(rng, counts["both_heldout"])}

    # gather the sigma pairs of every source and the held-out runs
    pairs = {source: {False: [], True: []} for source in ("main", "sample", "both")}
    left_out, runs = {source: 0 for source in pairs}, {}
    for truth in truths:
        own = draws[truth.short]
        for source in LIBRARIES:
            found, lost = library_pairs(truth, own[source], source)
            left_out[source] += lost
            for swapped in (False, True):
                pairs[source][swapped] += found[swapped]
        found, lost = both_pairs(truth, own["both_fit"])
        left_out["both"] += lost
        for swapped in (False, True):
            pairs["both"][swapped] += found[swapped]
        grid = [column for column in truth.mismatch.columns if not column.startswith("leakage:")]
        runs[f"{truth.short} mismatch"] = (grid, np.column_stack([own["heldout"][column] for column in grid]))
        delays = [column for column in truth.both.columns if column.startswith("delay:")]
        runs[f"{truth.short} both"] = (delays, np.column_stack([own["both_heldout"][column] for column in delays]))
    asymmetries = sentinels.held_out_asymmetries(runs)
    swap = {}
    for case, sources in SWAP_CASES.items():
        chosen = [pair for source, swapped in sources.items() for pair in pairs[source][swapped]]
        swap[case] = sentinels.swap_statistic(chosen, asymmetries)["z"]

    # the linear-leakage sentinel's state, by the fit draw
    spreads = [(float(np.std(draws[truth.short]["both_fit"][f"leakage:{state}"], ddof=1)), (index, state))
               for index, truth in enumerate(truths) for state in truth.states]
    spread, (index, state) = sentinels.widest(spreads)
    truth = truths[index]
    leakage = {case: leakage_case(truth, draws[truth.short]["both_fit"], draws[truth.short]["both_heldout"], state,
                                  linear)
               for case, linear in (("correct", False), ("fault", True))}
    return {"replicate": number, "cpu_seconds": round(time.process_time() - start, 3), "swap": swap,
            "swap_left_out": left_out, "leakage_state": f"{truth.short} {state}", "leakage_spread": spread,
            "leakage": leakage}


# Chunks

_STATE = {}


def _start_worker(state):
    _STATE.update(state)


def _run_chunk(kit, first, count):
    truths = _STATE[kit]
    records = []
    for number in range(first, first + count):
        try:
            records.append(replicate(truths, number))
        except GateError as error:
            raise PowerError(f"{kit} replicate {number}: {error}") from None
    return kit, first, records


def _module_digest():
    """SHA-256 of the statistics and of the code that draws and judges a replicate.

    A chunk written by other code is refused; a change to the summary alone keeps the chunks.
    """
    parts = [Path(sentinels.__file__).read_text()]
    parts += [inspect.getsource(function) for function in (sigma_pairs, library_pairs, both_pairs, _tail_of_fit,
                                                           leakage_case, replicate)]
    return hashlib.sha256("\n".join(parts).encode()).hexdigest()


def chunk_settings(truths, first, count):
    return {"kit": truths[0].kit, "modules": _module_digest(), "cells": [truth.short for truth in truths], "counts": dict(truths[0].counts),
            "truths": [truth.digest for truth in truths], "replicates": [first, first + count - 1],
            "resamples": sentinels.RESAMPLES, "seed": sentinels.SEED, "tail_quantile": sentinels.TAIL_QUANTILE,
            "stream": STREAM}


def read_chunk(path, settings):
    try:
        data = json.loads(Path(path).read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise PowerError(f"{path}: not readable JSON ({error}); remove it") from None
    if not isinstance(data, dict) or data.get("settings") != settings:
        raise PowerError(f"{path} was written with other settings; remove it")
    records = data.get("records")
    first, last = settings["replicates"]
    if not isinstance(records, list) or [record.get("replicate") for record in records] != list(range(first, last + 1)):
        raise PowerError(f"{path}: its records are not replicates {first} to {last}")
    return records


def run_chunks(jobs, replicates, workers, chunk=CHUNK):
    """Finish every chunk of each kit, skipping those already written; jobs maps a kit to (truths, folder)."""
    records, pending, paths = {}, [], {}
    for kit, (truths, folder) in jobs.items():
        records[kit] = {}
        for first in range(0, replicates, chunk):
            count = min(chunk, replicates - first)
            path = Path(folder) / f"chunk_{first // chunk:04d}.json"
            settings = chunk_settings(truths, first, count)
            paths[(kit, first)] = (path, settings)
            if path.exists():
                records[kit][first] = read_chunk(path, settings)
            else:
                pending.append((kit, first, count))
        print(f"{kit}: {len(records[kit])} chunks already done, {sum(1 for item in pending if item[0] == kit)} "
              "to run", flush=True)

    def finish(kit, first, result):
        path, settings = paths[(kit, first)]
        lvf.write_file(path, {"settings": settings, "source_revision": source_revision(), "records": result})
        records[kit][first] = result
        cpu = sum(record["cpu_seconds"] for record in result) / len(result)
        print(f"{kit}: replicates {first} to {first + len(result) - 1} written, {cpu:.2f} CPU s a replicate",
              flush=True)

    state = {kit: truths for kit, (truths, _) in jobs.items()}
    run_tasks(pending, _run_chunk, _start_worker, state, finish, workers)
    return {kit: [record for first in sorted(chunks) for record in chunks[first]] for kit, chunks in records.items()}


# Summary

def _share(flags):
    return sum(1 for flag in flags if flag) / len(flags)


def _moments(values):
    values = [value for value in values if value is not None]
    if len(values) < 2:
        return {"mean": None, "sigma": None, "count": len(values)}
    return {"mean": float(np.mean(values)), "sigma": float(np.std(values, ddof=1)), "count": len(values)}


def needed_factor(mean, sigma, threshold, power=POWER):
    """Factor on the counts at which the mean z reaches the threshold plus the power's normal point.

    z grows as the root of the count while the sigma of z stays near 1, so this is an
    estimate from the measured mean alone. None where the mean is 0.
    """
    if mean is None or mean == 0:
        return None
    target = threshold + float(ndtri(power)) * max(sigma, 1.0)
    return (target / abs(mean)) ** 2


def summarise(truths, records):
    """Each sentinel's false alarm on the correct models and power against its fault."""
    counts = truths[0].counts
    swap = {}
    for case in SWAP_CASES:
        values = [record["swap"][case] for record in records]
        caught = [value < -sentinels.SWAP_THRESHOLD for value in values]
        swap[case] = {"fails": _share(caught), "z": _moments(values)}
    fault = swap["fault"]["z"]
    swap["needed_factor"] = (needed_factor(fault["mean"], fault["sigma"], sentinels.SWAP_THRESHOLD)
                             if fault["mean"] is not None and fault["mean"] < 0 else None)
    leakage = {}
    for case in ("correct", "fault"):
        results = [record["leakage"][case] for record in records]
        unfitted = [result["z"] is None for result in results]
        beyond = [result["z"] is not None and result["probability"] < sentinels.FALSE_ALARM for result in results]
        probabilities = [result["probability"] for result in results if result["z"] is not None]
        leakage[case] = {"fails": _share([a or b for a, b in zip(unfitted, beyond)]),
                         "smallest_probability": min(probabilities) if probabilities else None,
                         "fails_by_statistic": _share(beyond), "fails_unfitted": _share(unfitted),
                         "z": _moments([result["z"] for result in results]),
                         "first_unfitted": next((result["unfitted"][0] for result in results if result["unfitted"]),
                                                None)}
    fault = leakage["fault"]["z"]
    leakage["needed_factor"] = needed_factor(fault["mean"], fault["sigma"], LEAKAGE_Z)
    states = {}
    for record in records:
        states[record["leakage_state"]] = states.get(record["leakage_state"], 0) + 1
    cpu = [record["cpu_seconds"] for record in records]
    return {"cells": [truth.short for truth in truths], "counts": counts, "replicates": len(records),
            "truths": {truth.short: truth.inputs for truth in truths},
            "swap": swap, "linear_leakage": leakage, "leakage_states": states,
            "left_out": {source: sum(record["swap_left_out"][source] for record in records)
                         for source in ("main", "sample", "both")},
            "cpu_seconds": {"per_replicate": float(np.mean(cpu)), "total": float(np.sum(cpu))}}


def summary_lines(kit, section):
    def text(value):
        return "none" if value is None else f"{value:.3g}"

    lines = []
    for case in SWAP_CASES:
        entry = section["swap"][case]
        lines.append(f"{kit} swap sentinel, {case}: fails in {entry['fails']:.4f} of {section['replicates']}, "
                     f"z mean {text(entry['z']['mean'])} sigma {text(entry['z']['sigma'])}")
    lines.append(f"{kit} swap sentinel: power {POWER:g} needs about {text(section['swap']['needed_factor'])} "
                 "times every CI count")
    for case in ("correct", "fault"):
        entry = section["linear_leakage"][case]
        lines.append(f"{kit} linear-leakage sentinel, {case}: fails in {entry['fails']:.4f} "
                     f"({entry['fails_by_statistic']:.4f} by its statistic, {entry['fails_unfitted']:.4f} "
                     f"without a fit), z mean {text(entry['z']['mean'])} sigma {text(entry['z']['sigma'])}")
    lines.append(f"{kit} linear-leakage sentinel: power {POWER:g} by its probability needs about "
                 f"{text(section['linear_leakage']['needed_factor'])} times the both count; states "
                 + ", ".join(f"{state} {count}" for state, count in section["leakage_states"].items()))
    return lines


def write_summary(path, sections):
    path = Path(path)
    kits = {}
    if path.exists():
        data = json.loads(path.read_text())
        if not (isinstance(data, dict) and data.get("generator") == GENERATOR):
            raise PowerError(f"{path} is not a sentinel power summary; remove it")
        kits = data.get("kits", {})
    kits.update(sections)
    lvf.write_file(path, {"generator": GENERATOR, "source_revision": source_revision(), "power": POWER,
                          "false_alarm": sentinels.FALSE_ALARM, "swap_threshold": sentinels.SWAP_THRESHOLD,
                          "seeds": SEEDS,
                          "kits": dict(sorted(kits.items()))})


def run(kits, cells, replicates, build, bounds_path, output, workers=1, chunk=CHUNK):
    if isinstance(replicates, bool) or not isinstance(replicates, int) or replicates < 1:
        raise PowerError(f"replicate count {replicates!r} is not a positive whole number")
    bounds = read_bounds(bounds_path)
    jobs = {}
    for name in kits:
        kit = get_kit(name)
        counts = bounds["counts"].get(kit.short)
        if counts is None:
            raise PowerError(f"{bounds_path} has no counts for {kit.short}")
        truths = [build_truth(kit, cell, build, counts) for cell in cells]
        for truth in truths:
            print(f"{kit.short} {truth.short}: truth {truth.digest[:12]}", flush=True)
        jobs[kit.short] = (truths, Path(build) / kit.short / kit.corner / "sentinels")
    records = run_chunks(jobs, replicates, workers, chunk)
    sections = {kit: summarise(jobs[kit][0], records[kit]) for kit in jobs}
    write_summary(output, sections)
    for kit, section in sections.items():
        for line in summary_lines(kit, section):
            print(line, flush=True)
    print(f"wrote {output}", flush=True)
    return sections


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pilot_skew.sentinel_power",
                                     description="measure the sentinels' false alarm and power by simulation")
    parser.add_argument("--kit", action="append", required=True)
    parser.add_argument("--cells", nargs="+", required=True)
    parser.add_argument("--replicates", type=int, default=1000)
    parser.add_argument("--build", default="build")
    parser.add_argument("--bounds", default="doc/bounds.json")
    parser.add_argument("--workers", type=int, default=workers_from_environment())
    parser.add_argument("--output", default="doc/sentinels.json")
    options = parser.parse_args(argv)
    try:
        run(options.kit, options.cells, options.replicates, options.build, options.bounds, options.output,
            workers=options.workers)
    except (PowerError, BootstrapError, BoundsError, lvf.LvfError, SampleError, KitError, CellError,
            GateError) as error:
        print(f"sentinel power: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
