"""Project settings"""

import json
import os
import subprocess
from pathlib import Path

# the five named cells, and inv_1 and buf_1 so that Yosys can map a design
CELLS = ("inv_1", "buf_1", "nand3_1", "nor2_1", "a21oi_1", "mux2_1", "xor2_1")

ROOT = Path(__file__).resolve().parent.parent


def source_revision(root=ROOT):
    """The project's git revision, whatever the working folder."""
    try:
        head = subprocess.run(["git", "-C", str(root), "rev-parse", "--short", "HEAD"],
                              capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "-C", str(root), "status", "--porcelain", "--untracked-files=no"],
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown revision"
    return head + (" with uncommitted changes" if dirty else "")


def read_json(path, error, missing=None):
    """A JSON file, or error naming the path when it is missing or not readable JSON."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path} missing" + (f": {missing}" if missing else ""))
    try:
        return json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as problem:
        raise error(f"{path}: not readable JSON ({problem})") from None


# Release runs

def ngspice_version(error):
    """The version line that ngspice -v prints, or error."""
    try:
        text = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60).stdout
    except (OSError, subprocess.TimeoutExpired) as problem:
        raise error(f"cannot run ngspice -v ({problem})") from None
    for line in text.splitlines():
        if "ngspice-" in line:
            return line.strip(" *\t")
    raise error("ngspice -v printed no version line")


def changed_files(error, root=ROOT):
    """Tracked files with uncommitted changes, relative to the project, or error when git cannot tell."""
    try:
        output = subprocess.run(["git", "-C", str(root), "status", "--porcelain", "-z", "--untracked-files=no"],
                                capture_output=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError) as problem:
        raise error(f"cannot read the work tree's state with git ({problem})") from None

    # Read NUL-separated records "XY path", since -z leaves odd names unquoted. A
    # rename or copy is followed by a record of its source, and a rename changes both.
    fields = os.fsdecode(output).split("\0")
    if fields[-1] != "":
        raise error(f"git status output does not end in a NUL: {fields[-1]!r}")
    fields.pop()
    changed = set()
    while fields:
        field = fields.pop(0)
        if len(field) < 4 or field[2] != " ":
            raise error(f"cannot read the git status record {field!r}")
        changed.add(field[3:])
        if set(field[:2]) & {"R", "C"}:
            if not fields or not fields[0]:
                raise error(f"git status record {field!r} lacks its source path")
            source = fields.pop(0)
            if "R" in field[:2]:
                changed.add(source)
    return sorted(changed)


def clean_revision(allowed, error, root=ROOT):
    """HEAD's short revision where no tracked file outside allowed has changed; else error naming them."""
    root = Path(root).resolve()
    own = {str(Path(path).resolve().relative_to(root)) for path in allowed
           if Path(path).resolve().is_relative_to(root)}
    changed = [path for path in changed_files(error, root) if path not in own]
    if changed:
        raise error("a release entry is written only from a clean work tree, so that its revision names "
                    "the code that made it; commit or drop the changes of " + ", ".join(changed))
    try:
        return subprocess.run(["git", "-C", str(root), "rev-parse", "--short", "HEAD"],
                              capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as problem:
        raise error(f"cannot read the revision with git ({problem})") from None
