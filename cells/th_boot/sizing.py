"""Least-area sizing of the bootstrapped track-and-hold th_boot.

Reads the spec table, the designer's inputs (topology, fixed sizes,
assumptions) and the device characterization; estimates every spec row by
hand analysis over all corners, supplies and temperatures; searches the
switch width, boost capacitor and hold capacitor for the least area that
keeps every estimate within `design_fraction` of its limit; writes
cells/th_boot/sizing.yaml, which schematic and layout read.

The cell's design code: `make sizing` runs `python -m scrim.sizing`, which calls main() here
(the cell hook `sizing.main`). The table look-ups (Char) are the flow's, scrim.devchar.
"""
import argparse
import math
import sys
from pathlib import Path

import numpy as np
import yaml

from scrim import cells, devchar, env, spec as specmod, speccheck
from scrim.devchar import K_B

CELL = cells.Cell(Path(__file__).resolve().parent)   # this cell, whichever is current
BOOSTED = ("gb", "bt")            # nodes above vdd in track
MOVING = ("vin", "vhold", "bb", "xg")  # nodes that sit at vin in track


def load_inputs():
    """(spec, design inputs, devchar.Char of the device table) of this cell."""
    env.pdk_path()  # the flow is meaningless without the kit: fail early with one line
    spec = specmod.load(CELL.spec)
    design = yaml.safe_load(CELL.design_inputs.read_text())
    return spec, design, devchar.load(CELL)


def instances(design, w_switch, l_bottom):
    """Device list with the sized switch width and bottom-plate device length filled in."""
    out = {}
    for name, d in design["devices"].items():
        d = dict(d)
        d["w"] = w_switch if d["w"] == "switch" else float(d["w"])
        d["l"] = l_bottom if d["l"] == "bottom" else float(d["l"])
        out[name] = d
    return out


