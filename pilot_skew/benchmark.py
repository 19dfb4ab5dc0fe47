"""ngspice cost benchmark"""

import argparse
import json
import resource
import statistics
import sys
import time
from pathlib import Path

from . import models, nominal
from .cells import read_cell
from .kits import get_kit
from .report import source_revision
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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="pilot_skew.benchmark")
    parser.add_argument("measure", choices=["threads", "parse"])
    parser.add_argument("--build", default="build")
    parser.add_argument("--repeats", type=int, default=REPEATS)
    args = parser.parse_args(argv)
    if args.repeats < 1:
        parser.error("--repeats must be at least 1")

    output = {"revision": source_revision(), "started": time.strftime("%Y-%m-%d %H:%M:%S")}
    try:
        if args.measure == "threads":
            output["kits"] = {name: thread_ratio(get_kit(name), args.build, args.repeats) for name in KITS}
        else:
            output["parse"] = parse_cost(args.build, args.repeats)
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
