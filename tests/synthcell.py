"""A synthetic cell folder for flow tests: any manifest, spec, design inputs and sizing, in tmp_path.
The flow must work on it as on a cell of the shelf (nothing in scrim/ may assume a cell)."""
import yaml

from scrim import cells

NAME = "flowtest_cell"
PINS = {"a": {"direction": "in", "kind": "signal"},
        "clk": {"direction": "in", "kind": "clock"},
        "y": {"direction": "out", "kind": "signal"},
        "io": {"direction": "inout", "kind": "signal"},
        "vp": {"direction": "inout", "kind": "power"},
        "vn": {"direction": "inout", "kind": "ground"}}
SIZING = {"cell": NAME,
          "devices": {"M1": {"type": "nfet_01v8", "w": 0.42, "l": 0.15, "nf": 1, "mult": 1,
                             "d": "y", "g": "a", "s": "vn", "b": "vn", "well": "psub"},
                      "M2": {"type": "pfet_01v8_hvt", "w": 0.84, "l": 0.5, "nf": 1, "mult": 1,
                             "d": "y", "g": "clk", "s": "vp", "b": "vp", "well": "nw"}},
          "capacitors": {"C1": {"type": "cap_mim_m3_1", "w": 4.0, "l": 4.0, "top": "io", "bot": "vn"}}}
DESIGN = {"characterization": {
    "devices": {"nfet_01v8": {"l": [0.15], "w": {0.15: [0.42]}}},
    "vgs": [0.6, 1.8, 0.2], "vsb": [0.0, 0.6], "vds_ron": 0.01, "vds_off": [0.0, 1.8, 0.6],
    "vgs_caps_on": 1.5, "mim_sides": [[2, 2], [10, 10], [2, 10]], "diff_ext": 0.29}}
SPEC = {"cell": NAME,
        "conditions": {"corners": ["tt"], "vdd": [1.8], "temp": [27]},
        "rows": {"gain": {"specification": "gain at least 10", "limit": 10.0, "bound": "min",
                          "unit": "dB", "note": "synthetic"},
                 "offset": {"specification": "offset below 1 mV", "limit": 1e-3, "bound": "max",
                            "unit": "V", "resolution": 1e-5,
                            "resolution_reason": "synthetic: the solver's resolution"}}}


def make(root, pins=PINS, name=NAME):
    """A Cell in root/<name> with manifest, spec.yaml, design_inputs.yaml and sizing.yaml."""
    d = root / name
    d.mkdir(parents=True, exist_ok=True)
    (d / "manifest.yaml").write_text(yaml.safe_dump(
        {"name": name, "description": "synthetic flow-test cell", "pins": pins, "nets": {"hold": "y"}},
        sort_keys=False))
    (d / "spec.yaml").write_text(yaml.safe_dump(SPEC, sort_keys=False))
    (d / "design_inputs.yaml").write_text(yaml.safe_dump(DESIGN, sort_keys=False))
    (d / "sizing.yaml").write_text(yaml.safe_dump(SIZING, sort_keys=False))
    return cells.Cell(d)
