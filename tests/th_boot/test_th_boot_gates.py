"""Every sign-off gate of th_boot just inside and just past its limit, on committed
inputs, fast:

- stress monitor (scrim/post.py stress_monitor): the row is judged at every instant, so an
  excursion a hair above the judged level (limit 1.98 V + the solver's resolution 19.8 uV) fails
  however short it is (25 ps, 0.99 ns, 1.01 ns), and one a hair below it passes however long, both
  polarities of the terminal pair, wherever the excursion falls between the simulator's points;
  through the spec check the datasheet uses (scrim.spec.passes, scrim.speccheck.lines) and CACE's
  own limit (the cell's datasheet.py). The held figure (scrim/stress.py held, printed beside the
  row, not judged) tells 1 ns +- 1 ps apart wherever the grid falls;
- parasitic-assumption check (scrim/extract.py check: 30 %, at least 0.3 fF, on the cell's
  groups): every group just inside and just past its tolerance, above and below its assumption,
  on the real extracted netlist (tests/fixtures/extract/) with planted capacitor values;
- schematic against extracted (scrim/compare.py: a shift above a fifth of the margin is flagged
  and needs a note): just inside and just past, towards and away from the limit, max and min
  rows and a row judged at a resolution;
- Verilog-A model against extracted (cells/th_boot/model.py TOLERANCES through the flow's gate
  scrim.vamodel.agrees): every figure, abs and relative, just inside and just past, the model
  above and below.
"""
import re
from pathlib import Path

import numpy as np
import pytest
import yaml

from cells.th_boot import datasheet, model
from scrim import cells, compare, extract, post, spec, speccheck, vamodel

CELL = cells.get("th_boot")
CASES = Path(__file__).parent / "cases"
FIXTURES = Path(__file__).parents[1] / "fixtures"
SPEC = spec.load(CELL.spec)
STRESS = SPEC["rows"]["stress"]
JUDGED = STRESS["limit"] + STRESS["resolution"]      # 1.9800198 V: the level no instant may pass
HAIR = 1e-7          # V, well under the 19.8 uV resolution


def _measured(row, value):
    """Every row well inside its limit except `row`, as speccheck.lines reads them."""
    m = {r: ((x["limit"] * 0.5 if x["bound"] == "max" else x["limit"] * 2), "inside")
         for r, x in SPEC["rows"].items()}
    m[row] = (value, "planted")
    return m


# ---------------------------------------------------------------- stress monitor

DUT = CASES / "stress" / "dut.spice"
BASE = 1.8           # V across the pair outside the excursion (a gate held at vdd)
EDGE = 10e-12        # s, each ramp of the excursion
TMAX = 0.1e-9        # s, the benches' largest time step (scrim/benches.py)


def _excursion(t_in, t_out, top, sign):
    """Bench waveforms of the one-device DUT: V(gb) - V(vhold) (and gb to vin and bb) is BASE
    except for an excursion through the six levels `top` at t_in - EDGE, t_in, t_in + EDGE,
    t_out - EDGE, t_out, t_out + EDGE; sign -1 puts the same excursion on V(vhold) - V(gb) (gb
    below the other three). Written on the simulator's grid (TMAX) plus the excursion's own
    points, linear between them, as ngspice writes a transient."""
    pts_t = [t_in - EDGE, t_in, t_in + EDGE, t_out - EDGE, t_out, t_out + EDGE]
    pts_x = top
    t = np.union1d(np.arange(0.0, 40e-9 + TMAX / 2, TMAX), pts_t)
    d = np.interp(t, [0.0, *pts_t, 40e-9], [BASE, *pts_x, BASE])
    mid = np.full_like(t, 0.9)
    w = {"time": t, "vin": mid.copy(), "vhold": mid.copy(), "x1.bb": mid.copy(), "x1.gb": mid.copy()}
    if sign > 0:
        w["x1.gb"] = mid + d
    else:
        w["vhold"] = mid + d
        w["x1.gb"] = mid.copy()
        w["vin"] = mid + d                 # gb is below both vin and vhold: the pair's other sign
        w["x1.bb"] = mid + d
    return w


def _peak_excursion(width, start, sign, top):
    """At `top` for `width` (10 ps ramps from BASE), starting at `start`."""
    return _excursion(start, start + width, [BASE, top, top, top, top, BASE], sign)


def _plateau(level, sign, width=2e-9, start=10e-9):
    """At `level` for `width` (10 ps ramps from BASE)."""
    return _peak_excursion(width, start, sign, level)


