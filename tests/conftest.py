"""Shared test set-up"""

import json
import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))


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


def pytest_configure(config):
    if not os.environ.get("PDK_ROOT"):
        raise pytest.UsageError("PDK_ROOT must point at the process kits")