class TH:
    """Hand model of th_boot at one sizing point (w_switch in um, cb and ch in F)."""

    def __init__(self, spec, design, char, w_switch, cb, ch, l_bottom):
        self.spec, self.design, self.c = spec, design, char
        self.cond = spec["conditions"]
        self.a = design["assumptions"]
        self.w, self.cb, self.ch, self.l_bottom = w_switch, cb, ch, l_bottom
        self.devs = instances(design, w_switch, l_bottom)
        self.ms = self.devs["MS"]
        self._caps = {}

    def pts(self):
        c = self.cond
        return [(k, v, t) for k in c["corners"] for v in c["vdd"] for t in c["temp"]]

    def _d(self, name, corner, temp):
        d = self.devs[name]
        return self.c.entry(d["type"], d["w"], d["l"], corner, temp)

    # ---- bootstrap charge sharing -------------------------------------------------
    def boost_caps(self, corner, temp):
        """Capacitances from gb/bt to nodes outside them, split by where the far node goes in track.

        Returns (c_bt_start_high, c_fixed, c_moving): caps whose boosted side starts hold at
        vdd (on bt) count in the initial charge; 'moving' far nodes sit at vin in track.
        """
        if (corner, temp) not in self._caps:
            self._caps[corner, temp] = self._boost_caps(corner, temp)
        return self._caps[corner, temp]

    def _boost_caps(self, corner, temp):
        cbt, cfix = self.a["c_nwell_bt"], self.a["c_route_boost"] + self.a["c_nwell_bt"]
        cmov = self.a["c_boost_moving"]
        for name, d in self.devs.items():
            e = self._d(name, corner, temp)
            nfet_on = d["type"].startswith("nfet") and d["g"] in BOOSTED  # on in track, channel at vin
            pairs = []
            if d["g"] in BOOSTED and d["b"] not in BOOSTED:
                if nfet_on:
                    pairs.append((d["g"], d["s"], e["cgg_on"]))
                else:
                    pairs += [(d["g"], d["d"], e["cov"]), (d["g"], d["s"], e["cov"]),
                              (d["g"], d["b"], max(e["cgg_off"] - 2 * e["cov"], 0.0))]
            elif d["g"] in BOOSTED:  # gate and bulk move together: only the overlaps to d/s
                pairs += [(d["g"], d["d"], e["cov"]), (d["g"], d["s"], e["cov"])]
            for t in ("d", "s"):
                if d[t] in BOOSTED and d["b"] not in BOOSTED:
                    pairs.append((d[t], d["b"], e["cj"][0]))
                if d["b"] in BOOSTED and d[t] not in BOOSTED:
                    pairs.append((d["b"], d[t], e["cj"][0]))
                if d["g"] not in BOOSTED and d[t] in BOOSTED:
                    pairs.append((d[t], d["g"], e["cov"]))
            for a, b, c in pairs:
                if b in BOOSTED:
                    continue
                if a == "bt":
                    cbt += c
                if b in MOVING:
                    cmov += c
                else:
                    cfix += c
        return cbt, cfix, cmov

    def vboost(self, vdd, vin, corner, temp):
        """Gate-source voltage of the main switch in track after charge sharing."""
        cbt, cfix, cmov = self.boost_caps(corner, temp)
        cb = self.cb + self.a["c_cb_fringe"]
        return (vdd * (cb + cbt) - cfix * vin) / (cb + cfix + cmov)

    # ---- hold node -----------------------------------------------------------------
    def c_hold(self, corner, temp):
        e = self._d("MS", corner, temp)
        return self.ch + self.cond["c_load"] + self.a["c_route_hold"] + e["cj"][0]

    def pedestal(self, vin, vdd, corner, temp):
        """Signed vhold step at the track-to-hold edge (negative = down).

        Channel charge share, gate overlap over the rest of the gate's fall once the channel
        is gone (from vin+Vt to vss, through MPR and MOFF), and the body junction of the
        hold-side diffusion as the body (bb) falls from vin to 0.
        """
        ms, e = self.ms, self._d("MS", corner, temp)
        vb = self.vboost(vdd, vin, corner, temp)
        q = (self.a["injection_split"] * self.c.qch(ms["type"], ms["w"], ms["l"], corner, temp, vb)
             + e["cov"] * (vin + e["vth"])
             + self.c.qj(ms["type"], ms["w"], ms["l"], corner, temp, vin)
             + self.a["c_vhold_bb"] * vin)   # wiring: bb falls from vin to vss at the hold edge
        return -q / self.c_hold(corner, temp)

    def tau(self, vin, vdd, corner, temp):
        ms = self.ms
        vb = self.vboost(vdd, vin, corner, temp)
        if vb <= 0:
            return math.inf
        return self.c.ron(ms["type"], ms["w"], ms["l"], corner, temp, vb) * self.c_hold(corner, temp)

    def settling(self, vdd, corner, temp):
        """Error after the track window for full-scale steps both ways (worst), from the
        transient of two coupled nodes (track_step)."""
        c = self.cond
        up = self.track_step(c["vin_min"], c["vin_max"], vdd, corner, temp)
        down = self.track_step(c["vin_max"], c["vin_min"], vdd, corner, temp)
        return max(up, down)

    def c_bb(self, corner, temp):
        """The bb/bt/gb node (they move together in track) to fixed nets."""
        _, cfix, _ = self.boost_caps(corner, temp)
        return cfix + self.a["c_pwell_bb"] + sum(
            self._d(n, corner, temp)["cj"][0] for n, d in self.devs.items()
            for t in ("d", "s") if d[t] == "bb" and d["b"] != "bb") + sum(
            self._d(n, corner, temp)["cgg_on"] for n, d in self.devs.items()
            if d["g"] == "bb" and d["b"] != "bb")      # MCB, the drawn load of bb

    def track_step(self, v_old, vin, vdd, corner, temp, dt=0.2e-9):
        """|vhold - vin| at the end of the track window, vhold starting at v_old.

        In hold MBOT leaves the bottom plate bb at vss, so every track starts with bb at 0: MIN
        (Vgs = Vb) charges bb towards vin with tau_b = Ron(MIN) * C_bb and the boosted gate
        rides at bb + Vb. The switch's Vgs is bb + Vb - min(vin, vhold), its source-body bias
        min(vin, vhold) - bb: while bb is low the switch is weak (extraction found this: 15 fF
        on bb put 49 mV of settling error at ss/1.62 V/85 C with MIN at L = 8)."""
        mn, ms = self.devs["MIN"], self.ms
        vb = self.vboost(vdd, vin, corner, temp)
        tb = self.c.ron(mn["type"], mn["w"], mn["l"], corner, temp, vb) * self.c_bb(corner, temp)
        ch = self.c_hold(corner, temp)
        xg, xs, logr = self.c.ron_table(ms["type"], ms["w"], ms["l"], corner, temp)
        bb, vh = 0.0, v_old
        kb = 1.0 - math.exp(-dt / tb)
        for _ in range(int(round((self.cond["t_track"] - self.a["t_on"]) / dt))):
            src = min(vin, vh)
            vgs, vsb = bb + vb - src, min(max(src - bb, xs[0]), xs[-1])
            if vgs > 0:
                g = 1.0 / math.exp(devchar.bilinear(xs, xg, logr, vsb, min(max(vgs, xg[0]), xg[-1])))
                vh += (vin - vh) * (1.0 - math.exp(-g * dt / ch))
            bb += (vin - bb) * kb
            if abs(vh - vin) < 1e-7 and abs(bb - vin) < 1e-7:
                break    # settled: the error only shrinks from here
        return abs(vh - vin)

    def droop(self, vdd, corner, temp):
        c, ms = self.cond, self.ms
        i = self.c.ioff(ms["type"], ms["w"], ms["l"], corner, temp, c["vin_max"] - c["vin_min"])
        return i * c["t_hold_window"] / self.c_hold(corner, temp)

    def noise(self, corner, temp):
        return math.sqrt(K_B * (temp + 273.15) / self.c_hold(corner, temp))

    def sfdr(self, vdd, corner, temp):
        """64-point coherent FFT of held samples: pedestal(vin) and residual settling error."""
        c = self.cond
        n, k = c["fft_points"], 7  # prime bin
        mid, amp = (c["vin_max"] + c["vin_min"]) / 2, (c["vin_max"] - c["vin_min"]) / 2
        vin = mid + amp * np.sin(2 * np.pi * k * np.arange(n) / n)
        grid = np.linspace(c["vin_min"], c["vin_max"], 13)  # both effects are smooth in vin
        ped = np.array([self.pedestal(v, vdd, corner, temp) for v in grid])
        tau = np.array([self.tau(v, vdd, corner, temp) for v in grid])
        keep = np.exp(-(c["t_track"] - self.a["t_on"]) / np.interp(vin, grid, tau))
        pv = np.interp(vin, grid, ped)
        held, prev = np.zeros(n), mid
        for _ in range(2):  # second pass: steady state
            for i, v in enumerate(vin):
                held[i] = v - (v - prev) * keep[i] + pv[i]
                prev = held[i]
        spec_ = np.abs(np.fft.rfft(held - held.mean()))
        spur = max(np.delete(spec_[1:], k - 1))
        return 20 * math.log10(spec_[k] / max(spur, 1e-12 * spec_[k]))

    # ---- static node voltages for stress and sleep ------------------------------------
    def nodes(self, state, vdd, vin, vhold, trk=None, corner="tt", temp=27):
        v = {"vdd": vdd, "vss": 0.0, "vin": vin, "vhold": vhold, "slp": 0.0}
        if state == "track":
            vb = self.vboost(vdd, vin, corner, temp)
            v.update(trk=vdd, trkb=0.0, trki=vdd, holdi=0.0, holdb=0.0, holdb_pd=0.0, n2=vdd, gb=vin + vb, bt=vin + vb,
                     bb=vin, xg=vin, yp=vdd, vhold=vin)  # yp clamped at vdd by MYC
        else:
            sleep = state == "sleep"
            trk = 0.0 if trk is None else trk
            v.update(trk=trk, trkb=vdd - trk, trki=0.0, holdi=vdd, holdb=vdd, gb=0.0,
                     bt=vdd, bb=0.0, xg=vdd,
                     holdb_pd=vdd,  # MI4N off: charged through MI4S towards vdd (at most)
                     yp=0.0, slp=vdd if sleep else 0.0,
                     n2=vdd)  # in sleep n2 is at vdd or floats below it: vdd is the worst for MP2B
        return v

    def stress(self):
        """Worst |V(a)-V(b)| over terminal pairs of every device, track and hold, vdd max."""
        name, (m, where) = max(self.stress_per_device().items(), key=lambda kv: kv[1][0])
        return m, name, where

    def step_stress(self, corner, temp):
        """Gate-to-hold voltage of MS at the start of track on the largest step up: from the
        level vhold decays to in a long sleep (assumption vhold_after_sleep) to vin_max.

        The gate rides at bb + Vb while vhold, left at the old value, follows bb with
        tau_h = Ron(MS) * C_hold; bb itself charges through MIN with tau_b = Ron(MIN) * C_bb
        (the lumped bb/bt/gb node to fixed nets). For two cascaded first-order lags the
        largest bb - vhold is step * tau_h/(tau_h - tau_b) * (exp(-t*/tau_h) - exp(-t*/tau_b)).
        """
        c = self.cond
        vdd, step = max(c["vdd"]), c["vin_max"] - self.a["vhold_after_sleep"]
        vb = self.vboost(vdd, c["vin_max"], corner, temp)
        mn, ms = self.devs["MIN"], self.ms
        c_bb = self.c_bb(corner, temp)
        tb = self.c.ron(mn["type"], mn["w"], mn["l"], corner, temp, vb) * c_bb
        th = self.c.ron(ms["type"], ms["w"], ms["l"], corner, temp, vb) * self.c_hold(corner, temp)
        if abs(tb - th) < 1e-6 * th:
            lag = step * math.exp(-1)
        else:
            ts = math.log(tb / th) * tb * th / (tb - th)
            lag = step * th / (th - tb) * (math.exp(-ts / th) - math.exp(-ts / tb))
        return vb + lag

    def stress_per_device(self):
        """{device: (worst |V(a)-V(b)| over its terminal pairs, where)}, static states at vdd max."""
        c = self.cond
        vdd = max(c["vdd"])
        per = {}
        for corner in c["corners"]:
            for temp in c["temp"]:
                states = []
                for vin in (c["vin_min"], c["vin_max"]):
                    states.append(("track", self.nodes("track", vdd, vin, vin, corner=corner, temp=temp)))
                    for vh in (c["vin_min"], c["vin_max"]):
                        states.append(("hold", self.nodes("hold", vdd, vin, vh)))
                for st, v in states:
                    where = f"{st} {corner} {temp}C vdd={vdd} vin={v['vin']}"
                    pairs = {n: [v[d[t]] for t in ("d", "g", "s", "b")] for n, d in self.devs.items()}
                    pairs.update({n: [v[cp["top"]], v[cp["bot"]]] for n, cp in self.design["capacitors"].items()})
                    for name, ts in pairs.items():
                        m = max(abs(a - b) for a in ts for b in ts)
                        if m > per.get(name, (-1.0, ""))[0]:
                            per[name] = (m, where)
                m = self.step_stress(corner, temp)
                if m > per["MS"][0]:
                    per["MS"] = (m, f"gate-to-vhold at track start, step up from the after-sleep level, {corner} {temp}C vdd={vdd}")
        return per

    def sleep_power(self, corner, temp, vdd):
        """Channel+junction leakage x voltage of every off device with voltage across it."""
        c = self.cond
        worst = 0.0
        for trk in (0.0, vdd):
            for vin in (c["vin_min"], c["vin_max"]):
                for vh in (c["vin_min"], c["vin_max"]):
                    v = self.nodes("sleep", vdd, vin, vh, trk=trk)
                    p = 0.0
                    for name, d in self.devs.items():
                        vd, vg, vs = v[d["d"]], v[d["g"]], v[d["s"]]
                        on = (vg - min(vd, vs) > 0) if d["type"].startswith("nfet") else (max(vd, vs) - vg > 0)
                        if on and abs(vd - vs) > 1e-9:
                            return math.inf  # a conducting path across a driven voltage: static current
                        if not on:
                            p += self.c.ioff(d["type"], d["w"], d["l"], corner, temp, vd - vs) * abs(vd - vs)
                    worst = max(worst, p)
        return worst

    def supply_current(self, vdd, corner, temp):
        """Average vdd current at f_sample: boost recharge, xg pull-up, logic nodes, bt n-well."""
        c = self.cond
        vb_min = min(self.vboost(vdd, v, corner, temp) for v in (c["vin_min"], c["vin_max"]))
        def node_cap(node):
            cap = 0.0
            for name, d in self.devs.items():
                e = self._d(name, corner, temp)
                if d["g"] == node:
                    cap += e["cgg_on"]
                cap += sum(e["cj"][0] for t in ("d", "s") if d[t] == node)
            return cap
        q = self.cb * (vdd - vb_min) + node_cap("xg") * (vdd - c["vin_min"])
        q += sum(node_cap(n) for n in ("trkb", "trki", "holdi", "holdb", "holdb_pd", "n2")) * vdd
        q += self.a["c_nwell_bt"] * vdd
        return q * c["f_sample"]

    def area(self):
        """Floorplan estimate (um2) until Magic measures the layout."""
        am = self.design["area_model"]
        groups = {}
        for d in self.devs.values():
            groups.setdefault(d["well"], 0.0)
            groups[d["well"]] += (d["l"] + am["mos_pitch_x_extra"]) * (d["w"] + am["mos_pitch_y_extra"])
        a = 0.0
        for well, s in groups.items():
            m = {"iso": am["dnw_margin"], "nw_vdd": am["nwell_margin"], "nw_bt": am["nwell_margin"]}.get(well, 0.0)
            a += (math.sqrt(s) + 2 * m) ** 2
        for cap in (self.cb, self.ch):
            a += (self.c.mim_side(cap) + 2 * am["mim_margin"]) ** 2
        side = math.sqrt(a * am["routing_factor"])
        return (side + 2 * am["ring_width"]) ** 2

    # ---- all rows -----------------------------------------------------------------
    def estimates(self, rows=None, points=None):
        """{row: (worst value, condition)} over every corner, supply and temperature
        (or over `points`, a list of (corner, vdd, temp)); `rows` picks a subset."""
        c = self.cond
        vins = np.linspace(c["vin_min"], c["vin_max"], 5)
        per_point = {
            "settling": lambda k, v, t: self.settling(v, k, t),
            "pedestal": lambda k, v, t: max(abs(self.pedestal(x, v, k, t)) for x in vins),
            "droop": lambda k, v, t: self.droop(v, k, t),
            "noise": lambda k, v, t: self.noise(k, t),
            "sfdr": lambda k, v, t: self.sfdr(v, k, t),
            "supply_current": lambda k, v, t: self.supply_current(v, k, t),
            "sleep_power": lambda k, v, t: self.sleep_power(k, t, v),
        }
        rows = rows or list(per_point) + ["hold_window", "stress", "area"]
        pts = points or self.pts()
        out = {}
        for r in rows:
            if r in per_point:
                vals = [(per_point[r](k, v, t), f"{k} {v}V {t}C") for k, v, t in pts]
                out[r] = (min if r == "sfdr" else max)(vals, key=lambda x: x[0])
        if "hold_window" in rows:  # the hold invariant is the droop over the same window
            out["hold_window"] = out.get("droop") or self.estimates(["droop"], points)["droop"]
        if "stress" in rows:
            s = self.stress()
            out["stress"] = (s[0], f"{s[1]} in {s[2]}")
        if "area" in rows:
            out["area"] = (self.area(), "floorplan estimate")
        return out


