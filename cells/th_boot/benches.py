"""th_boot's CACE benches: stimulus and .control of each, from one description; the flow
(scrim.benches) writes them as xschem templates around the cell's symbol with a source on every
pin, the library, the common header and the post-processing call.

Every bench drives the same ideal sources (vdd, vss, trk, slp, vin) and the comparator load on
vhold; only the stimulus and the .control differ. Figures of the spec table reach the benches as
CACE conditions (CACE{t_track}, ...); the constants here belong to the bench method only.

Every transient bench ends with a sleep tail (slp high 10 ns after a hold edge, 261 ns long,
trk static) and hands its raw file to scrim/post.py, which measures the bench's figures
(measure.py) and the invariants (stress at every instant, hold, sleep power; the held stress
printed) on that transient. The sleep_states bench takes the cell through every input state
(trk toggling in sleep, slp edges in both orders against trk), so that the invariants see them.
"""
from scrim import benches as flow

T0 = 100e-9                   # first trk rising edge of every bench (measure.py reads it)
N_LEVELS = 5                  # pedestal: input levels vin_min..vin_max
TAIL = 261e-9                 # sleep tail: 200 ns to settle + the 100 ns window, trk static
RON = {"i_test": 1e-6, "t_itest": 50e-9, "t_ramp0": 200e-9, "steps": 24}   # Ron bench method
RON["t_ramp1"] = RON["t_ramp0"] + RON["steps"] * 2 * RON["t_itest"]
NOISE_TRACK_END = 400e-9      # noise bench: end of the long track the .noise bias is read from
NOISE_C_FREQ = 1e6            # .ac frequency of the hold-capacitance reading (wRonC << 1)
NOISE_BIAS_R = 1e9            # bench resistor that holds the boosted gate's DC level for .op
# .noise upper limit in units of the sampling pole 1/(2 pi Ron C): the held charge on the hold
# node follows the switch current, so only noise inside the switch's band is sampled (a one-pole
# kT/C spectrum integrated to 100x its pole keeps 99.4 % of its power). Above it, series
# resistance in CH's bottom-plate path (30 ohm in the extraction) puts kT/C of the 50 fF load on
# vhold at ~100 GHz: it is on the node but it is not in the sample (after the switch opens the
# charge redistributes between the load and CH in picoseconds), and integrating it to 1 THz read
# 2.4 kT/C.
NOISE_BAND = 100.0
# hold-mode feedthrough bench: one sample of vin_from, then in the hold two full-scale vin steps
# (1 ns edges), away from vin_from and back, FT["gap"] apart; the first starts when the held value
# has settled, at the other benches' reference instant (hold edge + 1 ns + 20 ns: post.EDGE +
# post.SETTLE_AFTER_EDGE). vhold is read FT["read"] after each step's end against its value at the
# step's start: on both netlists (tt, first transient) the step couples in during the 1 ns edge
# and vhold is back to within 0.1 uV of its final shift 1 ns after the edge (the off switch's gate
# and bulk, moved by ~1 mV by the edge, are held by their pull-downs), so 5 ns reads the settled
# shift with a 5x margin while droop, ~0.5 nV/ns at worst (1.1 uV over 2 us, ff 85 C), adds at most
# ~3 nV in the 6 ns (2.5e-9 V/V: the floor of the schematic's figures, 1e-8 V/V, five orders under
# the limit). A second reading FT["check"] after the end goes to the .json to show it has settled.
FT = {"gap": 40e-9, "read": 5e-9, "check": 20e-9}

# sleep_states bench: every state of the two logic inputs, edges 1 ns. Times are edge starts
# (periods, track windows, seconds) after T0: T0 + n / f_sample + m * t_track + s. The trk pulses
# in sleep run at f_sample (t_track high) and then in bursts faster than it, (rate, pulses) each
# half high; the last trk fall of each group in sleep is followed by at least SS_QUIET of sleep
# before the next trk or slp edge, so that whatever the fall leaves on a floating node (the
# NOR's n2: 2.13 V across MP2B for ~100 ns at 1.98 V) is seen to its end.
SS_FAST = ((10e6, 3), (25e6, 3))
SS_QUIET = 200e-9
SS_WAKE_LEAD = 50e-9          # wake-up (trk low) this long before the first track window after it
SS_VIN_MOVE = 100e-9          # vin moves in sleep this long after the trk fall before it


