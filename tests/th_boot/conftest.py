"""th_boot's fixtures: the sizing inputs, its least-area search result and the committed device table.

Every test of this folder runs with th_boot as the current cell (autouse fixture), so the flow's
defaults (cells.current()) read this cell whatever else stands on the shelf."""
import json

import pytest

from cells.th_boot import sizing
from scrim import cells

CELL = cells.get("th_boot")


@pytest.fixture(autouse=True)
def cell(monkeypatch):
    """th_boot is the current cell for the test (as cells.use would make it)."""
    monkeypatch.setattr(cells, "_current", CELL)
    return CELL


@pytest.fixture(scope="session")
def inputs():
    """(spec, design, char) as the sizing reads them."""
    return sizing.load_inputs()


@pytest.fixture(scope="session")
def best(inputs):
    return sizing.search(*inputs)


@pytest.fixture(scope="session")
def committed_char():
    return json.loads(CELL.device_table.read_text())