def within(spec, design, row, value):
    """Estimate inside the design fraction of the limit (hand analysis needs the margin)."""
    f = design["assumptions"]["design_fraction"]
    lim, _, bound, _ = specmod.limits(spec)[row]
    if row == "sfdr":
        return value >= lim + 20 * math.log10(1 / f)
    if row == "stress":  # a bound, not an estimate: the device limit itself
        return value <= lim
    if row == "area":  # the floorplan estimate credits no MIM over devices: already pessimistic
        return value <= design["area_model"]["area_fraction"] * lim
    return value <= f * lim if bound == "max" else value >= lim / f


def check(spec, design, ests):
    return {r: within(spec, design, r, v) for r, (v, _) in ests.items()}


# the search screens the hold-node rows at every corner at the supply and temperature
# extremes; the final check runs all 45 points and steps the hold capacitor up if needed
EXTREMES = [(k, v, t) for k in ("tt", "ss", "ff", "sf", "fs") for v in (1.62, 1.98) for t in (-20, 85)]
SLOW = [(k, 1.62, t) for k in ("ss", "fs") for t in (-20, 85)]     # weakest switch: settling


def search(spec, design, char, verbose=False):
    """Least-area (w_switch, l_bottom, cb, ch): for each switch width and bottom-device length,
    the smallest boost capacitor whose smallest sufficient hold capacitor meets every row;
    area grows with both capacitors."""
    lo, hi, step = design["mim_side_grid"]
    sides = np.round(np.arange(lo, hi + step / 2, step), 3)
    caps = [char.mim(s, s) for s in sides]
    hold_rows = ("noise", "pedestal", "droop")  # monotone in the hold capacitor
    best = None
    for w in design["switch_w_grid"]:
        for lb in design["bottom_l_grid"]:
            def th_at(cb, ch):
                return TH(spec, design, char, w, cb, ch, lb)

            def ok_hold(cb, ch, points=EXTREMES):
                e = th_at(cb, ch).estimates(hold_rows, points)
                return all(within(spec, design, r, v) for r, (v, _) in e.items())
            for i_cb, cb in enumerate(caps):
                if sides[i_cb] < design.get("cb_side_min", 0.0) or not ok_hold(cb, caps[-1]):
                    continue
                a, b = 0, len(caps) - 1
                while a < b:  # smallest hold cap meeting the hold rows: bisection
                    m = (a + b) // 2
                    a, b = (a, m) if ok_hold(cb, caps[m]) else (m + 1, b)
                while a < len(caps) - 1 and not ok_hold(cb, caps[a], None):
                    a += 1
                th = th_at(cb, caps[a])
                if th.area() > design["area_model"]["area_fraction"] * spec["rows"]["area"]["limit"] or \
                        (best is not None and th.area() >= best["area"]):
                    break  # area only grows with the boost capacitor from here on
                # screen on the slow-switch corners first: the full 45-point settling transient
                # is the costly row
                if not all(check(spec, design, th.estimates(["settling"], SLOW)).values()):
                    continue
                ests = th.estimates()
                if all(check(spec, design, ests).values()):
                    if verbose:
                        print(f"  w={w} l_bottom={lb}: cb side {sides[i_cb]} ch side {sides[a]} "
                              f"area {ests['area'][0]:.0f}")
                    best = {"w": w, "l_bottom": lb, "cb": (float(sides[i_cb]), cb),
                            "ch": (float(sides[a]), caps[a]), "ests": ests, "area": ests["area"][0]}
                    break
    return best


