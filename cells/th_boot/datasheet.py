"""th_boot's CACE datasheet, as the flow (scrim.cace_run) writes it: the parameters (one per
bench) with every limit and condition taken from spec.yaml, the conditions every bench reads,
the short form's PVT points, and the text of the datasheet document (scrim.summary).

Parameters: ron, settling, pedestal, droop (droop, hold_window), feedthrough, noise, sfdr (sfdr,
supply_current), sleep_states (every order of the slp and trk edges; wake_settling, printed),
sleep, mc, area (CACE magic_area on the layout, -s layout); every transient bench also reports the
flow's invariants stress, hold_inv and sleep_inv (scrim/post.py), judged here against the rows
stress, hold_window and sleep_power, and stress_held (printed, judged by no row). The planted
faults are in faults.py.
"""
import math

from scrim import cace_run, summary

from .benches import SS_FAST
from .faults import BISECT, EDGE_FAULTS, FAULTS, RCX_FAULTS  # noqa: F401  (the flow reads them here)

SHORT_PVT = [("tt", 1.8, 27), ("ss", 1.62, 85), ("ff", 1.98, -20)]
SHORT_EXTRA = {"droop": [("ff", 1.98, 85)]}      # leakage is worst hot
SHORT_PARAMS = ("ron", "settling", "pedestal", "droop", "feedthrough", "noise", "sfdr", "sleep_states", "sleep",
                "mc")  # simulated (no layout yet)

# the sleep bench's two .op results (it has no post step): trk low, trk high
SLEEP_VARIABLES = ("sleep_trk_low", "sleep_trk_high")
FFT_BIN = 29           # prime, near Nyquist: the input moves most between samples
# the Monte Carlo: its parameter, and the rows whose corner figure leaves its runs out (they
# have their own line, and their own row in the worst table: mc_pedestal)
MC_PARAM = "mc"
MC_ROWS = ("pedestal",)
# conditions a worst value names after corner, vdd and temperature (the input level)
CONDITION_KEYS = ("vin", "vin_from")
# for the datasheet's check against the spec (scrim.dscheck, which reads the datasheet as CACE
# does): the datasheet condition that states each scalar spec condition (a single typical
# value), and the conditions that are input levels with the spec's range they must span
SPEC_CONDITIONS = {"vin_min": "vin_min", "vin_max": "vin_max", "c_load": "c_load", "f_sample": "f_sample",
                   "t_track": "t_track", "t_hold_window": "t_hold_window", "fft_points": "fft_points",
                   "gmin_leakage": "gmin"}
INPUT_LEVELS = {"vin": ("vin_min", "vin_max"), "vin_from": ("vin_min", "vin_max")}

INV_DOC = ("Every transient also reports the invariants: stress (largest terminal-pair voltage of any "
           "device at any instant), hold_inv (largest vhold change in any hold interval), sleep_inv "
           "(power in the sleep tail), and stress_held (largest voltage a pair holds for 1 ns: "
           "printed, judged by no row); scrim/post.py.")


def _mv(v):
    return round(v * 1e3, 6)


def conditions(spec):
    """The default conditions after corner, vdd and temperature (which the flow writes)."""
    c = spec["conditions"]
    return {
        "vin_min": {"display": "Vin min", "unit": "V", "typical": c["vin_min"]},
        "vin_max": {"display": "Vin max", "unit": "V", "typical": c["vin_max"]},
        "c_load": {"display": "Load on vhold", "unit": "F", "typical": c["c_load"]},
        "f_sample": {"display": "Sampling rate", "unit": "Hz", "typical": c["f_sample"]},
        "t_track": {"display": "Track window", "unit": "s", "typical": c["t_track"]},
        "t_hold_window": {"display": "Hold window", "unit": "s", "typical": c["t_hold_window"]},
        "gmin": {"display": "gmin", "unit": "S", "typical": c["gmin_leakage"],
                 "description": "every bench: leakage matters in droop and the sleep tails"},
    }


def _inv_specs(rows):
    """CACE limits of the invariants every transient bench reports (from the spec rows)."""
    st = rows["stress"]
    # own units: a parameter's unit would scale every limit in it. The stress row is judged at
    # its resolution, as scrim.spec.passes judges it: the same sum, unrounded (a rounding to
    # fewer digits would move the limit by more than the resolution itself)
    return {"stress": {"unit": "V", "maximum": {"value": st["limit"] + st.get("resolution", 0.0)}},
            "hold_inv": {"unit": "mV", "maximum": {"value": _mv(rows["hold_window"]["limit"])}},
            "sleep_inv": {"unit": "W", "maximum": {"value": rows["sleep_power"]["limit"]}},
            "stress_held": {"unit": "V", "maximum": {"value": "any"}}}


