"""th_boot's independent second opinion on every datasheet figure (contract: scrim/crosscheck.py).

Plain ngspice decks written here, with their own stimulus and their own measurement (numpy on
`wrdata` output); shared with the datasheet are only the kit's library line (Point.lib_lines) and
the DUT netlist (a flat .subckt th_boot, instanced in the pin order of its own .subckt line).
Nothing here imports or copies the datasheet's bench templates or post-processing.

Common to every deck (and why):
- `.option gmin=1e-15`: the spec's gmin_leakage. Droop and sleep power are femtoampere figures
  and ngspice's default gmin (1e-12 S) would add picoamperes to every junction; the other
  figures do not move with it (1e-15 S x 1 V for 20 ns on 0.5 pF is 4e-11 V).
- `.option method=gear maxord=2`: second-order gear (BDF2), second order like the trapezoidal
  rule. Tried on the extracted netlist at tt: at reltol 1e-6 (tmax 50 ps) gear and trap agree
  (step-up settling residue 1.755e-7 / 1.757e-7 V; the holdb spike at a track edge 2.2552 V both),
  at reltol 1e-4 trap read the residue 63 % high (2.87e-7 V) where gear read it 6 % low: gear
  is the one that stays near the converged answer when the step grows.
- `.option reltol=1e-5`: a hundred times tighter than ngspice's default. The figures of this cell
  are small differences of large node voltages (pedestal mV, settling residue sub-uV, feedthrough
  nV on ~1 V) and at the default the datasheet's own benches read the extracted pedestal 6 uV
  off, the Monte Carlo pedestal of one seed 7.6 uV off and the settling residue 14 % off their
  converged values (its benches rerun at 1e-5 agree with these decks within 0.3 uV).
- `.ic v(vhold)=<first level>`: the floating hold node has no DC level of its own in hold; the
  operating point is taken in hold (trk low) with the boost capacitor charged, and vhold starts
  at the first level the deck tracks.
- stimulus: trk and slp are 0..vdd logic with 1 ns linear edges (the spec); a track window is
  t_track between the 50 % points of trk's edges; sampling at f_sample where the figure depends
  on the operating rhythm.
- one ngspice per deck file, `set num_threads=1`, own folder, own .spiceinit (the kit's two
  lines: hsa compatibility, no model check).

Decks (the engine runs PVT points: each deck covers every input level the datasheet enumerates
and a figure that names no level is the worst of them):
- ron: one long track, vin moved to 0.3, 0.9, 1.5 V inside it; at each level a 1 uA step drawn from
  vhold, -1 uA before and +1 uA after; Ron = change of vin - vhold / 2 uA; ron_ratio = max/min.
- settling: vin_min tracked, vin steps to vin_max in the hold (step up), back (step down);
  |vhold - vin| at the start of each window's falling edge; reltol 1e-6. settling (the row's
  judged figure) is the larger of the two.
- pedestal: each of the datasheet's five levels (0.3..1.5 V in 0.3 V steps) tracked in two
  windows at f_sample (own order 1.5, 0.3, 1.2, 0.6, 0.9 V); held (mean 15..25 ns after the edge)
  minus tracked (edge start), signed; pedestal (the row's judged figure) is the level of largest
  magnitude, signed. mc: the same on the Monte Carlo section with mismatch, one ngspice per seed
  (setseed, mc_source): seeds 1..5, mean and sigma of the per-seed largest |pedestal|; mc_all:
  every seed of the spec (1..30), the largest |pedestal| over them, signed.
- hold: per sampled level (0.3, 1.5 V): vin steps to the other end 20 ns after the hold edge
  (feedthrough, away), droop over the next 1.98 us and the largest excursion over it
  (hold_window), vin steps back (feedthrough, back); feedthrough = dvhold / dvin of the larger
  step, signed.
- noise: C of the hold node from a 10 fC charge in hold; .noise in track (the boosted gate held
  at its transient level by a noiseless 1e8 ohm) of the hold island's charge (bottom plates of
  the hold capacitor weighted out), integrated to 1000 x its -3 dB point; ratio to sqrt(kT/C),
  and sqrt(kT/C) itself (ktc_noise) from that C.
- sfdr: 53-sample coherent record, input bin 24 (1.3585 MHz), 3 MHz sampling; held value
  averaged 15..35 ns after each hold edge; supply current from vdd's charge over the 53 periods,
  counted by a CCCS into a capacitor.
- sleep: the worst of sleep's DC power (trk low, high) and the power 160..260 ns after sleep is
  entered 11 ns after a hold edge; per source (vdd, vin, trk, slp) in .where.
- stress: the device list flattened here from the DUT netlist; every terminal pair's |V| at every
  instant (the spec row: no duration filter), the largest over two stimuli of its own: the
  operating states (tracks and holds at both ends of the input range, sleep entered from hold) and
  the sleep states (trk pulsing in sleep, slow and in a fast burst, wake-up with trk low, sleep
  entered from track, wake-up into track), as the datasheet's benches with its sleep_states bench
  cover them. The voltage a pair holds for 1 ns (sliding minimum; printed by the datasheet, judged
  by no row) is named in .where.
- area: no simulation: the bounding box of the layout's GDS (klayout.db) over its drawn layers,
  the substrate guard ring included (the select implants, grown past the ring by the GDS writer,
  and the boundary layer left out; both named in .where).
"""
import math
import re
import subprocess
from pathlib import Path

import numpy as np
import yaml

from scrim.crosscheck import Figure, Point  # noqa: F401  (Point: the engine's type)

HERE = Path(__file__).resolve().parent
SPEC = yaml.safe_load((HERE / "spec.yaml").read_text())
COND = SPEC["conditions"]
VMIN, VMAX = float(COND["vin_min"]), float(COND["vin_max"])
VMID = 0.5 * (VMIN + VMAX)
CLOAD = float(COND["c_load"])
FS = float(COND["f_sample"])
PERIOD = 1.0 / FS
TTRACK = float(COND["t_track"])
THOLDW = float(COND["t_hold_window"])
GMIN = float(COND["gmin_leakage"])
MC = COND["monte_carlo"]
EDGE = 1e-9                       # spec: trk/slp edges 1 ns
KB = 1.380649e-23
LEVELS = (VMIN, VMID, VMAX)       # Ron and per-level pedestal figures: vin min, mid, max
# the pedestal's input levels: the datasheet's pedestal bench steps vin_min..vin_max in four equal
# steps (its per_level vin: 0.3, 0.6, 0.9, 1.2, 1.5 V) and judges the largest magnitude over them;
# the judged figure is compared over the same levels
PED_LEVELS = tuple(float(v) for v in np.round(np.linspace(VMIN, VMAX, 5), 12))
MC_ALL_SEEDS = tuple(range(int(MC["first_seed"]), int(MC["first_seed"]) + int(MC["seeds"])))   # the spec's series
MC_SEEDS = MC_ALL_SEEDS[:5]       # mean and sigma: the first five (the short form's seeds too)
STRESS_HOLD = 1e-9                # the datasheet's printed stress_held (judged by no row): held >= 1 ns


# ------------------------------------------------------------------ netlist and ngspice plumbing

def subckt_pins(dut, name="th_boot"):
    """The pins of .subckt `name` in the DUT file, in the order of its .subckt line."""
    lines = _logical_lines(Path(dut).read_text())
    for ln in lines:
        tok = ln.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt" and tok[1].lower() == name:
            return [t.lower() for t in tok[2:] if "=" not in t]
    raise ValueError(f"no .subckt {name} in {dut}")


def _logical_lines(text):
    """SPICE lines with '+' continuations joined and comments dropped."""
    out = []
    for raw in text.splitlines():
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+") and out:
            out[-1] += " " + s[1:].strip()
        else:
            out.append(s)
    return out


FET_TERMS = ("d", "g", "s", "b")


def flatten(path, top="th_boot"):
    """The devices of .subckt `top` in a SPICE file, flattened through any subcircuit instances
    the file defines: [(name, model, {terminal: net}, {param: value})]. Fets (sky130_fd_pr__nfet_* / pfet_*, and
    M lines) have terminals d g s b; MIM and other two-terminal kit devices (capacitors, diodes,
    resistors: X or D lines, a third terminal of a kit resistor is its body) t1 t2 [b]. Nets are
    the top subckt's pin names or, for internal nets, their local name prefixed with the
    instance path ("xsub.net"). Parasitic R and C lines are not devices."""
    lines = _logical_lines(Path(path).read_text())
    subs, cur = {}, None
    for ln in lines:
        tok = ln.split()
        key = tok[0].lower()
        if key == ".subckt":
            cur = tok[1].lower()
            subs[cur] = ([t.lower() for t in tok[2:] if "=" not in t], [])
        elif key == ".ends":
            cur = None
        elif cur is not None:
            subs[cur][1].append(ln)
    if top not in subs:
        raise ValueError(f"no .subckt {top} in {path}")
    out = []

    def expand(sub, netmap, prefix):
        for ln in subs[sub][1]:
            tok = ln.split()
            head = []
            for t in tok:
                if "=" in t:
                    break
                head.append(t.lower())
            name, kind = head[0], head[0][0]

            def net(n):
                return netmap.get(n, prefix + n)
            if kind == "x":
                model, nets = head[-1], head[1:-1]
                if model in subs:
                    pins = subs[model][0]
                    expand(model, {p: net(n) for p, n in zip(pins, nets)}, prefix + name + ".")
                    continue
                if not model.startswith("sky130_fd_pr__"):
                    continue
                terms = FET_TERMS if re.search(r"__(n|p)fet", model) else ("t1", "t2", "b")
                out.append((prefix + name, model, {t: net(n) for t, n in zip(terms, nets)}, params_of(ln)))
            elif kind == "m":
                out.append((prefix + name, head[5], {t: net(n) for t, n in zip(FET_TERMS, head[1:5])}, params_of(ln)))
            elif kind == "d":
                out.append((prefix + name, head[3], {"t1": net(head[1]), "t2": net(head[2])}, params_of(ln)))

    expand(top, {p: p for p in subs[top][0]}, "")
    return out


