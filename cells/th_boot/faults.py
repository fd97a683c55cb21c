"""th_boot's planted faults: edits of a copy of th_boot.sch (FAULTS), of the extracted netlist
(RCX_FAULTS), and the specification's planted faults the bisection sizes to their edge (BISECT).
The flow (scrim.cace_run) runs them: `python -m scrim.cace_run --fault KEY`, `--bisect KEY`.

FAULTS: key -> (edit(text), parameters run on the faulty copy (short-form names), [PVT points],
variables that must fail there). RCX_FAULTS: the same on the extracted netlist. BISECT: the
specification's planted fault -> (edit(text, x), x passing, x failing, parameters, PVT point,
rows of which any failing counts, what x is, scale of the search: "log" (log x) or "inverse"
(1/x), scrim.cace_run.SCALES).
"""
import math
import re


def _cap(text, device, new):
    pat = re.compile(rf"(name={device} [^}}]*?W=)([\d.]+)( L=)([\d.]+)")
    text, n = pat.subn(lambda m: f"{m[1]}{new(float(m[2]))}{m[3]}{new(float(m[4]))}", text)
    assert n == 1, f"{device} not found in th_boot.sch"
    return text


def _fault_cb(text):
    """boost capacitor CB area cut to a tenth (W and L / sqrt(10)), run at ss/1.62 V/85 C"""
    return _cap(text, "CB", lambda w: f"{w / math.sqrt(10):.4g}")


def _fault_ch(text):
    """hold capacitor CH 20 fF (3.01 x 3.01 um), ss/1.62 V/85 C: .noise gives 0.93 kT/C of the
    70.5 fF hold node (CH, the 50 fF load, 0.5 fF of switch junction and overlap), 247.0 uV,
    inside 250 uV; the pedestal row catches it"""
    return _cap(text, "CH", lambda w: "3.01")


def _fault_bypass(text):
    """protection device MPR bypassed: MOFF's drain wired to the boosted gate gb instead of yp, so
    MOFF faces the whole boosted voltage in track (tt/1.8 V/27 C)"""
    i = text.index("name=MOFF")
    j = text.index("C {sky130_fd_pr/", i)
    block = text[i:j]
    assert block.count("lab=yp}") == 2     # the wire and the label on MOFF's drain
    return text[:i] + block.replace("lab=yp}", "lab=gb}") + text[j:]


def _cb_side(text, side):
    """CB with W = L = side (um)"""
    return _cap(text, "CB", lambda w: f"{side:.4g}")


def _ch_side(text, side):
    """CH with W = L = side (um)"""
    return _cap(text, "CH", lambda w: f"{side:.4g}")


def _ms_length(text, length):
    """MS with L = length (um)"""
    new, n = re.subn(r"(name=MS\nW=[\d.]+\nL=)([\d.]+)", lambda m: f"{m[1]}{length:.4g}", text)
    assert n == 1
    return new


# Faults at their edge, found by the flow's bisect() (python -m scrim.cace_run --bisect KEY) at
# the short form's worst corner for the row, ss/1.62 V/85 C: the least change of the
# specification's planted fault that still fails its row. Each must fail that row by less than
# the flow's EDGE_MARGIN of the limit (tests/th_boot/test_th_boot_cace.py::test_planted_fault_fails).
CB_EDGE = 2.787       # um, CB side (W = L): area x 0.317 of the 52.0 fF CB (4.95 um)
CH_EDGE = 2.868       # um, CH side (W = L): 18.2 fF
MS_EDGE = 0.4467      # um, MS length (0.15 in the sizing)


def _fault_cb_edge(text):
    """boost capacitor CB at its edge (--bisect cb, benches at reltol 1e-5): 2.787 x 2.787 um, a
    third of the 52.0 fF CB (its area x 0.317), ss/1.62 V/85 C: settling 2.014 mV against 2 mV
    (fails by 0.7 % of the limit; SFDR 57.0 dB still passes); 2.84 um settles to 1.447 mV (at
    reltol 1e-3 the edge read 2.84 um, 2.014 mV)"""
    return _cb_side(text, CB_EDGE)


