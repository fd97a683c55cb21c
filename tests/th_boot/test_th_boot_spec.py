"""th_boot's spec table holds the specification's limits, which never change: any change of a
row's wording, limit, bound, unit, conditions, resolution or origin fails here (the frozen copy:
tests/th_boot/cases/spec_frozen.yaml), and a row carrying a field of the table's earlier form
(a revised figure or a status) is refused."""
import copy
from pathlib import Path

import pytest
import yaml

from scrim import spec

FROZEN = Path(__file__).parent / "cases" / "spec_frozen.yaml"
ROWS = {"settling", "pedestal", "droop", "noise", "sfdr", "supply_current", "area", "sleep_power",
        "stress", "hold_window", "feedthrough"}


def frozen():
    return yaml.safe_load(FROZEN.read_text())


def test_every_row_of_the_specification_present(cell):
    assert set(spec.load()["rows"]) == ROWS
    assert spec.load() == spec.load(cell.spec) and spec.load()["cell"] == "th_boot"


def test_spec_matches_frozen_copy():
    assert spec.freeze_violations(spec.load(), frozen()) == []
    assert spec.frozen_view(spec.load()) == frozen()


def test_every_row_carries_the_specifications_wording():
    for name, r in spec.load()["rows"].items():
        assert r["specification"].strip() and r["limit"] is not None, name
        assert (r.get("origin") == "project") == (name == "feedthrough"), name


def test_stress_is_judged_at_every_instant_at_the_solvers_resolution():
    r = spec.load()["rows"]["stress"]
    assert r["limit"] == 1.98 and r["resolution"] == 1.98e-5 and "no duration filter" in r["conditions"]


def test_planted_limit_change_is_caught():
    s = copy.deepcopy(spec.load())
    s["rows"]["pedestal"]["limit"] = 4.0e-3
    v = spec.freeze_violations(s, frozen())
    assert v == ["row pedestal: limit changed from 0.003 to 0.004 (a limit never changes)"]
    s["rows"]["pedestal"]["limit"] = 3.0e-3
    assert spec.freeze_violations(s, frozen()) == []


@pytest.mark.parametrize("field,value", [("specification", "< 4 mV"), ("bound", "min"), ("unit", "mV"),
                                         ("conditions", "at tt only"), ("resolution", 1e-4),
                                         ("origin", "project")])
def test_planted_change_of_any_frozen_field_is_caught(field, value):
    s = copy.deepcopy(spec.load())
    s["rows"]["pedestal"][field] = value
    v = spec.freeze_violations(s, frozen())
    assert len(v) == 1 and v[0].startswith(f"row pedestal: {field} changed"), v


def test_planted_removed_row_is_caught():
    s = copy.deepcopy(spec.load())
    del s["rows"]["noise"]
    assert spec.freeze_violations(s, frozen()) == ["row noise removed"]


@pytest.mark.parametrize("field,value", [("brief_limit", 3.0e-3), ("status", "revised"),
                                         ("status", "confirmed")])
def test_planted_revision_field_is_refused(field, value):
    s = copy.deepcopy(spec.load())
    s["rows"]["pedestal"][field] = value
    with pytest.raises(spec.SpecError, match=f"cell th_boot, row pedestal: unknown field '{field}'"):
        spec.validate(s)
    del s["rows"]["pedestal"][field]
    assert spec.validate(s)


def test_pass_and_margin_follow_bound():
    s = spec.load()
    assert spec.passes(s, "sfdr", 55.0) and not spec.passes(s, "sfdr", 45.0)
    assert spec.passes(s, "pedestal", 1e-3) and not spec.passes(s, "pedestal", 5e-3)
    assert spec.margin(s, "sfdr", 55.0) == 5.0