def on_net(node, net):
    """Whether a (flattened) node belongs to net: the net itself or an extraction sub-node of it
    (Magic's extresist names them <net>.t<k> / <net>.n<k>)."""
    return node == net or re.fullmatch(re.escape(net) + r"\.[tn]\d+", node) is not None


PARAM = re.compile(r"(\w+)\s*=\s*('[^']*'|\S+)")
CAP_CORNER = {"cap_nom": 1.0, "cap_low": 0.89, "cap_high": 1.115}   # MIM area capacitance


def params_of(line):
    return {k.lower(): v.strip("'") for k, v in PARAM.findall(line)}


def mim_cap(params, cap="cap_nom"):
    """The area capacitance of a cap_mim_m3_1 instance (the kit: 2.0 fF/um2 x (W+0.15)(L+0.15),
    x the MIM corner's area factor), for the noise deck's bottom-plate weight only."""
    w, l = float(params.get("w", 0)), float(params.get("l", 0))
    m = float(params.get("mf", 1)) * float(params.get("m", 1))
    return 2.0e-15 * (w + 0.15) * (l + 0.15) * m * CAP_CORNER.get(cap, 1.0)


def _spiceinit(workdir):
    (Path(workdir) / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")


def run_deck(workdir, name, text):
    """Write `name`.cir into workdir and run ngspice in batch there; the ngspice log text.
    Raises RuntimeError when ngspice fails or reports a failed analysis."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    _spiceinit(workdir)
    (workdir / f"{name}.cir").write_text(text)
    p = subprocess.run(["ngspice", "-b", f"{name}.cir"], cwd=workdir, capture_output=True, text=True)
    log = p.stdout + p.stderr
    (workdir / f"{name}.log").write_text(log)
    bad = [ln for ln in log.splitlines() if re.search(r"(?i)timestep too small|singular matrix|"
                                                       r"simulation\(s\) aborted|error:", ln)]
    if p.returncode != 0 or bad:
        raise RuntimeError(f"ngspice {workdir / name}.cir: rc {p.returncode}; " + "; ".join(bad[:3]))
    return log


def read_wrdata(path):
    """{vector name: numpy array} of a wrdata file written with wr_singlescale and wr_vecnames."""
    with open(path) as f:
        names = f.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    return {n: data[:, k] for k, n in enumerate(names)}


def _num(x):
    return f"{x:.9g}"


def logic(transitions, vdd, start_high=False):
    """pwl text of a 0..vdd logic signal: transitions = [(t50, high)] at their 50 % points, each
    a 1 ns linear edge centred on t50."""
    lvl = vdd if start_high else 0.0
    pts = [(0.0, lvl)]
    for t50, high in transitions:
        new = vdd if high else 0.0
        pts += [(t50 - EDGE / 2, lvl), (t50 + EDGE / 2, new)]
        lvl = new
    return pwl(pts)


def pwl(pts):
    return "pwl(" + " ".join(f"{_num(t)} {_num(v)}" for t, v in pts) + ")"


def steps(first, moves, edge=EDGE):
    """pwl points of an input that starts at `first` and moves to level v at time t (start of a
    linear ramp of `edge`) for each (t, v) in moves."""
    pts = [(0.0, first)]
    lvl = first
    for t, v in moves:
        pts += [(t, lvl), (t + edge, v)]
        lvl = v
    return pts


def header(point, dut, title, vin_src, trk_src, slp_src, extra="", ic_vhold=None, mc=False,
           reltol=1e-5):
    """The deck's netlist part: library, DUT in its own pin order, ideal bench sources, the
    50 fF load, temperature and options (see the module docstring)."""
    pins = subckt_pins(dut)
    want = {"vin", "trk", "slp", "vhold", "vdd", "vss"}
    if set(pins) != want:
        raise ValueError(f"{dut}: th_boot pins {pins}, expected {sorted(want)}")
    lines = [f"* th_boot cross-check: {title} at {point.label()}",
             point.lib_lines().rstrip()]
    if mc:
        lines.append("* per-instance mismatch on top of the mc section's process draw")
        lines.append(".param MC_MM_SWITCH=1")
    lines += [f".include {Path(dut).resolve()}",
              f"X1 {' '.join(pins)} th_boot",
              f"Vdd vdd 0 {_num(point.vdd)}",
              "Vss vss 0 0",
              f"Vin vin 0 {vin_src}",
              f"Vtrk trk 0 {trk_src}",
              f"Vslp slp 0 {slp_src}",
              "* the comparator input the spec loads vhold with",
              f"Cload vhold 0 {_num(CLOAD)}",
              extra.rstrip(),
              f".temp {_num(point.temp)}",
              "* gmin: the spec's leakage setting (fA figures: droop, sleep); gear order 2: stays near the",
              "* converged answer as the step grows where trap overshoots; reltol: mV..nV differences of ~1 V",
              "* nodes (cells/th_boot/crosscheck.py, module docstring)",
              f".option gmin={_num(GMIN)} method=gear maxord=2 reltol={_num(reltol)}"]
    if ic_vhold is not None:
        lines.append(f".ic v(vhold)={_num(ic_vhold)}")
    return "\n".join(x for x in lines if x) + "\n"


def control(body):
    return (".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\nset numdgt=15\n"
            + body.rstrip() + "\n.endc\n.end\n")


def at(w, t, key="v(vhold)"):
    """A vector of a wrdata table, linearly interpolated at time(s) t."""
    return np.interp(t, w["time"], w[key])


def window_mean(w, t0, t1, key="v(vhold)"):
    """Time average of a vector over [t0, t1] (trapezoid on the simulator's own points plus the
    interpolated ends)."""
    t, y = w["time"], w[key]
    m = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[m], [t1]))
    yy = np.concatenate(([np.interp(t0, t, y)], y[m], [np.interp(t1, t, y)]))
    return float(np.trapezoid(yy, tt) / (t1 - t0))


# ------------------------------------------------------------------ track: settling (up, down)

def track_times(k, t_first=20e-9):
    """(rising 50 %, falling 50 %) of track window k at f_sample from t_first."""
    r = t_first + k * PERIOD
    return r, r + TTRACK


def settling_error(w, t_read):
    """Signed track error vhold - vin at t_read (the last instant of full track: the start of
    trk's falling edge). vin is an ideal source, so with no DC current through the switch vin is
    the value vhold settles to."""
    return float(at(w, t_read) - at(w, t_read, "v(vin)"))


SETTLING_RELTOL = 1e-6    # the residue is 1e-3 of the step or less: the step control's error
SETTLING_TMAX = 50e-12    # accumulates along the exponential (see _deck_settling)


def _deck_settling(point, dut, workdir, tmax=SETTLING_TMAX):
    """Window 0 tracks vin_min (vhold starts there); vin steps to vin_max 100 ns before window 1
    (step up) and back to vin_min 100 ns before window 2 (step down); each window's error is
    read at the start of its falling edge. Integration: reltol 1e-6 and 50 ps steps, because the
    residue is a 1e-3 remnant of the step: at ss/1.62 V/85 C (extracted) the step up reads
    0.860 mV at reltol 1e-3, 0.970 mV at 1e-5 and 0.988 mV at 1e-6 / 20 ps."""
    vdd = point.vdd
    tr = [track_times(k) for k in range(3)]
    trk = logic([(t, h) for r, f in tr for t, h in ((r, True), (f, False))], vdd)
    vin = pwl(steps(VMIN, [(tr[1][0] - 100e-9, VMAX), (tr[2][0] - 100e-9, VMIN)]))
    stop = tr[2][1] + 10e-9
    text = header(point, dut, "settling", vin, trk, "dc 0", ic_vhold=VMIN, reltol=SETTLING_RELTOL)
    text += control(f"tran 10p {_num(stop)} 0 {_num(tmax)}\nwrdata settling.txt v(vhold) v(vin) v(trk)")
    run_deck(workdir, "settling", text)
    w = read_wrdata(Path(workdir) / "settling.txt")
    up = settling_error(w, tr[1][1] - EDGE / 2)
    down = settling_error(w, tr[2][1] - EDGE / 2)
    worse = "up" if abs(up) >= abs(down) else "down"
    return {"settling": max(abs(up), abs(down)),
            "settling.where": f"the larger of the two steps: step {worse} (up {up:+.4g} V, down {down:+.4g} V)",
            "settling_up": abs(up), "settling_down": abs(down),
            "settling_up.where": f"vhold - vin = {up:+.4g} V at the end of the window after the "
                                 f"{VMIN:g}->{VMAX:g} V step",
            "settling_down.where": f"vhold - vin = {down:+.4g} V at the end of the window after the "
                                   f"{VMAX:g}->{VMIN:g} V step"}


# ------------------------------------------------------------------ pedestal (and the MC deck)

def pedestal_of(w, t_fall50, settle=(15e-9, 25e-9)):
    """Signed pedestal of the sample whose trk falling edge is centred on t_fall50: the held
    value (vhold averaged 15..25 ns after the edge's 50 % point: the hold node has settled within
    a few ns and droops by nanovolts) minus the tracked value (vhold at the start of the edge)."""
    tracked = float(at(w, t_fall50 - EDGE / 2))
    held = window_mean(w, t_fall50 + settle[0], t_fall50 + settle[1])
    return held - tracked


PED_ORDER = (PED_LEVELS[4], PED_LEVELS[0], PED_LEVELS[3], PED_LEVELS[1], PED_LEVELS[2])   # own order
# (the datasheet steps upward): every level after one far from it


def _pedestal_stimulus(vdd):
    """Each level of PED_ORDER tracked in two consecutive windows at f_sample (the first takes
    the level: no settling residue in the second, whose pedestal is read); vin moves 100 ns
    before the first window of a level. (trk pwl, vin pwl, [(level, falling 50 %)], stop)."""
    tr = [track_times(k) for k in range(2 * len(PED_ORDER))]
    trk = logic([(t, h) for r, f in tr for t, h in ((r, True), (f, False))], vdd)
    moves = [(tr[2 * i][0] - 100e-9, lv) for i, lv in enumerate(PED_ORDER) if i]
    vin = pwl(steps(PED_ORDER[0], moves))
    reads = [(lv, tr[2 * i + 1][1]) for i, lv in enumerate(PED_ORDER)]
    return trk, vin, reads, tr[-1][1] + 30e-9


def _ped_key(v):
    return f"pedestal_{v:g}"


def _deck_pedestal(point, dut, workdir):
    trk, vin, reads, stop = _pedestal_stimulus(point.vdd)
    text = header(point, dut, "pedestal", vin, trk, "dc 0", ic_vhold=PED_ORDER[0])
    text += control(f"tran 10p {_num(stop)} 0 0.2n\nwrdata pedestal.txt v(vhold) v(vin) v(trk)")
    run_deck(workdir, "pedestal", text)
    w = read_wrdata(Path(workdir) / "pedestal.txt")
    out = {}
    for lv, tf in reads:
        out[_ped_key(lv)] = pedestal_of(w, tf)
        out[_ped_key(lv) + ".where"] = (f"vin {lv:g} V, second of two samples, held (15..25 ns after the "
                                        f"edge) minus tracked (edge start)")
    peds = {lv: out[_ped_key(lv)] for lv, _ in reads}
    lv = worst_level(peds)
    out["pedestal"] = peds[lv]
    out["pedestal.where"] = (f"vin {lv:g} V, the largest magnitude over " + ", ".join(
        f"{v:g} V {peds[v] * 1e3:+.4f} mV" for v in sorted(peds)))
    return out


def worst_level(peds):
    """The level whose pedestal has the largest magnitude ({level: signed pedestal})."""
    return max(sorted(peds), key=lambda v: abs(peds[v]))


# ------------------------------------------------------------------ Ron in track

# A drawn from vhold: 3..8 mV across the switch. Ron moves with the sign of the current by
# |V|/(2 Vov) (tried: +-5 uA read 3929 / 4041 ohm at vin_max on the extracted netlist), so the
# step is kept small enough for that to stay under 0.2 %
RON_I = 1e-6
RON_LEVEL = 300e-9        # time at each level in the one track (the datasheet: Ron in one long track)
RON_T = (200e-9, 290e-9)  # into a level: current on at the first, read at the second
RON_START = 20e-9         # the track starts here and lasts to the end of the deck


def ron_of(w, t_on, t_read, i_test=None):
    """Ron from a current step drawn out of vhold in track: the change of vin - vhold from just
    before the step (t_on) to t_read divided by the step."""
    i_test = RON_I if i_test is None else i_test
    d0 = at(w, t_on, "v(vin)") - at(w, t_on)
    d1 = at(w, t_read, "v(vin)") - at(w, t_read)
    return float((d1 - d0) / i_test)


def _deck_ron(point, dut, workdir):
    """Ron in track as the datasheet defines it: one long track (entered once, the boost
    capacitor's bottom plate following vin from then on), vin moved from level to level inside
    it (vin_min, mid, max, RON_LEVEL each, 1 ns moves). At each level, once the move has settled
    (>= 15 tau of the track pole at every corner), a RON_I step is drawn out of vhold at RON_T[0]
    and read at RON_T[1]. (A track entered from hold at each level, as the sampling windows are,
    reads up to 1.2 % higher at vin_max: the bottom plate's step from vss leaves the boosted gate
    ~11 mV lower; that is the settling rows' business, not Ron's.) The drift of vin - vhold over
    the 90 ns before the step (no current) goes to .where: it bounds what is left of the move."""
    vdd = point.vdd
    starts = [RON_START + k * RON_LEVEL for k in range(len(LEVELS))]
    stop = starts[-1] + RON_LEVEL
    trk = logic([(RON_START, True)], vdd)
    vin = pwl(steps(LEVELS[0], [(starts[k], lv) for k, lv in enumerate(LEVELS) if k]))
    # -RON_I before the step, +RON_I after: the chord through zero current, as Ron's small-signal
    # value is (the switch's resistance moves with the current's sign: a 0 -> +RON_I step reads
    # it at +RON_I/2, 1.4 % high at ss/1.62 V/85 C)
    ipts = [(0.0, 0.0)]
    for r in starts:
        ipts += [(r + RON_T[0] - 100e-9, 0.0), (r + RON_T[0] - 100e-9 + 0.1e-9, -RON_I),
                 (r + RON_T[0], -RON_I), (r + RON_T[0] + 0.2e-9, RON_I), (r + RON_T[1] + 1e-9, RON_I),
                 (r + RON_T[1] + 1.1e-9, 0.0)]
    extra = f"* bench: test current drawn from vhold late at each level\nItest vhold 0 {pwl(ipts)}\n"
    text = header(point, dut, "ron", vin, trk, "dc 0", extra=extra, ic_vhold=LEVELS[0])
    text += control(f"tran 10p {_num(stop)} 0 0.5n\nwrdata ron.txt v(vhold) v(vin)")
    run_deck(workdir, "ron", text)
    w = read_wrdata(Path(workdir) / "ron.txt")
    out = {}
    for r, lv in zip(starts, LEVELS):
        out[f"ron_{lv:g}"] = ron_of(w, r + RON_T[0], r + RON_T[1], 2 * RON_I)
        drift = ron_of(w, r + RON_T[0] - 90e-9, r + RON_T[0]) * RON_I
        out[f"ron_{lv:g}.where"] = (f"vin {lv:g} V in one track from {RON_START * 1e9:g} ns, "
                                    f"-{RON_I * 1e6:g} to +{RON_I * 1e6:g} uA at {(r + RON_T[0]) * 1e9:g} ns; vin - vhold drifted "
                                    f"{drift * 1e6:+.3g} uV in the 90 ns before")
    vals = [out[f"ron_{lv:g}"] for lv in LEVELS]
    out["ron_ratio"] = max(vals) / min(vals)
    out["ron_ratio.where"] = f"over vin {', '.join(f'{v:g}' for v in LEVELS)} V"
    return out


# ------------------------------------------------------------------ hold: droop and feedthrough

FT_READ = 5e-9        # spec row feedthrough: vhold read 5 ns after the step's end
FT_SETTLE = 20e-9     # spec: the step starts at hold edge + 20 ns (held value settled)


def levels_from(point, key, default):
    """The input levels a deck runs at: the point's condition `key` when it names one (the
    datasheet's worst point), else `default` (all the datasheet enumerates)."""
    c = dict(point.cond)
    return (float(c[key]),) if key in c else tuple(default)


def step_ratio(w, t_start, t_end_edge, read=FT_READ):
    """(dvhold, dvin) of an input step in hold: vhold averaged over the 2 ns before the step's
    start against vhold averaged over +-1 ns around `read` after its end; vin likewise."""
    a = window_mean(w, t_start - 2e-9, t_start)
    b = window_mean(w, t_end_edge + read - 1e-9, t_end_edge + read + 1e-9)
    va = at(w, t_start, "v(vin)")
    vb = at(w, t_end_edge + read, "v(vin)")
    return b - a, float(vb - va)


def _hold_one(point, dut, workdir, v0):
    """One sample of v0 (vhold starts there), then in the hold: vin steps to the other end of
    its range FT_SETTLE after the hold edge (feedthrough, away), the droop is read from 20 ns
    after that step over the rest of the spec's 2 us window (1.98 us: the window less the 20 ns
    the held value needs) with the largest excursion over it (hold_window), then vin steps back
    (feedthrough, back)."""
    vdd, v1 = point.vdd, VMIN + VMAX - v0
    r, f = track_times(0)
    te = f + EDGE / 2                         # hold edge's end
    t1 = te + FT_SETTLE
    d0, d1 = t1 + EDGE + 20e-9, t1 + EDGE + 20e-9 + THOLDW - 20e-9
    t2 = d1 + 10e-9
    trk = logic([(r, True), (f, False)], vdd)
    vin = pwl(steps(v0, [(t1, v1), (t2, v0)]))
    stop = t2 + EDGE + FT_READ + 10e-9
    text = header(point, dut, f"droop and feedthrough from {v0:g} V", vin, trk, "dc 0", ic_vhold=v0)
    name = f"hold_{v0:g}"
    text += control(f"tran 10p {_num(stop)} 0 1n\nwrdata {name}.txt v(vhold) v(vin)")
    run_deck(workdir, name, text)
    w = read_wrdata(Path(workdir) / f"{name}.txt")
    steps_ = [step_ratio(w, t1, t1 + EDGE), step_ratio(w, t2, t2 + EDGE)]
    ft = [dv / dvin for dv, dvin in steps_]
    droop = window_mean(w, d1 - 1e-9, d1 + 1e-9) - window_mean(w, d0 - 1e-9, d0 + 1e-9)
    return {"ft": ft, "droop": droop, "hold_window": hold_excursion(w, d0, d1), "w": w}


def hold_excursion(w, t0, t1):
    """(largest |vhold(t) - vhold(t0)| over [t0, t1], its time): every simulator point inside
    and the interpolated ends, against the instant t0 itself (the spec row's vhold(t_hold))."""
    t, v = w["time"], w["v(vhold)"]
    m = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[m], [t1]))
    dv = np.abs(np.concatenate(([at(w, t0)], v[m], [at(w, t1)])) - at(w, t0))
    k = int(np.argmax(dv))
    return float(dv[k]), float(tt[k])


def _deck_hold(point, dut, workdir):
    res = {v0: _hold_one(point, dut, workdir, v0) for v0 in levels_from(point, "vin_from", (VMIN, VMAX))}
    v_ft, k_ft = max(((v0, k) for v0 in res for k in (0, 1)), key=lambda vk: abs(res[vk[0]]["ft"][vk[1]]))
    v_dr = max(res, key=lambda v0: abs(res[v0]["droop"]))
    v_hw = max(res, key=lambda v0: res[v0]["hold_window"][0])
    ft = res[v_ft]["ft"][k_ft]
    return {"hold_window": res[v_hw]["hold_window"][0],
            "hold_window.where": (f"sampled {v_hw:g} V, largest |vhold - vhold(t0)| at "
                                  f"{res[v_hw]['hold_window'][1] * 1e9:.1f} ns over the window; all: "
                                  + ", ".join(f"from {v0:g}: {r['hold_window'][0]:.4g} V" for v0, r in res.items())),
            "feedthrough": ft,
            "feedthrough.where": (f"sampled {v_ft:g} V, step {'away' if k_ft == 0 else 'back'}; all: "
                                  + ", ".join(f"from {v0:g}: away {r['ft'][0]:+.3g} back {r['ft'][1]:+.3g}"
                                              for v0, r in res.items())),
            "droop": abs(res[v_dr]["droop"]),
            "droop.where": (f"sampled {v_dr:g} V, vin at {VMIN + VMAX - v_dr:g} V in the hold; signed: "
                            + ", ".join(f"from {v0:g}: {r['droop']:+.4g} V" for v0, r in res.items()))}


# ------------------------------------------------------------------ sampled noise

Q_I, Q_T = 2e-6, 5e-9         # charge injected into vhold in hold: 10 fC, ~19 mV on 0.5 pF
NOISE_SWEEP = (1e3, 1e13)     # Hz: the .noise sweep
NOISE_K = 1000.0              # integrated to NOISE_K x the island spectrum's -3 dB frequency
NOISE_RBIAS = 1e8             # noiseless bias resistor on the boosted gate for .op/.noise


def island_weights(devices, c_hold, cap="cap_nom", hold="vhold"):
    """{bottom-plate node: C/c_hold} of the MIM capacitors on the hold net whose other plate is
    not a pin. The sampled value is the charge of the hold island (vhold and the capacitors' top
    plates) over its capacitance: when the switch opens, what a wiring resistance in the bottom
    plate's path to vss puts across the plates (on the extracted netlist a shelf of noise from
    ~1 GHz to ~100 GHz at vhold) moves no charge onto the island. The noise output is therefore
    v(vhold) - sum(weight x v(bottom plate)), the island charge's voltage (integrate_noise). On
    the schematic the plate is on vss: no term."""
    pins = {"vin", "trk", "slp", "vhold", "vdd", "vss"}
    out = {}
    for name, model, terms, params in devices:
        if "cap_mim" not in model:
            continue
        nets = [terms.get("t1"), terms.get("t2")]
        for a, b in (nets, nets[::-1]):
            if a and b and on_net(a, hold) and not on_net(b, hold) and b not in pins:
                out[b] = out.get(b, 0.0) + mim_cap(params, cap) / c_hold
    return out


def integrate_noise(f, psd, k=NOISE_K):
    """(rms, f3dB) of the island noise PSD (V^2/Hz over f): integrated from the sweep's start to
    k x its -3 dB frequency (where it first falls to half its low-frequency plateau). Charge
    reaches the island only through the switch, so its spectrum is the sampling pole's one-pole
    spectrum (1000 x the pole keeps 99.94 % of its power) until, far above it, the residual of
    the bottom-plate weighting (flat from ~100 GHz on the extracted netlist, where wiring
    resistance splits the island's own capacitance) takes over; that residual is not charge."""
    f, psd = np.asarray(f, float), np.asarray(psd, float)
    plateau = psd[0]
    i = int(np.argmax(psd < plateau / 2))
    if i == 0 or psd[i] >= plateau / 2:
        raise ValueError("the noise spectrum never falls to half its plateau")
    f3 = math.exp(np.interp(math.log(plateau / 2), [math.log(psd[i]), math.log(psd[i - 1])],
                            [math.log(f[i]), math.log(f[i - 1])]))
    fmax = min(k * f3, f[-1])
    m = f < fmax
    ff = np.concatenate((f[m], [fmax]))
    pp = np.concatenate((psd[m], [math.exp(np.interp(math.log(fmax), np.log(f), np.log(psd)))]))
    return math.sqrt(float(np.trapezoid(pp, ff))), f3


def charge_capacitance(w, t_on, t_off, q, settle=10e-9):
    """C of the hold node from a charge q injected in hold between t_on and t_off: q over the
    change of vhold (2 ns means before the injection and `settle` after it)."""
    a = window_mean(w, t_on - 2e-9, t_on)
    b = window_mean(w, t_off + settle, t_off + settle + 2e-9)
    return q / (b - a)


def _noise_one(point, dut, workdir, v):
    vdd = point.vdd
    r, f = track_times(0)
    te = f + EDGE / 2
    tq = te + 20e-9
    trk = logic([(r, True), (f, False)], vdd)
    ipts = [(0.0, 0.0), (tq, 0.0), (tq + 0.1e-9, Q_I), (tq + Q_T, Q_I), (tq + Q_T + 0.1e-9, 0.0)]
    q = Q_I * Q_T                              # trapezoid area of the pulse (0.1 ns ramps)
    extra = f"* bench: charge into vhold in the hold\nIq 0 vhold {pwl(ipts)}\n"
    stop = tq + Q_T + 20e-9
    text = header(point, dut, f"noise (transient part) at vin {v:g} V", f"dc {_num(v)}", trk, "dc 0",
                  extra=extra, ic_vhold=v)
    name = f"noise_tran_{v:g}"
    text += control(f"tran 10p {_num(stop)} 0 0.2n\nwrdata {name}.txt v(vhold) v(x1.gb)")
    run_deck(workdir, name, text)
    w = read_wrdata(Path(workdir) / f"{name}.txt")
    c_hold = charge_capacitance(w, tq, tq + Q_T + 0.1e-9, q)
    vgb = float(at(w, f - EDGE / 2, "v(x1.gb)"))
    # .noise in track: trk at vdd; the boosted gate's DC level from the transient on a
    # noiseless bias resistor (a capacitor has no DC level; 1e8 ohm is open above ~200 kHz)
    wts = island_weights(flatten(dut), c_hold, point.cap)
    extra = (f"* bench: DC level of the boosted gate ({vgb:.6g} V at the end of a track window)\n"
             f"Rgb x1.gb gbias {NOISE_RBIAS:g} noisy=0\nVgb gbias 0 {_num(vgb)}\n")
    out = "v(vhold)"
    if wts:
        expr = " + ".join(f"{_num(k)} * v(x1.{n})" for n, k in wts.items())
        extra += f"* bench: the hold island's bottom plates, weighted (island_weights)\nBisl wisl 0 V = {expr}\n"
        out = "v(vhold, wisl)"
    text = header(point, dut, f"noise (.noise part) at vin {v:g} V", f"dc {_num(v)} ac 1",
                  f"dc {_num(vdd)}", "dc 0", extra=extra)
    name = f"noise_ac_{v:g}"
    text += control(f"noise {out} vin dec 40 {NOISE_SWEEP[0]:g} {NOISE_SWEEP[1]:g}\nsetplot noise1\n"
                    f"wrdata {name}.txt onoise_spectrum")
    run_deck(workdir, name, text)
    sp = read_wrdata(Path(workdir) / f"{name}.txt")
    fcol = [k for k in sp if k != "onoise_spectrum"][0]
    rms, f3 = integrate_noise(sp[fcol], sp["onoise_spectrum"] ** 2)
    ktc = ktc_noise(c_hold, point.temp)
    return {"noise": rms, "noise_ratio": rms / ktc, "ktc_noise": ktc, "c_hold": c_hold, "vgb": vgb,
            "weights": wts, "f3": f3}


def ktc_noise(c, temp_c):
    """sqrt(kT/C) in V rms of a capacitance c (F) at temp_c (degC)."""
    return math.sqrt(KB * (temp_c + 273.15) / c)


def _deck_noise(point, dut, workdir):
    """noise and noise_ratio: the largest over vin_min and vin_max; c_hold: the smallest, and
    ktc_noise, sqrt(kT/C) of that C (the largest)."""
    res = {v: _noise_one(point, dut, workdir, v) for v in levels_from(point, "vin", (VMIN, VMAX))}

    def where(v):
        r = res[v]
        wt = ", ".join(f"{n} x {k:.4f}" for n, k in r["weights"].items()) or "none"
        return (f"vin {v:g} V: island noise over {NOISE_SWEEP[0]:g} Hz..{NOISE_K:g} x {r['f3']:.3g} Hz "
                f"(bottom plates: {wt}), C = {r['c_hold'] * 1e15:.2f} fF by charge in hold, gb "
                f"{r['vgb']:.4g} V; all: " + ", ".join(f"{u:g} V {x['noise'] * 1e6:.2f} uV ratio "
                                                    f"{x['noise_ratio']:.4f}" for u, x in res.items()))
    vn = max(res, key=lambda v: res[v]["noise"])
    vr = max(res, key=lambda v: res[v]["noise_ratio"])
    vc = min(res, key=lambda v: res[v]["c_hold"])
    return {"ktc_noise": res[vc]["ktc_noise"],
            "ktc_noise.where": (f"sqrt(kT/C) at {point.temp:g} C of the smallest C by charge in hold: "
                                + ", ".join(f"vin {v:g} V {x['c_hold'] * 1e15:.2f} fF {x['ktc_noise'] * 1e6:.3f} uV"
                                            for v, x in res.items())),
            "noise": res[vn]["noise"], "noise.where": where(vn),
            "noise_ratio": res[vr]["noise_ratio"], "noise_ratio.where": where(vr),
            "c_hold": res[vc]["c_hold"], "c_hold.where": where(vc)}


# ------------------------------------------------------------------ SFDR and supply current

SFDR_N, SFDR_BIN = 53, 24     # own coherent record: 53 samples (prime), 24 cycles: f_in =
                              # 24/53 f_sample = 1.3585 MHz (the datasheet's 29/64 = 1.3594 MHz)
SFDR_WARM = 2                 # samples before the record
SFDR_PHASE = 17.0             # degrees, the sine's phase at t = 0
HELD = (15e-9, 35e-9)         # a held sample: vhold averaged over this span after the hold edge


def sfdr_db(x, carrier):
    """SFDR in dB of a coherently sampled record x whose input sits on bin `carrier`: carrier
    power over the largest other bin, DC left out (no window: the record holds whole cycles)."""
    p = np.abs(np.fft.rfft(np.asarray(x, float))) ** 2
    spurs = np.delete(p[1:], carrier - 1)
    return float(10 * np.log10(p[carrier] / spurs.max())), int(np.arange(1, len(p))[np.arange(1, len(p)) != carrier][spurs.argmax()])


QDD_C = 1e-11


def supply_from_charge(w, t_a, t_b, c=QDD_C):
    """Average current vdd delivers over [t_a, t_b] from the charge accumulator v(qdd)."""
    return float(-(at(w, t_b, "v(qdd)") - at(w, t_a, "v(qdd)")) * c / (t_b - t_a))


def _deck_sfdr(point, dut, workdir):
    vdd = point.vdd
    n = SFDR_WARM + SFDR_N
    tr = [track_times(k) for k in range(n)]
    trk = logic([(t, h) for r, f in tr for t, h in ((r, True), (f, False))], vdd)
    fin = SFDR_BIN / SFDR_N * FS
    vin = f"sin({_num(VMID)} {_num((VMAX - VMIN) / 2)} {fin:.12g} 0 0 {SFDR_PHASE:g})"
    t_a = tr[SFDR_WARM][0] - 10e-9
    t_b = t_a + SFDR_N * PERIOD
    stop = max(tr[-1][1] + HELD[1] + 1e-9, t_b + 1e-9)
    v0 = VMID + (VMAX - VMIN) / 2 * math.sin(math.radians(SFDR_PHASE))
    # the vdd charge counted by the simulator itself: a CCCS copies vdd's current into an ideal
    # capacitor (1 V per 10 pC), integrated by the same rule as every charge of the circuit; the
    # trapezoid of sampled gear currents misses part of the switching charge (see the report)
    extra = (f"* bench: vdd charge accumulator, v(qdd) = -(charge delivered) / {QDD_C:g} F\n"
             f"Fqdd 0 qdd Vdd 1\nCqdd qdd 0 {QDD_C:g}\nRqdd qdd 0 1e15\n")
    text = header(point, dut, "SFDR and supply current", vin, trk, "dc 0", extra=extra, ic_vhold=v0)
    text += control(f"tran 10p {_num(stop)} 0 1n\nwrdata sfdr.txt v(vhold) v(vin) v(qdd)")
    run_deck(workdir, "sfdr", text)
    w = read_wrdata(Path(workdir) / "sfdr.txt")
    x = [window_mean(w, f + HELD[0], f + HELD[1]) for r, f in tr[SFDR_WARM:]]
    sf, spur = sfdr_db(x, SFDR_BIN)
    idd = supply_from_charge(w, t_a, t_b)
    return {"sfdr": sf, "sfdr.where": f"{SFDR_N}-point record, input bin {SFDR_BIN} ({fin / 1e6:.4f} MHz), "
                                      f"largest spur bin {spur}",
            "supply_current": idd,
            "supply_current.where": f"vdd charge over the {SFDR_N} sampling periods of the SFDR record / their time"}


# ------------------------------------------------------------------ sleep power

SOURCES = ("vdd", "vin", "trk", "slp")     # every supply and input pin (vss is the reference)
BRANCH = {"vdd": "i(vdd)", "vin": "i(vin)", "trk": "i(vtrk)", "slp": "i(vslp)"}   # header()'s sources


def source_power(w, t0, t1, src):
    """Average power delivered into the cell by the ideal source of pin src over [t0, t1]:
    -v x i (ngspice's branch current flows into the source's + terminal)."""
    t = w["time"]
    m = (t >= t0) & (t <= t1)
    p = -w[f"v({src})"][m] * w[BRANCH[src]][m]
    return float(np.trapezoid(p, t[m]) / (t[m][-1] - t[m][0]))


SLEEP_ENTRY = 11e-9              # slp's 50 % point after the hold edge's (the spec's tails: 10 ns)
SLEEP_WINDOW = (160e-9, 260e-9)  # the tail's reading window after slp's 50 % point


def _sleep_tail(point, dut, workdir, v):
    """Sleep entered SLEEP_ENTRY after a hold edge (one sample of v before), trk low after: power
    per source over SLEEP_WINDOW after slp rises."""
    vdd = point.vdd
    r, f = track_times(0)
    ts = f + SLEEP_ENTRY
    trk = logic([(r, True), (f, False)], vdd)
    slp = logic([(ts, True)], vdd)
    name = f"sleep_tail_{v:g}"
    text = header(point, dut, f"sleep entry at vin {v:g} V", f"dc {_num(v)}", trk, slp, ic_vhold=v)
    text += control(f"tran 10p {_num(ts + SLEEP_WINDOW[1] + 1e-9)} 0 1n\nwrdata {name}.txt "
                    + " ".join(f"v({s}) {BRANCH[s]}" for s in SOURCES))
    run_deck(workdir, name, text)
    w = read_wrdata(Path(workdir) / f"{name}.txt")
    return {s: source_power(w, ts + SLEEP_WINDOW[0], ts + SLEEP_WINDOW[1], s) for s in SOURCES}


def _sleep_dc(point, dut, workdir, v, trk_high):
    """Sleep's DC power with trk low or high: a transient that starts in sleep (its operating
    point is the sleep state's, vhold held at v by .ic while it is solved), read over its first
    10 ns after 1 ns: no capacitor current flows at an operating point."""
    vdd = point.vdd
    name = f"sleep_dc_{v:g}_{'trkhigh' if trk_high else 'trklow'}"
    text = header(point, dut, f"sleep DC at vin {v:g} V, trk {'high' if trk_high else 'low'}",
                  f"dc {_num(v)}", f"dc {_num(vdd if trk_high else 0.0)}", f"dc {_num(vdd)}", ic_vhold=v)
    text += control(f"tran 10p 12n 0 0.5n\nwrdata {name}.txt " + " ".join(f"v({s}) {BRANCH[s]}" for s in SOURCES))
    run_deck(workdir, name, text)
    w = read_wrdata(Path(workdir) / f"{name}.txt")
    return {s: source_power(w, 1e-9, 11e-9, s) for s in SOURCES}


def _deck_sleep(point, dut, workdir):
    cases = {}
    for v in levels_from(point, "vin", (VMIN, VMAX)):
        cases[f"vin {v:g} V, DC, trk low"] = _sleep_dc(point, dut, workdir, v, False)
        cases[f"vin {v:g} V, DC, trk high"] = _sleep_dc(point, dut, workdir, v, True)
        cases[f"vin {v:g} V, {SLEEP_WINDOW[0] * 1e9:g}..{SLEEP_WINDOW[1] * 1e9:g} ns after entering "
              f"sleep {SLEEP_ENTRY * 1e9:g} ns after a hold edge"] = _sleep_tail(point, dut, workdir, v)
    tot = {k: sum(p.values()) for k, p in cases.items()}
    worst = max(tot, key=tot.get)
    where = (f"{worst}: " + ", ".join(f"{s} {cases[worst][s]:.3g} W" for s in SOURCES)
             + "; totals: " + ", ".join(f"{k}: {t:.3g} W" for k, t in tot.items()))
    return {"sleep_power": tot[worst], "sleep_power.where": where}


# ------------------------------------------------------------------ stress: every instant (and held >= 1 ns)

def pairs_of(devices):
    """[(device, (term_a, term_b), (net_a, net_b))]: every terminal pair of every device whose
    two nets differ (a pair on one net sees no voltage)."""
    out = []
    for name, model, terms, params in devices:
        ts = list(terms)
        for i in range(len(ts)):
            for j in range(i + 1, len(ts)):
                a, b = terms[ts[i]], terms[ts[j]]
                if a != b:
                    out.append((name, (ts[i], ts[j]), (a, b)))
    return out


def sliding_min(x, n):
    """min of x over every window of n consecutive samples (len(x) - n + 1 values; van Herk /
    Gil-Werman: a running minimum forward within blocks of n and backward within blocks, the
    window's minimum is the smaller of the backward value at its start and the forward value at
    its end)."""
    x = np.asarray(x, float)
    m = len(x)
    if n <= 1:
        return x.copy()
    if n > m:
        return np.array([])
    pad = (-m) % n
    xp = np.concatenate((x, np.full(pad, np.inf))).reshape(-1, n)
    fwd = np.minimum.accumulate(xp, axis=1).ravel()
    bwd = np.minimum.accumulate(xp[:, ::-1], axis=1)[:, ::-1].ravel()
    return np.minimum(bwd[: m - n + 1], fwd[n - 1: m])


def held_peak(t, v, hold=STRESS_HOLD, dt=5e-12):
    """(held, t_held, peak, t_peak) of a voltage magnitude v(t): held is the largest value v
    stays at or above for `hold` (the running minimum over every hold-long window of v, linearly
    interpolated on a dt grid, maximised over the windows; t_held the window's start), peak the
    largest sample."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    k = int(np.argmax(v))
    grid = np.arange(t[0], t[-1], dt)
    n = int(round(hold / dt)) + 1
    mins = sliding_min(np.interp(grid, t, v), n)
    if not len(mins):
        return float("nan"), float("nan"), float(v[k]), float(t[k])
    j = int(np.argmax(mins))
    return float(mins[j]), float(grid[j]), float(v[k]), float(t[k])


def node_vector(net):
    """The ngspice vector of a flattened DUT net: pins are the bench's nets, the rest x1.<net>."""
    return f"v({net})" if net in ("vin", "trk", "slp", "vhold", "vdd", "vss") else f"v(x1.{net})"


def worst_stress(w, pairs):
    """{"held": (value, device, terms, nets, t), "peak": (...)} over every pair."""
    best = {"held": None, "peak": None}
    t = w["time"]
    for dev, terms, nets in pairs:
        va = w[node_vector(nets[0])] if nets[0] != "0" else 0.0 * t
        vb = w[node_vector(nets[1])] if nets[1] != "0" else 0.0 * t
        held, th, peak, tp = held_peak(t, np.abs(va - vb))
        if best["held"] is None or held > best["held"][0]:
            best["held"] = (held, dev, terms, nets, th)
        if best["peak"] is None or peak > best["peak"][0]:
            best["peak"] = (peak, dev, terms, nets, tp)
    return best


STRESS_BURST = 3                  # trk pulses of the 25 MHz burst in sleep


def _stress_stimulus(vdd, extra=False):
    """(trk, slp, vin, stop) of the stress deck, 1 ns edges throughout.
    extra=False, the states the datasheet's transients pass through: 100 ns of hold from the
    operating point (the first track edge after it), track at vin_min, hold with vin moved to
    vin_max, track at vin_max (the highest boost), hold with vin moved to vin_min, track at
    vin_min, then sleep entered 11 ns after the hold edge with trk static low for 261 ns.
    extra=True, the sleep states: trk high for 100 ns and then a burst of STRESS_BURST pulses at
    25 MHz while asleep, wake-up (trk low) and a track window, sleep entered from track (slp
    rising while trk is high), wake-up into track; each group of trk edges in sleep is followed
    by 200 ns of sleep (the NOR's n2 stays lifted ~100 ns after a trk fall in sleep)."""
    P = 200e-9                                   # this deck's rhythm: track + 150 ns of hold
    tr = [(100e-9 + k * P, 100e-9 + k * P + TTRACK) for k in range(3)]
    trk_t = [x for r, f in tr for x in ((r, True), (f, False))]
    ts = tr[-1][1] + SLEEP_ENTRY                  # sleep from hold
    vin = pwl(steps(VMIN, [(tr[0][1] + 50e-9, VMAX), (tr[1][1] + 50e-9, VMIN)]))
    if not extra:
        return logic(trk_t, vdd), logic([(ts, True)], vdd), vin, ts + 261e-9
    tr = tr[:1]                                  # one sample, then the sleep states
    trk_t = [(tr[0][0], True), (tr[0][1], False)]
    ts = tr[0][1] + SLEEP_ENTRY
    trk_t += [(ts + 100e-9, True), (ts + 200e-9, False)]      # trk toggles in sleep
    for k in range(STRESS_BURST):                              # and faster: 25 MHz, half high
        trk_t += [(ts + 400e-9 + k * 40e-9, True), (ts + 420e-9 + k * 40e-9, False)]
    tw = ts + 420e-9 + (STRESS_BURST - 1) * 40e-9 + 200e-9     # wake-up
    r3 = tw + 50e-9
    trk_t += [(r3, True), (r3 + TTRACK, False)]
    r4 = r3 + P                                                # sleep entered from track
    ts2 = r4 + 30e-9
    trk_t += [(r4, True)]
    tw2 = ts2 + 150e-9                                         # wake-up into track
    trk_t += [(tw2 + 30e-9, False)]
    slp = logic([(ts, True), (tw, False), (ts2, True), (tw2, False)], vdd)
    return logic(trk_t, vdd), slp, pwl([(0.0, VMIN)]), tw2 + 100e-9


def _stress_run(point, dut, workdir, pairs, extra, tmax):
    nets = sorted({n for _, _, ns in pairs for n in ns if n != "0"})
    trk, slp, vin, stop = _stress_stimulus(point.vdd, extra)
    name = "stress_extra" if extra else "stress"
    text = header(point, dut, "stress" + (" (sleep states)" if extra else ""),
                  vin, trk, slp, ic_vhold=VMIN)
    text += control(f"tran 10p {_num(stop)} 0 {_num(tmax)}\nwrdata {name}.txt "
                    + " ".join(node_vector(n) for n in nets))
    run_deck(workdir, name, text)
    return worst_stress(read_wrdata(Path(workdir) / f"{name}.txt"), pairs)


def _stress_where(x):
    val, dev, terms, nets_, tt = x
    return f"{dev} {terms[0]}-{terms[1]} ({nets_[0]} to {nets_[1]}) at {tt * 1e9:.2f} ns"


def _deck_stress(point, dut, workdir, tmax=20e-12):
    """tmax 20 ps: the holdb spike at a track edge is ~0.3 ns wide; its peak moves by 1 mV from
    20 ps / reltol 1e-5 to 2 ps / 1e-6 (gear and trap alike), while 100 ps at reltol 1e-3 reads
    it 136 mV low (tt, schematic). Both stimuli at every point; the figure is the larger
    instantaneous peak, its stimulus, device, pair and time in .where with the other stimulus's
    peak and the largest voltage held for 1 ns."""
    pairs = pairs_of(flatten(dut))
    got = {"operating states": _stress_run(point, dut, workdir, pairs, False, tmax),
           "sleep states": _stress_run(point, dut, workdir, pairs, True, tmax)}
    worst = max(got, key=lambda k: got[k]["peak"][0])
    other = next(k for k in got if k != worst)
    held = max(got, key=lambda k: got[k]["held"][0])
    where = (f"{worst}: {_stress_where(got[worst]['peak'])}; {other}: {got[other]['peak'][0]:.4f} V, "
             f"{_stress_where(got[other]['peak'])}; held >= 1 ns (printed, not judged): "
             f"{got[held]['held'][0]:.4f} V, {held}, {_stress_where(got[held]['held'])}")
    return {"stress": got[worst]["peak"][0], "stress.where": where}


# ------------------------------------------------------------------ Monte Carlo pedestal

def _mc_seed(point, dut, workdir, seed):
    trk, vin, reads, stop = _pedestal_stimulus(point.vdd)
    name = f"mc_seed{seed}"
    text = header(point, dut, f"Monte Carlo pedestal, seed {seed}", vin, trk, "dc 0",
                  ic_vhold=PED_ORDER[0], mc=True)
    # repeatable draws: setseed then mc_source (re-reads the circuit with the seed) then the
    # analysis (../shared/TOOLCHAIN.md)
    text += control(f"setseed {seed}\nmc_source\ntran 10p {_num(stop)} 0 0.2n\n"
                    f"wrdata {name}.txt v(vhold) v(vin)")
    run_deck(workdir, name, text)
    w = read_wrdata(Path(workdir) / f"{name}.txt")
    peds = {lv: pedestal_of(w, tf) for lv, tf in reads}
    lv = worst_level(peds)
    return peds[lv], lv


def _mc_where(seeds, per):
    return (f"seeds {seeds[0]}..{seeds[-1]}: " + ", ".join(f"{s}: {p * 1e3:+.4f} mV at {lv:g} V"
                                                          for s, (p, lv) in zip(seeds, per)))


def _deck_mc(point, dut, workdir, seeds=MC_SEEDS):
    """The pedestal deck on the Monte Carlo section (point: corner mc) with mismatch on, one
    ngspice per seed; per seed the pedestal of largest magnitude over the five levels, then
    their mean and sample standard deviation (seeds 1..5: the short form's too)."""
    per = [_mc_seed(point, dut, workdir, s) for s in seeds]
    x = np.array([p for p, _ in per])
    where = _mc_where(seeds, per)
    return {"mc_pedestal_mean": float(x.mean()), "mc_pedestal_mean.where": where,
            "mc_pedestal_sigma": float(x.std(ddof=1)), "mc_pedestal_sigma.where": where}


def _deck_mc_all(point, dut, workdir, seeds=MC_ALL_SEEDS):
    """The Monte Carlo pedestal over every seed of the spec (30): the per-seed pedestal of
    largest magnitude over the five levels, and of those the largest magnitude, signed (what the
    datasheet's Monte Carlo row judges)."""
    per = [_mc_seed(point, dut, workdir, s) for s in seeds]
    k = max(range(len(per)), key=lambda i: abs(per[i][0]))
    x = np.array([p for p, _ in per])
    return {"mc_pedestal_worst": per[k][0],
            "mc_pedestal_worst.where": (f"seed {seeds[k]} at vin {per[k][1]:g} V (mean {x.mean() * 1e3:+.4f} mV, "
                                        f"sigma {x.std(ddof=1) * 1e6:.2f} uV over {len(seeds)} seeds); "
                                        + _mc_where(seeds, per))}


# ------------------------------------------------------------------ area: the layout's bounding box

# GDS layers left out of the box: the select implants (nsdm 93/44, psdm 94/20), which the GDS
# writer grows 0.125 um around diffusion and tap (beyond the guard ring's tap, over the
# neighbour's), and the boundary 235/4 (the layout tool's own notion of the cell's box)
AREA_SKIP = ((93, 44), (94, 20), (235, 4))
GUARD_RING = (65, 44)    # tap: the substrate guard ring is the outermost tap


def layout_box(gds, top="th_boot", skip=AREA_SKIP):
    """{"box": (width, height) um of the top cell's bounding box over every layer but `skip`,
    "all": the same over every layer, "ring": the box of the guard ring's tap}, read with
    klayout.db."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    if cell is None:
        raise ValueError(f"no cell {top} in {gds}")
    keep, ring = kdb.Box(), kdb.Box()
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        b = cell.bbox(li)
        if b.empty():
            continue
        if (info.layer, info.datatype) not in skip:
            keep += b
        if (info.layer, info.datatype) == GUARD_RING:
            ring = b
    dims = lambda b: (b.width() * ly.dbu, b.height() * ly.dbu)
    return {"box": dims(keep), "all": dims(cell.bbox()), "ring": dims(ring) if not ring.empty() else (0.0, 0.0)}


def gds_path():
    """The cell's layout (scrim.layout's ok variant): the GDS the datasheet's area is taken from."""
    from scrim import cells, layout
    return layout.out_dir("ok", cells.get("th_boot")) / "th_boot.gds"


