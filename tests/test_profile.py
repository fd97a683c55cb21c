"""The runtime profile (scrim.profile) and the one-section library (scrim.spice.section_lib):
the deck variants the profile times are the deck less what they leave out; the simulations of a
datasheet are counted from its conditions; a library section loaded from its own file gives the
same raw data, to the bit, as the kit's whole library (tt, and the Monte Carlo section with a seeded
mc_source), while ngspice reads that file faster."""
import os
from pathlib import Path

import pytest
import yaml

from scrim import env, profile, spice

DECK = """** sch_path: /x/tb_demo.sch
x1 a b dut
V1 a 0 1
.lib /kit/combined/lib.spice tt
.param MC_MM_SWITCH=1
.include /dut/netlist/schematic/dut.spice
.option method=gear
.control
set num_threads=1
tran 1n 10n
write /run/tran.raw
shell /py /root/post.py demo /run/tran.raw /dut/netlist/schematic/dut.spice /run/tb_demo_0.data vdd=1.8
.endc
.end
"""


def test_deck_variants_leave_out_only_their_part():
    lib = profile.lib_deck(DECK)
    assert ".lib /kit/combined/lib.spice tt" in lib and ".param MC_MM_SWITCH=1" in lib
    assert ".include" not in lib and "tran" not in lib and spice.one_thread(lib)
    parse = profile.parse_deck(DECK)
    assert ".include /dut/netlist/schematic/dut.spice" in parse and "tran" not in parse and "shell" not in parse
    assert spice.one_thread(parse)
    nowrite = profile.without(DECK, "write", "shell")
    assert "tran 1n 10n" in nowrite and "write" not in nowrite and "shell" not in nowrite
    sim = profile.without(DECK, "shell")
    assert "write /run/tran.raw" in sim and "shell" not in sim
    assert profile.shell_line(DECK)[:3] == ["/py", "/root/post.py", "demo"]


def _planted_datasheet(tmp_path):
    tpl = tmp_path / "templates"
    tpl.mkdir()
    (tpl / "tb_a.sch").write_text("x CACE\\{corner\\} CACE\\{vdd\\} CACE\\{temperature\\} CACE\\{simpath\\}\n")
    (tpl / "tb_b.sch").write_text("x CACE\\{vdd\\} CACE\\{seed\\} CACE\\{vin\\}\n")
    ds = {"paths": {"root": ".", "templates": "templates"},
          "default_conditions": {"corner": {"enumerate": ["tt", "ss", "ff"]}, "vdd": {"enumerate": [1.6, 1.8]},
                                 "temperature": {"enumerate": [-20, 27, 85]}, "vin": {"typical": 0.9}},
          "parameters": {"a": {"tool": {"ngspice": {"template": "tb_a.sch"}}},
                         "b": {"tool": {"ngspice": {"template": "tb_b.sch"}},
                               "conditions": {"vdd": {"enumerate": [1.8]}, "seed": {"enumerate": [1, 2, 3, 4]}}},
                         "area": {"tool": "magic_area"}}}
    p = tmp_path / "ds.yaml"
    p.write_text(yaml.safe_dump(ds))
    return p


def test_simulations_are_counted_from_the_datasheet(tmp_path):
    assert profile.datasheet_sims(_planted_datasheet(tmp_path)) == {"a": 18, "b": 4}


def test_pick_takes_one_run_per_bench_and_point():
    runs = [("a", Path(f"/r/{i}"), Path(f"/r/{i}/tb_a.spice"),
             {"corner": c, "vdd": v, "temperature": t, "DUT_path": "/d/netlist/rcx/x.spice"})
            for i, (c, v, t) in enumerate([("tt", "1.8", "27"), ("ss", 1.62, 85), ("tt", 1.8, 27.0)])]
    runs += [("mc", Path(f"/m/{s}"), Path(f"/m/{s}/tb_mc.spice"), {"vdd": "1.8", "temperature": "27", "seed": s})
             for s in ("1", "2")]
    got = profile.pick(runs, ["tt/1.8/27", "ss/1.62/85", "ff/1.98/-20"])
    assert sorted(got) == [("a", "ss/1.62/85"), ("a", "tt/1.8/27"), ("mc", "1.8 V 27 C seed 1")]
    assert got[("a", "tt/1.8/27")][1] == Path("/r/0")
    assert profile.source_of(runs[0][3]) == "rcx"


