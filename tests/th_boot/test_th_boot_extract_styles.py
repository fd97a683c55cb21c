"""th_boot's extraction per RC corner (scrim.extract's `style`): Magic's extraction styles
ngspice(hrhc), (lrlc), (hrlc), (lrhc) of the kit's tech file, each into its own folder
build/th_boot/extract/ok_<style>. The capacitance on the hold node vhold and on the switch gate gb
is higher at high C than nominal and lower at low C, the resistance of vhold's route follows the
R letter (extresist takes the style's sheet resistances), and the nominal extraction (no style) is
today's netlist, the same as asking for ngspice() by name. The layout is build/th_boot/layout/ok,
built by the extraction if missing."""
import collections
import math
import re

import pytest

from scrim import cells, env, extract, magic

CELL = cells.get("th_boot")
CORNERS = ("hrhc", "lrlc", "hrlc", "lrhc")
NETS = ("vhold", "gb", "bb", "bt")


@pytest.fixture(scope="module")
def netlists():
    """{style: netlist} for None (today's), nom (ngspice() by name) and every RC corner."""
    with pytest.MonkeyPatch.context() as mp:      # module scope: before the autouse fixture
        mp.setattr(cells, "_current", CELL)
        return {s: extract.extract("ok", s) for s in (None, "nom") + CORNERS}


def totals(netlist):
    """({net: total extracted C on it, F}, {net: R inside it, ohm})."""
    caps = extract.couplings(netlist)
    c = {n: sum(v for pair, v in caps.items() if n in pair) for n in NETS}
    return c, extract.resistances(netlist)


def canonical(netlist):
    """The netlist with Magic's orderings taken out: devices, R and C as a multiset with the
    resistor sub-nodes net.nK / net.tK named by their net, capacitor terminals sorted."""
    base = lambda n: re.sub(r"\.[nt]\d+$", "", n)
    out = collections.Counter()
    for line in netlist.read_text().replace("\n+", " ").splitlines():
        t = line.split()
        if not t or t[0].startswith("*"):
            continue
        kind = t[0][0].upper()
        if kind in "RC":
            out[(kind, tuple(sorted(base(n) for n in t[1:3])), t[3])] += 1
        elif kind == "X":
            out[(kind, tuple(n if "=" in n else base(n) for n in t[1:]))] += 1
        else:
            out[("line", line)] += 1
    return out


def test_magic_knows_every_style_of_the_kit(tmp_path):
    """`extract listall style` of the kit's tech file lists ngspice() and the four RC corners."""
    log = magic.run('puts "STYLES [extract listall style]"\nputs "CURRENT [extract list style]"', tmp_path, "styles")
    listed = re.search(r"^STYLES (.*)$", log, re.M)[1].split()
    assert set(extract.STYLES.values()) <= set(listed), listed
    assert re.search(r"^CURRENT (.*)$", log, re.M)[1] == "ngspice()"        # Magic's default: nominal


# the script of the nominal extraction before styles existed (CACE's rcx commands), word for word
TODAY = """path search +{dir}
load {name}
select top cell
expand
flatten {name}_flat
load {name}_flat
select top cell
cellname delete {name}
cellname rename {name}_flat {name}
extract path extfiles
extract do unique
extract do resistance
extract all
ext2spice lvs
ext2spice cthresh 0.01
ext2spice extresist on
ext2spice -p extfiles -o {name}.spice"""


def test_style_goes_before_extraction_and_only_when_asked(netlists):
    mag = CELL.build / "layout" / "ok" / f"{CELL.name}.mag"
    today = extract.tcl(mag, CELL.name)
    assert today == TODAY.format(dir=mag.parent, name=CELL.name) == extract.tcl(mag, CELL.name, None)
    assert (netlists[None].parent / "extract.tcl").read_text().startswith(today + "\n")
    for s in CORNERS:
        lines = extract.tcl(mag, CELL.name, s).splitlines()
        i = lines.index(f"extract style ngspice({s})")
        assert i < lines.index("extract all") and i < lines.index("extract path extfiles")
        assert [ln for ln in lines if "extract style" not in ln and extract.STYLE_MARK not in ln] == today.splitlines()