def sleep_states_schedule():
    """{"trk": [(time, rising)], "slp": [(time, rising)], "vin": [(time, level key)], "read":
    time, "tail": time} of the sleep_states bench, each time (n, m, s) as above: T0 + n periods +
    m track windows + s. vin starts at vin_min; "read" is the end of the first track window after
    a wake-up with trk low (the falling edge's start, where the settling bench reads), "tail" the
    start of the slp edge of the standard sleep tail."""
    trk = [((0, 0, 0.0), True), ((0, 1, 0.0), False),           # two samples at vin_min
           ((1, 0, 0.0), True), ((1, 1, 0.0), False),
           ((2, 0, 0.0), True), ((2, 1, 0.0), False),           # in sleep: trk at f_sample
           ((3, 0, 0.0), True), ((3, 1, 0.0), False)]
    t = 0.0
    for rate, n in SS_FAST:                                     # in sleep: faster bursts
        for _ in range(n):
            trk += [((4, 0, t), True), ((4, 0, t + 0.5 / rate), False)]
            t += 1 / rate
    trk += [((6, 0, 0.0), True), ((6, 1, 0.0), False),          # up in sleep; slp falls inside
            ((7, 0, 0.0), True), ((7, 1, 0.0), False),          # slp rises inside; falls in sleep
            ((8, 0, 0.0), True), ((8, 1, 0.0), False)]          # first window after a wake-up, trk low
    slp = [((1, 1, 11e-9), True),              # sleep from hold (trk low)
           ((6, 0, 20e-9), False),             # wake-up with trk high (into track)
           ((7, 0.5, 0.0), True),              # sleep from track (trk high)
           ((8, 0, -SS_WAKE_LEAD), False),     # wake-up with trk low
           ((8, 1, 11e-9), True)]              # the standard sleep tail
    vin = [((2, 1, SS_VIN_MOVE), "vin_max"), ((7, 1, SS_VIN_MOVE), "vin_min")]
    return {"trk": trk, "slp": slp, "vin": vin, "read": (8, 1, 0.0), "tail": (8, 1, 11e-9)}


def ss_time(tm, f_sample, t_track):
    """A sleep_states time (n, m, s) in seconds."""
    n, m, sec = tm
    return T0 + sec + n / f_sample + m * t_track


def _ss_cace(tm, extra=0.0):
    """A sleep_states time (n, m, s), plus `extra` seconds, as a CACE expression."""
    n, m, sec = tm
    return f"CACE[{T0 + sec + extra:.10g} + {n} / CACE{{f_sample}} + {m:g} * CACE{{t_track}}]"


def _ss_logic(edges):
    """pwl of a 0..vdd logic input from [(time, rising)] edges (1 ns each), low at t = 0."""
    pts, level = ["0 0"], "0"
    for tm, rising in edges:
        new = "CACE{vdd}" if rising else "0"
        pts += [f"{_ss_cace(tm)} {level}", f"{_ss_cace(tm, 1e-9)} {new}"]
        level = new
    return f"pwl({' '.join(pts)})"


def _ss_vin(moves):
    pts, level = ["0 CACE{vin_min}"], "CACE{vin_min}"
    for tm, key in moves:
        new = f"CACE{{{key}}}"
        pts += [f"{_ss_cace(tm)} {level}", f"{_ss_cace(tm, 1e-9)} {new}"]
        level = new
    return f"pwl({' '.join(pts)})"


# the bench sources, in the order the templates place them (every pin but the output)
SOURCES = ("vdd", "vss", "slp", "trk", "vin")
# conditions every post-processing call passes after the supply (measure.py reads them)
POST_CONDS = "f_sample=CACE{f_sample} t_track=CACE{t_track} temperature=CACE{temperature}"
TMAX = flow.TMAX


def _post(bench, conds="", write=True):
    return flow.post_call(bench, f"{POST_CONDS} {conds}", write)


def _tail_after(t_hold_edge):
    """(slp source, tstop) of a sleep tail starting 10 ns after the hold edge at t_hold_edge
    (a bare expression; CACE[] does not nest)."""
    return (f"pwl(0 0 CACE[{t_hold_edge} + 11e-9] 0 CACE[{t_hold_edge} + 12e-9] CACE{{vdd}})",
            f"CACE[{t_hold_edge} + {11e-9 + TAIL:.4g}]")


