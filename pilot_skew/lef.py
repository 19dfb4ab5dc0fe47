"""Cell area from LEF"""

import functools
import math
import re
from pathlib import Path

SIZE_STATEMENT = re.compile(r"^SIZE\s+(\S+)\s+BY\s+(\S+)\s*;$")


class LefError(Exception):
    pass


@functools.lru_cache(maxsize=8)
def _read_sizes(path, stamp):
    sizes = {}
    macro = None
    with open(path, encoding="utf-8", errors="replace") as stream:
        for line in stream:
            statement = line.split("#", 1)[0].strip()
            tokens = statement.split()
            if not tokens:
                continue

            # Track the open MACRO. PROPERTYDEFINITIONS also has lines that
            # start with MACRO, but those end in ';' and have more tokens.
            if macro is None:
                if tokens[0] == "MACRO" and len(tokens) == 2:
                    macro = tokens[1]
                    sizes[macro] = []
                continue
            if tokens == ["END", macro]:
                macro = None
                continue

            if tokens[0] == "SIZE":
                sizes[macro].append(statement)
    return sizes


def read_sizes(path):
    """SIZE statements of every MACRO in a LEF file, keyed by cell name."""
    path = Path(path)
    try:
        status = path.stat()
    except OSError as error:
        raise LefError(f"cannot read LEF {path}: {error}") from error
    return _read_sizes(str(path), (status.st_mtime_ns, status.st_size))


def _dimension(text, cell, path):
    try:
        value = float(text)
    except ValueError:
        raise LefError(f"{path}: MACRO {cell} has a garbled SIZE value '{text}'") from None
    if not math.isfinite(value) or value <= 0.0:
        raise LefError(f"{path}: MACRO {cell} has a SIZE value out of range '{text}'")
    return value


def macro_size(path, cell):
    """Width and height of one MACRO in um."""
    sizes = read_sizes(path)
    if cell not in sizes:
        raise LefError(f"{path}: no MACRO {cell}")

    statements = sizes[cell]
    if not statements:
        raise LefError(f"{path}: MACRO {cell} has no SIZE")
    if len(statements) > 1:
        raise LefError(f"{path}: MACRO {cell} has {len(statements)} SIZE statements")

    match = SIZE_STATEMENT.match(statements[0])
    if not match:
        raise LefError(f"{path}: MACRO {cell} has a garbled SIZE '{statements[0]}'")
    return _dimension(match.group(1), cell, path), _dimension(match.group(2), cell, path)


def cell_area(kit, cell_name):
    """Cell area in um2, width times height of the kit LEF's MACRO."""
    width, height = macro_size(kit.path(kit.lef), kit.cell_name(cell_name))

    # Round to the LEF grid to drop float noise (1 nm steps give 1e-6 um2)
    return round(width * height, 6)
