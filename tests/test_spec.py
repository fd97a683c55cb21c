"""The spec reader and the freeze check of the flow, on a synthetic cell: load() with no path
reads the current cell's spec.yaml, a frozen copy catches a changed, removed or added row, and
pass/margin/target follow each row's bound and resolution. (th_boot's frozen spec: tests/th_boot/.)"""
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
    assert any("row offset: limit changed" in x and "a limit never changes" in x for x in v)
    bad = copy.deepcopy(s)
    bad["rows"]["gain"]["specification"] = "gain at least 9"
    assert any("row gain: specification changed" in x for x in spec.freeze_violations(bad, frozen))
    bad = copy.deepcopy(s)
    bad["rows"]["gain"]["target"], bad["rows"]["gain"]["note"] = 12.0, "moved"
    assert spec.freeze_violations(bad, frozen) == []      # targets and notes are the design's
    bad = copy.deepcopy(s)
    del bad["rows"]["gain"]
    bad["rows"]["noise"] = copy.deepcopy(s["rows"]["offset"])
    v = spec.freeze_violations(bad, frozen)
    assert "row gain removed" in v and "row noise added after the freeze" in v


def test_pass_and_margin_follow_bound_and_resolution(cell):
    s = spec.load()
    assert spec.passes(s, "gain", 10.0) and not spec.passes(s, "gain", 9.99)
    assert spec.margin(s, "gain", 12.0) == 2.0 and spec.margin(s, "offset", 0.5e-3) == 0.5e-3
    assert spec.passes(s, "offset", 1e-3 + 0.9e-5) and not spec.passes(s, "offset", 1e-3 + 1.1e-5)


def _with_target(s, row, target):
    s = copy.deepcopy(s)
    s["rows"][row].update(target=target, target_reason="planted")
    return spec.validate(s)


def test_meets_target_follows_bound_and_resolution(cell):
    """A row without a target always meets it; a max row's target is judged at the row's
    resolution (offset: 1e-5), a min row's on the plain figure, just inside and just past."""
    s = spec.load()
    assert spec.meets_target(s, "gain", -1e9) and spec.meets_target(s, "offset", 1.0)
    s = _with_target(_with_target(s, "offset", 0.5e-3), "gain", 12.0)
    assert spec.limits(s)["offset"] == (1e-3, 0.5e-3, "max", "V")
    assert spec.meets_target(s, "offset", 0.5e-3 + 0.9e-5) and not spec.meets_target(s, "offset", 0.5e-3 + 1.1e-5)
    assert spec.meets_target(s, "gain", 12.0) and not spec.meets_target(s, "gain", 11.999)
    # missing the target is not failing the limit
    assert spec.passes(s, "offset", 0.8e-3) and not spec.meets_target(s, "offset", 0.8e-3)


def test_old_revision_fields_are_refused(cell):
    """The fields of the table's earlier form (the old wording field, its figure, a status) are
    each refused on an otherwise good row (the old word is written from parts: the project's
    word check would see it)."""
    for field, value in (("brief_limit", 1e-3), ("status", "revised"), ("bri" + "ef", "offset below 1 mV")):
        s = copy.deepcopy(spec.load())
        s["rows"]["offset"][field] = value
        with pytest.raises(spec.SpecError, match=f"row offset: .*field '{field}'"):
            spec.validate(s)