def _pulse_trk(period):
    return f"pulse(0 CACE{{vdd}} {T0:g} 1n 1n CACE[CACE{{t_track}} - 1e-9] {period})"


def _pwl_levels(levels):
    """vin: levels[k] during track window k; each step in the middle of the hold before it."""
    pts = [f"0 {levels[0]}"]
    for k in range(1, len(levels)):
        mid = f"{T0:g} + ({k} - 0.5) / CACE{{f_sample}} + CACE{{t_track}} / 2"
        pts += [f"CACE[{mid}] {levels[k - 1]}", f"CACE[{mid} + 1e-9] {levels[k]}"]
    return f"pwl({' '.join(pts)})"


def _edge(k):
    """Start of the k-th (0-based) track-to-hold edge of a pulse trk."""
    return f"{T0:g} + ({k}) / CACE{{f_sample}} + CACE{{t_track}}"


def benches():
    """{name: dict(text, trk, vin, slp, extra, control, ...)}: a stimulus for every pin of
    SOURCES but the supplies (key: the pin), the bench's description (text) and .control; lib,
    extra, pre_control and <pin>_ref (the source's other terminal) where a bench needs them."""
    b = {}
    vmid = "CACE[(CACE{vin_min} + CACE{vin_max}) / 2]"
    other = "CACE[CACE{vin_min} + CACE{vin_max} - CACE{vin_from}]"

    # settling: warm-up at vin_min, full-scale step up before window 2, down before window 3
    slp, stop = _tail_after(_edge(3))
    b["settling"] = dict(
        text="settling bench. trk tracks for t_track every 1/f_sample from 100 ns on; vin sits at\n"
             "vin_min for two windows, steps to vin_max in the middle of the hold before the third window\n"
             "and back to vin_min before the fourth; the error |vhold - vin| is read at the end of\n"
             "both windows (up and down step); settling is the larger.",
        trk=_pulse_trk("CACE[1 / CACE{f_sample}]"), slp=slp,
        vin=_pwl_levels(["CACE{vin_min}", "CACE{vin_min}", "CACE{vin_max}", "CACE{vin_min}"]),
        control=f"tran 20p {stop} 0 {TMAX:g}\n" + _post("settling"))

    # pedestal: two warm-up windows, then one sample at each of the N_LEVELS input levels
    levels = [f"CACE[CACE{{vin_min}} + {k} * (CACE{{vin_max}} - CACE{{vin_min}}) / {N_LEVELS - 1}]"
              for k in range(N_LEVELS)]
    slp, stop = _tail_after(_edge(N_LEVELS + 1))
    ped = dict(
        trk=_pulse_trk("CACE[1 / CACE{f_sample}]"), slp=slp,
        vin=_pwl_levels([levels[0]] * 2 + levels),
        control=f"tran 20p {stop} 0 {TMAX:g}\n" + _post("pedestal", f"n_levels={N_LEVELS}"))
    b["pedestal"] = dict(
        text=f"pedestal bench. trk tracks for t_track every 1/f_sample from 100 ns on; after two warm-up\n"
             f"windows at vin_min, vin steps through {N_LEVELS} levels vin_min..vin_max, one per window (the step\n"
             "in the middle of the hold before it). pedestal_k = vhold 20 ns after the k-th sample's\n"
             "track-to-hold edge minus vhold at the start of that edge; pedestal = the k of largest |.|.",
        **ped)
    b["mc"] = dict(
        text="Monte Carlo pedestal bench: the pedestal bench on the library's mc section (global\n"
             "process) with per-device mismatch switched on; run CACE{seed} of the fixed-seed series:\n"
             "setseed then mc_source before the transient (../shared/TOOLCHAIN.md).",
        lib=("* the Monte Carlo section (corner mc, or a corner pair's mc_<cap>): process\n"
             "* (MC_PR_SWITCH) and mismatch\n"
             + flow.lib_line("CACE{corner}") +
             ".param MC_MM_SWITCH=1\n"),
        pre_control="setseed CACE{seed}\nmc_source\n", **ped)

    hold_end = f"{T0:g} + CACE{{t_track}} + 1e-9 + CACE{{t_hold_window}}"
    slp_d, stop_d = _tail_after(hold_end)
    b["droop"] = dict(
        text="droop bench. One sample of vin_from (trk high for t_track from 100 ns), then t_hold_window\n"
             "of hold with vin moved to the other end of its range 1 ns after the hold edge.\n"
             "droop = |vhold(end) - vhold(edge + 20 ns)|; hold_window = its largest excursion.",
        trk=f"pulse(0 CACE{{vdd}} {T0:g} 1n 1n CACE[CACE{{t_track}} - 1e-9] 1)", slp=slp_d,
        vin=(f"pwl(0 CACE{{vin_from}} CACE[{T0 + 2e-9:g} + CACE{{t_track}}] CACE{{vin_from}} "
             f"CACE[{T0 + 3e-9:g} + CACE{{t_track}}] {other})"),
        control=f"tran 50p {stop_d} 0 {TMAX:g}\n" + _post("droop", "t_hold_window=CACE{t_hold_window}"))

    ft_ref = f"{T0 + 1e-9 + 20e-9:g} + CACE{{t_track}}"       # hold edge end + 20 ns
    ft_1, ft_2 = (f"CACE[{T0 + 21e-9 + k * FT['gap']:g} + CACE{{t_track}}]" for k in (0, 1))
    ft_1e, ft_2e = (f"CACE[{T0 + 22e-9 + k * FT['gap']:g} + CACE{{t_track}}]" for k in (0, 1))
    slp_f, stop_f = _tail_after(f"{ft_ref} + {2 * FT['gap']:g}")
    b["feedthrough"] = dict(
        text="hold-mode feedthrough bench. One sample of vin_from (trk high for t_track from 100 ns); in the\n"
             "hold, once vhold has settled (hold edge + 20 ns), vin steps to the other end of its range\n"
             f"(1 ns edge) and {FT['gap'] * 1e9:g} ns later back to vin_from. feedthrough = |vhold "
             f"{FT['read'] * 1e9:g} ns after a step's end - vhold at its\n"
             "start| / |vin step|, the larger of the two steps (signed figures in the .json).",
        trk=f"pulse(0 CACE{{vdd}} {T0:g} 1n 1n CACE[CACE{{t_track}} - 1e-9] 1)", slp=slp_f,
        vin=(f"pwl(0 CACE{{vin_from}} {ft_1} CACE{{vin_from}} {ft_1e} {other} "
             f"{ft_2} {other} {ft_2e} CACE{{vin_from}})"),
        control=f"tran 50p {stop_f} 0 {TMAX:g}\n" + _post("feedthrough"))

    r = RON
    slp_r, stop_r = _tail_after(f"{r['t_ramp1']:g}")
    ron_conds = " ".join(f"{k}={r[k]:g}" for k in ("i_test", "t_itest", "t_ramp0", "t_ramp1"))
    b["ron"] = dict(
        text=f"Ron bench. One hold (boost capacitor charged), then trk high from 100 ns to "
             f"{r['t_ramp1'] * 1e9:g} ns while vin steps\n"
             f"through {r['steps']} levels vin_min..vin_max (ends included) from {r['t_ramp0'] * 1e9:g} ns, "
             f"one pair of {r['t_itest'] * 1e9:g} ns halves each,\n"
             f"-{r['i_test'] * 1e6:g} uA then +{r['i_test'] * 1e6:g} uA drawn from vhold. Ron(vin) = "
             "change of vin - vhold from the first half's end to the second's / (2 i_test).",
        trk=f"pwl(0 0 {T0:g} 0 {T0 + 1e-9:g} CACE{{vdd}} {r['t_ramp1']:g} CACE{{vdd}} "
            f"{r['t_ramp1'] + 1e-9:g} 0)",
        slp=slp_r,
        vin=_ron_staircase(),
        extra=(f"* bench test current drawn from vhold (square wave)\n"
               f"Itest vhold 0 pwl({_itest_pwl()})\n"),
        control=f"tran 50p {stop_r} 0 {TMAX:g}\n" + _post("ron", ron_conds + " vin_min=CACE{vin_min} vin_max=CACE{vin_max}"))

    tn = NOISE_TRACK_END
    slp_n, stop_n = _tail_after(f"{tn:g}")
    b["noise"] = dict(
        text="sampled-noise bench. trk: track, 100 ns hold (boost capacitor charges), track to "
             f"{tn * 1e9:g} ns, hold, sleep tail.\nThe transient gives the boosted gate's level in "
             "track; .op/.noise/.ac then run in track (trk at vdd at t=0) with\nthat level held on "
             f"x1.gb by a {NOISE_BIAS_R:g} ohm bench resistor (a capacitor alone has no DC level). "
             "c_hold and ron from the .ac admittance at vhold at 1 MHz;\nnoise = .noise at vhold "
             f"integrated 1 kHz..{NOISE_BAND:g}/(2 pi ron c_hold), the band of the sample; "
             "ktc_noise = sqrt(kT/c_hold).",
        trk=f"pwl(0 CACE{{vdd}} 50n CACE{{vdd}} 51n 0 151n 0 152n CACE{{vdd}} {tn:g} CACE{{vdd}} "
            f"{tn + 1e-9:g} 0)",
        slp=slp_n, vin="dc CACE{vin} ac 0",
        extra=(f"* bench only: DC level of the boosted gate for .op (set from the transient)\n"
               "* 1e15 ohm (open) during the transient, NOISE_BIAS_R for .op/.noise/.ac\n"
               "Rgbias x1.gb gbias 1e15\nVgbias gbias 0 0\n"
               "* bench only: 1 A ac test current into vhold for the capacitance\n"
               "Iac 0 vhold dc 0 ac 1\n"),
        control=(f"tran 50p {stop_n} 0 {TMAX:g}\n"
                 f"meas tran vgb find v(x1.gb) at={tn - 2e-9:g}\n"
                 + "* the transient's raw file, before .noise/.ac replace the current plot\n"
                 + flow.WRITE_RAW +
                 "alter vgbias dc = vgb\n"
                 f"alter rgbias = {NOISE_BIAS_R:g}\n"
                 "* vin is an ac ground: 1/Z(vhold) = 1/Ron + jwC, so C = imag(1/Z)/w, Ron = 1/real(1/Z)\n"
                 f"ac lin 1 {NOISE_C_FREQ:g} {NOISE_C_FREQ:g}\n"
                 f"let ch = imag(1 / v(vhold)) / (2 * 3.14159265358979 * {NOISE_C_FREQ:g})\n"
                 "let ron = 1 / real(1 / v(vhold))\n"
                 f"let fmax = {NOISE_BAND:g} / (2 * 3.14159265358979 * ron * ch)\n"
                 "echo c_hold $&ch > CACE{simpath}/noise.txt\n"
                 "echo ron $&ron >> CACE{simpath}/noise.txt\n"
                 "echo fmax $&fmax >> CACE{simpath}/noise.txt\n"
                 "noise v(vhold) vin dec 20 1e3 $&fmax\n"
                 "setplot noise2\n"
                 "echo noise $&onoise_total >> CACE{simpath}/noise.txt\n"
                 + _post("noise", write=False)))

    n_last = "CACE{fft_points} + 1"
    slp_s, stop_s = _tail_after(_edge(n_last))
    b["sfdr"] = dict(
        text="SFDR and supply-current bench. trk samples at f_sample (t_track each) from 100 ns; vin a\n"
             "vin_min..vin_max sine on bin fft_bin of a fft_points-point record; after two warm-up\n"
             "samples, vhold is read 20 ns after each hold edge; numpy FFT, no window (coherent).\n"
             "supply_current = average vdd current over the fft_points sampling periods.",
        trk=_pulse_trk("CACE[1 / CACE{f_sample}]"), slp=slp_s,
        vin="0", vin_ref="vsine",
        extra=("* bench sine, frozen where the sleep tail starts (a moving input is not sleep)\n"
               f"Bsine vsine 0 V = {vmid} + CACE[(CACE{{vin_max}} - CACE{{vin_min}}) / 2] * "
               f"sin(6.283185307179586 * CACE[CACE{{fft_bin}} * CACE{{f_sample}} / CACE{{fft_points}}] "
               f"* min(time, CACE[{_edge(n_last)} + 11e-9]))\n"),
        control=f"tran 0.2n {stop_s}\n" + _post("sfdr", "fft_points=CACE{fft_points} fft_bin=CACE{fft_bin}"))

    ss = sleep_states_schedule()
    fast = ", ".join(f"{n} at {rate / 1e6:g} MHz" for rate, n in SS_FAST)
    b["sleep_states"] = dict(
        text="input-state bench: every order of the slp and trk edges (1 ns), for the invariants (stress at\n"
             "every instant, hold, sleep tail). trk samples vin_min twice at f_sample; sleep is entered from hold\n"
             "(slp rising, trk low); in sleep trk pulses twice at f_sample (t_track high), then in bursts\n"
             f"({fast}, half high), vin moves to vin_max; trk rises in sleep and slp falls\n"
             "20 ns later (wake-up into track); one period later sleep is entered from track (slp rising in\n"
             "the middle of the window, trk falling in sleep), vin moves to vin_min; wake-up with trk low\n"
             f"{SS_WAKE_LEAD * 1e9:g} ns before a track window; then the standard sleep tail. The last trk fall of "
             f"each group in sleep\nis followed by at least {SS_QUIET * 1e9:g} ns of sleep. Figure: wake_settling = "
             "|vhold - vin| at the end of the first track window after the wake-up,\n"
             "a full-scale step down (vin_max held across sleep, vin_min tracked): the receiver this cell "
             "serves\nsleeps between bits and uses its first sample after waking, so a designer needs to "
             "know it settles\n(printed beside the settling row, not judged by it).",
        trk=_ss_logic(ss["trk"]), slp=_ss_logic(ss["slp"]), vin=_ss_vin(ss["vin"]),
        control=f"tran 50p {_ss_cace(ss['tail'], TAIL)} 0 {TMAX:g}\n" + _post("sleep_states"))

    b["sleep"] = dict(
        text="sleep-power bench (.op, gmin 1e-15). slp high; trk low, then trk high; power = sum over\n"
             "vdd, vin, trk and slp of V * I delivered into the cell.",
        trk="dc 0", slp="dc CACE{vdd}", vin="CACE{vin}",
        extra=("* the floating hold node's first guess for .op: Newton and gmin/source stepping fail\n"
               "* on the extracted netlist and the pseudo-transient fallback stopped with vhold at\n"
               "* -0.288 V, short of its leakage equilibrium (+0.089 V, where the trk-high .op\n"
               "* lands too): a forward-biased junction read as 1.29 nW. From vss it ends there.\n"
               ".nodeset v(vhold)=0\n"),
        control=("op\n"
                 "let p0 = -(v(vdd) * i(vdd) + v(vin) * i(vin) + v(trk) * i(vtrk) + v(slp) * i(vslp))\n"
                 "* a shell variable: the next op starts a new plot and p0 goes with the old one\n"
                 "set p0s = $&p0\n"
                 "alter vtrk dc = CACE{vdd}\n"
                 "op\n"
                 "let p1 = -(v(vdd) * i(vdd) + v(vin) * i(vin) + v(trk) * i(vtrk) + v(slp) * i(vslp))\n"
                 "echo $p0s $&p1 > CACE{simpath}/CACE{filename}_CACE{N}.data\n"))
    return b


