"""netgen's verdict reader (scrim.lvs.verdict) on real netgen runs.

tests/cases/netgen/<case>/ holds a pair of small netlists written for the purpose: layout.spice
in the form of Magic's `ext2spice lvs` output (device wrapper cells with Magic's suffix, our own
subcell thold) and schem.spice in the form of xschem's LVS netlist, top cell tcell, kit device
names (sky130_fd_pr__nfet_01v8, __pfet_01v8, __cap_mim_m3_1). tests/fixtures/netgen/<case>/ holds
netgen's output on that pair with the kit's sky130A setup and -json: report.txt, report.json and
stdout.txt (rewrite them with `python -m scrim.lvs --write-fixtures`).

    clean               the two sides agree                               pass
    net_differs         the switch's gate on clk instead of clkb           fail
    device_extra        one nfet more in the layout                        fail
    w_differs           the switch 0.84 um wide in the layout, 0.42 drawn  fail (property errors)
    pin_missing         vhold is no pin of the layout                      fail
    pin_renamed         vhold is called vout in the layout                 fail
    pin_extra           the internal net clkb is a pin of the layout       fail
    own_blackbox_both   thold called but defined on neither side           fail
    own_blackbox_schem  thold defined in the layout only                   fail
    own_empty_layout    thold has no device in the layout, a MIM cap drawn fail
    own_empty_both      thold has no device on either side                 fail

netgen's property tolerance, from the kit's setup (sky130A_setup.tcl: `tolerance {w 0.01}
{l 0.01}` for sky130_fd_pr__nfet_01v8; netgen's delta is |a - b| over their mean), planted on
the switch MS (W 0.42, L 0.15 drawn) a hair each side of 1 %, above and below:

    w_over_past    w 0.42423  (delta 1.0021 %)                        fail (property errors)
    w_over_inside  w 0.42422  (delta 0.9997 %)                        pass
    w_under_past   w 0.41582  (delta 1.0002 %)                        fail (property errors)
    w_under_inside w 0.415825 (delta 0.9990 %)                        pass
    l_over_past    l 0.151508 (delta 1.0003 %)                        fail (property errors)
    l_over_inside  l 0.151507 (delta 0.9996 %)                        pass
    l_under_past   l 0.148507 (delta 1.0003 %)                        fail (property errors)
    l_under_inside l 0.148508 (delta 0.9996 %)                        pass

One pin among many: tcell with a ladder of eight more nfets, 21 pins (the pin_* cases have 5):

    pins_many_clean    every pin matches                              pass
    pins_many_renamed  t5 is called t5x in the layout                 fail
    pins_many_missing  g6 is no pin of the layout                     fail

Finding: the reader before it (`_old_verdict` below, verbatim) PASSED
own_blackbox_both, own_empty_layout and own_empty_both: netgen ends all three with
"Final result: Circuits match uniquely." (the black box and the empty cell are compared by
their pins only; "contains no devices" is only on netgen's stdout). It failed the other faults
only through the final-result line and the property-error line: its pin check could never fire
("Cell pin lists are equivalent" is in every report) and its black-box check looked for "Cell"
where netgen writes "cell". The reader now fails every fault even with the final-result line
rewritten to a match (test_faults_are_caught_without_the_final_result_line).
"""
import json
import re

import pytest

from scrim import env, lvs

CASES = sorted(d.name for d in lvs.CASES.iterdir() if d.is_dir())
PROP = lvs.PROPERTY_ERRORS