def _deck_area(point, dut, workdir, gds=None):
    """The area: the GDS's bounding box (every drawn layer, the guard ring included: the box of
    the ring's tap is checked to be the whole box). The point and the netlist play no part."""
    gds = Path(gds or gds_path())
    got = layout_box(gds)
    (w, h), (wa, ha), (wr, hr) = got["box"], got["all"], got["ring"]
    return {"area": w * h,
            "area.where": (f"{gds.name}: {w:.3f} x {h:.3f} um over the drawn layers; guard ring tap {wr:.3f} x "
                           f"{hr:.3f} um{'' if (wr, hr) == (w, h) else ' (NOT the whole box)'}; with the select "
                           f"implants {wa:.3f} x {ha:.3f} um = {wa * ha:.2f} um2")}


# ------------------------------------------------------------------ the contract

DECKS = {"ron": _deck_ron, "settling": _deck_settling, "pedestal": _deck_pedestal, "hold": _deck_hold,
         "noise": _deck_noise, "sfdr": _deck_sfdr, "sleep": _deck_sleep, "stress": _deck_stress,
         "mc": _deck_mc, "mc_all": _deck_mc_all, "area": _deck_area}


def measure(deck, point, dut, workdir):
    """{figure: value, "<figure>.where": text} of deck group `deck` at `point` on the DUT netlist
    `dut` (a flat .subckt th_boot), every simulation in `workdir`. The point carries no input
    condition (the engine runs PVT points): each deck covers every input level the datasheet
    enumerates and reports the worst where a figure names no level."""
    if deck not in DECKS:
        raise ValueError(f"unknown deck {deck!r} (known: {', '.join(DECKS)})")
    Path(workdir).mkdir(parents=True, exist_ok=True)
    return DECKS[deck](point, dut, workdir)


