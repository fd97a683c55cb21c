"""scrim.corners: FET corner x capacitor/resistor corner sections generated from the kit's
combined library. Real ngspice on one small deck per section (a .op for an nfet_01v8 and a
pfet_01v8_hvt drain current, a one-point .ac for a 10x10 um cap_mim_m3_1), one thread each, two
decks at a time: the generated tt_cap_nom/ss_cap_nom are the kit's tt/ss, tt_cap_low/tt_cap_high
the kit's ll/hh, the MIM capacitance follows the parameter files' area and edge figures, and
ss_cap_high pairs ss FETs with the high capacitor."""
import concurrent.futures
import math
import os
import re
import subprocess
import sys

import pytest

from scrim import corners, env, paths, spice

KIT = "kit"
PAIRS = "pairs"
# (library, section) of every deck the tests read
DECKS = [(KIT, "tt"), (KIT, "ss"), (KIT, "ll"), (KIT, "hh"),
         (PAIRS, "tt_cap_nom"), (PAIRS, "ss_cap_nom"), (PAIRS, "tt_cap_low"), (PAIRS, "tt_cap_high"),
         (PAIRS, "ss_cap_high"), (PAIRS, "ff_cap_low")]
W = L = 10.0                  # MIM cap, um a side
F = 1e6                       # .ac frequency, Hz
REL_SAME = 1e-9               # "the same results": the same model text gives the same numbers


def deck(lib, sect):
    return f"""* scrim.corners check: {sect}
.lib "{lib}" {sect}
Vdn dn 0 1.8
Vgn gn 0 1.8
XMN dn gn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
Vsp sp 0 1.8
XMP 0 0 sp sp sky130_fd_pr__pfet_01v8_hvt w=1 l=0.5
Vc c 0 dc 0 ac 1
XC c 0 sky130_fd_pr__cap_mim_m3_1 w={W:g} l={L:g}
.control
{spice.ONE_THREAD}
set numdgt=12
op
let idn = -i(vdn)
let idp = -i(vsp)
print idn idp
ac lin 1 {F:g} {F:g}
let cmim = abs(imag(i(vc)))/(2*pi*{F:g})
print cmim
.endc
.end
"""


def values(log):
    """{idn, idp, cmim} printed by the deck."""
    got = dict(re.findall(r"^(idn|idp|cmim) = (\S+)$", log, re.M))
    assert set(got) == {"idn", "idp", "cmim"}, log[-2000:]
    return {k: float(v) for k, v in got.items()}


@pytest.fixture(scope="module")
def lib(tmp_path_factory):
    return corners.library(tmp_path_factory.mktemp("corners") / "pairs.lib")


@pytest.fixture(scope="module")
def sim(lib, tmp_path_factory):
    """{(library, section): {idn, idp, cmim}}, two ngspice runs at a time."""
    libs = {KIT: env.combined_lib(), PAIRS: lib}
    root = tmp_path_factory.mktemp("decks")

    def one(key):
        which, sect = key
        return key, values(spice.run(deck(libs[which], sect), root / f"{which}_{sect}", "corner"))

    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        return dict(pool.map(one, DECKS))


def expected_mim(cap):
    """C of the W x L MIM cap at a capacitor corner, from continuous/parameters_cap_<c>.spice
    and the model's formula (continuous/models_capacitors.spice: wc = w + sw_cap_mim_dw*1e6,
    lc likewise, carea = sw_cap_mim_ca*wc*lc, at corner_factor=1 and no Monte Carlo)."""
    ca, dw = mim_figures(cap)
    return ca * (W + dw * 1e6) * (L + dw * 1e6)


def mim_figures(cap):
    """(sw_cap_mim_ca F/um2, sw_cap_mim_dw m) of a capacitor corner's parameter file."""
    name = {"cap_low": "low", "cap_nom": "nom", "cap_high": "high"}[cap]
    text = (env.pdk_path() / "libs.tech" / "combined" / "continuous" / f"parameters_cap_{name}.spice").read_text()
    out = []
    for p in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        m = re.search(rf"^\.param {p} = \{{([\d.eE+-]+)\+corner_factor\*([\d.eE+-]+)\}}", text, re.M)
        assert m, (cap, p)
        out.append(float(m[1]) + float(m[2]))
    return tuple(out)


def same(a, b, keys=("idn", "idp", "cmim")):
    return all(math.isclose(a[k], b[k], rel_tol=REL_SAME) for k in keys)


# --- the library's text ---------------------------------------------------------------------

