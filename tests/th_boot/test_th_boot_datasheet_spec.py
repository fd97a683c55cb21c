"""th_boot's committed CACE datasheet says what its spec table says, field by field (scrim.dscheck
reads the datasheet as CACE does, not through the generator), and a copy of it with one planted
mismatch of each kind fails."""
import copy

import pytest
import yaml

from scrim import cells, dscheck, spec

DATASHEET = cells.get("th_boot").datasheet


def committed():
    return yaml.safe_load(DATASHEET.read_text())


def test_committed_datasheet_matches_the_spec():
    assert dscheck.mismatches(spec.load(), committed()) == []


def _limit_entries(ds):
    return [(p, v, b) for p, par in ds["parameters"].items() for v, lims in (par.get("spec") or {}).items()
            for b in ("minimum", "maximum") if isinstance(lims.get(b, {}).get("value"), (int, float))]


@pytest.mark.parametrize("param,var,bound", _limit_entries(committed()))
def test_each_limit_times_1_0001_is_caught(param, var, bound):
    ds = copy.deepcopy(committed())
    ds["parameters"][param]["spec"][var][bound]["value"] *= 1.0001
    bad = dscheck.mismatches(spec.load(), ds)
    assert any(param in x and var in x and bound in x for x in bad), bad


def _param(ds, name):
    return ds["parameters"][name]


def _max_to_min(ds):
    lims = _param(ds, "settling")["spec"]["settling"]
    lims["minimum"] = lims.pop("maximum")


def _min_to_max(ds):
    lims = _param(ds, "sfdr")["spec"]["sfdr"]
    lims["maximum"] = lims.pop("minimum")


def _signed_side_dropped(ds):
    del _param(ds, "pedestal")["spec"]["pedestal"]["minimum"]


def _unit(ds):
    _param(ds, "settling")["unit"] = "V"          # the 2 (mV) limit would read as 2 V


def _own_unit(ds):
    _param(ds, "sfdr")["spec"]["supply_current"]["unit"] = "uA"


def _corner_dropped(ds):
    ds["default_conditions"]["corner"]["enumerate"].remove("sf")


def _corner_in_one_parameter(ds):
    _param(ds, "droop")["conditions"]["corner"] = {"enumerate": ["tt", "ss", "ff", "sf"]}


def _temperature_changed(ds):
    ds["default_conditions"]["temperature"]["enumerate"][-1] = 80


def _vdd_changed(ds):
    ds["default_conditions"]["vdd"]["enumerate"][0] = 1.6


def _t_track(ds):
    ds["default_conditions"]["t_track"]["typical"] = 5.1e-8


def _f_sample(ds):
    ds["default_conditions"]["f_sample"]["typical"] = 3.1e6


def _hold_window(ds):
    ds["default_conditions"]["t_hold_window"]["typical"] = 1.9e-6


def _fft_points(ds):
    _param(ds, "sfdr")["conditions"]["fft_points"]["typical"] = 32


def _gmin(ds):
    ds["default_conditions"]["gmin"]["typical"] = 1e-12


def _vin_max(ds):
    ds["default_conditions"]["vin_max"]["typical"] = 1.4


def _load(ds):
    ds["default_conditions"]["c_load"]["typical"] = 4.0e-14


def _input_level(ds):
    _param(ds, "droop")["conditions"]["vin_from"]["enumerate"] = [0.3, 1.4]


def _seed_count(ds):
    seeds = _param(ds, "mc")["conditions"]["seed"]["enumerate"]
    seeds.pop()


def _seeds_shifted(ds):
    c = _param(ds, "mc")["conditions"]
    c["seed"]["enumerate"] = [s + 1 for s in c["seed"]["enumerate"]]


def _mc_temperature(ds):
    _param(ds, "mc")["conditions"]["temperature"]["enumerate"] = [85]


def _stress_resolution_dropped(ds):
    _param(ds, "ron")["spec"]["stress"]["maximum"]["value"] = spec.load()["rows"]["stress"]["limit"]


def _unclaimed_limit(ds):
    _param(ds, "noise")["spec"]["c_hold"]["maximum"]["value"] = 1e-12


def _row_unjudged(ds):
    del ds["parameters"]["area"]


def _name(ds):
    ds["name"] = "nokit_cell"


PLANTS = {f.__name__.lstrip("_"): f for f in (
    _max_to_min, _min_to_max, _signed_side_dropped, _unit, _own_unit, _corner_dropped,
    _corner_in_one_parameter, _temperature_changed, _vdd_changed, _t_track, _f_sample, _hold_window,
    _fft_points, _gmin, _vin_max, _load, _input_level, _seed_count, _seeds_shifted, _mc_temperature,
    _stress_resolution_dropped, _unclaimed_limit, _row_unjudged, _name)}


@pytest.mark.parametrize("kind", sorted(PLANTS))
def test_planted_mismatch_is_caught(kind):
    ds = copy.deepcopy(committed())
    PLANTS[kind](ds)
    assert dscheck.mismatches(spec.load(), ds), kind


def test_spec_change_is_caught_too():
    """The comparison runs both ways: the spec moved, the datasheet not regenerated."""
    s = copy.deepcopy(spec.load())
    s["conditions"]["monte_carlo"]["seeds"] = 31
    assert any("seed" in x for x in dscheck.mismatches(s, committed()))
    s = copy.deepcopy(spec.load())
    s["conditions"]["temp"] = [-40, 27, 85]
    assert any("temperature" in x for x in dscheck.mismatches(s, committed()))
