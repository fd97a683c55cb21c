"""Writes the committed reports of the synthetic cell demo (cells/demo/docs/) with the flow's own
report writers (scrim.speccheck, scrim.summary, scrim.compare, scrim.pairs, scrim.crosscheck,
scrim.vamodel), from the figures below. tests/test_unmet.py checks that the committed files are
what this writes today, so a writer whose form changes shows here first.

    .venv/bin/python tests/cases/unmet/write_reports.py [DOCS]     # default: cells/demo/docs/

The figures, and what the list (../unmet.yaml) must hold for them:
- settling fails its limit at the corner pair caplow_hrhc (5.505 mV): settling, kind limit.
- sfdr passes its limit everywhere, misses its 56 dB target (worst 51.62 dB at caplow_hrhc).
- pedestal meets its target at every pair (worst 2.4 mV), but the Monte Carlo at the worst pair
  reads -2.6738 mV: pedestal, kind target, value 2.674e-3.
- noise moves by 37 % of its margin from the schematic to the extracted netlist, unexplained:
  compare:noise, value the shift 5.87e-05.
- the cross-check's noise disagrees at tt and at the worst point: crosscheck:noise, value the
  larger difference 26.07 uV.
- the model's settling is outside its tolerance at one point: model:settling, value 0.00061.
"""
import json
import os
import sys
import types
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[2]))

from scrim import compare, crosscheck, pairs, spec as specmod, speccheck, summary, vamodel  # noqa: E402

CELL = HERE / "cells" / "demo"
SPEC = specmod.load(CELL / "spec.yaml")

SCHEMATIC = {
    "settling": (4.386e-07, "settling: corner=ss vdd=1.62 temperature=85 step down"),
    "pedestal": (1.803e-3, "pedestal: corner=fs vdd=1.98 temperature=85 vin=1.5"),
    "droop": (1.106e-06, "droop: corner=sf vdd=1.62 temperature=85 vin_from=1.5"),
    "noise": (9.13e-05, "noise: corner=fs vdd=1.62 temperature=85 vin=1.5"),
    "sfdr": (70.4, "sfdr: corner=ss vdd=1.62 temperature=85"),
    "stress": (1.975, "droop: corner=sf vdd=1.98 temperature=-20 vin_from=1.5 device XMI3N"),
    "area": (1053.184, "magic_area: 28.16 x 37.40 um"),
}
EXTRACTED = {
    "settling": (9.696e-4, "settling: corner=ss vdd=1.62 temperature=85 step up"),
    "pedestal": (2.435e-3, "pedestal: corner=fs vdd=1.98 temperature=85 vin=1.5"),
    "droop": (1.017e-06, "droop: corner=ss vdd=1.62 temperature=85 vin_from=0.3"),
    "noise": (1.5e-4, "noise: corner=ff vdd=1.98 temperature=85 vin=1.5"),
    "sfdr": (52.74, "sfdr: corner=fs vdd=1.62 temperature=-20"),
    "stress": (1.9755, "droop: corner=ss vdd=1.98 temperature=27 vin_from=1.5 device X10"),
    "area": (1053.184, "magic_area: 28.16 x 37.40 um"),
}
MC = {"schematic": (-1.6299e-3, -1.5978e-3), "extracted": (-2.2719e-3, -2.2371e-3)}   # worst, mean
NOTES = {"settling": "The extracted wiring slows the bottom plate's ramp.",
         "pedestal": "The hold node's wiring couples to the bottom plate.",
         "sfdr": "The bottom plate's residue depends on the input step.",
         "mc_pedestal": "The same coupling as the pedestal row."}
PAIR_FIGURES = {
    "caplow_hrhc": {"settling": 5.505e-3, "pedestal": 2.4e-3, "droop": 1.201e-06, "noise": 1.193e-4,
                    "sfdr": 51.62, "stress": 1.9756},
    "caphigh_lrlc": {"settling": 2.77e-4, "pedestal": 2.07e-3, "droop": 1.006e-06, "noise": 9.886e-05,
                     "sfdr": 55.74, "stress": 1.9752},
}
PAIR_MC = (-2.6738e-3, -2.636e-3)


def _mc(worst, mean, row="pedestal"):
    r = SPEC["rows"][row]
    return {"n": 30, "mean": mean, "sigma": 1.75e-5, "worst": worst, "limit": r["limit"],
            "pass": abs(worst) <= r["limit"], "row": row}


def datasheet(title, table, mc, compare_lines=(), faults=None):
    lines, ok = speccheck.lines(SPEC, table, unmet=set())
    st = _mc(*mc)
    ok &= st["pass"]
    cmp_ok = True
    if compare_lines:
        compare_lines, cmp_ok = compare_lines
    body = [f"# demo: {title}", "", "Synthetic datasheet of tests/cases/unmet/ (write_reports.py).", "",
            f"Result: {'every row passes' if ok and cmp_ok else 'NOT all rows pass'}", "",
            "```", *lines, "", summary.mc_line(st, SPEC), "```", "", *compare_lines]
    if faults:
        body += summary.fault_lines(faults) + [""]
    return "\n".join(body) + "\n"


def worst_json(table, mc):
    rows = {r: [v, c] for r, (v, c) in table.items()}
    rows["mc_pedestal"] = [abs(mc[0]), "mc: corner=mc vdd=1.8 temperature=27 seed=6 vin=1.5"]
    return json.dumps({"rows": rows, "wall_s": None}, indent=1) + "\n"