def _bench(record):
    """The datasheet bench of a record: its parameter without a short form's corner suffix."""
    return record.param.split("_")[0]


def _val(record, bench, key):
    if _bench(record) != bench:
        return None
    v = record.vals.get(key)
    return None if v is None else float(v)


def _ron_at(level):
    """The datasheet's Ron at `level`: the curve's own flat level there when it has one (vin_min
    and vin_max are the staircase's first and last levels), else interpolated between the two
    levels around it (0.9 V lies between 0.874 and 0.926 V); None outside the curve (no
    extrapolation: a curve that stops short of an end holds no value there)."""
    def read(r):
        if _bench(r) != "ron" or "ron_curve" not in r.detail:
            return None
        vin = np.asarray(r.detail["ron_curve"]["vin"], float)
        ron = np.asarray(r.detail["ron_curve"]["ron"], float)
        hit = np.flatnonzero(np.abs(vin - level) < 1e-6)
        if hit.size:
            return float(ron[hit[0]])
        if not vin.size or level < vin.min() or level > vin.max():
            return None
        order = np.argsort(vin)
        return float(np.interp(level, vin[order], ron[order]))
    return read


def _step(which):
    def read(r):
        if _bench(r) != "settling" or "per_step" not in r.detail:
            return None
        return float(r.detail["per_step"][which])
    return read