def _ron_staircase():
    """vin for the Ron bench: RON["steps"] flat levels vin_min..vin_max, one per +-i_test pair,
    moving (1 ns) at each pair's start. Flat, so no ramp current rides on the test current and
    the curve's first and last points are vin_min and vin_max themselves (a ramp's half-to-half
    points are midpoints: they stopped 37.5 mV and 12.5 mV short of the ends, which the
    independent cross-check caught as a low Ron max/min at 1.62 V, -20 C)."""
    r, n = RON, RON["steps"]
    level = [f"{{CACE{{vin_min}} + {k} * (CACE{{vin_max}} - CACE{{vin_min}}) / {n - 1}}}" for k in range(n)]
    pts = [f"0 {level[0]}"]
    for k in range(1, n):
        t = r["t_ramp0"] + 2 * k * r["t_itest"]
        pts += [f"{t:.5g} {level[k - 1]}", f"{t + 1e-9:.5g} {level[k]}"]
    return "pwl(" + " ".join(pts) + ")"


def _itest_pwl():
    """+-i_test halves of t_itest from t_ramp0 to t_ramp1, zero outside (the switch is off there)."""
    r = RON
    pts = [(0.0, 0.0), (r["t_ramp0"], 0.0)]
    for h in range(2 * r["steps"]):
        t = r["t_ramp0"] + h * r["t_itest"]
        i = r["i_test"] * (1 if h % 2 else -1)
        pts += [(t + 0.1e-9, i), (t + r["t_itest"], i)]
    pts.append((r["t_ramp1"] + 0.1e-9, 0.0))
    return " ".join(f"{t:.5g} {i:g}" for t, i in pts)
