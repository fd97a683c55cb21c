"""The parasitic-assumption check of scrim.extract on netlists written here: couplings() merges
Magic's resistor sub-nodes (net.nK, net.tK) into their net and reads f/p/a units; check() sums
each group's net pairs (every pair once) and holds the sum to its assumption within 30 % or
0.3 fF, on both sides; the groups come from the cell's parasitics module given its fixed nets.
Fast, no tool run. th_boot's own extraction: tests/th_boot/test_th_boot_extract.py."""
import pytest

from scrim import extract

NETLIST = """* synthetic flat netlist
.subckt cellx a b c vn
R1 a a.n1 10
R2 a.n1 a.t2 10
C0 a.n1 b 1.5f
C1 a.t2 B 0.5f
C2 b c 2e-3p
C3 c vn 300a
C4 a a 9f
X1 a b vn vn sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
"""
GROUPS = {"c_ab": [("a", "b"), ("b", "a")], "c_bc_cvn": [("b", "c"), ("c", "vn")], "c_none": [("a", "vn")]}


@pytest.fixture
def netlist(tmp_path):
    p = tmp_path / "x.spice"
    p.write_text(NETLIST)
    return p


def test_couplings_merge_sub_nodes_and_read_units(netlist):
    caps = extract.couplings(netlist)
    assert caps[("a", "b")] == pytest.approx(2.0e-15)        # a.n1 and a.t2 are a; B is b
    assert caps[("b", "c")] == pytest.approx(2.0e-15)
    assert caps[("c", "vn")] == pytest.approx(0.3e-15)
    assert ("a", "a") not in caps and len(caps) == 3          # a capacitor within a net is none


def test_check_sums_each_group_once_and_holds_it_to_its_assumption(netlist):
    assumed = {"c_ab": 2.0e-15, "c_bc_cvn": 2.3e-15, "c_none": 0.0}
    rows = {r[0]: r for r in extract.check(netlist, assumed, GROUPS)}
    assert rows["c_ab"][1] == pytest.approx(2.0e-15)          # (a, b) and (b, a) counted once
    assert rows["c_bc_cvn"][1] == pytest.approx(2.3e-15) and rows["c_none"][1] == 0.0
    assert all(r[3] for r in rows.values())
    # 2.0 fF against 1.6 (0.4 off, 0.48 allowed): inside; 2.3 against 3.4 (1.1 off, 1.02
    # allowed) and 0 against 0.31 (the 0.3 fF floor): outside
    far = {"c_ab": 1.6e-15, "c_bc_cvn": 3.4e-15, "c_none": 0.31e-15}
    rows = {r[0]: r for r in extract.check(netlist, far, GROUPS)}
    assert rows["c_ab"][3] and not rows["c_bc_cvn"][3] and not rows["c_none"][3]


def test_tolerance_is_thirty_percent_with_a_floor():
    assert extract.tolerance(10e-15) == pytest.approx(3e-15)
    assert extract.tolerance(0.4e-15) == extract.TOL_ABS
    assert extract.within(13e-15, 10e-15) and extract.within(7e-15, 10e-15)
    assert not extract.within(13.001e-15, 10e-15) and not extract.within(6.999e-15, 10e-15)
    assert extract.within(0.69e-15, 0.4e-15) and not extract.within(0.71e-15, 0.4e-15)
