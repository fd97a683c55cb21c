"""th_boot's input-state bench (sleep_states, cells/th_boot/benches.py) at the spec's conditions:
its stimulus takes the slp edges in both orders against trk (slp rising and falling, each with trk
high and with trk low) and toggles trk in sleep at f_sample and faster, every edge 1 ns, the last
trk fall of each group in sleep followed by 200 ns of sleep; it ends in the standard sleep tail
that the flow's invariants read (post.sleep_invariant, post.hold_invariant); its figure
(measure.py: wake_settling) is |vhold - vin| at the end of the first track window after a wake-up
with trk low, read there and nowhere else."""
import re

import numpy as np
import pytest
import yaml

from cells.th_boot import benches, measure
from scrim import cells, post

SPEC = yaml.safe_load(cells.get("th_boot").spec.read_text())["conditions"]
VDD = 1.8
C = {"f_sample": SPEC["f_sample"], "t_track": SPEC["t_track"], "vin_min": SPEC["vin_min"],
     "vin_max": SPEC["vin_max"], "vdd": VDD, "temperature": 27.0}
BENCH = benches.benches()["sleep_states"]


def _eval(text):
    """The value of a CACE expression text with the conditions filled in."""
    text = re.sub(r"CACE\{(\w+)\}", lambda m: repr(C[m[1]]), text)
    return re.sub(r"CACE\[([^\[\]]*)\]", lambda m: repr(eval(m[1])), text)


def _pwl(text):
    nums = [float(x) for x in _eval(text)[4:-1].split()]
    return np.array(nums[::2]), np.array(nums[1::2])


def _edges(text):
    """[(start, end, rising)] of a 0..vdd logic pwl."""
    t, v = _pwl(text)
    return [(t[k], t[k + 1], v[k + 1] > v[k]) for k in range(len(t) - 1) if v[k + 1] != v[k]]


def _level(edges, x):
    """High at time x (the last edge that ended before it)."""
    done = [r for a, b, r in edges if b <= x]
    return bool(done and done[-1])


def _stop():
    return float(_eval(re.match(r"tran \S+ (CACE\[[^\]]*\])", BENCH["control"])[1]))


def test_every_edge_is_1ns_and_the_points_are_in_order():
    for pin in ("trk", "slp", "vin"):
        t, _ = _pwl(BENCH[pin])
        assert np.all(np.diff(t) > 0), pin
    for pin in ("trk", "slp"):
        _, v = _pwl(BENCH[pin])
        assert set(v) == {0.0, VDD}, pin
        assert all(b - a == pytest.approx(1e-9, abs=1e-15) for a, b, _ in _edges(BENCH[pin])), pin


def test_the_slp_edges_in_both_orders_against_trk_and_trk_in_sleep():
    trk, slp = _edges(BENCH["trk"]), _edges(BENCH["slp"])
    states = set()
    for a, b, rising in slp:
        assert not any(x < b and y > a for x, y, _ in trk), (a, b)      # trk steady over the slp edge
        states.add(("slp rising" if rising else "slp falling", "trk high" if _level(trk, a) else "trk low"))
    assert states == {("slp rising", "trk high"), ("slp rising", "trk low"),
                      ("slp falling", "trk high"), ("slp falling", "trk low")}, states
    asleep = [(a, r) for a, b, r in trk if _level(slp, a) and _level(slp, b + 1e-12)]
    rises = [a for a, r in asleep if r]
    falls = [a for a, r in asleep if not r]
    assert len(rises) >= 5 and len(falls) >= 5
    period = 1 / C["f_sample"]
    gaps = np.diff(rises)
    assert np.any(np.isclose(gaps, period, rtol=0, atol=1e-12))            # at f_sample
    assert np.min(gaps) < period / 5                                        # and faster
    # the last fall of each group: 200 ns of sleep before the next trk or slp edge
    nxt = lambda x: min([a for a, _, _ in trk + slp if a > x] + [_stop()])
    quiet = [nxt(x) - x for x in falls]
    assert sum(q >= benches.SS_QUIET for q in quiet) >= 3, quiet
    assert quiet[-1] >= benches.SS_QUIET


def test_it_ends_in_the_standard_sleep_tail():
    trk, slp = _edges(BENCH["trk"]), _edges(BENCH["slp"])
    a, b, rising = slp[-1]
    last_trk = trk[-1]
    assert rising and not last_trk[2]
    assert a - last_trk[0] == pytest.approx(11e-9, abs=1e-15)               # 10 ns after the hold edge
    assert _stop() - a == pytest.approx(benches.TAIL, abs=1e-15)          # as every bench's tail


def _waves(err=0.0, wrong=0.0):
    """The bench's stimulus on a 0.05 ns grid, vhold = vin everywhere but within 5 ns of the
    read instant (vin + err) and from 60 ns before it on (vin + `wrong`: a reading at another
    instant of the window sees that)."""
    t = np.arange(0, _stop(), 0.05e-9)
    w = {"time": t, **{pin: np.interp(t, *_pwl(BENCH[pin])) for pin in ("trk", "slp", "vin")}}
    read = benches.ss_time(benches.sleep_states_schedule()["read"], C["f_sample"], C["t_track"])
    vhold = w["vin"] + np.where(t > read - 60e-9, wrong, 0.0)
    vhold = np.where(np.abs(t - read) < 5e-9, w["vin"] + err, vhold)
    w.update(vhold=vhold, vdd=np.full_like(t, VDD), vss=0 * t, **{f"i({s})": 0 * t for s in
                                                                     ("vdd", "vin", "vtrk", "vslp", "vss")})
    return w, read


def test_the_flows_invariants_read_it():
    w, _ = _waves()
    assert post.sleep_invariant(w, VDD, post.supply_sources(cells.get("th_boot")), "trk", "slp") == 0.0
    # the holds after a track with slp low: the first sample's, and the one after the wake-up into
    # track (the others end within 20 ns at a slp edge, or fall in sleep)
    assert post.hold_invariant(w, VDD, "vhold", "trk", "slp")[1] == 2


@pytest.mark.parametrize("err", [1.5e-3, -2.5e-4])
def test_wake_settling_reads_the_first_window_after_the_wake_up(tmp_path, err):
    w, read = _waves(err=err, wrong=7e-3)
    vals, extra = measure.measure("sleep_states", w, C, tmp_path)
    assert vals["wake_settling"] == pytest.approx(abs(err), rel=1e-9)
    assert extra["wake"]["t_read"] == read
    # the window follows a wake-up with trk low, and vin moved full scale in the sleep before it
    # (the level held since sleep was entered from track)
    slp, trk = _edges(BENCH["slp"]), _edges(BENCH["trk"])
    wake = [a for a, b, r in slp if not r and a < read][-1]
    assert 0 < read - C["t_track"] - wake <= benches.SS_WAKE_LEAD + 1e-12 and not _level(trk, wake)
    entered = [a for a, b, r in slp if r and a < wake][-1]
    assert _level(trk, entered)
    held = np.interp(entered, w["time"], w["vin"])
    assert abs(held - np.interp(read, w["time"], w["vin"])) == pytest.approx(C["vin_max"] - C["vin_min"])
