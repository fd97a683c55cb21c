"""Shelf views: the xschem symbol (pins and directions as in the datasheet; the benches
instantiate it), the LEF written by Magic (every symbol pin, size = the layout's bounding box;
planted: a LEF without a pin, a LEF of another size), and the Verilog-A model against the
extracted netlist at tt and at ss/1.62 V/85 C, where the bottom plate's ramp sets the settling
(planted: one model parameter off, the ramp made fast)."""
import re

import pytest
import yaml

from scrim import cace_run, paths, vamodel, views

DIRS = {"vin": "in", "trk": "in", "slp": "in", "vhold": "out", "vdd": "inout", "vss": "inout"}


def test_symbol_pins_are_the_datasheets_and_the_benches_use_it():
    pins = views.symbol_pins()
    assert set(pins) == set(cace_run.datasheet()["pins"]) and pins == DIRS
    for tb in (paths.CELL / "cace" / "templates").glob("tb_*.sch"):
        assert re.search(r"^C \{th_boot\.sym\}", tb.read_text(), re.M), tb.name


@pytest.fixture(scope="module")
def lef():
    return views.write_lef("ok")


def test_lef_has_every_pin_and_the_layout_size(lef):
    path, bbox = lef
    assert views.check_lef(path, bbox) == []
    size, pins, obs = views.read_lef(path)
    assert {"met1", "met2", "met3", "met4"} <= set(obs)
    assert all(layer.startswith("met") for shapes in pins.values() for layer, _ in shapes)
    # the committed view is the one Magic writes from the current layout
    assert path.read_text() == views.LEF.read_text()


def test_lef_check_fails_on_a_missing_pin_and_a_wrong_size(lef, tmp_path):
    path, bbox = lef
    text = path.read_text()
    nopin = tmp_path / "nopin.lef"
    nopin.write_text(re.sub(r"  PIN vhold\n.*?  END vhold\n", "", text, flags=re.S))
    assert views.check_lef(nopin, bbox) == ["pin vhold not in the LEF"]
    small = tmp_path / "small.lef"
    small.write_text(re.sub(r"SIZE ([\d.]+) BY", lambda m: f"SIZE {float(m[1]) - 1:.3f} BY", text))
    assert any("LEF size" in b for b in views.check_lef(small, bbox))


@pytest.fixture(scope="module")
def extracted_run():
    """The newest extracted short form (test_extract runs it first), or a new one."""
    try:
        return vamodel.latest_run()
    except Exception:
        rc, run_dir, log = cace_run.short(jobs=2, source="rcx")
        assert run_dir, log
        return run_dir


TT = ("tt", 1.8, 27.0)
SS = ("ss", 1.62, 85.0)


def test_model_agrees_with_the_extracted_netlist_at_tt(extracted_run):
    res = vamodel.check(extracted_run, [TT])
    p, rows = res[TT]
    assert {"settling", "pedestal", "droop", "samples", "sfdr", "supply_current", "noise",
            "sleep"} <= {r[0] for r in rows}
    assert all(r[5] for r in rows), rows
    assert all(isinstance(v, float) for v in p.values())


def test_model_check_fails_on_a_perturbed_parameter(extracted_run):
    """c_int doubled: the model's pedestal halves, 1.2 mV off the extracted netlist's."""
    rows = vamodel.check(extracted_run, [TT], perturb=("c_int", 2.0))[TT][1]
    bad = [r[0] for r in rows if not r[5]]
    assert "pedestal" in bad, rows


@pytest.fixture(scope="module")
def ss_check(extracted_run):
    return vamodel.check(extracted_run, [SS])[SS]


def test_model_agrees_at_ss_where_the_bottom_plate_sets_settling(ss_check):
    p, rows = ss_check
    settling = next(r for r in rows if r[0] == "settling")
    assert settling[1] > 0.2e-3, settling       # the extracted netlist is slow there: not a trivial pass
    assert all(r[5] for r in rows), rows


def test_model_check_fails_at_ss_without_the_bottom_plate_ramp(extracted_run, ss_check):
    """tau_bb / 20: bb follows vin at once, the switch is strong from the track edge and the
    model settles to microvolts where the extracted netlist leaves ~0.9 mV."""
    rows = vamodel.check(extracted_run, [SS], perturb=("tau_bb", 0.05))[SS][1]
    assert "settling" in [r[0] for r in rows if not r[5]], rows