def test_section_text_holds_one_section_with_absolute_paths(tmp_path):
    (tmp_path / "sub").mkdir()
    for f in ("p_tt.spice", "p_ss.spice", "sub/m.spice"):
        (tmp_path / f).write_text("* planted\n")
    lib = tmp_path / "lib.spice"
    lib.write_text("* head\n.lib tt\n.param a=1\n.include p_tt.spice\n.include \"sub/m.spice\"\n.endl tt\n\n"
                   ".lib ss\n.param a=2\n.include p_ss.spice\n.inc sub/m.spice\n.endl ss\n")
    text = spice.section_text(lib, "ss")
    body = [ln for ln in text.splitlines() if not ln.startswith("*")]
    assert body == [".lib ss", ".param a=2", f".include {tmp_path / 'p_ss.spice'}",
                    f".inc {tmp_path / 'sub/m.spice'}", ".endl ss"]
    assert "tt" not in "\n".join(body)
    out = spice.section_lib("tt", lib, tmp_path / "out")
    assert out == (tmp_path / "out" / "tt.lib.spice").resolve() and f'"{tmp_path / "sub/m.spice"}"' in out.read_text()
    assert set(spice.section_libs(lib, tmp_path / "out")) == {"tt", "ss"}
    with pytest.raises(spice.SpiceError, match="no section 'ff'"):
        spice.section_text(lib, "ff")
    lib.write_text(".lib tt\n.include missing.spice\n.endl tt\n")
    with pytest.raises(spice.SpiceError, match="no file"):
        spice.section_text(lib, "tt")


# a small circuit of the devices the shelf's cells use, and a seeded Monte Carlo draw
CIRCUIT = """* one-section library check
{lib}
{param}
Vdd vdd 0 1.8
Vin in 0 pulse(0 1.8 1n 0.2n 0.2n 3n 8n)
XM1 out in 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
XM2 out in vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=2 nf=1
XC1 out 0 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
.control
set num_threads=1
{mc}tran 0.05n 10n
write {raw}
.endc
.end
"""


@pytest.mark.parametrize("section", ["tt", "mc"])
def test_one_section_library_gives_the_same_raw_data(tmp_path, section):
    kit = env.combined_lib()
    own = spice.section_lib(section, kit, tmp_path / "lib")
    mc = ("setseed 3\nmc_source\n" if section == "mc" else "")
    param = ".param MC_MM_SWITCH=1" if section == "mc" else ""
    init = Path(os.environ["PDK_ROOT"]) / os.environ["PDK"] / "libs.tech" / "ngspice" / "spinit"   # CACE's .spiceinit
    raws, cpu = {}, {}
    for name, lib in (("kit", kit), ("own", own)):
        d = tmp_path / name
        d.mkdir()
        if init.is_file():
            (d / ".spiceinit").write_text(init.read_text())
        deck = CIRCUIT.format(lib=f".lib {lib} {section}", param=param, mc=mc, raw=d / "tran.raw")
        (d / "deck.spice").write_text(deck)
        cpu[name], _, p = profile.timed(["ngspice", "--batch", "deck.spice"], d)
        assert p.returncode == 0, p.stdout + p.stderr
        raws[name] = profile.raw_data(d / "tran.raw")
    assert raws["kit"] == raws["own"]
    assert cpu["own"] < cpu["kit"]


def test_held_pairs_memo_gives_the_fresh_figure():
    """scrim.stress.held_pairs keeps held() of the pairs it has seen on one time axis: a second
    device on the same two waveforms gets the same figure, and a waveform replaced by another
    array (same net name, same time axis) is computed afresh, never read from the memo."""
    import numpy as np

    from scrim import stress
    t = np.linspace(0, 20e-9, 2001)
    v = {"a": np.where((t > 5e-9) & (t < 8e-9), 2.1, 1.8), "b": np.zeros_like(t), "c": np.full_like(t, 0.5)}
    first = stress.held_pairs(t, v, ["a", "b", "c"], 1e-9)
    again = stress.held_pairs(t, v, ["c", "b", "a"], 1e-9)       # same pairs, other orientation
    stress._MEMO["key"] = None
    fresh = stress.held_pairs(t, v, ["a", "b", "c"], 1e-9)
    assert first == again == fresh and first > 2.0
    v2 = dict(v, a=np.where((t > 5e-9) & (t < 5.5e-9), 2.1, 1.8))   # the excursion now 0.5 ns
    assert stress.held_pairs(t, v2, ["a", "b", "c"], 1e-9) < 1.81
    assert stress.held_pairs(t, v, ["a", "b", "c"], 4e-9) < 1.81    # a 4 ns hold: a new memo, the 3 ns excursion out


def test_schedule_model_keeps_cores_busy_until_the_tail():
    params = [("long", 10, 20.0), ("short", 40, 2.0), ("mid", 20, 5.0)]
    cpu = sum(n * s for _, n, s in params)
    for par in (1, 3):
        wall = profile.schedule(params, cores=4, parallel=par, netlist_s=0.0, seed=1)
        assert wall >= cpu / 4 - 1e-9 and wall == profile.schedule(params, 4, par, netlist_s=0.0, seed=1)
    assert profile.schedule(params, cores=4, parallel=3, netlist_s=0.0) <= cpu / 4 + 20.0
    assert profile.schedule(params, cores=1, parallel=1, netlist_s=0.0) == pytest.approx(cpu)
