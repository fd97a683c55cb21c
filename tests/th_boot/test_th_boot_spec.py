"""th_boot's spec table is frozen after milestone 1: any change of a limit fails here
(the frozen copy: tests/th_boot/cases/spec_frozen.yaml)."""
import copy
from pathlib import Path

import yaml

from scrim import spec

FROZEN = Path(__file__).parent / "cases" / "spec_frozen.yaml"
ROWS = {"settling", "pedestal", "droop", "noise", "sfdr", "supply_current", "area", "sleep_power",
        "stress", "hold_window", "feedthrough", "stress_peak"}


def frozen():
    return yaml.safe_load(FROZEN.read_text())


def test_every_brief_row_present(cell):
    assert set(spec.load()["rows"]) == ROWS
    assert spec.load() == spec.load(cell.spec) and spec.load()["cell"] == "th_boot"


def test_spec_matches_frozen_copy():
    assert spec.freeze_violations(spec.load(), frozen()) == []


def test_brief_figure_printed_beside_limit():
    for name, r in spec.load()["rows"].items():
        assert r["brief"] and r["brief_limit"] is not None, name


def test_planted_limit_change_is_caught():
    s = copy.deepcopy(spec.load())
    s["rows"]["pedestal"]["limit"] = 4.0e-3
    v = spec.freeze_violations(s, frozen())
    assert any("pedestal" in x and "limit" in x for x in v)
    assert any("without a written reason" in x for x in v)


def test_planted_removed_row_is_caught():
    s = copy.deepcopy(spec.load())
    del s["rows"]["noise"]
    assert any("noise removed" in x for x in spec.freeze_violations(s, frozen()))


def test_pass_and_margin_follow_bound():
    s = spec.load()
    assert spec.passes(s, "sfdr", 55.0) and not spec.passes(s, "sfdr", 45.0)
    assert spec.passes(s, "pedestal", 1e-3) and not spec.passes(s, "pedestal", 5e-3)
    assert spec.margin(s, "sfdr", 55.0) == 5.0