def _verdict(w):
    value = post.stress_monitor(w, DUT)[0]
    lines, ok = speccheck.lines(SPEC, _measured("stress", value))
    row = next(x for x in lines if x.startswith("stress "))
    assert ok is spec.passes(SPEC, "stress", value) and (" PASS " in row) is ok, (value, row)
    return value, ok


OFFSETS = [10e-9 + k * 0.0137e-9 for k in range(8)]     # where the excursion falls between grid points
WIDTHS = [25e-12, 0.99e-9, 1.01e-9, 20e-9]   # no duration filter: every width is judged (the shortest
#                                              just holds the excursion's two 10 ps ramps)


@pytest.mark.parametrize("sign", [1, -1], ids=["V(gb)-V(vhold)", "V(vhold)-V(gb)"])
@pytest.mark.parametrize("start", OFFSETS)
@pytest.mark.parametrize("width", WIDTHS)
def test_stress_at_any_instant_a_hair_past_fails_a_hair_inside_passes(width, sign, start):
    value, ok = _verdict(_peak_excursion(width, start, sign, JUDGED + HAIR))
    assert not ok and value == pytest.approx(JUDGED + HAIR, abs=1e-12), value
    value, ok = _verdict(_peak_excursion(width, start, sign, JUDGED - HAIR))
    assert ok and value == pytest.approx(JUDGED - HAIR, abs=1e-12), value


def test_held_resolves_its_own_limit_wherever_the_grid_falls():
    """The printed held figure (not judged): held() is exact in time, the widths 1 ns +- 1 ps are
    told apart at every offset (a resampled running minimum every 50 ps read a 1.01 ns excursion
    as held or not depending on where its grid fell)."""
    from scrim import stress
    for start in np.linspace(5e-9, 5.05e-9, 11):
        for width, held in ((1.001e-9, True), (0.999e-9, False)):
            t = np.array([0, start - 1e-12, start, start + width, start + width + 1e-12, 20e-9])
            x = np.array([1.0, 1.0, 2.1, 2.1, 1.0, 1.0])
            assert (stress.held(t, x, 1e-9) > 2.0) is held, (start, width)


@pytest.mark.parametrize("sign", [1, -1], ids=["V(gb)-V(vhold)", "V(vhold)-V(gb)"])
def test_stress_resolution_just_inside_passes_just_past_fails(sign):
    """limit 1.98 V + the solver's resolution 19.8 uV: an instant at 1.9800198 V + 0.1 uV fails,
    - 0.1 uV passes, read by the spec check the datasheet prints and by CACE's own limit of the
    invariant; the limit itself (1.98 V) and a value a resolution above it pass, twice the
    resolution above fails."""
    cace_limit = datasheet._inv_specs(SPEC["rows"])["stress"]["maximum"]["value"]
    assert cace_limit == pytest.approx(JUDGED, abs=1e-12)
    assert STRESS["resolution"] == pytest.approx(1e-5 * STRESS["limit"])
    value, ok = _verdict(_plateau(JUDGED + HAIR, sign))
    assert not ok and value == pytest.approx(JUDGED + HAIR, abs=1e-12) and value > cace_limit
    value, ok = _verdict(_plateau(JUDGED - HAIR, sign))
    assert ok and value == pytest.approx(JUDGED - HAIR, abs=1e-12) and value <= cace_limit
    assert _verdict(_plateau(STRESS["limit"], sign))[1]
    assert not _verdict(_plateau(STRESS["limit"] + 2 * STRESS["resolution"], sign))[1]


# ---------------------------------------------------------------- parasitic-assumption check

EXTRACTED = FIXTURES / "extract" / "th_boot.spice"
ASSUMED = yaml.safe_load(CELL.design_inputs.read_text())["assumptions"]
EPS = 1e-3        # of the group's tolerance


def _plant(tmp_path, group, total):
    """The fixture with every capacitor of `group`'s net pairs replaced by one of `total` F."""
    pairs = {tuple(sorted(p)) for p in extract.GROUPS[group]}
    norm = lambda n: re.sub(r"\.[nt]\d+$", "", n).lower()
    keep = []
    for line in EXTRACTED.read_text().replace("\n+", " ").splitlines():
        tok = line.split()
        if tok and tok[0][0] in "cC" and tuple(sorted((norm(tok[1]), norm(tok[2])))) in pairs:
            continue
        if tok and tok[0].lower() == ".ends":
            a, b = extract.GROUPS[group][0]
            keep.append(f"Cplanted {a} {b} {total * 1e15:.9g}f")
        keep.append(line)
    out = tmp_path / f"{group}.spice"
    out.write_text("\n".join(keep) + "\n")
    return out