# case -> patterns that must each match one of the reasons (an empty list: the case passes)
EXPECTED = {
    "clean": [],
    "net_differs": [r"^netlists do not match$", r"^tcell: netlists do not match \(3 net and 2 device"],
    "device_extra": [r"^netlists do not match$",
                     r"^tcell: devices differ \(layout sky130_fd_pr__nfet_01v8 x3, .*; schematic sky130_fd_pr__nfet_01v8 x2,",
                     r"Circuit 1 contains 5 devices, Circuit 2 contains 4 devices\. \*\*\* MISMATCH"],
    "w_differs": [rf"^{PROP}$",
                  r"^tcell: property error: layout \S+:MS/\S+ w=0\.84 / schematic sky130_fd_pr__nfet_01v8:MS W=0\.42$"],
    "pin_missing": [r"^pin matching failed$", r"^pin mismatch in tcell: layout \(no matching pin\) / schematic vhold$"],
    "pin_renamed": [r"^pin matching failed$", r"^pin mismatch in tcell: layout vout / schematic vhold"],
    "pin_extra": [r"^pin matching failed$", r"^pin mismatch in tcell: layout clkb / schematic \(no matching pin\)$"],
    "own_blackbox_both": [r"^black box: thold ", r"^thold contains no devices \(netgen's stdout\)$",
                          r"^thold was compared by its pins only"],
    "own_blackbox_schem": [r"^final result: Netlists do not match\.$", r"^black box: thold ",
                           r"^pin mismatch in thold: layout top / schematic \(no matching pin\)$"],
    "own_empty_layout": [r"^thold contains no devices \(netgen's stdout\)$",
                         r"^thold: devices differ \(layout none; schematic sky130_fd_pr__cap_mim_m3_1 x1\)$",
                         r"^thold was compared by its pins only"],
    "own_empty_both": [r"^thold contains no devices \(netgen's stdout\)$", r"^thold was compared by its pins only"],
    "pins_many_clean": [],
    "pins_many_renamed": [r"^pin matching failed$", r"^pin mismatch in tcell: layout t5x / schematic t5"],
    "pins_many_missing": [r"^pin matching failed$", r"^pin mismatch in tcell: layout \(no matching pin\) / schematic g6$"],
}
# the tolerance cases: case -> (property, layout value); the schematic draws MS W=0.42 L=0.15
TOLERANCE_CASES = {
    "w_over_past": ("w", "0.42423"), "w_over_inside": ("w", "0.42422"),
    "w_under_past": ("w", "0.41582"), "w_under_inside": ("w", "0.415825"),
    "l_over_past": ("l", "0.151508"), "l_over_inside": ("l", "0.151507"),
    "l_under_past": ("l", "0.148507"), "l_under_inside": ("l", "0.148508"),
}
DRAWN = {"w": "0.42", "l": "0.15"}
for _case, (_prop, _value) in TOLERANCE_CASES.items():
    EXPECTED[_case] = [] if _case.endswith("_inside") else [
        rf"^{PROP}$", rf"^tcell: property error: layout \S+:MS/\S+ {_prop}={re.escape(_value)} / "
                      rf"schematic sky130_fd_pr__nfet_01v8:MS {_prop.upper()}={re.escape(DRAWN[_prop])}$"]
PASSING = {c for c, pats in EXPECTED.items() if not pats}
PROPERTY_CASES = {"w_differs"} | {c for c in TOLERANCE_CASES if c.endswith("_past")}
# the many-pin cases' one wrong pin: (layout name, schematic name)
ONE_PIN = {"pins_many_renamed": ("t5x", "t5"), "pins_many_missing": ("(no matching pin)", "g6")}
OLD_READER_PASSED = {"own_blackbox_both", "own_empty_layout", "own_empty_both"} | PASSING


def fixture(case):
    """(report, stdout, JSON) as committed."""
    d = lvs.FIXTURES / case
    return tuple((d / f).read_text() for f in ("report.txt", "stdout.txt", "report.json"))


def _old_verdict(report_text, log_text=""):
    """scrim/lvs.py verdict() before the reader above, verbatim: kept to show what it let through."""
    text = report_text + "\n" + log_text
    reasons = []
    final = re.findall(r"Final result:\s*(.*)", text)
    if not final:
        reasons.append("no final result in netgen's report")
    elif not any("Circuits match uniquely" in f for f in final):
        reasons.append("final result: " + final[-1].strip())
    if "Property errors were found" in text:
        reasons.append("property errors were found")
    if re.search(r"Netlists do not match", text):
        reasons.append("netlists do not match")
    if re.search(r"(?i)pins? .*(mismatch|do not match)|Cell pin lists .* altered", text) and \
            "Cell pin lists are equivalent" not in text:
        reasons.append("pin lists differ")
    for m in re.finditer(r"Cell (\S+) .*(black box|is a black box)", text):
        reasons.append(f"black box: {m.group(1)}")
    if "Cell pin lists are equivalent" not in text and "Circuits match uniquely" in text:
        reasons.append("pin lists were not reported equivalent")
    return (not reasons), reasons


def test_every_case_has_its_fixture_and_its_expected_verdict():
    assert set(CASES) == set(EXPECTED)
    assert sorted(d.name for d in lvs.FIXTURES.iterdir() if d.is_dir()) == CASES
    for case in CASES:
        assert all((lvs.CASES / case / f).is_file() for f in ("layout.spice", "schem.spice")), case
        report, log, js = fixture(case)
        assert "Final result:" in report and "LVS Done." in log, case
        assert isinstance(json.loads(js), list), case


