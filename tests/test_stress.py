"""The stress monitor (scrim.stress) sees every terminal pair (bulk included) of every device:
peak_pair, the figure the stress row judges, at every instant with the pair, its sign and its
time; held, the printed figure judged by no row, keeps only what one pair holds for 1 ns."""
import numpy as np
import pytest

from scrim import stress

SZ = {"devices": {"M1": {"d": "a", "g": "g", "s": "s", "b": "b"}}, "capacitors": {"C1": {"top": "a", "bot": "s"}}}


def waves(pulse_net, height, width):
    t = np.linspace(0, 20e-9, 20001)
    v = {n: np.zeros_like(t) for n in ("a", "g", "s", "b")}
    v["g"][:] = 1.8
    on = (t > 5e-9) & (t < 5e-9 + width)
    v[pulse_net] = np.where(on, height, v[pulse_net])
    return t, v


@pytest.mark.parametrize("net", ["a", "g", "b"])
def test_long_excursion_on_any_terminal_is_caught(net):
    t, v = waves(net, -0.3 if net == "b" else 2.2, 2e-9)  # bulk 0.3 V below vss: g-b = 2.1 V
    peak, held = stress.report(t, v, SZ, 1e-9)["M1"]
    assert held > 1.98 and peak > 1.98


def test_short_glitch_is_the_peak_and_out_of_the_held_figure():
    t, v = waves("a", 2.2, 0.4e-9)
    peak, held = stress.report(t, v, SZ, 1e-9)["M1"]
    assert peak == pytest.approx(2.2, abs=1e-6) and held == pytest.approx(1.8, abs=1e-6)


def test_capacitor_plates_counted():
    t, v = waves("a", 2.1, 3e-9)
    assert stress.report(t, v, SZ, 1e-9)["C1"][1] > 1.98
    pk = stress.peak_pair(t, v, ["a", "s"])
    assert pk["value"] == pytest.approx(2.1) and pk["pair"] == [0, 1] and pk["signed"] > 0


@pytest.mark.parametrize("sign", [1, -1])
def test_peak_pair_names_the_pair_its_sign_and_time(sign):
    """One sample of one pair past a level: the pair in terminal order (i < j), V(a)-V(b) with its
    sign, the sample's time, one excursion; the same sample a hair under the level: no excursion."""
    t = np.arange(0, 10e-9, 0.1e-9)
    v = {n: np.full_like(t, 0.9) for n in ("d", "g", "s", "b")}
    k, x = 37, 1.98 + 1.98e-5 + 1e-9
    v["s"][k], v["b"][k] = 0.9 + sign * x / 2, 0.9 - sign * x / 2
    pk = stress.peak_pair(t, v, ["d", "g", "s", "b"], level=1.98 + 1.98e-5)
    assert pk["pair"] == [2, 3] and pk["time"] == t[k] and np.sign(pk["signed"]) == sign
    assert pk["value"] == pytest.approx(x, abs=1e-12) and pk["above"]["count"] == 1
    assert pk["longest_above"]["pair"] == [2, 3]
    pk = stress.peak_pair(t, v, ["d", "g", "s", "b"], level=x + 2e-9)
    assert pk["above"] == {"longest": 0.0, "total": 0.0, "count": 0} and pk["longest_above"] is None


def test_held_pair_names_the_pair_it_reads():
    t, v = waves("b", -0.3, 2e-9)                       # g-b 2.1 V for 2 ns
    h = stress.held_pair(t, v, ["a", "g", "s", "b"], 1e-9)
    assert h["pair"] == [1, 3] and h["value"] == pytest.approx(2.1, abs=1e-6)
    assert stress.held_pairs(t, v, ["a", "g", "s", "b"], 1e-9) == h["value"]
    assert stress.held_pair(t, v, ["a", "a"], 1e-9) == {"value": 0.0, "pair": None}   # one net: no pair