def model(spec, design, char, best):
    """The hand model at a sizing point returned by search()."""
    return TH(spec, design, char, best["w"], best["cb"][1], best["ch"][1], best["l_bottom"])


def write_table(spec, design, best, path):
    (cb_side, cb), (ch_side, ch), ests = best["cb"], best["ch"], best["ests"]
    devs = instances(design, best["w"], best["l_bottom"])
    table = {
        "cell": spec["cell"],
        "generated_by": "python -m scrim.sizing (do not edit: change design_inputs.yaml or spec.yaml)",
        "devices": {n: {"type": d["type"], "w": d["w"], "l": d["l"], "nf": 1, "mult": 1,
                        "d": d["d"], "g": d["g"], "s": d["s"], "b": d["b"], "well": d["well"]}
                    for n, d in devs.items()},
        "capacitors": {
            "CB": {"type": "cap_mim_m3_1", "w": float(cb_side), "l": float(cb_side), "c_F": float(f"{cb:.4g}"),
                   **design["capacitors"]["CB"]},
            "CH": {"type": "cap_mim_m3_1", "w": float(ch_side), "l": float(ch_side), "c_F": float(f"{ch:.4g}"),
                   **design["capacitors"]["CH"]},
        },
        "estimates": {r: {"value": float(f"{v:.4g}"), "worst": cond} for r, (v, cond) in ests.items()},
    }
    if path is not None:
        path.write_text(yaml.safe_dump(table, sort_keys=False))
    return table


