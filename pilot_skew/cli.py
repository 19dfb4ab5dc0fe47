"""pilot-skew command"""

import argparse
import sys
from pathlib import Path

from . import audit, fit, heldout, lvf, models, montecarlo, nominal, pending, query, rsm, surface
from .kits import KitError, get_kit
from .liberty import LibertyError, write_liberty
from .mapping import ADDER, MappingError, map_design
from .project import CELLS, ROOT
from .runner import RunError, workers_from_environment


def stage_kit(args, kit):
    library = models.prepare(kit, args.build)
    print(f"{kit.short}: models ready{f' at {library}' if library else ''}", flush=True)
    audit.run_audit(kit.short, args.cells, args.build, workers=args.workers)


def stage_nominal(args, kit):
    names = [kit.cell_name(cell) for cell in args.cells]
    nominal.characterise(kit, names, args.build, workers=args.workers, merge=args.merge)


def stage_liberty(args, kit):
    nominal_data = lvf.read_nominal(args.build, kit)
    folder = Path(args.build) / "liberty"
    variants = [("", False)]
    if lvf.sample_path(args.build, kit).exists():
        variants.append(("_sample", True))
    for suffix, sample in variants:
        sigmas, notes = lvf.library_lvf(kit, args.build, nominal_data, sample=sample)
        path = folder / f"{kit.short}_{kit.corner}{suffix}.lib"
        write_liberty(nominal_data, kit, path, lvf=sigmas)
        written = sum(1 for arcs in sigmas["cells"].values() if arcs)
        print(f"wrote {path} with LVF in {written} of {len(nominal_data['cells'])} cells", flush=True)
        for line in lvf.note_lines(kit, notes):
            print(f"  {line}", flush=True)


def stage_lvf_check(args, kit):
    rows = pending.read_rows((ROOT / "signoff" / "pending").read_text())
    problems = lvf.check_stale(kit, args.build, rows)
    for problem in problems:
        print(f"{kit.short} lvf-check: {problem}", file=sys.stderr, flush=True)
    if problems:
        raise lvf.LvfError(f"{kit.short}: {len(problems)} LVF entries are stale or differ from signoff/pending")
    print(f"{kit.short} lvf-check: every committed entry is current and every open cell is listed", flush=True)


def stage_paths(args, kit):
    folder = Path(args.build) / "liberty"
    library = folder / f"{kit.short}_{kit.corner}.lib"
    map_design(kit, library, ADDER, "adder4", Path(args.build) / kit.short / "paths")

    # map the sample library too where the build has one
    sample = folder / f"{kit.short}_{kit.corner}_sample.lib"
    if lvf.sample_path(args.build, kit).exists():
        map_design(kit, sample, ADDER, "adder4", Path(args.build) / kit.short / "paths_sample")


def stage_mc(args, kit):
    if args.count is None:
        raise RunError("the mc stage needs --count")
    montecarlo.run_stage(kit, args.cells, args.build, args.mode, args.run_seed, args.count,
                         between=args.between, workers=args.workers)


def stage_fit(args, kit):
    models = fit.MODELS
    if args.model:
        models = tuple(cls for cls in fit.MODELS if cls.name in args.model)
        unknown = sorted(set(args.model) - {cls.name for cls in models})
        if unknown:
            raise fit.FitError(f"no joint model named {', '.join(unknown)}; the models are "
                               f"{', '.join(cls.name for cls in fit.MODELS)}")
    fit.run_stage(kit, args.cells, args.build, args.mode, args.run_seed, models, plots=not args.no_plots)


def stage_lvf(args, kit):
    lvf.run_sample(kit, args.cells, args.build)


def stage_lvf_release(args, kit):
    if args.count is None:
        raise RunError("the lvf-release stage needs --count")
    lvf.run_release(kit, args.cells, args.build, args.count, workers=args.workers)


def stage_heldout(args, kit):
    record = lvf.misses_path(kit) if args.record else None
    heldout.run_stage(kit, args.cells, args.build, record=record)


def stage_rsm(args, kit):
    surface.run_stage(kit, args.cells, args.build, args.mode, workers=args.workers)


STAGES = {"kit": stage_kit, "nominal": stage_nominal, "mc": stage_mc, "fit": stage_fit, "rsm": stage_rsm,
          "lvf": stage_lvf, "lvf-release": stage_lvf_release, "lvf-check": stage_lvf_check,
          "heldout": stage_heldout,
          "liberty": stage_liberty,
          "paths": stage_paths}


def main(argv=None):
    # hand the yield query its own arguments, since it takes no stage options
    argv = sys.argv[1:] if argv is None else list(argv)
    if argv[:1] == ["yield"]:
        return query.main(argv[1:])

    parser = argparse.ArgumentParser(prog="pilot-skew", epilog="pilot-skew yield --help: the yield query "
                                     "of a cell from the committed release yield file")
    parser.add_argument("stage", choices=sorted(STAGES))
    parser.add_argument("--kit", required=True, action="append",
                        help="sky130hd or sg13g2; may be given more than once")
    parser.add_argument("--cells", nargs="+", default=list(CELLS))
    parser.add_argument("--build", default="build")
    parser.add_argument("--merge", action="store_true",
                        help="nominal: keep the other cells of the last run")
    parser.add_argument("--mode", choices=montecarlo.MODES, default="mismatch",
                        help="mc, fit and rsm: the kit's variation section")
    parser.add_argument("--run-seed", type=int, default=montecarlo.FIT_RUN,
                        help=f"mc and fit: {montecarlo.FIT_RUN} for the fit run, "
                             f"{montecarlo.HELDOUT_RUN} for the held-out run")
    parser.add_argument("--count", type=int, help="mc and lvf-release: samples a cell")
    parser.add_argument("--between", action="store_true",
                        help="mc: add the points between the LVF grid points (mismatch mode)")
    parser.add_argument("--record", action="store_true",
                        help="heldout: add each LVF arc that misses to liberty/lvf/KIT_CORNER_misses.json")
    parser.add_argument("--model", action="append",
                        help="fit: fit only this joint model; may be given more than once")
    parser.add_argument("--no-plots", action="store_true",
                        help="fit: write no error histograms")
    parser.add_argument("--workers", type=int, default=workers_from_environment())
    args = parser.parse_args(argv)
    try:
        for name in args.kit:
            STAGES[args.stage](args, get_kit(name))
    except (KitError, RunError, audit.AuditError, MappingError, montecarlo.SampleError,
            fit.FitError, surface.SurfaceError, rsm.RsmError, lvf.LvfError, pending.PendingError,
            LibertyError, heldout.HeldoutError) as error:
        print(f"pilot-skew {args.stage}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