@pytest.mark.parametrize("case", CASES)
def test_verdict_on_the_committed_fixture(case):
    ok, reasons = lvs.verdict(*fixture(case))
    assert ok == (case in PASSING), reasons
    assert ok == (not reasons)
    for pat in EXPECTED[case]:
        assert any(re.search(pat, r) for r in reasons), (pat, reasons)
    # signoff.caught tells a missized device from a wiring fault by this one reason
    assert (PROP in reasons) == (case in PROPERTY_CASES), reasons
    # the kit's device placeholders are black boxes with no devices in every report: no fault
    assert not [r for r in reasons if re.search(r"sky130_fd_pr__[a-z0-9_]+ (contains no devices|was compared)|"
                                                r"black box: sky130_fd_pr__", r)], reasons


def test_the_old_reader_passed_three_faulty_reports():
    passed = {c for c in CASES if _old_verdict(*fixture(c)[:2])[0]}
    assert passed == OLD_READER_PASSED
    for c in passed - PASSING:     # netgen itself calls them a match
        assert "Final result: Circuits match uniquely." in fixture(c)[0]


@pytest.mark.parametrize("case", [c for c in CASES if c not in PASSING])
def test_faults_are_caught_without_the_final_result_line(case):
    """Every fault is seen by more than the final result: rewrite it to a match and the reader
    still fails the report (the old reader's other pin and black-box checks never fired)."""
    report, log, js = fixture(case)
    report = re.sub(r"Final result:.*", "Final result: Circuits match uniquely.", report)
    log = re.sub(r"Final result:\s*\n.*", "Final result: \nCircuits match uniquely.", log)
    ok, reasons = lvs.verdict(report, log, js)
    assert not ok and not [r for r in reasons if r.startswith("final result")], reasons


def test_stdout_and_json_carry_what_the_report_lacks():
    """own_empty_layout: the report alone shows only that thold was compared by pins; the empty
    layout copy is stated on stdout and, as device counts, nowhere in the report."""
    report, log, js = fixture("own_empty_layout")
    assert "contains no devices" not in report and "Circuit thold contains no devices." in log
    ok, reasons = lvs.verdict(report, log, js)
    assert "thold contains no devices (netgen's stdout)" in reasons
    _, from_report = lvs.verdict(report)
    assert "thold contains no devices (netgen's stdout)" not in from_report
    # w_differs: the JSON names the device and both widths
    report, log, js = fixture("w_differs")
    assert [r for r in lvs.verdict(report, log, js)[1] if "w=0.84" in r and "W=0.42" in r]


def test_missing_or_broken_output_fails():
    report, log, js = fixture("clean")
    assert lvs.verdict(report, log, js) == (True, [])
    assert lvs.verdict("", "", None) == (False, ["no final result in netgen's report"])
    assert lvs.verdict(report, log, "") == (False, ["netgen wrote no JSON report"])
    assert lvs.verdict(report, log, "[{") == (False, ["netgen's JSON report does not parse"])


