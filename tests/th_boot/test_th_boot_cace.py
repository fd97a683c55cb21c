"""th_boot's CACE datasheet on the schematic: the short form of every bench at tt/1.8 V/27 C, ss/1.62 V/85 C and
ff/1.98 V/-20 C (droop also ff/1.98 V/85 C) plus a 5-seed Monte Carlo passes every row of the spec
check that is not on the unmet list (docs/unmet.yaml), a row that fails being one the list owes,
and each planted fault, run
through the same benches on a faulty copy of the schematic in build/, fails the rows it must. A
few minutes on 2 cores."""
import math

import pytest
import yaml

from cells.th_boot import faults
import owed as owed_check
from scrim import benches, cace_run, cells, spec, summary, unmet

CELL = cells.get("th_boot")


def test_committed_datasheet_and_templates_are_generated():
    assert CELL.datasheet.read_text() == cace_run.header(CELL) + yaml.safe_dump(
        cace_run.datasheet(cell=CELL), sort_keys=False, allow_unicode=True)
    assert benches.stale(cell=CELL) == []


def _variables(run_dir):
    return [(p, c, v) for p, runs in cace_run.results(run_dir).items() for _, c, v in runs]


def test_short_form_passes_every_row_but_the_unmet_ones():
    """Every spec row is measured; every row that is not on the unmet list passes, and a row that
    fails is one the list owes; nothing is skipped. A row the list owes at conditions the short
    form does not run (settling and sfdr at the corner pairs) passes here. Every transient, the
    sleep_states bench's every order of the slp and trk edges included, reports the invariants,
    the stress with the device, pair and time of its worst instant."""
    rc, run_dir, log = cace_run.short(jobs=2)
    assert run_dir, log
    lines, ok, entries, st = cace_run.check(run_dir)
    owed_check.check(CELL, lines, ok, rc, log)   # every spec row measured (area by CACE's magic_area)
    owed = unmet.rows_of(CELL.name)
    got = _variables(run_dir)
    for p, c, vals in got:
        for var, x in vals.items():
            assert x is not None and math.isfinite(x), (p, c, var)
    seen = {(c.get("corner"), c.get("vdd"), c.get("temperature")) for _, c, _ in got}
    assert {("tt", "1.8", "27"), ("ss", "1.62", "85"), ("ff", "1.98", "-20")} <= seen
    # every transient bench reported the invariants, the stress with its device, pair and time
    assert set(cace_run.INV_VARS) == {"stress", "hold_inv", "sleep_inv", "stress_held"}
    level = spec.load()["rows"]["stress"]["limit"] + spec.load()["rows"]["stress"]["resolution"]
    for p, _, c, vals, detail in entries:
        if p.startswith("sleep_") and not p.startswith("sleep_states"):
            continue
        assert set(cace_run.INV_VARS) <= set(vals), p
        sd = detail["stress_detail"]
        # the .data line holds 10 significant digits of the .json's figure
        assert sd["value"] == pytest.approx(vals["stress"], rel=1e-9, abs=0), (p, sd["value"], vals["stress"])
        assert sd["device"] and len(sd["pair"]["terminals"]) == 2 and sd["time"] is not None, (p, sd)
        assert sd["level"] == level and (sd["above"]["count"] > 0) == (sd["value"] > level), (p, sd)
        assert vals["stress"] >= vals["stress_held"], p      # an instant is never below a held level
    # the input-state bench ran at every short point, with its wake-up figure
    ss = [(p, vals) for p, c, vals in got if p.startswith("sleep_states")]
    assert len(ss) == len(cace_run.short_pvt("sleep_states", CELL)), ss
    assert all(0 <= vals["wake_settling"] < 0.1 for _, vals in ss), ss
    # the feedthrough bench ran both sampled levels at every point, each with both step directions
    ft = [(p, c) for p, c, vals in got if p.startswith("feedthrough")]
    assert len(ft) == 2 * len(cace_run.short_pvt("feedthrough", CELL)), ft
    # Monte Carlo: 5 fixed seeds, different draws, all within the pedestal limit
    assert st and st["n"] == cace_run.MC_SEEDS_SHORT and st["sigma"] > 0 and st["pass"]
    # repeatable: the same seeds give the same draws in a second run
    rc2, run2, log2 = cace_run.short(jobs=2, params=("mc",))
    again = summary.mc_stats(summary.collect(run2), spec.load())
    assert run2 and sorted(again["values"]) == sorted(st["values"]), (again, st)
    fail2 = {r for r, (v, _) in summary.measured(summary.collect(run2)).items() if not spec.passes(spec.load(), r, v)}
    assert fail2 <= owed and rc2 == (owed_check.CACE_FAILED if fail2 else 0), (fail2, log2)
    # noise agrees with kT/C of the measured hold-node capacitance (within 10 %)
    for p, c, vals in got:
        if "noise_ratio" in vals:
            assert 0.85 < vals["noise_ratio"] < 1.1, vals   # BSIM4 channel noise: 0.90..0.94 of kT/C in band


