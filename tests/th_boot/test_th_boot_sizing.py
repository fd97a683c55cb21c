"""th_boot's sizing obeys physics and its checks fail on planted faults; the committed sizing
table and milestone report are what the sizing writes now."""
import copy
import math

import pytest
import yaml

from cells.th_boot import sizing
from scrim import devchar, spec as specmod


def th(inputs, best, **kw):
    spec, design, char = inputs
    a = {"w_switch": best["w"], "cb": best["cb"][1], "ch": best["ch"][1], "l_bottom": best["l_bottom"], **kw}
    return sizing.TH(spec, design, char, **a)


def test_sizing_found(best):
    assert best is not None


def test_sized_point_meets_every_row_with_design_margin(inputs, best):
    spec, design, _ = inputs
    ok = sizing.check(spec, design, best["ests"])
    assert all(ok.values()), {r: best["ests"][r] for r, v in ok.items() if not v}
    for r, (v, _) in best["ests"].items():
        assert specmod.passes(spec, r, v), r


def test_kt_over_c_follows_physics(inputs, best):
    t = th(inputs, best)
    for corner in ("tt", "ff", "ss"):
        for temp in (-20, 27, 85):
            n = t.noise(corner, temp)
            # sampled noise power times capacitance is kT, whatever the capacitance
            assert math.isclose(n * n * t.c_hold(corner, temp), devchar.K_B * (temp + 273.15), rel_tol=1e-9)
    assert t.noise("tt", 85) > t.noise("tt", -20)


def test_no_hold_cap_fails_noise_at_85C(inputs, best):
    """CH left out: the load and the hold node's wiring alone (about 76 fF) give 255 uV at 85 C."""
    spec = inputs[0]
    t = th(inputs, best, ch=0.0)
    hot = max(spec["conditions"]["temp"])
    worst = max(t.noise(k, hot) for k in spec["conditions"]["corners"])
    assert not specmod.passes(spec, "noise", worst), worst
    v, cond = t.estimates(["noise"])["noise"]
    assert f"{hot}C" in cond and not specmod.passes(spec, "noise", v)


def test_boost_cap_cut_to_a_tenth_fails_settling(inputs, best):
    spec = inputs[0]
    cb = best["cb"][1]
    v, _ = th(inputs, best, cb=cb / 10).estimates(["settling"])["settling"]
    assert not specmod.passes(spec, "settling", v), v
    v, _ = th(inputs, best).estimates(["settling"])["settling"]
    assert specmod.passes(spec, "settling", v)


def test_point_is_least_area(inputs, best):
    """One grid step less boost or hold capacitor breaks a row (within the design margin)."""
    spec, design, char = inputs
    cb_side, ch_side = best["cb"][0], best["ch"][0]
    step = design["mim_side_grid"][2]
    for cb_s, ch_s in ((cb_side - step, ch_side), (cb_side, ch_side - step)):
        t = th(inputs, best, cb=char.mim(cb_s, cb_s), ch=char.mim(ch_s, ch_s))
        ok = sizing.check(spec, design, t.estimates())
        assert not all(ok.values()), (cb_s, ch_s)


def test_short_bottom_device_breaks_step_stress(inputs, best):
    """MIN at minimum length lets bb outrun vhold on a full-scale step: gate-to-vhold past the limit."""
    spec = inputs[0]
    t = th(inputs, best, l_bottom=0.15)
    m, name, where = t.stress()
    assert name == "MS" and "step" in where and not specmod.passes(spec, "stress", m), (m, name, where)


def test_planted_body_at_vss_breaks_stress(inputs, best):
    """The protection device with its body at vss (no isolated well) must fail the stress check."""
    spec, design, char = inputs
    d = copy.deepcopy(design)
    d["devices"]["MPR"].update(b="vss", well="psub")
    t = th((spec, d, char), best)
    m, name, _ = t.stress()
    assert name == "MPR" and not specmod.passes(spec, "stress", m), (m, name)


def test_planted_leaky_pfet_breaks_sleep(inputs, best):
    spec, design, char = inputs
    d = copy.deepcopy(design)
    d["devices"]["MP"]["type"] = "pfet_01v8"  # L=0.15 standard-Vt: leaks tens of nA at ff 85 C
    t = th((spec, d, char), best)
    v, _ = t.estimates(["sleep_power"])["sleep_power"]
    assert not specmod.passes(spec, "sleep_power", v), v


def test_planted_static_path_in_sleep_is_infinite(inputs, best):
    spec, design, char = inputs
    d = copy.deepcopy(design)
    d["devices"]["MIN"]["g"] = "vdd"  # MIN on in sleep shorts vin to bb, which MBOT holds at vss
    t = th((spec, d, char), best)
    assert math.isinf(t.sleep_power("tt", 27, 1.8))


def test_sizing_table_on_disk_is_current(inputs, best, tmp_path, cell):
    spec, design, _ = inputs
    fresh = sizing.write_table(spec, design, best, tmp_path / "s.yaml")
    assert cell.sizing_table.read_text() == (tmp_path / "s.yaml").read_text(), \
        "cells/th_boot/sizing.yaml is stale: run make sizing"
    assert yaml.safe_load(cell.sizing_table.read_text()) == yaml.safe_load(yaml.safe_dump(fresh))


def test_milestone_report_is_current(inputs, best, cell):
    text = sizing.report_text(*inputs, best)
    assert (cell.docs / "milestone1.md").read_text() == text, \
        "cells/th_boot/docs/milestone1.md is stale: run make sizing"


def test_slow_bottom_plate_fails_settling(inputs, best):
    """The layout-blind point of milestone 1 (MIN L=8, CB 5.4 um, CH 13.6 um): with the extracted
    wiring on the bottom plate, bb's ramp through MIN leaves tens of mV at the end of the window
    (the extracted netlist measured 49 mV at ss/1.62 V/85 C); the sizing must see it."""
    spec, design, char = inputs
    t = th(inputs, best, l_bottom=8.0, cb=char.mim(5.4, 5.4), ch=char.mim(13.6, 13.6))
    v, cond = t.estimates(["settling"])["settling"]
    assert v > 0.01 and not specmod.passes(spec, "settling", v), (v, cond)


def test_make_sizing_reaches_this_cell(cell):
    """python -m scrim.sizing calls the cell hook sizing.main: this module's main."""
    assert cell.hook("sizing", "main") is sizing.main
