"""Open items list"""

import re
import sys
from pathlib import Path

# signoff checks and own gates that judge accuracy; none may stand open
ACCURACY_CHECKS = {"arcs", "reference", "heldout_gate", "sentinel_gate", "paths_gate"}
REASON_LEADS = ("not built:", "tool:", "left out:")
ROW = re.compile(r"^(\S+)\s+(\S.*)$")


class PendingError(Exception):
    pass


def read_rows(text):
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        match = ROW.match(stripped)
        if not match or ":" not in match.group(1):
            raise PendingError(f"line {number}: not a 'NAME:CHECK[:ITEM] reason' row: {stripped}")
        rows.append((match.group(1), match.group(2)))
    return rows


def accuracy_rows(rows):
    found = []
    for key, reason in rows:
        check = key.split(":")[1]
        if check in ACCURACY_CHECKS:
            found.append((key, "an accuracy check may never stand open"))
        elif not reason.startswith(REASON_LEADS):
            found.append((key, f"reason must begin with one of {', '.join(REASON_LEADS)}"))
    return found


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    path = Path(argv[0] if argv else "signoff/pending")
    if not path.exists():
        print(f"pending: {path} missing", file=sys.stderr)
        return 1
    try:
        rows = read_rows(path.read_text())
    except PendingError as error:
        print(f"pending: {error}", file=sys.stderr)
        return 1
    print(f"{path}: {len(rows)} open rows")
    for key, reason in rows:
        print(f"  {key:40s} {reason}")
    bad = accuracy_rows(rows)
    for key, why in bad:
        print(f"pending: {key}: {why}", file=sys.stderr)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
