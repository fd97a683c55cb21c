"""th_boot's shelf views drawn from the layout and the schematic: the xschem symbol (pins and
directions as in the manifest and the datasheet; the benches instantiate it) and the LEF written
by Magic (every symbol pin, size = the layout's bounding box, the committed view is what Magic
writes now; planted: a LEF without a pin, a LEF of another size)."""
import re

import pytest
import yaml

from scrim import cells, views

CELL = cells.get("th_boot")
DIRS = {"vin": "in", "trk": "in", "slp": "in", "vhold": "out", "vdd": "inout", "vss": "inout"}


def test_symbol_pins_are_the_manifests_and_the_datasheets_and_the_benches_use_it():
    pins = views.symbol_pins()
    assert pins == DIRS and pins == {p: CELL.direction(p) for p in CELL.pins}
    assert set(pins) == set(yaml.safe_load(CELL.datasheet.read_text())["pins"])
    benches = list(CELL.templates.glob("tb_*.sch"))
    assert benches
    for tb in benches:
        assert re.search(rf"^C \{{{CELL.name}\.sym\}}", tb.read_text(), re.M), tb.name


@pytest.fixture(scope="module")
def lef(tmp_path_factory):
    """The LEF Magic writes now (into tmp: the committed view is compared, not rewritten)."""
    with pytest.MonkeyPatch.context() as mp:
        mp.setattr(cells, "_current", CELL)
        return views.write_lef("ok", out=tmp_path_factory.mktemp("lef") / f"{CELL.name}.lef")


def test_lef_has_every_pin_and_the_layout_size(lef):
    path, bbox = lef
    assert views.check_lef(path, bbox) == []
    size, pins, obs = views.read_lef(path)
    assert {"met1", "met2", "met3", "met4"} <= set(obs)
    assert all(layer.startswith("met") for shapes in pins.values() for layer, _ in shapes)
    assert sorted(pins) == sorted(CELL.pins)
    # the committed view is the one Magic writes from the current layout
    assert path.read_text() == CELL.lef.read_text()


def test_lef_check_fails_on_a_missing_pin_and_a_wrong_size(lef, tmp_path):
    path, bbox = lef
    text = path.read_text()
    nopin = tmp_path / "nopin.lef"
    nopin.write_text(re.sub(r"  PIN vhold\n.*?  END vhold\n", "", text, flags=re.S))
    assert views.check_lef(nopin, bbox) == ["pin vhold not in the LEF"]
    small = tmp_path / "small.lef"
    small.write_text(re.sub(r"SIZE ([\d.]+) BY", lambda m: f"SIZE {float(m[1]) - 1:.3f} BY", text))
    assert any("LEF size" in b for b in views.check_lef(small, bbox))
