"""th_boot's extraction and the short form on the extracted netlist: Magic's flat R+C netlist
carries every device of the sizing table and the parasitics the sizing assumed (the cell's
parasitic groups, cells/th_boot/parasitics.py); the short form of every bench on it passes every
row at tt/1.8 V/27 C, ss/1.62 V/85 C and ff/1.98 V/-20 C (droop also ff/1.98 V/85 C) with a
5-seed Monte Carlo; planted faults in the netlist and in the comparison report are caught."""
import math
import re

import pytest
import yaml

import owed

from scrim import cace_run, cells, compare, extract, spec

CELL = cells.get("th_boot")


@pytest.fixture(scope="module")
def netlist():
    with pytest.MonkeyPatch.context() as mp:      # module scope: before the autouse fixture
        mp.setattr(cells, "_current", CELL)
        return extract.extract("ok")


def test_extraction_is_the_cells(netlist):
    assert netlist == CELL.build / "extract" / "ok" / f"{CELL.name}.spice"
    # every assumption of the sizing has its group of net pairs, and only those
    groups = extract.groups()
    assumed = yaml.safe_load(CELL.design_inputs.read_text())["assumptions"]
    assert set(groups) <= set(assumed) and len(groups) == 7
    nets = set(CELL.pins) | set(CELL.nets("internal"))
    assert all(set(p) <= nets for pairs in groups.values() for p in pairs)


def test_extracted_netlist_is_flat_with_every_device_and_parasitics(netlist):
    text = netlist.read_text()
    sizing = yaml.safe_load(CELL.sizing_table.read_text())
    assert text.count(".subckt ") == 1                      # flat: no device subcircuits
    fets = re.findall(r"^X\S+ .* sky130_fd_pr__(?:n|p)fet\S* .*w=([\d.]+) l=([\d.]+)$", text, re.M)
    caps = re.findall(r"^X\S+ .* sky130_fd_pr__cap_mim_m3_1 l=([\d.]+) w=([\d.]+)$", text, re.M)
    assert len(fets) == len(sizing["devices"]) and len(caps) == len(sizing["capacitors"])
    assert sorted((float(w), float(l)) for w, l in fets) == \
        sorted((d["w"], d["l"]) for d in sizing["devices"].values())
    assert len(re.findall(r"^R", text, re.M)) > 50 and len(re.findall(r"^C", text, re.M)) > 50


def test_parasitics_are_the_sizings_assumptions(netlist):
    rows = extract.check(netlist)
    assert all(ok for *_, ok in rows), rows
    assert extract.main(["--netlist", str(netlist)]) == 0


def test_parasitic_check_fails_on_a_heavier_layout(netlist, tmp_path):
    """planted: 10 fF more from the switch's body bb to vss (a larger p-well, say)."""
    bad = tmp_path / "heavy.spice"
    bad.write_text(netlist.read_text().replace(".ends", "Cplanted bb vss 10f\n.ends"))
    rows = {r[0]: r for r in extract.check(bad)}
    assert not rows["c_pwell_bb"][3] and all(r[3] for k, r in rows.items() if k != "c_pwell_bb")
    assert extract.main(["--netlist", str(bad)]) == 1


def test_comparison_flags_unexplained_shifts_and_failures(tmp_path):
    s = spec.load()
    rows = ("settling", "noise")      # partial tables: the comparison covers these two
    lim = s["rows"]["settling"]["limit"]
    sch = {"settling": [0.1 * lim, "a"], "noise": [1e-4, "b"]}
    notes = tmp_path / "notes.yaml"
    notes.write_text("noise: explained here\n")
    small = {"settling": [0.15 * lim, "c"], "noise": [1e-4, "d"]}      # 6 % of the margin
    assert compare.lines(sch, small, s, notes, rows=rows)[1]
    big = {"settling": [0.5 * lim, "c"], "noise": [1e-4, "d"]}         # 44 %, no note
    text, ok = compare.lines(sch, big, s, notes, rows=rows)
    assert not ok and any("UNEXPLAINED" in t for t in text)
    noted = {"settling": [1e-4, "a"], "noise": [2e-4, "d"]}           # flagged, explained
    text, ok = compare.lines({"settling": [1e-4, "a"], "noise": [1e-4, "b"]}, noted, s, notes, rows=rows)
    assert ok and any("explained here" in t for t in text)
    fail = {"settling": [1e-4, "a"], "noise": [3e-4, "d"]}            # over the 250 uV limit
    assert not compare.lines({"settling": [1e-4, "a"], "noise": [1e-4, "b"]}, fail, s, notes, rows=rows)[1]


def test_short_form_on_the_extracted_netlist_passes_every_row_but_the_unmet_ones():
    rc, run_dir, log = cace_run.short(jobs=2, source="rcx")
    assert run_dir, log
    # CACE simulated the netlist scrim.extract wrote, not one of its own
    dut = CELL.build / "cace" / "short_rcx" / "netlist" / "rcx" / f"{CELL.name}.spice"
    assert dut.read_text() == (extract.out_dir("ok") / f"{CELL.name}.spice").read_text()
    lines, ok, entries, st = cace_run.check(run_dir)
    owed.check(CELL, lines, ok, rc, log)    # every row passes but the ones the unmet list owes
    seen = set()
    for p, runs in cace_run.results(run_dir).items():
        for _, c, vals in runs:
            seen.add((c.get("corner"), c.get("vdd"), c.get("temperature")))
            assert all(x is not None and math.isfinite(x) for x in vals.values()), (p, c)
            if "noise_ratio" in vals:
                # in-band noise of the extracted series resistance adds to the switch's kT/C
                assert 0.9 < vals["noise_ratio"] < 1.3, vals
    assert {("tt", "1.8", "27"), ("ss", "1.62", "85"), ("ff", "1.98", "-20")} <= seen
    assert st and st["n"] == cace_run.MC_SEEDS_SHORT and st["pass"]


def test_planted_fault_in_the_extracted_netlist_fails():
    """rvhold: the resistor between the switch and the hold node's wiring raised to 1 Mohm."""
    rc, run_dir, log = cace_run.short(jobs=2, fault="rvhold", source="rcx")
    assert run_dir, log
    lines, ok, entries, st = cace_run.check(run_dir)
    assert not ok and any(line.startswith("settling ") and " FAIL " in line for line in lines), lines