def format_table(spec, design, best):
    w, (cb_side, cb), (ch_side, ch), ests = best["w"], best["cb"], best["ch"], best["ests"]
    lines = [f"th_boot least-area sizing: main switch W={w} um L={design['devices']['MS']['l']} um, "
             f"bottom-plate device L={best['l_bottom']} um, "
             f"CB {cb_side}x{cb_side} um ({cb*1e15:.1f} fF), CH {ch_side}x{ch_side} um ({ch*1e15:.1f} fF)",
             "hand estimates (worst of the 45 PVT points) against the spec table:"]
    lines += speccheck.lines(spec, ests)[0]
    lines.append("devices:")
    for n, d in instances(design, w, best["l_bottom"]).items():
        lines.append(f"  {n:6s} {d['type']:14s} W={d['w']:<5g} L={d['l']:<5g} d={d['d']} g={d['g']} s={d['s']} b={d['b']}")
    return "\n".join(lines)


def report_text(spec, design, char, best):
    """The milestone-1 report of a search result (cells/th_boot/report.py builds it from the
    hand model and the sizing table it is handed: no second search, no import back)."""
    from . import report
    return report.build(spec, design, best, model(spec, design, char, best),
                        write_table(spec, design, best, None))


def main(argv=None):
    """The cell's `make sizing` (python -m scrim.sizing calls it): search, write sizing.yaml,
    print the table; --report also writes docs/milestone1.md of this cell."""
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default=str(CELL.sizing_table))
    ap.add_argument("-v", "--verbose", action="store_true")
    ap.add_argument("--report", nargs="?", const=str(CELL.docs / "milestone1.md"),
                    help=f"also write the milestone-1 report (default {CELL.rel(CELL.docs / 'milestone1.md')})")
    a = ap.parse_args(argv)
    try:
        spec, design, char = load_inputs()
    except env.EnvError as e:
        print(f"scrim: {e}", file=sys.stderr)
        return 2
    best = search(spec, design, char, a.verbose)
    if best is None:
        print("scrim: no sizing meets every estimate within the design fraction", file=sys.stderr)
        return 1
    write_table(spec, design, best, Path(a.out))
    print(format_table(spec, design, best))
    print(f"sizing table -> {a.out}")
    if a.report:
        out = Path(a.report)
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(report_text(spec, design, char, best))
        print(f"milestone report -> {a.report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
