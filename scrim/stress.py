"""Stress monitor: for every device, the largest voltage across any pair of its terminals.

`peak_pair` is the spec's measure (spec row stress: at every instant, no duration filter): the
largest instantaneous |V(a)-V(b)| over every pair of a device's terminals, which pair, when, with
which sign, and how long the pairs stay above a level (each excursion between the
linear-interpolated crossings of that level). `held` gives a printed figure beside it, judged by
no row: the voltage one terminal pair holds for at least `hold_s` (the running minimum over a
window of that length, exact in time on the simulator's points).
"""
import numpy as np


def terminals(sizing):
    """{instance: [nets]}: d, g, s, b of each FET and both plates of each capacitor."""
    out = {n: [d["d"], d["g"], d["s"], d["b"]] for n, d in sizing["devices"].items()}
    out.update({n: [c["top"], c["bot"]] for n, c in sizing["capacitors"].items()})
    return out


def envelope(t, v, nets):
    """max over terminal pairs of |V(a)-V(b)| at each time point."""
    env = np.zeros_like(t)
    for i, a in enumerate(nets):
        for b in nets[i + 1:]:
            env = np.maximum(env, np.abs(v[a] - v[b]))
    return env


HELD_STEPS = 60        # halvings of the level range: 2 V / 2**60 is far below any resolution


def held(t, x, hold_s, steps=HELD_STEPS):
    """Largest value x keeps for at least hold_s: max over time of the running minimum over a
    window of hold_s, exact in time on the waveform as written (linear between its points).

    The largest level L whose superlevel set {x >= L} holds one stretch at least hold_s long,
    found by bisection on L (a bounded count of halvings of [min x, max x]); each stretch runs
    between the linear-interpolated crossings of L. Returns a level that is held (the lower end
    of the final bracket). A resampled running minimum (samples hold_s / 20 apart, as before)
    could not tell 0.99 ns from 1.01 ns: a 1.01 ns excursion read as held or not depending on
    where the grid fell."""
    t, x = np.asarray(t, dtype=float), np.asarray(x, dtype=float)
    if t[-1] - t[0] < hold_s:
        return float(x.min())
    lo, hi = float(x.min()), float(x.max())
    if _stretches(t, x, hi, hold_s) is not None:
        return hi
    for _ in range(steps):
        mid = 0.5 * (lo + hi)
        if not lo < mid < hi:
            break
        kept = _stretches(t, x, mid, hold_s)
        if kept is None:
            hi = mid
        else:          # every higher level that is held lies inside these stretches
            lo, (t, x) = mid, kept
    return lo


def _runs(t, x, s, level):
    """(first index, last index, start time, end time) of every run of True in mask s, the times
    at the linear-interpolated crossings of `level` (a run at the first or last point ends there)."""
    d = np.diff(s.astype(np.int8))
    starts = np.nonzero(d == 1)[0] + 1
    ends = np.nonzero(d == -1)[0]
    if s[0]:
        starts = np.concatenate(([0], starts))
    if s[-1]:
        ends = np.concatenate((ends, [len(s) - 1]))
    t_start, t_end = t[starts].copy(), t[ends].copy()
    i = starts[starts > 0]
    t_start[starts > 0] = t[i - 1] + (level - x[i - 1]) * (t[i] - t[i - 1]) / (x[i] - x[i - 1])
    j = ends[ends < len(s) - 1]
    t_end[ends < len(s) - 1] = t[j] + (x[j] - level) * (t[j + 1] - t[j]) / (x[j] - x[j + 1])
    return starts, ends, t_start, t_end


def _stretches(t, x, level, hold_s):
    """(t, x) cut to the stretches where x >= level for at least hold_s (each with its sample
    either side, which lies below the level), or None when there is no such stretch."""
    s = x >= level
    if not s.any():
        return None
    starts, ends, t_start, t_end = _runs(t, x, s, level)
    long = (t_end - t_start) >= hold_s
    if not long.any():
        return None
    a = np.maximum(starts[long] - 1, 0)
    b = np.minimum(ends[long] + 1, len(s) - 1)
    idx = np.concatenate([np.arange(p, q + 1) for p, q in zip(a, b)])
    return t[idx], x[idx]


def excursions(t, x, level):
    """(starts, ends): every stretch where x > level, each end at the linear-interpolated
    crossing of the level (the waveform as written, linear between its points); a stretch
    still above the level at the first or last point ends there."""
    t, x = np.asarray(t, dtype=float), np.asarray(x, dtype=float)
    s = x > level
    if not s.any():
        return np.zeros(0), np.zeros(0)
    return _runs(t, x, s, level)[2:]


