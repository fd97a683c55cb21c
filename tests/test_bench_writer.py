"""The flow's bench-template writer (scrim.benches) and the post-processing's sources (scrim.post)
on a synthetic cell: the cell's symbol with every pin wired out and labelled, a source on every
pin but the outputs (supplies, then grounds, then the inputs in the manifest's order), a load on
every output, the hold node started at ground, one ngspice thread, and the post-processing call
with the supply; the sleep power sums the same sources."""
import re

import synthcell

from scrim import benches, post, schematic, spice

BENCH = {"text": "planted bench", "a": "pulse(0 1 1n)", "clk": "dc 0", "io": "dc 0.9",
         "control": "tran 1n 10n\n" + benches.post_call("planted", "x=CACE{x}")}


def _cell(tmp_path):
    c = synthcell.make(tmp_path)
    c.symbol.parent.mkdir(parents=True, exist_ok=True)
    c.symbol.write_text(schematic.symbol_text(c))
    return c


def test_template_of_a_synthetic_cell(tmp_path):
    c = _cell(tmp_path)
    assert benches.sources(c) == ["vp", "vn", "a", "clk", "io"]
    text = benches.sch("planted", BENCH, c)
    assert f"C {{{synthcell.NAME}.sym}} 0 0 0 0 {{name=x1}}" in text
    src = re.findall(r"\{devices/vsource\.sym\} \S+ 0 0 0 \{name=(\S+)\nvalue=\"([^\"]*)\"", text)
    assert src == [("Vp", "CACE\\{vdd\\}"), ("Vn", "0"), ("Va", "pulse(0 1 1n)"), ("Vclk", "dc 0"),
                   ("Vio", "dc 0.9")]
    assert re.findall(r"\{devices/capa\.sym\} \S+ 0 0 0 \{name=(\S+) value=(\S+) m=1\}", text) == \
        [("Cl", "CACE\\{c_load\\}")]
    labelled = re.findall(r"\{devices/lab_pin\.sym\} \S+ \S+ 0 \d \{name=p\d+ sig_type=std_logic lab=(\S+)\}", text)
    assert labelled == list(synthcell.PINS)
    assert "* y starts at vn," in text and ".ic v(y)=0" in text
    assert spice.one_thread(text)
    assert ("scrim/post.py planted CACE\\{simpath\\}/tran.raw CACE\\{DUT_path\\} "
            "CACE\\{simpath\\}/CACE\\{filename\\}_CACE\\{N\\}.data vdd=CACE\\{vdd\\} x=CACE\\{x\\}\n") in text


def test_sleep_power_sums_every_source_of_the_cell(tmp_path):
    c = _cell(tmp_path)
    assert post.supply_sources(c) == {"vp": "vp", "va": "a", "vclk": "clk", "vio": "io", "vn": "vn"}
    assert set(post.supply_sources(c)) == {benches.source_name(p).lower() for p in benches.sources(c)}
