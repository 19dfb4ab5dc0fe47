"""Response surface runs of the cells"""

import json
import math
import time
from pathlib import Path

import numpy as np

from . import models, rsm
from .cells import read_cell
from .fit import budget_grid, empirical_yield
from .montecarlo import (FIT_RUN, SampleError, read_table, reference_point, sample_deck, sample_points,
                         table_folder)
from .nominal import grid_of
from .project import source_revision
from .runner import Job, run_jobs

PREDICTIONS = 100_000
PREDICTION_SEED = 1


class SurfaceError(Exception):
    pass


def surface_folder(build, kit, mode):
    return Path(build) / kit.short / kit.corner / "rsm" / mode


def cell_variables(kit, build, mode, short):
    """'INSTANCE:parameter' of every draw that the audit found varying in the cell."""
    path = Path(build) / kit.short / "audit.json"
    if not path.exists():
        raise SurfaceError(f"{path} missing: run the kit stage first")
    audit = json.loads(path.read_text())
    section = models.SECTIONS[(kit.short, mode)]
    if section not in audit.get("sections", {}):
        raise SurfaceError(f"{path} has no section {section} of the {mode} mode")
    if short not in audit.get("cells", []):
        raise SurfaceError(f"{path} did not probe {short}")

    # every varied draw must have its variable
    names = models.VARIABLES[kit.short]
    variables = []
    for record in audit["sections"][section]["parameters"]:
        if record["cell"] != short or not record["varied"]:
            continue
        if record["name"] not in names:
            raise SurfaceError(f"the audit found {short} {record['instance']} {record['name']} varying "
                               f"in {section}, which has no variable")
        variables.append(f"{record['instance']}:{record['name']}")
    if not variables:
        raise SurfaceError(f"the audit found nothing varying in {short} under {section}")
    return sorted(variables)


def responses(values, columns, nominal):
    """D, delay over nominal, of every arc edge and y = ln(P / nominal P) of every state."""
    result = {}
    for measure, column in columns.items():
        if column.startswith("delay:"):
            result[column] = values[measure] / nominal[measure]
        elif column.startswith("leakage:"):
            if values[measure] <= 0 or nominal[measure] <= 0:
                raise SurfaceError(f"{column} is not positive ({values[measure]}, nominal {nominal[measure]})")
            result[column] = math.log(values[measure] / nominal[measure])
    return result


def run_design(kit, cell, build, mode, points, nominal, runs, base, workers, label):
    """Responses of every run of a design, each run one deck."""
    jobs, columns = [], None
    for number, (name, values) in enumerate(runs):
        deck, _, columns = sample_deck(kit, cell, build, mode, points, nominal=nominal, variables=values)
        jobs.append(Job(f"{number:03d}", kit.short, deck, tuple(columns)))
    results, failures = run_jobs(jobs, base, workers, label=label)
    if failures:
        listed = "\n".join(f"  {runs[int(job)][0]}: {error}" for job, error in sorted(failures.items()))
        raise SurfaceError(f"{label}: {len(failures)} of {len(runs)} decks failed\n{listed}")
    return {name: responses(results[f"{number:03d}"], columns, nominal)
            for number, (name, _) in enumerate(runs)}, columns


def monte_carlo_values(build, kit, mode, short, point, nominal, columns):
    """The fit run's samples as D and y, checked against the nominal deck of this stage."""
    frame, manifest = read_table(table_folder(build, kit, mode, FIT_RUN, short))
    if manifest["reference_point"] != point:
        raise SurfaceError(f"the {mode} samples of {short} were taken at {manifest['reference_point']}, "
                           f"the surface at {point}")
    values = {}
    for measure, column in columns.items():
        if not column.startswith(("delay:", "leakage:")):
            continue
        if manifest["nominal"].get(column) != nominal[measure]:
            raise SurfaceError(f"{column}: the samples' nominal {manifest['nominal'].get(column)} differs "
                               f"from this stage's {nominal[measure]}")
        ratio = frame[column].to_numpy(dtype=float) / nominal[measure]
        values[column] = ratio if column.startswith("delay:") else np.log(ratio)
    return values, int(manifest["count"])


