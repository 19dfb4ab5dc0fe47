"""Bootstrap of the release Y gate"""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

from . import fit, lvf, yield_gate, yields
from .density import BivariateNormal, FitError, SplitNormal
from .kits import KitError, get_kit
from .project import ROOT, read_json, source_revision
from .runner import run_tasks, workers_from_environment
from .yields import YieldError

GENERATOR = "make yield-bootstrap"
OUTPUT = ROOT / "doc" / "yield_bootstrap.json"

# The two models with Y in closed form; each replicate draws from a model's own
# committed fit and refits that model, so the statistic holds sampling error alone.
MODELS = (BivariateNormal, SplitNormal)
SEED = 26
PERCENTILES = (50.0, 99.0, 99.9)


def draw(cls, parameters, count, generator):
    """count samples (D, y) of the stored model."""
    if cls is BivariateNormal:
        sigma_d, sigma_y, rho = parameters["sigma_d"], parameters["sigma_y"], parameters["rho"]
        covariance = [[sigma_d ** 2, rho * sigma_d * sigma_y], [rho * sigma_d * sigma_y, sigma_y ** 2]]
        values = generator.multivariate_normal([parameters["mu_d"], parameters["mu_y"]], covariance, size=count)
        return values[:, 0], values[:, 1]
    seed = int(generator.integers(0, 2 ** 31 - 1))
    return yield_gate.model_of(cls.name, parameters).draw(count, seed)


def refit(cls, d, y):
    if cls is BivariateNormal:
        return fit.fit_bivariate_normal(d, y)["model"]
    return fit.fit_skewed(cls, d, y)["model"]


def replicate_errors(task):
    """Worst |Y error| over the grid of one pair model by replicate number, None for a failed fit."""
    kit, cell, key, name, parameters, counts, replicates, seed = task
    cls = yield_gate.CLASSES[name]
    worst = []
    for number in replicates:
        generator = np.random.default_rng(np.random.SeedSequence([seed, number]))
        d, y = draw(cls, parameters, counts["fit"], generator)
        held_d, held_y = draw(cls, parameters, counts["heldout"], generator)
        p, held_p = np.exp(y), np.exp(held_y)
        d0s, p0s = fit.budget_grid(d, p)
        try:
            model = refit(cls, d, fit.leakage_axis(p))
            grid = fit.yield_grid(model, d0s, p0s)
        except FitError:
            worst.append(None)
            continue
        worst.append(float(np.max(np.abs(grid - fit.empirical_yield(held_d, held_p, d0s, p0s)))))
    return kit, cell, key, name, dict(zip(replicates, worst))


def _start(state):
    """Nothing to prepare in a worker."""


def tasks_of(kit, cell, entry, replicates, block):
    found = []
    for index, pair in enumerate(entry["pairs"]):
        for cls in MODELS:
            model = pair["models"][cls.name]
            if "failure" in model:
                continue
            key = f"{pair['arc']} {pair['edge']} / {pair['state']}"
            for start in range(0, replicates, block):
                seed = SEED * 1_000_000 + 1000 * index + MODELS.index(cls)
                found.append((kit.short, cell, key, cls.name, model["fit"], entry["counts"],
                              list(range(start, min(start + block, replicates))), seed))
    return found


def summarise(results, replicates, bound):
    """The gate statistic of each replicate, the worst over every pair model, with its percentiles."""
    statistic = np.zeros(replicates)
    failed = 0
    for worst in results.values():
        if sorted(worst) != list(range(replicates)):
            raise YieldError(f"a pair model has {len(worst)} of {replicates} replicates")
        for number, value in worst.items():
            if value is None:
                failed += 1
                continue
            statistic[number] = max(statistic[number], value)
    percentiles = {f"{level:g}": float(np.percentile(statistic, level)) for level in PERCENTILES}
    return {"replicates": replicates, "failed_fits": failed, "percentiles": percentiles,
            "largest": float(statistic.max()), "bound": bound,
            "share_of_bound_at_99": percentiles["99"] / bound, "above_bound": int(np.sum(statistic > bound))}


def run(kits, cell, replicates, workers, bounds_path=yield_gate.BOUNDS, folder=yields.FOLDER, output=OUTPUT):
    bounds = yield_gate.read_bounds(bounds_path)
    bound = bounds["class"]["bound"]
    result = {"generator": GENERATOR, "source_revision": source_revision(), "seed": SEED,
              "models": [cls.name for cls in MODELS], "bounds_revision": bounds["source_revision"],
              "kits": {}}
    for kit in kits:
        data = yields.read_file(yields.yield_path(kit, folder), kit)
        name = kit.cell_name(cell)
        if name not in data["cells"]:
            raise YieldError(f"{kit.short}: the yield file has no {name}")
        entry = data["cells"][name]
        tasks = tasks_of(kit, name, entry, replicates, max(1, replicates // 4))
        results = {}

        def finish(kit_short, cell_name, key, model, worst):
            results.setdefault((key, model), {}).update(worst)
            if len(results) % 10 == 0:
                print(f"  {kit_short} {cell_name}: {len(results)} pair models under way", flush=True)

        print(f"{kit.short} {name}: {len(tasks)} blocks of {replicates} replicates on {workers} workers", flush=True)
        run_tasks([(task,) for task in tasks], replicate_errors, _start, None, finish, workers)
        summary = summarise(results, replicates, bound)
        summary.update({"cell": name, "counts": entry["counts"], "pair_models": len(results)})
        result["kits"][kit.short] = summary
        print(f"{kit.short} {name}: 99th percentile {summary['percentiles']['99']:.4g} against the bound "
              f"{bound:.4g}, {summary['failed_fits']} failed fits", flush=True)
    lvf.write_file(output, result)
    print(f"wrote {output}", flush=True)
    return result


def read_result(path=OUTPUT):
    data = read_json(path, YieldError, "run make yield-bootstrap")
    if not isinstance(data, dict) or data.get("generator") != GENERATOR or not isinstance(data.get("kits"), dict):
        raise YieldError(f"{path}: not a bootstrap of the release Y gate")
    return data


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pilot_skew.yield_bootstrap",
                                     description="parametric bootstrap of the release Y gate on one cell a kit")
    parser.add_argument("--kit", action="append", required=True)
    parser.add_argument("--cell", default="nand3_1")
    parser.add_argument("--replicates", type=int, default=200)
    parser.add_argument("--workers", type=int, default=workers_from_environment())
    parser.add_argument("--output", default=str(OUTPUT))
    options = parser.parse_args(argv)
    try:
        run([get_kit(name) for name in options.kit], options.cell, options.replicates, options.workers,
            output=Path(options.output))
    except (YieldError, KitError) as error:
        print(f"yield bootstrap: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