def write_datasheets(docs, schematic=None, extracted=None, mc=None):
    """Both datasheets (.md and .json), the extracted one with its comparison."""
    schematic, extracted, mc = schematic or SCHEMATIC, extracted or EXTRACTED, mc or MC
    (docs / "extraction_notes.yaml").write_text(
        "# explanations of the synthetic cell's shifts (scrim.compare)\n"
        + "".join(f"{k}: \"{v}\"\n" for k, v in NOTES.items()))
    faults = {"cb": ("boost capacitor cut to a tenth", [("settling", 0.2021, False), ("sfdr", 15.99, False)])}
    (docs / "datasheet_schematic.md").write_text(
        datasheet("schematic-level datasheet", schematic, mc["schematic"], faults=faults))
    (docs / "datasheet_schematic.json").write_text(worst_json(schematic, mc["schematic"]))
    sch = json.loads(worst_json(schematic, mc["schematic"]))["rows"]
    ext = json.loads(worst_json(extracted, mc["extracted"]))["rows"]
    cmp = compare.lines(sch, ext, SPEC, notes_path=docs / "extraction_notes.yaml")
    (docs / "datasheet_extracted.md").write_text(
        datasheet("post-layout datasheet (extracted R+C)", extracted, mc["extracted"], cmp))
    (docs / "datasheet_extracted.json").write_text(worst_json(extracted, mc["extracted"]))


def write_pairs(docs, figures=None, pair_mc=None, extracted=None):
    """The corner pairs' report; the nominal pair is the extracted datasheet's figures."""
    figures, pair_mc = figures or PAIR_FIGURES, pair_mc or PAIR_MC
    per = {"nominal": {r: (v, f"[nominal] {c}") for r, (v, c) in (extracted or EXTRACTED).items() if r != "area"}}
    for name, figs in figures.items():
        per[name] = {r: (v, f"[{name}] {r}: corner=fs cap=cap_low rc=hrhc vdd=1.62 temperature=85")
                     for r, v in figs.items()}
    lines, ok, worst = pairs.table(SPEC, per, rows=[r for r in SPEC["rows"] if r != "area"])
    st = _mc(*pair_mc)
    mc = [f"At pair caplow_hrhc (cap_low, RC style hrhc; the kit's mc section with cap_low): "
          + summary.mc_line(st, SPEC)]
    text = ["# demo: extracted datasheet over the corner pairs", "",
            "Synthetic report of tests/cases/unmet/ (write_reports.py).", "",
            "```", *lines, "```", "", "## Monte Carlo at the worst pair", "", "```", *mc, "```", ""]
    (docs / "datasheet_pairs.md").write_text("\n".join(text) + "\n")
    js = pairs.report(per, worst, ("caplow_hrhc", st))
    (docs / "datasheet_pairs.json").write_text(json.dumps(js, indent=1) + "\n")


def write_crosscheck(docs):
    Row, P = crosscheck.Row, "tt cap_nom rc=nom 1.8 V 27 C"
    W = "ff cap_low rc=hrhc 1.98 V 85 C"
    rows = [Row("noise", "noise", "tt", P, 97.61e-6, 82.24e-6, -15.37e-6, 1.952e-6, False, "V"),
            Row("noise", "noise", "worst", W, 119.3e-6, 93.23e-6, -26.07e-6, 2.386e-6, False, "V"),
            Row("noise", "noise", "scan", W, 119.3e-6, 95.37e-6, -23.93e-6, 2.386e-6, True, "V"),
            Row("settling_up", "settling", "tt", P, 174e-9, 175.5e-9, 1.5e-9, 67.4e-9, True, "V"),
            Row("settling_up", "settling", "worst", W, 5.505e-3, 5.577e-3, 72.95e-6, 550.5e-6, True, "V")]
    fig = lambda row, unit: crosscheck.Figure(row, row, None, "max", 0.0, 0.02, "synthetic", unit)
    figures = {"noise": fig("noise", "V"), "settling_up": fig("settling", "V")}
    planted = [{"kind": k, "figures": ["noise"], "caught": True, "evidence": "synthetic"}
               for k in crosscheck.PLANT_KINDS]
    cell = types.SimpleNamespace(name="demo", docs=docs, dir=CELL, build=docs,
                                 rel=lambda p: os.path.relpath(p, CELL))
    crosscheck.document(cell, rows, planted, None, figures=figures)


def write_model(docs):
    tol = {"settling": ("abs", 0.0005), "pedestal": ("abs", 0.0005), "noise": ("rel", 0.1)}
    res = {("tt", 1.8, 27.0): ({"v_ov": 0.95}, [("settling", 1.74e-07, 1.562e-08, 1.58e-07, 0.0005, True),
                                                 ("pedestal", -0.002234, -0.002233, 3.81e-07, 0.0005, True),
                                                 ("noise", 9.761e-05, 9.65e-05, 0.0113, 0.1, True)]),
           ("ss", 1.62, 85.0): ({"v_ov": 0.875}, [("settling", 0.0009696, 0.00158, 0.00061, 0.0005, False),
                                                  ("pedestal", -0.001953, -0.001794, 0.000159, 0.0005, True),
                                                  ("noise", 9.97e-05, 9.829e-05, 0.0142, 0.1, True)])}
    lines, ok = vamodel.report_lines(res, tol)
    (docs / "model_check.md").write_text("\n".join(
        ["# demo: Verilog-A model against the extracted netlist", "",
         "Synthetic report of tests/cases/unmet/ (write_reports.py).", "",
         f"Result: {'the model agrees at every point' if ok else 'DISAGREES'}", "", "```", *lines, "```", ""]))


def write(docs):
    docs = Path(docs)
    docs.mkdir(parents=True, exist_ok=True)
    write_datasheets(docs)
    write_pairs(docs)
    write_crosscheck(docs)
    write_model(docs)
    return docs


if __name__ == "__main__":
    print(f"wrote {write(sys.argv[1] if len(sys.argv) > 1 else CELL / 'docs')}")
