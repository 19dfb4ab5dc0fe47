"""Shared test set-up"""

import copy
import json
import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

# grid positions added to the small nominal results' NLDM index
ADDED_POSITIONS = {"slew": (0.5,), "load": (1.5,)}
NLDM_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_energy", "fall_energy")


@pytest.fixture(scope="session")
def build(tmp_path_factory):
    """A build folder with the kit stage done for both kits."""
    from pilot_skew import models
    from pilot_skew.kits import get_kit

    folder = tmp_path_factory.mktemp("build")
    for name in ("sky130hd", "sg13g2"):
        models.prepare(get_kit(name), folder)
    return folder


@pytest.fixture(scope="module")
def kit():
    """The sky130hd kit, which the small nominal results below belong to."""
    from pilot_skew.kits import get_kit

    return get_kit("sky130hd")


@pytest.fixture(scope="module")
def nominal():
    """Nominal results of a small sky130hd build (tests/cases/nominal_small.json).

    Its NLDM index has three points an axis, so the kit's LVF template takes all
    three while a test module holds these results.
    """
    from pilot_skew import montecarlo

    with pytest.MonkeyPatch.context() as patch:
        patch.setitem(montecarlo.LVF_POSITIONS, "sky130hd", {"slew": (0, 1, 2), "load": (0, 1, 2)})
        yield json.loads((ROOT / "tests" / "cases" / "nominal_small.json").read_text())


def widened(nominal, added=ADDED_POSITIONS):
    """Nominal results on an NLDM index with points added at these grid positions.

    Every table keeps its entries at the grid points, and an added entry is the
    grid's bilinear value there times 1.01, so no two entries of a table are
    equal and a lookup at a wrong position reads a wrong value.
    """
    from pilot_skew.chain import Table
    from pilot_skew.nominal import grid_value

    data = copy.deepcopy(nominal)
    grid = data["grid"]
    index = {axis: sorted(grid[axis] + [grid_value(grid[axis], position) for position in added[axis]])
             for axis in ("slew", "load")}
    data["index"] = index
    for cell in data["cells"].values():
        for arc in cell["arcs"]:
            for key in (key for key in NLDM_TABLES if key in arc):
                rows = arc[key]
                table = Table(tuple(grid["slew"]), tuple(grid["load"]), tuple(map(tuple, rows)))
                arc[key] = [[rows[grid["slew"].index(slew)][grid["load"].index(load)]
                             if slew in grid["slew"] and load in grid["load"] else 1.01 * table.lookup(slew, load)
                             for load in index["load"]] for slew in index["slew"]]
                entries = [value for row in arc[key] for value in row]
                assert len(set(entries)) == len(entries), f"{key} holds equal entries"
    return data


@pytest.fixture(scope="module")
def widen():
    """The function that takes nominal results onto an NLDM index with added points."""
    return widened


def pytest_configure(config):
    if not os.environ.get("PDK_ROOT"):
        raise pytest.UsageError("PDK_ROOT must point at the process kits")
