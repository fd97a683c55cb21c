"""The spec reader and the freeze check of the flow, on a synthetic cell: load() with no path
reads the current cell's spec.yaml, a frozen copy catches a changed, removed or added row, and
pass/margin follow each row's bound and resolution. (th_boot's frozen spec: tests/th_boot/.)"""
import copy

import pytest

import synthcell
from scrim import cells, spec


@pytest.fixture
def cell(tmp_path, monkeypatch):
    c = synthcell.make(tmp_path)
    monkeypatch.setattr(cells, "_current", c)
    return c


def test_load_defaults_to_the_current_cell(cell):
    s = spec.load()
    assert s["cell"] == synthcell.NAME and set(s["rows"]) == {"gain", "offset"}
    assert s == spec.load(cell.spec)


def test_malformed_row_of_the_current_cell_is_one_error(cell):
    cell.spec.write_text(cell.spec.read_text().replace("bound: min", "bound: most"))
    with pytest.raises(spec.SpecError, match=f"cell {synthcell.NAME}, row gain: bound 'most'"):
        spec.load()


def test_freeze_catches_changed_removed_and_added_rows(cell):
    s = spec.load()
    frozen = spec.frozen_view(s)
    assert spec.freeze_violations(s, frozen) == []
    bad = copy.deepcopy(s)
    bad["rows"]["offset"]["limit"] = 1.5e-3
    v = spec.freeze_violations(bad, frozen)
    assert any("row offset: limit changed" in x for x in v) and any("without a written reason" in x for x in v)
    del bad["rows"]["gain"]
    bad["rows"]["noise"] = copy.deepcopy(s["rows"]["offset"])
    v = spec.freeze_violations(bad, frozen)
    assert "row gain removed" in v and "row noise added after the freeze" in v


def test_pass_and_margin_follow_bound_and_resolution(cell):
    s = spec.load()
    assert spec.passes(s, "gain", 10.0) and not spec.passes(s, "gain", 9.99)
    assert spec.margin(s, "gain", 12.0) == 2.0 and spec.margin(s, "offset", 0.5e-3) == 0.5e-3
    assert spec.passes(s, "offset", 1e-3 + 0.9e-5) and not spec.passes(s, "offset", 1e-3 + 1.1e-5)