def surface_cell(kit, short, build, mode, workers):
    """Screen, design, fit and compare one cell, and return its record."""
    cell = read_cell(kit, kit.cell_name(short))
    grid = grid_of(kit)
    points = sample_points(kit, "reference", grid)
    point = reference_point(kit, grid)
    base = Path(build) / "run" / kit.short / "rsm" / mode / short
    label = f"{kit.short} {mode} {short}"

    # run the nominal deck, whose measures set the transients' lengths
    deck, _, columns = sample_deck(kit, cell, build, "nominal", points)
    results, failures = run_jobs([Job("nominal", kit.short, deck, tuple(columns))], base / "nominal",
                                 workers, label=f"{label} nominal")
    if failures:
        raise SurfaceError(f"{label}: the nominal deck failed: {failures['nominal']}")
    nominal = results["nominal"]

    # screen every variable the cell's devices draw
    variables = cell_variables(kit, build, mode, short)
    screening_runs = rsm.screening_runs(variables)
    screened, columns = run_design(kit, cell, build, mode, points, nominal, screening_runs,
                                   base / "screening", workers, f"{label} screening")
    centre = screened[rsm.CENTRE]
    shifted = [name for name, value in centre.items() if value != (0.0 if name.startswith("leakage:") else 1.0)]
    if shifted:
        raise SurfaceError(f"{label}: with every variable at 0 the centre run differs from the nominal deck "
                           f"in {', '.join(shifted)}")
    screening = rsm.screen(variables, screening_runs, screened)

    # fit the quadratic on the CCRD of the chosen variables
    chosen = rsm.choose(screening.scores)
    design = rsm.ccrd_runs(chosen)
    designed, _ = run_design(kit, cell, build, mode, points, nominal, design, base / "ccrd", workers,
                             f"{label} CCRD")
    surface = rsm.fit_surface(chosen, design, designed, screening)

    # compare the predicted distributions with the fit run's samples
    predicted = rsm.predict(surface, PREDICTIONS, seed=PREDICTION_SEED)
    sampled, count = monte_carlo_values(build, kit, mode, short, point, nominal, columns)
    compared = {}
    for response, quadratic in surface.responses.items():
        compared[response] = {**rsm.compare(predicted[response], sampled[response]),
                              "rms": quadratic.rms, "linear_only_share": quadratic.remainder_share}
    pairs = []
    for delay in (name for name in surface.responses if name.startswith("delay:")):
        for leakage in (name for name in surface.responses if name.startswith("leakage:")):
            d0s, p0s = budget_grid(sampled[delay], np.exp(sampled[leakage]))
            surface_yield = rsm.yield_grid(predicted[delay], np.exp(predicted[leakage]), d0s, p0s)
            sample_yield = empirical_yield(sampled[delay], np.exp(sampled[leakage]), d0s, p0s)
            pairs.append({"delay": delay, "leakage": leakage,
                          "budgets": {"delay": d0s.tolist(), "leakage": p0s.tolist()},
                          "yield_surface": surface_yield.tolist(), "yield_samples": sample_yield.tolist(),
                          "largest_difference": float(np.max(np.abs(surface_yield - sample_yield)))})

    return {"kit": kit.short, "corner": kit.corner, "cell": cell.name, "mode": mode, "point": point,
            "models": models.model_lines(kit, build, mode, variables=True),
            "variables": list(variables), "scores": screening.scores, "chosen": list(chosen),
            "decks": {"nominal": 1, "screening": len(screening_runs), "ccrd": len(design),
                      "total": 1 + len(screening_runs) + len(design)},
            "monte_carlo": {"run_seed": FIT_RUN, "count": count},
            "predictions": PREDICTIONS, "prediction_seed": PREDICTION_SEED,
            "responses": compared, "pairs": pairs, "source_revision": source_revision()}


def run_stage(kit, cell_names, build, mode, workers=None):
    """Build the response surface of every cell and write one record a cell."""
    if (kit.short, mode) not in models.VARIABLE_SECTIONS:
        raise SurfaceError(f"kit {kit.short} has no explicit variables for the {mode} mode")
    models.prepare(kit, build)
    folder = surface_folder(build, kit, mode)
    folder.mkdir(parents=True, exist_ok=True)
    failed = []
    for short in cell_names:
        start = time.monotonic()
        try:
            record = surface_cell(kit, short, build, mode, workers)
        except (SurfaceError, SampleError, rsm.RsmError) as error:
            failed.append(f"  {short}: {error}")
            print(f"{kit.short} {mode} {short}: FAILED {error}", flush=True)
            continue
        record["seconds"] = round(time.monotonic() - start, 1)
        path = folder / f"{short}.json"
        path.write_text(json.dumps(record, indent=1) + "\n")
        worst = max(pair["largest_difference"] for pair in record["pairs"])
        print(f"{kit.short} {mode} {short}: {len(record['variables'])} variables, chose "
              f"{', '.join(record['chosen'])}, {record['decks']['total']} decks against "
              f"{record['monte_carlo']['count']} samples, largest |dY| {worst:.3f}, wrote {path}",
              flush=True)
    if failed:
        raise SurfaceError(f"{kit.short} {mode}: {len(failed)} cells failed\n" + "\n".join(failed))
