"""Project settings"""

import json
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
