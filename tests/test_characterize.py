"""The flow's device characterization on a synthetic cell: it reads the cell's grid from its
design_inputs.yaml, runs under build/<cell>/characterize/<corner> and returns the table the
sizing's look-ups (scrim.devchar) read. (th_boot's committed table: tests/th_boot/.)"""
import json

import numpy as np
import pytest

import synthcell
from scrim import characterize, checks, devchar, env


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    c = synthcell.make(tmp_path_factory.mktemp("cells"))
    return c, characterize.round_floats(characterize.run(["tt"], [27], cell=c))


def test_grid_of_the_cell(run):
    c, t = run
    assert list(t["devices"]) == ["nfet_01v8_w0.42_l0.15"]
    assert (c.build / "characterize" / "tt" / "ron_tt_27_0.txt").is_file()
    assert t["vgs"] == pytest.approx(list(np.arange(0.6, 1.81, 0.2)))
    assert list(t["devices"]["nfet_01v8_w0.42_l0.15"]["corners"]["tt"]["27"]["ron"]) == ["0", "0.6"]


def test_lookups_read_the_table(run, tmp_path):
    c, t = run
    c.device_table.parent.mkdir(parents=True, exist_ok=True)
    c.device_table.write_text(json.dumps(t))
    ch = devchar.load(c)
    r = [ch.ron("nfet_01v8", 0.42, 0.15, "tt", 27, v) for v in (1.0, 1.4, 1.8)]
    assert r[0] > r[1] > r[2] > 0
    assert ch.ron("nfet_01v8", 0.42, 0.15, "tt", 27, 1.8, vsb=0.6) > r[2]
    assert 1.5e-15 < t["mim"]["tt"]["27"]["ca_per_um2"] < 2.5e-15
    assert ch.mim_side(ch.mim(7.0, 7.0)) == pytest.approx(7.0)
    with pytest.raises(KeyError, match="not characterized"):
        ch.ron("nfet_01v8", 1.0, 0.15, "tt", 27, 1.8)


def test_missing_table_is_one_error(tmp_path):
    c = synthcell.make(tmp_path)
    with pytest.raises(env.EnvError, match="make characterize"):
        devchar.load(c)


def test_compare_tables_sees_one_planted_change(run):
    _, t = run
    bad = json.loads(json.dumps(t))
    bad["devices"]["nfet_01v8_w0.42_l0.15"]["corners"]["tt"]["27"]["ioff"][1] *= 1.05
    diffs = checks.compare_tables(t, bad)
    assert len(diffs) == 1 and "ioff" in diffs[0]