def _ngspice(template, variables):
    return cace_run.ngspice_tool(template, variables)


def _sampled_input(c, move):
    """The condition of a bench that samples vin at either end of its range and moves it in hold."""
    return {"display": "Sampled input", "unit": "V", "description": f"vin sampled; in the hold it {move}",
            "enumerate": [c["vin_min"], c["vin_max"]]}


def parameters(spec):
    """{parameter: CACE parameter} of the datasheet."""
    s, c, rows = spec, spec["conditions"], spec["rows"]
    inv_vars = cace_run.INV_VARS
    st, pe, dr, hw = (rows[k] for k in ("settling", "pedestal", "droop", "hold_window"))
    for r in (st, pe, dr, hw):
        assert r["bound"] == "max" and r["unit"] == "V"
    ft = rows["feedthrough"]
    assert ft["bound"] == "max" and ft["unit"] == "V/V"
    inv = _inv_specs(rows)
    mc = c["monte_carlo"]
    vin_ends = {"display": "Input", "unit": "V", "enumerate": [c["vin_min"], c["vin_max"]]}
    ped_spec = {"minimum": {"value": -_mv(pe["limit"])}, "maximum": {"value": _mv(pe["limit"])}}
    p = {
        "ron": {
            "display": "Ron vs vin",
            "description": "switch on-resistance in track over vin_min..vin_max (curve in the plots); "
                           "ron_max and ron_max/ron_min. No spec row: informs settling. " + INV_DOC,
            "unit": "Ω",
            "spec": {"ron_max": {"maximum": {"value": "any"}},
                     "ron_ratio": {"maximum": {"value": "any"}}, **inv},
            "tool": _ngspice("tb_ron.sch", ["ron_max", "ron_ratio", "ron_min"] + inv_vars),
            "conditions": {},
        },
        "settling": {
            "display": "Settling error",
            "description": f"{st['conditions']} ({st['specification']}). " + INV_DOC,
            "unit": "mV",  # CACE scales the limit; the bench writes volts
            "spec": {"settling": {"maximum": {"value": _mv(st["limit"])}}, **inv},
            "tool": _ngspice("tb_settling.sch", ["settling"] + inv_vars),
            "conditions": {},   # both steps (up, then down) in one transient; the larger error
        },
        "pedestal": {
            "display": "Pedestal",
            "description": (f"{pe['conditions']} ({pe['specification']}); signed, vhold 20 ns after the "
                            "track-to-hold edge minus vhold at its start, at 5 levels vin_min..vin_max "
                            "in one transient; the level of largest |pedestal|. " + INV_DOC),
            "unit": "mV",
            "spec": {"pedestal": ped_spec, **inv},
            "tool": _ngspice("tb_pedestal.sch", ["pedestal"] + inv_vars),
            "conditions": {},   # the input levels are stepped inside the transient
        },
        "droop": {
            "display": "Droop and hold window",
            "description": (f"droop: {dr['conditions']} ({dr['specification']}); hold_window: "
                            f"{hw['conditions']} ({hw['specification']}). One sample at vin_from, then "
                            "t_hold_window of hold; reference vhold 20 ns after the hold edge. "
                            "Channel and junction leakage only (the kit models no gate leakage "
                            "and no MIM leakage). " + INV_DOC),
            "unit": "mV",
            "spec": {"droop": {"maximum": {"value": _mv(dr["limit"])}},
                     "hold_window": {"maximum": {"value": _mv(hw["limit"])}}, **inv},
            "tool": _ngspice("tb_droop.sch", ["droop", "hold_window"] + inv_vars),
            "conditions": {"vin_from": _sampled_input(c, "moves to vin_min + vin_max - vin_from")},
        },
        "feedthrough": {
            "display": "Hold-mode feedthrough",
            "description": (f"{ft['conditions']} ({ft['specification']}). One sample at vin_from, then two "
                            "full-scale vin steps in the hold, away and back, 40 ns apart; signed "
                            "figures of both steps in the run's .json. " + INV_DOC),
            "unit": "V/V",
            "spec": {"feedthrough": {"maximum": {"value": ft["limit"]}}, **inv},
            "tool": _ngspice("tb_feedthrough.sch", ["feedthrough"] + inv_vars),
            "conditions": {"vin_from": _sampled_input(c, "steps to vin_min + vin_max - vin_from and back")},
        },
        "noise": {
            "display": "Sampled noise",
            "description": (f"{rows['noise']['conditions']} ({rows['noise']['specification']}); "
                            "ktc_noise = sqrt(kT/c_hold), noise_ratio = noise/ktc_noise. " + INV_DOC),
            "unit": "V",
            "spec": {"noise": {"maximum": {"value": rows["noise"]["limit"]}},
                     "ktc_noise": {"maximum": {"value": "any"}},
                     "noise_ratio": {"maximum": {"value": "any"}},
                     "c_hold": {"maximum": {"value": "any"}}, **inv},
            "tool": _ngspice("tb_noise.sch", ["noise", "ktc_noise", "noise_ratio", "c_hold"] + inv_vars),
            "conditions": {"vin": vin_ends},
        },
        "sfdr": {
            "display": "SFDR and supply current",
            "description": (f"sfdr: {rows['sfdr']['conditions']} ({rows['sfdr']['specification']}); "
                            f"supply_current: {rows['supply_current']['conditions']} "
                            f"({rows['supply_current']['specification']}). " + INV_DOC),
            "unit": "dB",
            "spec": {"sfdr": {"minimum": {"value": rows["sfdr"]["limit"]}},
                     # own unit: the parameter's dB would label the current's limit
                     "supply_current": {"unit": "A",
                                        "maximum": {"value": rows["supply_current"]["limit"]}}, **inv},
            "tool": _ngspice("tb_sfdr.sch", ["sfdr", "supply_current"] + inv_vars),
            "conditions": {"fft_points": {"display": "FFT points", "typical": c["fft_points"]},
                           "fft_bin": {"display": "Input bin", "description": "prime",
                                       "typical": FFT_BIN}},
        },
        "sleep_states": {
            "display": "Every input state",
            "description": ("every order of the slp and trk edges (1 ns): sleep entered from hold and "
                            "from track, wake-up with trk low and into track, trk toggling in sleep at "
                            "f_sample and faster, then the sleep tail; for the invariants (the stress "
                            f"row: {rows['stress']['specification']}). wake_settling = |vhold - vin| at "
                            "the end of the first track window after a wake-up, a full-scale step down "
                            "(printed, judged by no row). " + INV_DOC),
            "unit": "V",
            "spec": {"wake_settling": {"maximum": {"value": "any"}}, **inv},
            "tool": _ngspice("tb_sleep_states.sch", ["wake_settling"] + inv_vars),
            "conditions": {},   # every state in one transient
        },
        "sleep": {
            "display": "Sleep power",
            "description": (f"{rows['sleep_power']['conditions']} ({rows['sleep_power']['specification']}); "
                            "sleep_trk_low / sleep_trk_high from .op. The transients' sleep tails "
                            "report the same invariant as sleep_inv."),
            "unit": "W",
            "spec": {v: {"maximum": {"value": rows["sleep_power"]["limit"]}} for v in SLEEP_VARIABLES},
            "tool": _ngspice("tb_sleep.sch", list(SLEEP_VARIABLES)),
            "conditions": {"vin": vin_ends},
        },
        "mc": {
            "display": "Monte Carlo pedestal",
            "description": (f"pedestal over {mc['seeds']} fixed seeds (process and mismatch, combined "
                            "library section mc with MC_MM_SWITCH=1), the pedestal bench (5 input "
                            "levels, the largest |pedestal|); histogram, mean and sigma in the "
                            "summary. " + INV_DOC),
            "unit": "mV",
            "spec": {"pedestal": ped_spec, **inv},
            "tool": _ngspice("tb_mc.sch", ["pedestal"] + inv_vars),
            "conditions": {
                "corner": {"enumerate": [mc["corner"]]}, "vdd": {"enumerate": [mc["vdd"]]},
                "temperature": {"enumerate": [mc["temp"]]},
                "seed": {"display": "Seed", "enumerate": cace_run.mc_seeds(s)}},
        },
        # magic_area is skipped (not failed) on schematic runs; the flow runs it on the layout
        # (scrim.cace_run.area, -s layout) and adds the row to the spec check
        "area": {
            "display": "Area", "unit": "µm²",
            "description": f"{rows['area']['conditions']} ({rows['area']['specification']})",
            "spec": {"area": {"maximum": {"value": rows["area"]["limit"]}}},
            "tool": "magic_area",
        },
    }
    return p


