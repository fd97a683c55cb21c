"""th_boot's Verilog-A model (cells/th_boot/model.py, compiled and gated by scrim.vamodel) against
the extracted netlist at tt and at ss/1.62 V/85 C, where the bottom plate's ramp sets the settling
(planted: one model parameter off, the ramp made fast)."""
import pytest

from cells.th_boot import model
from scrim import cace_run


@pytest.fixture(scope="module")
def extracted_run():
    """The newest extracted short form (test_extract runs it first), or a new one."""
    try:
        return model.latest_run()
    except Exception:
        rc, run_dir, log = cace_run.short(jobs=2, source="rcx")
        assert run_dir, log
        return run_dir


TT = ("tt", 1.8, 27.0)
SS = ("ss", 1.62, 85.0)


def test_model_agrees_with_the_extracted_netlist_at_tt(extracted_run):
    res = model.check(extracted_run, [TT])
    p, rows = res[TT]
    assert {"settling", "pedestal", "droop", "samples", "sfdr", "supply_current", "noise",
            "sleep"} <= {r[0] for r in rows}
    assert all(r[5] for r in rows), rows
    assert all(isinstance(v, float) for v in p.values())


def test_model_check_fails_on_a_perturbed_parameter(extracted_run):
    """c_int doubled: the model's pedestal halves, 1.2 mV off the extracted netlist's."""
    rows = model.check(extracted_run, [TT], perturb=("c_int", 2.0))[TT][1]
    bad = [r[0] for r in rows if not r[5]]
    assert "pedestal" in bad, rows


@pytest.fixture(scope="module")
def ss_check(extracted_run):
    return model.check(extracted_run, [SS])[SS]


def test_model_agrees_at_ss_where_the_bottom_plate_sets_settling(ss_check):
    p, rows = ss_check
    settling = next(r for r in rows if r[0] == "settling")
    assert settling[1] > 0.2e-3, settling       # the extracted netlist is slow there: not a trivial pass
    assert all(r[5] for r in rows), rows


def test_model_check_fails_at_ss_without_the_bottom_plate_ramp(extracted_run, ss_check):
    """tau_bb / 20: bb follows vin at once, the switch is strong from the track edge and the
    model settles to microvolts where the extracted netlist leaves ~0.9 mV."""
    rows = model.check(extracted_run, [SS], perturb=("tau_bb", 0.05))[SS][1]
    assert "settling" in [r[0] for r in rows if not r[5]], rows