def _ped_at(level):
    def read(r):
        if _bench(r) != "pedestal" or "per_level" not in r.detail:
            return None
        pl = r.detail["per_level"]
        for v, p in zip(pl["vin"], pl["pedestal"]):
            if abs(float(v) - level) < 1e-6:
                return float(p)
        return None
    return read


def _ft_signed(r):
    if _bench(r) != "feedthrough" or r.detail.get("feedthrough_signed") is None:
        return None
    return float(r.detail["feedthrough_signed"])


def _sleep_read(r):
    """The sleep bench's two .op figures (the larger), or any transient's sleep tail."""
    if _bench(r) == "sleep":
        v = [r.vals.get(k) for k in ("sleep_trk_low", "sleep_trk_high") if r.vals.get(k) is not None]
        return float(max(v)) if v else None
    v = r.vals.get("sleep_inv")
    return None if v is None else float(v)


def _any(key):
    def read(r):
        v = r.vals.get(key)
        return None if v is None else float(v)
    return read


def _mc_ped(r):
    return _val(r, "mc", "pedestal")


def _mc_values(records, seeds=MC_SEEDS):
    """The Monte Carlo pedestal of each of `seeds` (default the seeds this cross-check runs,
    MC_SEEDS), in their order; None unless every one is held."""
    got = {}
    for r in records:
        v = _mc_ped(r)
        seed = dict(r.point.cond).get("seed")
        if v is not None and seed is not None and int(float(seed)) in seeds:
            got[int(float(seed))] = v
    return [got[s] for s in seeds] if len(got) == len(seeds) else None