def test_the_flow_reads_the_cells_faults():
    assert cace_run.faults(CELL) is faults.FAULTS and cace_run.rcx_faults(CELL) is faults.RCX_FAULTS
    assert cace_run.bisections(CELL) is faults.BISECT


@pytest.mark.parametrize("key", sorted(faults.FAULTS))
def test_planted_fault_fails(key):
    """cb: CB / 10 fails settling and SFDR; ch: CH 20 fF fails pedestal (its noise, 0.93 kT/C of
    the 70.5 fF hold node, stays under 250 uV); bypass: MOFF on the boosted gate fails the stress
    invariant. At their edge (found by cace_run.bisect at ss/1.62 V/85 C), each failing its row
    by less than EDGE_MARGIN (10 %) of the limit: cb_edge, CB 2.787 um side, settling 2.014 mV;
    ch_edge, CH 18.2 fF, noise 250.08 uV; ms_edge, MS L 0.4467 um, settling 2.009 mV."""
    rc, run_dir, log = cace_run.short(jobs=2, fault=key)
    assert run_dir, log
    lines, ok, entries, st = cace_run.check(run_dir)
    assert not ok
    meas = summary.measured(entries)
    s = spec.load()
    for var in faults.FAULTS[key][3]:
        row = var if var in s["rows"] else None
        assert row and row in meas, (key, var, lines)
        assert not spec.passes(s, row, meas[row][0]), (key, row, meas[row], "\n".join(lines))
        if key in faults.EDGE_FAULTS.values():
            e = cace_run.excess(s, row, meas[row][0])
            assert 0 < e < cace_run.EDGE_MARGIN, (key, row, meas[row], f"fails by {e:.1%} of the limit")


def test_edge_faults_are_the_specification_faults_at_their_bisected_edge():
    """Each specification fault with a size has its edge version, planted at the PVT point it was
    bisected at, with the rows the bisection judged."""
    for key, edge in faults.EDGE_FAULTS.items():
        _, _, _, params, pvt, rows, _, _ = faults.BISECT[key]
        _, fparams, fpvt, fvars = faults.FAULTS[edge]
        assert fpvt == [pvt] and set(fparams) <= set(params) and set(fvars) <= set(rows), (key, edge)


def test_bisect_is_bounded_and_finds_the_edge(monkeypatch):
    """The bisection on a stand-in for the CACE run: a settling error exp(-k / L) that crosses
    2 mV at L = 0.44 um. It brackets the edge, never runs more than its count of steps, and its
    failing size fails by less than BISECT_STOP of the limit."""
    import math
    s = spec.load()
    lim = s["rows"]["settling"]["limit"]
    calls = []

    def probe(key, x, jobs):
        calls.append(x)
        return {"settling": lim * math.exp(3.0 * (1 / 0.44 - 1 / x))}, None

    monkeypatch.setattr(cace_run, "_probe", probe)
    for steps in (3, cace_run.BISECT_STEPS):
        calls.clear()
        lo, hi, hist = cace_run.bisect("ms", steps=steps, spec=s)
        assert len(calls) == len(hist) <= steps
        assert lo < 0.44 < hi
    assert cace_run.excess(s, "settling", hist[[h[0] for h in hist].index(hi)][1]["settling"]) < cace_run.BISECT_STOP
