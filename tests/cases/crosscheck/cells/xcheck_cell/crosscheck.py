"""The synthetic cell's side of the cross-check (scrim.crosscheck's contract), pure Python.

truth(figure, point) is what the "independent decks" measure; the test writes the datasheet's
records from the same function, so the two agree until the test moves a value. Figures of every
sense: gain (min), offset (max), the pedestal at two input levels (absmax, opposite signs), and
the Monte Carlo mean (absmax) and sigma (max) over seeds 1..5 (aggregates, no scan).
$XCHECK_BROKEN_DECK names a deck whose runs raise (a deck that crashes).
"""
import os
import statistics
from pathlib import Path

from scrim.crosscheck import Figure

FET = {"tt": 1.0, "ss": 1.3, "ff": 0.8, "sf": 1.1, "fs": 0.95, "mc": 1.0}
CAP = {"cap_low": 1.05, "cap_nom": 1.0, "cap_high": 0.97}
RC = {"nom": 1.0, "hrhc": 1.1, "lrlc": 0.95}
MC_SEEDS = (1, 2, 3, 4, 5)
# unit-variance offsets of the five seeds (sample sigma 1, mean 0)
MC_Z = (-2 / 2.5 ** 0.5, -1 / 2.5 ** 0.5, 0.0, 1 / 2.5 ** 0.5, 2 / 2.5 ** 0.5)


def slowness(p):
    """Larger is slower: worst at ss, cap_low, hrhc, low vdd, hot."""
    return FET[p.fet] * CAP[p.cap] * RC[p.rc] * (1.8 / p.vdd) * (1 + 0.002 * (p.temp - 27))


def truth(figure, p):
    s = slowness(p)
    if figure in ("mc_mean", "mc_sigma"):
        if p.fet != "mc":
            return None
        return (-1e-3 if figure == "mc_mean" else 0.1e-3) * CAP[p.cap] * RC[p.rc]
    return {"gain": 40.0 / s, "offset": 1e-3 * s, "pedestal_vin0p3": -2e-3 * s,
            "pedestal_vin1p5": 1.5e-3 * s}[figure]


def _cond(rec, key):
    return dict(rec.point.cond).get(key)


def _amp(var):
    return lambda rec: rec.vals.get(var) if rec.param == "amp" else None


def _pedestal(level):
    return lambda rec: rec.vals.get("ped") if rec.param == "step" and _cond(rec, "vin_from") == level else None


def _seeds(recs):
    return [r.vals["ped"] for r in recs if r.param == "mc" and _cond(r, "seed") in MC_SEEDS
            and r.vals.get("ped") is not None]


def _mean(recs):
    v = _seeds(recs)
    return statistics.fmean(v) if len(v) == len(MC_SEEDS) else None


def _sigma(recs):
    v = _seeds(recs)
    return statistics.stdev(v) if len(v) == len(MC_SEEDS) else None


FIGURES = {
    "gain": Figure("gain", "amp", _amp("gain"), "min", 0.05, 0.002, "synthetic: solver tolerance", "dB"),
    "offset": Figure("offset", "amp", _amp("offset"), "max", 20e-6, 0.02, "synthetic: sampling instant", "V"),
    "pedestal_vin0p3": Figure("pedestal", "step", _pedestal(0.3), "absmax", 50e-6, 0.03,
                              "synthetic: hold-edge timing", "V"),
    "pedestal_vin1p5": Figure("pedestal", "step", _pedestal(1.5), "absmax", 50e-6, 0.03,
                              "synthetic: hold-edge timing", "V"),
    "mc_mean": Figure("pedestal", "mc", lambda rec: None, "absmax", 20e-6, 0.05, "synthetic: 5 seeds",
                      "V", scan=False, aggregate=_mean),
    "mc_sigma": Figure("pedestal", "mc", lambda rec: None, "max", 10e-6, 0.1, "synthetic: 5 seeds",
                       "V", scan=False, aggregate=_sigma),
}
# best_for_worst on a figure of each sense: gain a min, offset a max, the pedestal a signed absmax
PLANT = {"factor2": "offset", "swap": ("pedestal_vin0p3", "pedestal_vin1p5"), "sign": "pedestal_vin0p3",
         "best_for_worst": ("gain", "offset", "pedestal_vin0p3")}
DECKS = {"amp": ("gain", "offset"), "step": ("pedestal_vin0p3", "pedestal_vin1p5"), "mc": ("mc_mean", "mc_sigma")}


def measure(deck, point, dut, workdir):
    """Every figure of the deck at the point; checks what the engine promises (the DUT exists,
    the folder is there and empty, the point carries no extra conditions)."""
    if deck == os.environ.get("XCHECK_BROKEN_DECK"):
        raise RuntimeError(f"planted crash of deck {deck}")
    assert Path(dut).is_file(), dut
    assert Path(workdir).is_dir() and not any(Path(workdir).iterdir()), workdir
    assert point.cond == (), point
    (Path(workdir) / "deck.txt").write_text(f"{deck} {point.label()}\n{point.lib_lines()}{dut}\n")
    return figures_at(deck, point)


def figures_at(deck, point):
    """What the deck measures at the point: truth(), with the offset's place."""
    out = {f: truth(f, point) for f in DECKS[deck]}
    out = {f: v for f, v in out.items() if v is not None}
    if deck == "amp":
        out["offset.where"] = f"input pair, {point.fet}"
    return out