def test_each_style_has_its_folder_and_magic_used_it(netlists):
    assert netlists[None] == CELL.build / "extract" / "ok" / f"{CELL.name}.spice"
    assert extract.out_dir("ok") == CELL.build / "extract" / "ok"
    for s in ("nom",) + CORNERS:
        assert netlists[s] == CELL.build / "extract" / f"ok_{s}" / f"{CELL.name}.spice"
        assert extract.out_dir("ok", style=s) == netlists[s].parent
        assert extract.out_dir("ok", style=extract.STYLES[s]) == netlists[s].parent      # Magic's name too
    for s, net in netlists.items():
        ext = (net.parent / "extfiles" / f"{CELL.name}.ext").read_text()
        assert re.findall(r"^style (\S+)$", ext, re.M) == [extract.STYLES[s or "nom"]], s
        assert (net.parent / "extfiles" / f"{CELL.name}.res.ext").is_file()              # extresist ran


def test_nominal_style_is_todays_netlist(netlists):
    """No style: today's script and netlist; ngspice() by name gives the same netlist (up to
    Magic's ordering of capacitors and resistor sub-nodes), so the default is the nominal."""
    assert canonical(netlists[None]) == canonical(netlists["nom"])
    assert len(re.findall(r"^C", netlists[None].read_text(), re.M)) > 50
    for s in CORNERS:
        assert canonical(netlists[s]) != canonical(netlists[None]), s


def test_capacitance_follows_the_c_letter(netlists):
    c = {s: totals(n)[0] for s, n in netlists.items()}
    for net in ("vhold", "gb"):
        assert c["hrhc"][net] > c[None][net] > c["lrlc"][net], (net, c)
        assert c["lrhc"][net] > c[None][net] > c["hrlc"][net], (net, c)
    for net in NETS:       # C does not depend on the R letter
        assert math.isclose(c["hrhc"][net], c["lrhc"][net], rel_tol=0.01), (net, c)
        assert math.isclose(c["hrlc"][net], c["lrlc"][net], rel_tol=0.01), (net, c)
        assert math.isclose(c["nom"][net], c[None][net], rel_tol=1e-9), (net, c)


def test_vhold_route_resistance_follows_the_r_letter(netlists):
    """extresist takes the style's sheet resistances: vhold's route is more resistive at hrhc
    and hrlc than at lrlc and lrhc (nominal in between)."""
    r = {s: totals(n)[1]["vhold"] for s, n in netlists.items()}
    assert min(r["hrhc"], r["hrlc"]) > r[None] > max(r["lrlc"], r["lrhc"]), r
    assert math.isclose(r["hrhc"], r["hrlc"], rel_tol=0.01) and math.isclose(r["lrlc"], r["lrhc"], rel_tol=0.01), r


def test_unknown_style_is_one_clear_error(netlists, capsys):
    with pytest.raises(env.EnvError) as e:
        extract.extract("ok", "nokit")
    assert "nokit" in str(e.value) and "hrhc" in str(e.value) and "\n" not in str(e.value)
    with pytest.raises(SystemExit) as e:
        extract.main(["--style", "nokit"])
    assert e.value.code == 2 and "nokit" in capsys.readouterr().err


def test_a_style_magic_does_not_switch_to_is_refused(netlists, monkeypatch, tmp_path):
    """Magic keeps its style on an unknown name and says so only in its log: extract() reads
    Magic's current style back and refuses the netlist (planted: a style the kit lacks)."""
    monkeypatch.setitem(extract.STYLES, "nokit", "ngspice(nokit)")
    monkeypatch.setattr(extract, "out_dir", lambda variant, cell=None, style=None: tmp_path / "nokit")
    with pytest.raises(env.EnvError, match=r"did not extract with style ngspice\(nokit\)"):
        extract.extract("ok", "nokit")
    assert "is not one of the extraction styles" in (tmp_path / "nokit" / "extract.log").read_text()


def test_command_line_style(netlists, capsys):
    rc = extract.main(["--style", "lrlc"])
    out = capsys.readouterr().out
    assert rc in (0, 1) and "ok_lrlc" in out and "style ngspice(lrlc)" in out, out
    assert canonical(netlists["lrlc"]) == canonical(CELL.build / "extract" / "ok_lrlc" / f"{CELL.name}.spice")
    c, r = totals(netlists["lrlc"])
    print("lrlc", {n: f"{v * 1e15:.2f} fF" for n, v in c.items()}, f"R(vhold) {r['vhold']:.1f} ohm")


def test_resistances_sum_each_nets_own_resistors(tmp_path):
    """resistances(): R with both ends on one net (sub-nodes net.nK / net.tK merged), units read;
    a resistor between two nets counts for neither."""
    p = tmp_path / "x.spice"
    p.write_text(".subckt cellx a b\nR0 a.t0 a.n1 100\nR1 a.n1 A 0.5k\nR2 b.t1 b 2\nR3 a.n1 b 7\n"
                 "C0 a b 1f\n.ends\n")
    assert extract.resistances(p) == pytest.approx({"a": 600.0, "b": 2.0})
