"""th_boot's committed device table is what the kit's models give now over the cell's grid, and it
obeys device physics."""
import copy

import numpy as np
import pytest

from scrim import cells, characterize, checks

CORNERS, TEMPS = ["tt", "ff"], [85]


@pytest.fixture(scope="module")
def fresh():
    return characterize.round_floats(characterize.run(CORNERS, TEMPS, cell=cells.get("th_boot")))


def subset(table):
    return {k: {c: d["corners"][c][str(t)] for c in CORNERS for t in TEMPS} for k, d in table["devices"].items()}


def test_committed_table_reproduces(committed_char, fresh):
    diffs = checks.compare_tables(subset(committed_char), subset(fresh))
    assert diffs == [], diffs


def test_planted_change_is_caught(committed_char):
    bad = copy.deepcopy(committed_char)
    bad["devices"]["nfet_01v8_w0.42_l0.15"]["corners"]["ff"]["85"]["ioff"][3] *= 1.05
    diffs = checks.compare_tables(subset(committed_char), subset(bad))
    assert len(diffs) == 1 and "ioff" in diffs[0]


def test_ron_falls_with_vgs_and_rises_with_body_bias(committed_char):
    vgs = np.array(committed_char["vgs"])
    for key, d in committed_char["devices"].items():
        for c, bt in d["corners"].items():
            for t, e in bt.items():
                r0 = np.array(e["ron"]["0"])
                on = vgs >= 1.2
                assert np.all(np.diff(r0[on]) < 0), (key, c, t)
                assert np.all(np.array(e["ron"]["1.2"])[on] > r0[on]), (key, c, t)


def test_leakage_follows_temperature(committed_char):
    for key, d in committed_char["devices"].items():
        for c, bt in d["corners"].items():
            assert bt["85"]["ioff"][-1] > bt["-20"]["ioff"][-1], (key, c)


def test_mim_density_from_model(committed_char):
    for c, bt in committed_char["mim"].items():
        for t, f in bt.items():
            assert 1.5e-15 < f["ca_per_um2"] < 2.5e-15 and f["fit_worst_rel_err"] < 0.01