# ---------------------------------------------------------------- the datasheet document

DOC_SCOPE = ("5 corners x vdd 1.62/1.8/1.98 V x -20/27/85 C for every electrical row, vin across its "
             "range where it matters, 30-seed Monte Carlo on pedestal. Combined sky130 library, gmin "
             "1e-15, gear integration. Channel and junction leakage only (the kit models no gate "
             "leakage and no MIM leakage).")

DOC_INVARIANTS = (
    "Invariants: stress (every terminal pair of every device at every instant, with the device, pair, "
    "time and the time spent above the limit as judged), hold (vhold within the droop limit over every "
    "hold interval) and sleep power (last 100 ns of a 261 ns sleep tail) are measured on every "
    "transient of every bench, the sleep_states bench's every order of the slp and trk edges "
    "included, by scrim/post.py and enter the stress, hold_window and sleep_power rows; the voltage a "
    "pair holds for 1 ns (stress_held) is printed beside them and judged by no row.")

NOTES = [
    "Bench notes:",
    "- settling: vin steps vin_min -> vin_max -> vin_min between track windows; error |vhold - vin| at "
    "the end of each 50 ns window (vin is the settled value: no DC current flows through the switch).",
    "- pedestal: 5 input levels in one transient, vhold 20 ns after the hold edge minus vhold at its start.",
    "- droop / hold_window: vin moved to the other end of its range during the 2 us hold, gmin 1e-15.",
    "- feedthrough: one sample, then in the hold (from hold edge + 20 ns, the held value settled) a "
    "full-scale vin step away from the sampled level and 40 ns later one back, 1 ns edges; |vhold 5 ns "
    "after a step's end - vhold at its start| / |vin step|, the larger step (signed in the .json; the "
    "coupled gate and bulk of the off switch are back within 0.1 uV 1 ns after the edge).",
    "- noise: .noise at vhold in track, integrated from 1 kHz to 100 times the sampling pole "
    "1/(2 pi Ron C), Ron and C from the .ac admittance at vhold at 1 MHz (the band of the held sample; "
    "above it, series resistance to CH's bottom plate in an extracted netlist shows kT/C of the load "
    "alone at ~100 GHz, which the sample does not keep); the operating point holds the boosted "
    "gate at the level the transient reached (bench resistor 1 Gohm to x1.gb, open during the transient: "
    "a capacitor has no DC level of its own).",
    "- SFDR: 64 held samples (20 ns after each hold edge) of a vin_min..vin_max sine on bin 29, 3 MHz "
    "sampling, numpy FFT without window; supply current averaged over the same 64 periods.",
    "- sleep: .op with slp high, trk low and high, power summed over vdd, vin, trk and slp.",
    "- Monte Carlo: library section mc (process) with MC_MM_SWITCH=1 (mismatch), setseed N then "
    "mc_source per run; repeatable run to run (tested).",
    "- sleep_states: sleep entered from hold and from track, wake-up with trk low and into track, trk "
    "pulsing in sleep at f_sample and in bursts at "
    + " and ".join(f"{rate / 1e6:g}" for rate, _ in SS_FAST) + " MHz, 1 ns edges, then the sleep tail; "
    "wake_settling, the error at the end of the first track window after a wake-up (full-scale step "
    "down), is printed and judged by no row.",
    "- stress: the largest |V(a)-V(b)| of any terminal pair of any device at any instant of every "
    "transient (no duration filter), judged at the row's resolution, the solver's (reltol 1e-5 of "
    "1.98 V: 19.8 uV), as scrim.spec.passes judges it; each run's .json names the device, the pair "
    "(terminals, nets, sign) and the time, and the excursions above 1.98 V + 19.8 uV (longest, total, "
    "count). The voltage a pair holds for 1 ns is printed (stress held), judged by no row.",
]


