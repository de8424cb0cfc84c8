import os

import pytest

from santile import kit as kits

os.environ.setdefault("PDK_ROOT", "/opt/pdk")


@pytest.fixture(scope="session")
def kit():
    return kits.load("ihp-sg13g2")