def test_fixture_groups_cover_both_kinds_of_tolerance():
    """At least one group where 30 % governs and one where the 0.3 fF floor does (c_vhold_bb,
    0.4 fF: 30 % would be 0.12 fF)."""
    kinds = {g: extract.TOL * ASSUMED[g] > extract.TOL_ABS for g in extract.GROUPS}
    assert any(kinds.values()) and not all(kinds.values()), kinds
    assert extract.tolerance(ASSUMED["c_vhold_bb"]) == extract.TOL_ABS
    assert extract.tolerance(ASSUMED["c_route_hold"]) == pytest.approx(extract.TOL * ASSUMED["c_route_hold"])


@pytest.mark.parametrize("side", [1, -1], ids=["above", "below"])
@pytest.mark.parametrize("group", sorted(extract.GROUPS))
def test_parasitic_group_just_inside_passes_just_past_fails(tmp_path, group, side):
    base = {r[0]: r[3] for r in extract.check(EXTRACTED)}
    a = ASSUMED[group]
    tol = extract.tolerance(a)
    for step, want in ((1 - EPS, True), (1 + EPS, False)):
        total = a + side * tol * step
        net = _plant(tmp_path, group, total)
        rows = {r[0]: r for r in extract.check(net)}
        assert rows[group][1] == pytest.approx(total, rel=1e-9), rows[group]
        assert rows[group][3] is want, (group, total, rows[group])
        assert all(rows[g][3] is base[g] for g in rows if g != group)     # no other group moved
        if not want:
            assert extract.main(["--netlist", str(net)]) == 1


# ---------------------------------------------------------------- schematic against extracted

def _compare(row, s, e, tmp_path):
    notes = tmp_path / "no_notes.yaml"          # no explanation written: a flagged row fails
    text, ok = compare.lines({row: [s, "schematic"]}, {row: [e, "extracted"]}, SPEC, notes, rows=[row])
    line = next(x for x in text if x.startswith(f"{row} "))
    return ok, "UNEXPLAINED" in line


@pytest.mark.parametrize("direction", [1, -1], ids=["towards the limit", "away from it"])
@pytest.mark.parametrize("row", ["settling", "sfdr", "stress"])   # max, min, max at a resolution
def test_shift_of_a_fifth_of_the_margin_just_inside_passes_just_past_fails(row, direction, tmp_path):
    r = SPEC["rows"][row]
    lim, bound, _ = compare._limit(SPEC, row)
    up = 1 if bound == "max" else -1          # + = towards the limit in the row's unit
    margin = 0.5 * abs(r["limit"])
    s = lim - up * margin
    for share, want in ((compare.FLAG * (1 - 1e-4), True), (compare.FLAG * (1 + 1e-4), False)):
        e = s + up * direction * share * margin
        worse, got_share, flag = compare.shift(s, e, lim, bound)
        assert flag is not want and got_share == pytest.approx(share, rel=1e-9)
        assert (worse > 0) is (direction > 0)
        ok, unexplained = _compare(row, s, e, tmp_path)
        assert ok is want and unexplained is not want, (row, s, e)


# ---------------------------------------------------------------- model against extracted

REF = {"settling": 1.2e-4, "pedestal": -1.6e-3, "droop": 1.1e-6, "samples": 0.0, "sfdr": 69.6,
       "supply_current": 3.7e-7, "noise": 9.1e-5, "sleep": 6.6e-10}


def test_every_model_tolerance_has_a_reference():
    assert set(REF) == set(model.TOLERANCES)
    assert {k for k, _ in model.TOLERANCES.values()} == {"abs", "rel"}


@pytest.mark.parametrize("sign", [1, -1], ids=["model above", "model below"])
@pytest.mark.parametrize("name", sorted(model.TOLERANCES))
def test_model_tolerance_just_inside_passes_just_past_fails(name, sign):
    kind, tol = model.TOLERANCES[name]
    ref = REF[name]
    for step, want in ((1 - 1e-4, True), (1 + 1e-4, False)):
        got = ref + sign * tol * step * (1 if kind == "abs" else abs(ref))
        diff, ok = vamodel.agrees(model.TOLERANCES[name], ref, got)
        assert (diff, ok) == model.agrees(name, ref, got)
        assert ok is want and diff == pytest.approx(tol * step, rel=1e-6), (name, ref, got, diff)
        lines, all_ok = vamodel.report_lines({("tt", 1.8, 27.0): ({}, [(name, ref, got, diff, tol, ok)])},
                                             model.TOLERANCES)
        assert all_ok is want and lines[-1].endswith("ok" if want else "FAIL")