def test_library_has_every_pair_with_absolute_includes_into_the_kit(lib):
    text = lib.read_text()
    names = re.findall(r"^\.lib (\S+)$", text, re.M)
    assert names == [f"{f}_{c}" for f in corners.FET_CORNERS for c in corners.CAP_CORNERS] + \
        [f"mc_{c}" for c in corners.CAP_CORNERS]
    assert corners.CAP_CORNERS == ("cap_low", "cap_nom", "cap_high")
    assert re.findall(r"^\.endl (\S+)$", text, re.M) == names
    kit = env.combined_lib().parent
    inc = re.findall(r'^\.include "([^"]+)"$', text, re.M)
    assert inc and len(inc) == len(re.findall(r"^\.include", text, re.M))
    assert all(os.path.isabs(p) and p.startswith(str(kit) + os.sep) and os.path.isfile(p) for p in inc)
    # the resistor corner follows the capacitor corner, as in the kit's ll/hh
    for fet in corners.FET_CORNERS:
        for cap, r, c, rc in (("cap_low", "low", "low", "res_low__cap_low"),
                              ("cap_nom", "nom", "nom", "res_typical__cap_typical"),
                              ("cap_high", "high", "high", "res_high__cap_high")):
            body = "\n".join(corners.body(fet, cap))
            for f in (f"parameters_fet_{fet}", f"parameters_res_{r}", f"parameters_cap_{c}",
                      f"corners/{fet}.spice", f"corners/{fet}/specialized_cells", f"rescap/{rc}.spice",
                      f"rescap/{rc}__lin.spice"):
                assert body.count(f) == 1, (fet, cap, f)


def test_sections_are_the_kits_own_where_the_kit_has_the_pair():
    """tt_cap_nom is the kit's tt line for line (paths aside), ss_cap_nom its ss, tt_cap_low its
    ll, tt_cap_high its hh."""
    kit = corners.kit_sections()
    base = str(env.combined_lib().parent) + "/"

    def mine(fet, cap):
        return [ln.replace(f'"{base}', "").replace('"', "") for ln in corners.body(fet, cap)[1:-1]]

    for (fet, cap), theirs in {("tt", "cap_nom"): "tt", ("ss", "cap_nom"): "ss", ("ff", "cap_nom"): "ff",
                               ("sf", "cap_nom"): "sf", ("fs", "cap_nom"): "fs",
                               ("tt", "cap_low"): "ll", ("tt", "cap_high"): "hh"}.items():
        assert mine(fet, cap) == kit[theirs], (fet, cap, theirs)
    # the Monte Carlo section: mc_cap_nom is the kit's mc, mc_cap_low the kit's mc with ll's
    # resistor/capacitor parameter files (and nothing else changed)
    mc = lambda cap: [ln.replace(f'"{base}', "").replace('"', "") for ln in corners.mc_body(cap)[1:-1]]
    assert mc("cap_nom") == kit["mc"]
    for cap, word in (("cap_low", "low"), ("cap_high", "high")):
        want = [ln.replace("_res_nom", f"_res_{word}").replace("_cap_nom", f"_cap_{word}") for ln in kit["mc"]]
        assert mc(cap) == want and want != kit["mc"], cap


def test_library_is_rewritten_only_when_stale(tmp_path):
    out = corners.library(tmp_path / "pairs.lib")
    first = out.read_text()
    os.utime(out, (1, 1))
    assert corners.library(out) == out and out.stat().st_mtime == 1          # fresh: left alone
    out.write_text(first.replace("parameters_cap_high", "parameters_cap_nom"))   # hand-edited
    corners.library(out)
    assert out.read_text() == first
    assert corners.library().parent == paths.BUILD / "corners"               # default: build/corners/


def test_kit_of_another_shape_is_refused():
    """A kit whose ll section is not tt's FETs gives no section, one CornerError."""
    kit = corners.kit_sections()
    kit["ll"] = [ln.replace("parameters_fet_tt", "parameters_fet_ss") for ln in kit["ll"]]
    with pytest.raises(corners.CornerError, match="ll"):
        corners.body("ss", "cap_low", kit=kit)


def test_unknown_corner_is_one_clear_error():
    for fet, cap, word in (("nokit", "cap_nom", "FET corner"), ("ss", "nokit", "capacitor corner")):
        with pytest.raises(corners.CornerError) as e:
            corners.section(fet, cap)
        msg = str(e.value)
        assert "nokit" in msg and word in msg and "\n" not in msg
        assert all(k in msg for k in (corners.FET_CORNERS if cap != "nokit" else corners.CAP_CORNERS))
    with pytest.raises(corners.CornerError, match="nokit"):
        corners.body("nokit", "cap_low")
    with pytest.raises(corners.CornerError, match="nokit"):
        corners.mc_section("nokit")
    assert corners.section("ss", "cap_low") == "ss_cap_low"


