"""ngspice job runner"""

import os
import re
import shutil
import subprocess
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

from .kits import get_kit

VALUE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b")
# When Newton, gmin and source stepping all fail, ngspice takes the end of a
# short transient as the operating point and says only "Transient op started".
# That snapshot is no operating point, so it fails the job.
FAILURE = re.compile(
    r"(\berror\b|failed!|\bfatal\b|timestep too small|singular matrix|"
    r"not available or has zero length|can't find|could not find|aborted|"
    r"no matching instances or models|transient op started)",
    re.IGNORECASE,
)

# Stop a hung simulator. A job that reaches this fails like any other.
HANG_SECONDS = 1800

# ngspice sets its OpenMP thread count from its own num_threads variable,
# which defaults to two and ignores OMP_NUM_THREADS. Two threads made the
# nominal decks several times slower with identical values, because the
# parallel runs spin in libgomp.
THREADS = 1


class RunError(Exception):
    pass


@dataclass
class Job:
    name: str
    kit: str
    deck: str
    expect: tuple = ()
    seed: int | None = None
    files: dict = field(default_factory=dict)
    threads: int = THREADS


def job_environment(kit):
    env = dict(os.environ)
    env["OMP_NUM_THREADS"] = "1"
    env["OMP_WAIT_POLICY"] = "passive"
    env.update(kit.env)
    return env


def spiceinit_text(kit, threads=THREADS):
    """The kit's own start-up lines, then the thread count."""
    lines = kit.path(kit.spiceinit).read_text() if kit.spiceinit else ""
    if lines and not lines.endswith("\n"):
        lines += "\n"
    return lines + f"set num_threads={threads}\n"


def parse_output(text):
    values = {}
    errors = []
    for line in text.splitlines():
        if FAILURE.search(line):
            errors.append(line.strip())
            continue
        match = VALUE.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values, errors


def run_job(job, base):
    kit = get_kit(job.kit)
    folder = Path(base) / job.name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    # place the deck and its files
    (folder / "deck.sp").write_text(job.deck)
    for name, text in job.files.items():
        (folder / name).write_text(text)
    (folder / ".spiceinit").write_text(spiceinit_text(kit, job.threads))

    # run ngspice in the folder
    try:
        process = subprocess.run(
            ["ngspice", "-b", "deck.sp"], cwd=folder, env=job_environment(kit),
            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
            timeout=HANG_SECONDS, stdin=subprocess.DEVNULL,
        )
    except FileNotFoundError as error:
        raise RunError(f"{job.name}: ngspice not found ({error})") from error
    except subprocess.TimeoutExpired as error:
        raise RunError(f"{job.name}: ngspice did not finish in {HANG_SECONDS} s") from error
    (folder / "run.log").write_text(process.stdout)

    # judge the output
    values, errors = parse_output(process.stdout)
    if process.returncode != 0:
        errors.append(f"ngspice exit status {process.returncode}")
    if job.seed is not None:
        echoed = values.get("seed_echo")
        if echoed is None or int(echoed) != job.seed:
            errors.append(f"deck echoed seed {echoed}, job seed {job.seed}")
    missing = [name for name in job.expect if name.lower() not in values]
    if missing:
        errors.append(f"{len(missing)} expected values missing, first {missing[0]}")
    if errors:
        shown = "; ".join(errors[:4])
        raise RunError(f"{job.name}: {shown} (log {folder / 'run.log'})")
    return values


def _run_one(job, base):
    try:
        return job.name, run_job(job, base), None
    except Exception as error:
        return job.name, None, str(error)


def run_jobs(jobs, base, workers=None, label="jobs"):
    """Run jobs in parallel and return (values by job name, errors by job name)."""
    names = [job.name for job in jobs]
    if len(set(names)) != len(names):
        raise RunError("two jobs share a run folder name")
    workers = workers or os.cpu_count() or 1
    results, failures = {}, {}
    done = 0
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(_run_one, job, base) for job in jobs]
        for future in as_completed(futures):
            name, values, error = future.result()
            done += 1
            if error:
                failures[name] = error
                print(f"  {label}: {done}/{len(jobs)} FAILED {error}", flush=True)
            else:
                results[name] = values
                print(f"  {label}: {done}/{len(jobs)} {name}", flush=True)
    return results, failures


def workers_from_environment():
    value = os.environ.get("PILOT_SKEW_WORKERS")
    if value:
        return int(value)
    return os.cpu_count() or 1


def run_tasks(tasks, function, start, state, finish, workers):
    """Run function(*task) for every task in worker processes that start(state) prepares.

    Each result goes to finish(*result) as it comes. With one worker or one task
    everything runs in this process. The first failure cancels the tasks not yet
    started, rather than leaving them all to run first.
    """
    if workers <= 1 or len(tasks) <= 1:
        start(state)
        for task in tasks:
            finish(*function(*task))
        return
    with ProcessPoolExecutor(max_workers=min(workers, len(tasks)), initializer=start, initargs=(state,)) as pool:
        futures = [pool.submit(function, *task) for task in tasks]
        try:
            for future in as_completed(futures):
                finish(*future.result())
        except BaseException:
            for future in futures:
                future.cancel()
            raise