def _fault_ch_edge(text):
    """hold capacitor CH at its edge (--bisect ch): 2.868 x 2.868 um, 18.2 fF, ss/1.62 V/85 C:
    noise 250.08 uV against 250 uV (fails by 0.03 % of the limit; hold node 68.71 fF, 0.932 of
    kT/C); 2.875 um (18.3 fF) gives 249.92 uV. The specification's planted 20 fF passes (247.0 uV): the hold
    node is CH plus the 50 fF load plus 0.5 fF of switch junction and overlap, 70.5 fF"""
    return _ch_side(text, CH_EDGE)


def _fault_ms_edge(text):
    """main switch MS at its edge (--bisect ms, benches at reltol 1e-5): L 0.4467 um (x 2.98 of
    0.15), ss/1.62 V/85 C: settling 2.009 mV against 2 mV (fails by 0.5 % of the limit); L 0.4422 um
    settles to 1.851 mV (at reltol 1e-3 the edge read 0.4422 um, 2.0105 mV)"""
    return _ms_length(text, MS_EDGE)


# planted faults: edit of a copy of th_boot.sch, parameters run on it (short-form names), the
# variables that must fail there
FAULTS = {
    # far from the edge: CB / 10 fails SFDR as well as settling (at the edge only settling fails)
    "cb": (_fault_cb, ("settling", "sfdr"), [("ss", 1.62, 85)], ("settling", "sfdr")),
    # CH 20 fF: .noise gives 0.93 kT/C, 247.0 uV at 85 C, inside 250 uV: the pedestal row catches it
    "ch": (_fault_ch, ("noise", "pedestal"), [("ss", 1.62, 85)], ("pedestal",)),
    "bypass": (_fault_bypass, ("pedestal",), [("tt", 1.8, 27)], ("stress",)),
    # at their edge (bisect()): each fails its row by less than EDGE_MARGIN of the limit. They
    # replace chmin (CH 9 fF, noise) and ms (MS L x 20 at tt, settling): the same rows, far off.
    "cb_edge": (_fault_cb_edge, ("settling", "sfdr"), [("ss", 1.62, 85)], ("settling",)),
    "ch_edge": (_fault_ch_edge, ("noise",), [("ss", 1.62, 85)], ("noise",)),
    "ms_edge": (_fault_ms_edge, ("settling",), [("ss", 1.62, 85)], ("settling",)),
}
EDGE_FAULTS = {"cb": "cb_edge", "ch": "ch_edge", "ms": "ms_edge"}     # BISECT key -> its fault


def _rvhold(text):
    """extracted netlist with the vhold route's first resistor (switch to the via stack) raised to
    1 Mohm: an open-ish hold-node wire that only the R of the extraction carries"""
    lines = text.splitlines()
    i = next(k for k, ln in enumerate(lines) if ln.startswith("R") and ln.split()[1].startswith("vhold."))
    tok = lines[i].split()
    lines[i] = " ".join(tok[:3] + ["1e6"] + tok[4:])
    return "\n".join(lines) + "\n"


# planted faults on the extracted netlist: edit, parameters, PVT, variables that must fail
RCX_FAULTS = {"rvhold": (_rvhold, ("settling",), [("tt", 1.8, 27)], ("settling",))}


# bisect(): the specification's planted fault -> (edit(text, x), x passing, x failing, parameters, PVT point, rows of
# which any failing counts, what x is, scale). The search runs on the scale u(x) on which the
# log of the figure is nearest a straight line: log x, or 1/x for a settling error that is
# exp(-t / (Ron C)) with Ron in proportion to L.
BISECT = {
    "cb": (_cb_side, 4.95, 4.95 / math.sqrt(10), ("settling", "sfdr"), ("ss", 1.62, 85),
           ("settling", "sfdr"), "CB side W = L (um)", "log"),
    "ch": (_ch_side, 3.01, 2.0, ("noise",), ("ss", 1.62, 85), ("noise",), "CH side W = L (um)", "log"),
    "ms": (_ms_length, 0.15, 3.0, ("settling",), ("ss", 1.62, 85), ("settling",), "MS length L (um)",
           "inverse"),
}