def terminal_names(n):
    """Names of a device's terminals in the order the monitor lists its nets: d g s b of a FET,
    t1.. tn of anything else (both plates of a capacitor: t1 t2)."""
    return ["d", "g", "s", "b"] if n == 4 else [f"t{k + 1}" for k in range(n)]


def peak_pair(t, v, nets, level=None):
    """The largest instantaneous |V(a)-V(b)| of one device over every pair of its terminals:
    {"value", "time", "pair": [i, j] (terminal indexes, i < j), "signed": V(a)-V(b) at that
    instant}; with a level also "above": that pair's excursions above it ({"longest", "total",
    "count"}, s) and "longest_above": the longest single excursion over every pair ({"pair",
    "duration", "start"}, or None when no pair exceeds it). Of pairs with the same peak, the first
    in terminal order."""
    best = {"value": -1.0, "time": None, "pair": None, "signed": None}
    longest = None
    for i, a in enumerate(nets):
        for j in range(i + 1, len(nets)):
            b = nets[j]
            if a == b:
                continue
            diff = v[a] - v[b]
            d = np.abs(diff)
            k = int(np.argmax(d))
            if d[k] > best["value"]:
                best = {"value": float(d[k]), "time": float(t[k]), "pair": [i, j], "signed": float(diff[k])}
            if level is not None and d[k] > level:
                s, e = excursions(t, d, level)
                m = int(np.argmax(e - s))
                if longest is None or e[m] - s[m] > longest["duration"]:
                    longest = {"pair": [i, j], "duration": float(e[m] - s[m]), "start": float(s[m])}
    if level is not None:
        best["above"] = {"longest": 0.0, "total": 0.0, "count": 0}
        if best["pair"] is not None and best["value"] > level:
            i, j = best["pair"]
            s, e = excursions(t, np.abs(v[nets[i]] - v[nets[j]]), level)
            best["above"] = {"longest": float(np.max(e - s)), "total": float(np.sum(e - s)),
                             "count": int(len(s))}
        best["longest_above"] = longest
    return best


# held() of the terminal pairs already seen on the current time axis: devices share pairs of nets
# (the first cell's schematic: 120 pairs, 52 distinct) and held() is the monitor's cost. Keyed on the
# arrays themselves, which the memo holds (so that their ids stay theirs); another time axis or
# hold time starts a new memo. The arrays are only read. |a-b| and |b-a| are the same floats, so
# a pair's figure is the one a fresh computation gives.
_MEMO = {"key": None, "pairs": {}}


def _pair_memo(t, hold_s):
    k = _MEMO["key"]
    if k is None or k[0] is not t or k[1] != hold_s:
        _MEMO["key"], _MEMO["pairs"] = (t, hold_s), {}
    return _MEMO["pairs"]


def held_pair(t, v, nets, hold_s):
    """Largest voltage one terminal pair keeps for at least hold_s and that pair: {"value",
    "pair": [i, j] (terminal indexes) or None when the device has no pair of two nets}. Each pair
    on its own: the envelope over pairs would splice a sub-ns glitch on one pair to a level on
    another. A pair of the same two waveforms as one seen before on the same time axis is not
    computed again."""
    memo = _pair_memo(t, hold_s)
    best = {"value": 0.0, "pair": None}
    for i, a in enumerate(nets):
        for j in range(i + 1, len(nets)):
            b = nets[j]
            if a == b:
                continue
            va, vb = v[a], v[b]
            key = (id(va), id(vb)) if id(va) <= id(vb) else (id(vb), id(va))
            m = memo.get(key)
            d = None
            if m is None:
                d = np.abs(va - vb)
                m = memo[key] = [va, vb, d.max(), None]       # waveforms, peak, held
            if m[2] > best["value"]:           # a pair can hold no more than its peak
                if m[3] is None:
                    m[3] = held(t, np.abs(va - vb) if d is None else d, hold_s)
                if m[3] > best["value"]:
                    best = {"value": m[3], "pair": [i, j]}
    return best


def held_pairs(t, v, nets, hold_s):
    """Largest voltage one terminal pair of a device keeps for at least hold_s (held_pair's value)."""
    return held_pair(t, v, nets, hold_s)["value"]


def report(t, v, sizing, hold_s):
    """{instance: (peak, held)} over one transient."""
    return {n: (float(envelope(t, v, nets).max()), held_pairs(t, v, nets, hold_s))
            for n, nets in terminals(sizing).items()}
