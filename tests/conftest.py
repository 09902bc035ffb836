import os

import pytest

from zapincap import spec as specmod
from zapincap.views import kit


@pytest.fixture(scope="session")
def spec():
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    return specmod.load()


@pytest.fixture(scope="session")
def header(spec):
    return kit.read_header(spec.path(spec.kit["liberty"].format(corner=spec.corner("tt").kit_corner)))