def _mc_mean(records):
    x = _mc_values(records)
    return None if x is None else float(np.mean(x))


def _mc_worst(records):
    """The Monte Carlo row's figure at a point: of every seed of the spec's series (MC_ALL_SEEDS,
    all of them held, else None), the pedestal of largest magnitude, signed."""
    x = _mc_values(records, MC_ALL_SEEDS)
    return None if x is None else max(x, key=abs)


def _mc_sigma(records):
    x = _mc_values(records)
    return None if x is None else float(np.std(x, ddof=1))


# where a figure is not compared (scrim.crosscheck.Figure.not_compared), with the reason
NOT_AT_TT = {
    "settling_down": ("the residue after the step down is 0.37 nV at tt (0.36 nV here): a tolerance under half "
                      "of it, 0.18 nV, is 6e-10 of the 0.3 V it is read on, far under what either solver resolves "
                      "there (reltol 1e-5 and 1e-6: 3 uV and 0.3 uV); compared at the worst point (166 uV) and "
                      "over the scan, and at tt within the judged settling (the step up, 174 nV)"),
    "droop": ("at tt the droop is 1e-7 V (102.8 nV in the datasheet, 8.0 nV here) and the extracted "
              "netlist's sub-ohm resistors on vhold leave the hold node drifting +-1e-7 V over 2 us with the "
              "time-step pattern alone: no tolerance under half of the figure holds that drift; compared at "
              "the worst point (1.2 uV) and over the scan"),
    "hold_window": ("as droop: at tt the excursion over the window is the droop's 1e-7 V, the size of the "
                    "hold node's time-step drift on the extracted netlist; compared at the worst point (1.2 uV) "
                    "and over the scan"),
}
NOT_IN_SHORT = {
    "mc_pedestal_worst": ("the short datasheet runs the first 5 seeds of the spec's 30; the worst over all 30 "
                          "is compared in the full form (its mean and sigma over seeds 1..5 in both)"),
}

