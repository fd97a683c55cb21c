"""Stress monitor: for every device, the largest voltage across any pair of its terminals.

`held` applies the spec's measure: the voltage across one terminal pair held for at least
`hold_s` (the running minimum over a window of that length, exact in time on the simulator's
points), so switching-edge glitches shorter than it drop out.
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


def _stretches(t, x, level, hold_s):
    """(t, x) cut to the stretches where x >= level for at least hold_s (each with its sample
    either side, which lies below the level), or None when there is no such stretch."""
    s = x >= level
    if not s.any():
        return None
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
    long = (t_end - t_start) >= hold_s
    if not long.any():
        return None
    a = np.maximum(starts[long] - 1, 0)
    b = np.minimum(ends[long] + 1, len(s) - 1)
    idx = np.concatenate([np.arange(p, q + 1) for p, q in zip(a, b)])
    return t[idx], x[idx]


def held_pairs(t, v, nets, hold_s):
    """Largest voltage one terminal pair keeps for at least hold_s (each pair on its own: the
    envelope over pairs would splice a sub-ns glitch on one pair to a level on another)."""
    best = 0.0
    for i, a in enumerate(nets):
        for b in nets[i + 1:]:
            d = np.abs(v[a] - v[b])
            if a != b and d.max() > best:      # a pair can hold no more than its peak
                best = max(best, held(t, d, hold_s))
    return best


def report(t, v, sizing, hold_s):
    """{instance: (peak, held)} over one transient."""
    return {n: (float(envelope(t, v, nets).max()), held_pairs(t, v, nets, hold_s))
            for n, nets in terminals(sizing).items()}