def extra_lines(entries, spec):
    """The informative lines before the Monte Carlo's: Ron, noise against kT/C and the first sample
    after a wake-up (the sleep_states bench's wake_settling, judged by no row)."""
    keys = summary.condition_keys()
    cond = lambda p, c: summary.condition(p, c, keys=keys)
    out = []
    ron = [(vals["ron_max"], vals["ron_ratio"], cond(p, c)) for p, _, c, vals, _ in entries
           if vals.get("ron_max") is not None]
    if ron:
        r = max(ron)
        out.append(f"Ron max {r[0]:.0f} ohm, max/min {max(x[1] for x in ron):.3f} (worst Ron at {r[2]})")
    nz = [(vals["noise"], vals["ktc_noise"], vals["noise_ratio"], vals["c_hold"], cond(p, c))
          for p, _, c, vals, _ in entries if vals.get("noise") is not None]
    if nz:
        n = max(nz)
        ratios = [x[2] for x in nz]
        out.append(f"noise {n[0] * 1e6:.1f} uV rms beside sqrt(kT/C) {n[1] * 1e6:.1f} uV for C = "
                   f"{n[3] * 1e15:.1f} fF ({n[4]}); noise/sqrt(kT/C) {min(ratios):.3f}..{max(ratios):.3f}")
    wk = [(vals["wake_settling"], cond(p, c)) for p, _, c, vals, _ in entries
          if vals.get("wake_settling") is not None]
    if wk:
        bad = [x for x in wk if not math.isfinite(x[0])]
        v = bad[0] if bad else max(wk)
        out.append(f"first track after a wake-up (sleep_states, full-scale step down; printed, not judged): "
                   f"worst |vhold - vin| {v[0] * 1e3:.4g} mV ({v[1]})")
    return out