WHY = {
    "ron": ("1 %: Ron as the chord through zero current (-1 uA to +1 uA drawn from vhold, 200 ns "
            "after vin moved to the level inside one long track) against the datasheet's -1/+1 uA "
            "pairs on a vin staircase in one 2.4 us track, read at the level (its first and last "
            "steps are vin_min and vin_max; before 17 December a ramp whose points were midpoints, "
            "0.3375..1.4875 V); both at reltol 1e-5: 0.0..0.7 % apart at tt and the slow corners"),
    "ron_ratio": ("0.01 absolute on max/min over vin 0.3, 0.9, 1.5 V: two Ron readings of 1 % each at "
                  "the ends of a curve that rises 2 % (schematic) to 50 % (extracted, 1.62 V, -20 C)"),
    "settling": ("50 nV + 10 %: both read |vhold - vin| at the start of trk's falling edge of the "
                 "same 50 ns window; this deck integrates at reltol 1e-6 / 50 ps (within 0.1 % of "
                 "1e-6 / 20 ps); residues under ~0.1 uV are the solvers' floor; 10 % for the "
                 "warm-up history and the step's instant in the hold"),
    "pedestal": ("10 uV + 1 %: held (vhold averaged 15..25 ns after the edge) minus tracked (edge "
                 "start), same edge and load; at reltol 1e-5 (both) the two agree within 0.3 uV at "
                 "every compared point (at the datasheet's former 1e-3 up to 6 uV apart); 1 % for "
                 "the settling residue of the 0.3 V level step its windows start with (this deck "
                 "tracks each level twice)"),
    "droop": ("200 nV + 5 %: the extracted netlist's sub-ohm resistors on vhold (0.012..0.32 ohm "
              "next to a node leaking fA) leave the hold node drifting +-1e-7 V over 2 us with "
              "the time-step pattern alone (gear/trap, tmax 0.02..50 ns tried; with them at 10 ohm "
              "the drift is step-independent, -8.0e-9 V at tt, vin_from 1.5); 5 % for the window "
              "(1.98 us from 20 ns after vin moved, both)"),
    "feedthrough": ("3e-9 V/V + 2 %: vhold read 5 ns after the 1 ns step's end against its value "
                    "at the step's start (2 ns means here, points there); at ff/85 C droop moves "
                    "vhold 0.55 nV/ns, 2.7e-9 V/V over the 6 ns reading; 2 % for the means"),
    "noise": ("2 %: the hold island's charge noise (bottom plates weighted out) integrated to "
              "1000 x its own -3 dB point, against .noise at vhold to 100 x the .ac pole: on a "
              "one-pole spectrum the two bands differ by 0.3 % rms, C by charge vs .ac by 0.05 %"),
    "c_hold": ("0.5 %: C of the hold node by a 10 fC charge in hold (q / dV) against imag(Y)/w "
               "at 1 MHz in track: 0.05 % apart on both netlists at tt"),
    "sfdr": ("1.5 dB: own coherent record (53 samples, input bin 24: 1.3585 MHz vs the datasheet's "
             "29/64: 1.3594 MHz, held value averaged 15..35 ns after the edge); a spur 2x in "
             "amplitude is 6 dB"),
    "supply_current": ("2 %: vdd's charge over whole sampling periods counted by the simulator "
                       "(a CCCS into a capacitor: step-independent to 0.1 %), the sine's phase "
                       "moves the charge per period by 0.15 %"),
    "sleep_power": ("5 % + 1 pW: the worst of sleep's DC power (trk low, trk high) and the average "
                    "over 160..260 ns after slp rises 11 ns after a hold edge (the datasheet's "
                    "transient tails); that tail is holdb_pd charging through MI4S after the hold "
                    "edge and decays as ~1/t: a 0.5 ns shift of the window moves it 0.3 %"),
    "stress": ("10 mV: the largest |V(a)-V(b)| at any instant over every terminal pair of every "
               "device (own flattening), over the operating states (100 ns of hold from the operating "
               "point, track at vin_min, hold with vin moved, track at vin_max, hold with vin moved, "
               "track at vin_min, sleep entered 11 ns after a hold edge, 261 ns) and the sleep states "
               "(trk pulsing in sleep, slow and at 25 MHz, wake-up with trk low and into track, sleep "
               "entered from track), as the datasheet's benches cover them with its sleep_states bench; "
               "at tmax 20 ps, reltol 1e-5, 1 mV from its value at 2 ps / 1e-6 (gear and trap alike): "
               "the worst is the 0.3 ns holdb spike at a track edge, which the datasheet's benches "
               "(0.1 ns largest step) read within 0.3 mV of this deck at tt and at the worst corner pair "
               "of the extracted main job, and within 5 uV on the schematic at ff/1.98 V/-20 C (2.4351 V "
               "both, MBOT g-s, holdb to vss, at the first track edge); a factor of 2 is a volt"),
    "mc_mean": ("10 uV + 1 %: as the pedestal; seeds 1..5 draw the same samples in both (each seed "
                "agrees within 0.3 uV with the datasheet's bench rerun at reltol 1e-5)"),
    "settling_judged": ("as settling_up and settling_down: the datasheet's judged settling (the larger of its "
                        "two steps) against the larger of this deck's two"),
    "pedestal_judged": ("as the per-level pedestal: the datasheet's judged pedestal (the level of largest "
                        "magnitude, signed) against this deck's largest magnitude over the same five levels "
                        "(0.3, 0.6, 0.9, 1.2, 1.5 V)"),
    "hold_window": ("200 nV + 5 %, as droop: the largest |vhold(t) - vhold(t0)| over the window, t0 20 ns "
                    "after the hold edge in the datasheet (vin moved at the edge) and 20 ns after vin's move "
                    "here (vin moved 20 ns after the edge), 1.98 us both; the excursion is the droop's end value "
                    "plus the +-1e-7 V time-step drift of the extracted netlist's hold node"),
    "ktc_noise": ("0.25 %: sqrt(kT/C) of the hold node's C by a 10 fC charge in hold against the datasheet's C "
                  "from imag(Y)/w in track: C agrees within 0.5 % (c_hold), its square root within half that"),
    "area": ("0.2 um2: the GDS's bounding box over the drawn layers (klayout.db) against CACE's magic_area "
             "on the layout the GDS was written from; both on the 5 nm grid, one grid step on the 37.4 um "
             "side is 0.19 um2"),
    "mc_worst": ("10 uV + 1 %: as the pedestal; the 30 seeds draw the same samples in both (setseed per seed), "
                 "each within 0.3 uV of the datasheet's bench at reltol 1e-5"),
    "mc_sigma": ("4 uV + 10 %: a 5-seed sigma of 6..18 uV from the same draws in both; each seed's "
                 "pedestal agrees within 0.3 uV at reltol 1e-5 (at the datasheet's former 1e-3 a seed "
                 "moved by up to 8 uV: seed 4 -1.5968 mV at 1e-3, -1.6045 mV at 1e-5)"),
}

