import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

os.environ.setdefault("PDK_ROOT", "/opt/pdk")


@pytest.fixture(scope="session")
def root():
    return ROOT


@pytest.fixture(scope="session")
def design():
    from amapump.design import load
    return load(ROOT / "designs" / "indoor_pump.json")


@pytest.fixture(scope="session")
def hand_design():
    """The hand sizing that came before amapump size, kept fixed for the hand calculations."""
    from amapump.design import load
    return load(CASES / "hand_pump.json")


@pytest.fixture(scope="session")
def small_design():
    from amapump.design import load
    return load(CASES / "small_pump.json")


@pytest.fixture(scope="session")
def drawn(design):
    from amapump.tile import layouts
    return layouts(design)


@pytest.fixture(scope="session")
def small_drawn(small_design):
    from amapump.tile import layouts
    return layouts(small_design)