def test_missing_kit_is_one_line():
    p = subprocess.run([sys.executable, "-m", "scrim.corners", "--out", os.devnull], cwd=paths.ROOT,
                       env={**os.environ, "PDK": "nokit"}, capture_output=True, text=True)
    lines = p.stderr.strip().splitlines()
    assert p.returncode == 2 and len(lines) == 1 and "nokit" in lines[0] and "Traceback" not in p.stderr


# --- ngspice on the library ----------------------------------------------------------------

def test_nominal_pairs_are_the_kits_tt_and_ss(sim):
    """(a) drain currents and MIM C of tt_cap_nom = kit tt, ss_cap_nom = kit ss."""
    assert same(sim[PAIRS, "tt_cap_nom"], sim[KIT, "tt"]), (sim[PAIRS, "tt_cap_nom"], sim[KIT, "tt"])
    assert same(sim[PAIRS, "ss_cap_nom"], sim[KIT, "ss"]), (sim[PAIRS, "ss_cap_nom"], sim[KIT, "ss"])
    # and ss is a different corner: its FETs are slower
    assert sim[KIT, "ss"]["idn"] < 0.95 * sim[KIT, "tt"]["idn"]
    assert sim[KIT, "ss"]["idp"] < 0.95 * sim[KIT, "tt"]["idp"]
    assert sim[KIT, "tt"]["idn"] > 0 and sim[KIT, "tt"]["idp"] > 0


def test_tt_cap_low_and_high_are_the_kits_ll_and_hh(sim):
    """(b) the MIM capacitance (and the tt FETs) of tt_cap_low = kit ll, tt_cap_high = kit hh."""
    assert same(sim[PAIRS, "tt_cap_low"], sim[KIT, "ll"]), (sim[PAIRS, "tt_cap_low"], sim[KIT, "ll"])
    assert same(sim[PAIRS, "tt_cap_high"], sim[KIT, "hh"]), (sim[PAIRS, "tt_cap_high"], sim[KIT, "hh"])
    assert same(sim[PAIRS, "tt_cap_low"], sim[KIT, "tt"], ("idn", "idp"))


def test_mim_capacitance_follows_the_parameter_files(sim):
    """(c) 10x10 MIM: C = ca (W + dw)(L + dw) with the corner's figures, within 0.5 %; the files'
    figures are -11 %/+11.5 % area capacitance and dw 0.15 -/+ 0.095 um."""
    ca0, dw0 = mim_figures("cap_nom")
    assert math.isclose(ca0, 2.0e-15) and math.isclose(dw0, 0.15e-6)
    for cap, dca, ddw in (("cap_low", -0.11, -0.095e-6), ("cap_high", 0.115, 0.095e-6)):
        ca, dw = mim_figures(cap)
        assert math.isclose(ca / ca0 - 1, dca, abs_tol=1e-9) and math.isclose(dw - dw0, ddw, abs_tol=1e-12)
    for key, cap in (("tt_cap_nom", "cap_nom"), ("tt_cap_low", "cap_low"), ("tt_cap_high", "cap_high"),
                     ("ss_cap_high", "cap_high"), ("ff_cap_low", "cap_low")):
        got, want = sim[PAIRS, key]["cmim"], expected_mim(cap)
        assert abs(got / want - 1) < 0.005, (key, got, want)
    assert math.isclose(expected_mim("cap_nom"), 206.045e-15, rel_tol=1e-6)


def test_ss_cap_high_is_ss_fets_with_the_high_capacitor(sim):
    """(d) ss_cap_high: the kit's ss drain currents and cap_high's MIM C (the kit's hh)."""
    got = sim[PAIRS, "ss_cap_high"]
    assert same(got, sim[KIT, "ss"], ("idn", "idp")), (got, sim[KIT, "ss"])
    assert same(got, sim[KIT, "hh"], ("cmim",)), (got, sim[KIT, "hh"])
    assert got["cmim"] > 1.1 * sim[KIT, "ss"]["cmim"]
    low = sim[PAIRS, "ff_cap_low"]                 # and the other way round: fast FETs, low C
    assert low["idn"] > sim[KIT, "tt"]["idn"] and same(low, sim[KIT, "ll"], ("cmim",))