FIGURES = {}
for _lv in LEVELS:
    FIGURES[f"ron_{_lv:g}"] = Figure(None, "ron", _ron_at(_lv), "max", 0.0, 0.01, WHY["ron"], "ohm")
FIGURES["ron_ratio"] = Figure(None, "ron", lambda r: _val(r, "ron", "ron_ratio"), "max", 0.01, 0.0,
                              WHY["ron_ratio"], "1")
# spec row settling: the datasheet's judged figure (the larger step) and each step beside it
FIGURES["settling"] = Figure("settling", "settling", lambda r: _val(r, "settling", "settling"), "max", 50e-9, 0.10,
                             WHY["settling"] + "; " + WHY["settling_judged"], "V")
FIGURES["settling_up"] = Figure("settling", "settling", _step("up"), "max", 50e-9, 0.10, WHY["settling"], "V")
FIGURES["settling_down"] = Figure("settling", "settling", _step("down"), "max", 50e-9, 0.10, WHY["settling"], "V",
                                  not_compared=(("tt", NOT_AT_TT["settling_down"]),))
# spec row pedestal: the judged figure (the worst level, signed) and three levels beside it
FIGURES["pedestal"] = Figure("pedestal", "pedestal", lambda r: _val(r, "pedestal", "pedestal"), "absmax", 10e-6,
                             0.01, WHY["pedestal"] + "; " + WHY["pedestal_judged"], "V")
for _lv in LEVELS:
    FIGURES[_ped_key(_lv)] = Figure("pedestal", "pedestal", _ped_at(_lv), "absmax", 10e-6, 0.01,
                                    WHY["pedestal"], "V")
FIGURES["droop"] = Figure("droop", "hold", lambda r: _val(r, "droop", "droop"), "max", 200e-9, 0.05,
                          WHY["droop"], "V", not_compared=(("tt", NOT_AT_TT["droop"]),))
FIGURES["hold_window"] = Figure("hold_window", "hold", lambda r: _val(r, "droop", "hold_window"), "max", 200e-9,
                                0.05, WHY["hold_window"], "V", not_compared=(("tt", NOT_AT_TT["hold_window"]),))
FIGURES["feedthrough"] = Figure("feedthrough", "hold", _ft_signed, "absmax", 3e-9, 0.02, WHY["feedthrough"], "V/V")
FIGURES["noise"] = Figure("noise", "noise", lambda r: _val(r, "noise", "noise"), "max", 0.0, 0.02, WHY["noise"], "V")
FIGURES["noise_ratio"] = Figure("noise", "noise", lambda r: _val(r, "noise", "noise_ratio"), "max", 0.0, 0.02,
                                WHY["noise"], "1")
FIGURES["ktc_noise"] = Figure("noise", "noise", lambda r: _val(r, "noise", "ktc_noise"), "max", 0.0, 0.0025,
                              WHY["ktc_noise"], "V")
FIGURES["c_hold"] = Figure(None, "noise", lambda r: _val(r, "noise", "c_hold"), "min", 0.0, 0.005, WHY["c_hold"], "F")
FIGURES["sfdr"] = Figure("sfdr", "sfdr", lambda r: _val(r, "sfdr", "sfdr"), "min", 1.5, 0.0, WHY["sfdr"], "dB")
FIGURES["supply_current"] = Figure("supply_current", "sfdr", lambda r: _val(r, "sfdr", "supply_current"), "max",
                                   0.0, 0.02, WHY["supply_current"], "A")
FIGURES["sleep_power"] = Figure("sleep_power", "sleep", _sleep_read, "max", 1e-12, 0.05, WHY["sleep_power"], "W")
FIGURES["stress"] = Figure("stress", "stress", _any("stress"), "max", 10e-3, 0.0, WHY["stress"], "V")
FIGURES["area"] = Figure("area", "area", lambda r: _val(r, "area", "area"), "max", 0.2, 0.0, WHY["area"], "um2",
                         scan=False)
FIGURES["mc_pedestal_worst"] = Figure("pedestal", "mc_all", _mc_ped, "absmax", 10e-6, 0.01, WHY["mc_worst"], "V",
                                      scan=False, aggregate=_mc_worst,
                                      not_compared=(("short", NOT_IN_SHORT["mc_pedestal_worst"]),))
FIGURES["mc_pedestal_mean"] = Figure("pedestal", "mc", _mc_ped, "absmax", 10e-6, 0.01, WHY["mc_mean"], "V",
                                     scan=False, aggregate=_mc_mean)
FIGURES["mc_pedestal_sigma"] = Figure("pedestal", "mc", _mc_ped, "max", 4e-6, 0.10, WHY["mc_sigma"], "V",
                                      scan=False, aggregate=_mc_sigma)

# the figures the engine plants datasheet errors into
# (best_for_worst on a row of each kind: settling a max, sfdr a min, pedestal a signed absmax)
PLANT = {"factor2": "pedestal", "swap": ("settling_up", "settling_down"), "sign": "pedestal_1.5",
         "best_for_worst": ("settling", "sfdr", "pedestal")}