def test_kit_placeholders_are_the_kits_own_devices():
    """Names the reader lets through as the kit's device placeholders are devices of the kit's
    netgen setup; Magic's wrapper cells (upper-case suffix) are our own cells."""
    report, log, _ = fixture("clean")
    setup = (env.pdk_path() / "libs.tech" / "netgen" / "sky130A_setup.tcl").read_text()
    kit = {n for line in re.findall(r"^\s*lappend devices (.+)$", setup, re.M) for n in line.split()}
    seen = set(re.findall(r"cell (\S+) is a placeholder", report)) | \
        set(re.findall(r"^Circuit (\S+) contains no devices\.", log, re.M))
    assert seen == {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__cap_mim_m3_1"}
    assert all(lvs.kit_device(n) and n in kit for n in seen)
    wrappers = re.findall(r"^\.subckt (sky130_fd_pr__\S+)", (lvs.CASES / "clean" / "layout.spice").read_text(), re.M)
    assert wrappers and not any(lvs.kit_device(n) for n in wrappers)
    assert not lvs.kit_device("thold")


@pytest.mark.parametrize("case", CASES)
def test_netgen_rerun_gives_the_committed_verdict(case, tmp_path):
    """The fixtures stay real: netgen on the case now gives the committed report and JSON (netgen
    is deterministic here) and the same verdict with its stdout of now."""
    texts = lvs.run_case(lvs.CASES / case, tmp_path)
    report, _, js = fixture(case)
    assert texts["report.txt"] == report
    assert json.loads(texts["report.json"]) == json.loads(js)
    assert lvs.verdict(texts["report.txt"], texts["stdout.txt"], texts["report.json"]) == lvs.verdict(*fixture(case))


def kit_tolerance(device):
    """{property: relative tolerance} that the kit's netgen setup gives `device` (the
    `tolerance {p v} ...` line of the block whose device list names it)."""
    setup = (env.pdk_path() / "libs.tech" / "netgen" / "sky130A_setup.tcl").read_text()
    for block in setup.split("set devices {}")[1:]:
        names = {n for line in re.findall(r"^\s*lappend devices (.+)$", block, re.M) for n in line.split()}
        if device in names:
            line = re.search(r'property "-circuit1 \$dev" tolerance (.+)$', block, re.M).group(1)
            return {k: float(v) for k, v in re.findall(r"\{(\w+) ([0-9.]+)\}", line)}
    raise AssertionError(f"{device} is in no device block of the kit's netgen setup")


def netgen_delta(a, b):
    """The difference netgen compares with a property's tolerance: |a - b| over their mean."""
    return 2 * abs(a - b) / (a + b)


def test_tolerance_cases_lie_a_hair_each_side_of_the_kits_tolerance():
    """Each case's MS differs from the drawn W or L by a hair more (past) or less (inside) than
    the kit's tolerance for the nfet, in netgen's own measure (checked on w_differs, where
    netgen prints it: 0.84 against 0.42 is 66.7 %)."""
    tol = kit_tolerance("sky130_fd_pr__nfet_01v8")
    assert tol == {"w": 0.01, "l": 0.01}
    assert "(delta=66.7%, cutoff=1%)" in fixture("w_differs")[0] and f"{netgen_delta(0.84, 0.42):.1%}" == "66.7%"
    for case, (prop, value) in TOLERANCE_CASES.items():
        layout = (lvs.CASES / case / "layout.spice").read_text()
        schem = (lvs.CASES / case / "schem.spice").read_text()
        drawn = re.search(rf"^XMS .* {prop.upper()}=(\S+)", schem, re.M).group(1)
        got = re.search(rf"^X0 .*sky130_fd_pr__nfet_01v8 .*\b{prop}=(\S+)", layout.split("_QRD8GE ", 1)[1], re.M).group(1)
        assert (drawn, got) == (DRAWN[prop], value), case
        ratio = netgen_delta(float(got), float(drawn)) / tol[prop]
        if case.endswith("_past"):
            assert 1 < ratio < 1.0025, (case, ratio)
        else:
            assert 0.9975 < ratio < 1, (case, ratio)
        # the case differs from clean in that one value only
        clean = (lvs.CASES / "clean" / "layout.spice").read_text()
        assert layout.replace(f"{prop}={value}", f"{prop}={DRAWN[prop]}") == clean, case
        ok, reasons = lvs.verdict(*fixture(case))
        assert ok == case.endswith("_inside") and (PROP in reasons) == case.endswith("_past"), (case, reasons)
        # netgen's report says which property and the cutoff it applied
        if case.endswith("_past"):
            assert re.search(rf"^ {prop} circuit1: {re.escape(value)} +circuit2: {re.escape(DRAWN[prop])} +"
                             r"\(delta=1%, cutoff=1%\)$", fixture(case)[0], re.M), case


def _pins(text):
    return re.search(r"^\.subckt tcell (.+)$", text, re.M).group(1).split()


@pytest.mark.parametrize("case", sorted(ONE_PIN) + ["pins_many_clean"])
def test_one_wrong_pin_among_many(case):
    """21 pins; exactly one of them renamed or missing in the layout: the verdict fails and
    every pin reason names that pin and no other; all correct, it passes."""
    schem = _pins((lvs.CASES / case / "schem.spice").read_text())
    layout = _pins((lvs.CASES / case / "layout.spice").read_text())
    assert len(schem) == 21 and len(set(schem)) == 21
    assert all(len(_pins((lvs.CASES / c / "schem.spice").read_text())) == 5 for c in ("pin_missing", "pin_renamed"))
    ok, reasons = lvs.verdict(*fixture(case))
    pin_reasons = [r for r in reasons if r.startswith("pin mismatch")]
    if case not in ONE_PIN:
        assert ok and reasons == [] and sorted(layout) == sorted(schem)
        return
    lay_name, sch_name = ONE_PIN[case]
    assert sorted(set(schem) - set(layout)) == [sch_name]                 # the one wrong pin
    assert not ok and "pin matching failed" in reasons and pin_reasons, reasons
    for r in pin_reasons:
        m = re.match(r"pin mismatch in tcell: layout (.+?) / schematic (.+?)( \(\*\*Mismatch\*\*\))?$", r)
        assert m and {m.group(1), m.group(2)} <= {lay_name, sch_name, "(no matching pin)"}, r
    assert any(sch_name in r for r in pin_reasons) and any(lay_name in r for r in pin_reasons), pin_reasons
