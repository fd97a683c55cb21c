"""The CACE datasheet against the spec table, field by field.

The datasheet is generated from the spec table (scrim.cace_run --write), so a test that only
checks it was regenerated would pass a generator that copies a figure wrongly. This reader
knows nothing of the generator: it reads the CACE datasheet as CACE does and compares what it
finds with spec.yaml, and returns one line per disagreement:
- every limit of every datasheet variable that a spec row claims (the row's `variables`): the
  value in the row's unit (a parameter in mV is scaled), the bound (maximum for a max row; a
  signed row also carries minimum = -limit; minimum for a min row), a row judged at a resolution
  carries limit + resolution; every numeric limit in the datasheet is claimed by some row, and
  every row is judged by at least one limit;
- the conditions: corners, vdd and temperature lists of every simulated parameter, the Monte
  Carlo parameter's corner, vdd, temperature and seeds, and every scalar condition of the spec
  (input range, load, bench timing, FFT points, gmin: as the cell names them) wherever the
  datasheet states them (default conditions or a parameter's own), and every input level
  inside the spec's input range with both ends present.
Which datasheet condition states which spec condition, and which conditions are input levels,
the cell says (its datasheet.py: SPEC_CONDITIONS {spec condition: datasheet condition},
INPUT_LEVELS {datasheet condition: (spec condition of the lower end, of the upper end)}).
"""
import math

from . import cells

# CACE unit -> (scale to the spec's unit, the spec's unit)
UNITS = {"V": (1.0, "V"), "mV": (1e-3, "V"), "uV": (1e-6, "V"), "µV": (1e-6, "V"),
         "A": (1.0, "A"), "uA": (1e-6, "A"), "µA": (1e-6, "A"), "W": (1.0, "W"), "nW": (1e-9, "W"),
         "V/V": (1.0, "V/V"), "dB": (1.0, "dB"), "µm²": (1.0, "um2"), "um2": (1.0, "um2"), "Ω": (1.0, "ohm"),
         "F": (1.0, "F"), "s": (1.0, "s"), "Hz": (1.0, "Hz")}
# spec condition lists -> the datasheet's enumerated condition
LISTS = {"corners": "corner", "vdd": "vdd", "temp": "temperature"}
REL = 1e-9


def _num(x):
    return isinstance(x, (int, float)) and not isinstance(x, bool)


def _same(a, b):
    return _num(a) and _num(b) and math.isclose(float(a), float(b), rel_tol=REL, abs_tol=0.0)


def _values(cond):
    """The values a CACE condition takes: its enumerate list, or its typical as a list."""
    if cond is None:
        return None
    if "enumerate" in cond:
        return list(cond["enumerate"])
    if "typical" in cond:
        return [cond["typical"]]
    return None


def _same_list(a, b):
    if a is None or len(a) != len(b):
        return False
    return all(_same(x, y) if _num(y) else str(x) == str(y) for x, y in zip(a, b))


def claims(spec):
    """{datasheet variable: spec row} from the rows' `variables` (default: the row's name)."""
    out = {}
    for row, r in spec["rows"].items():
        for v in r.get("variables", [row]):
            out[v] = row
    return out


def _limit_lines(spec, ds):
    out, judged = [], set()
    owner = claims(spec)
    for pname, p in ds["parameters"].items():
        for var, lims in (p.get("spec") or {}).items():
            numeric = {b: lims[b]["value"] for b in ("minimum", "maximum")
                       if b in lims and _num(lims[b].get("value"))}
            if not numeric:
                continue
            row = owner.get(var)
            where = f"parameter {pname}, variable {var}"
            if row is None:
                out.append(f"{where}: a limit that no spec row claims")
                continue
            judged.add(row)
            r = spec["rows"][row]
            unit = lims.get("unit", p.get("unit"))
            if unit not in UNITS or UNITS[unit][1] != r["unit"]:
                out.append(f"{where}: unit {unit!r} is not the spec row {row}'s {r['unit']!r}")
                continue
            scale = UNITS[unit][0]
            res = r.get("resolution") or 0.0
            if r["bound"] == "max":
                want = {"maximum": r["limit"] + res}
                if r.get("signed"):
                    want["minimum"] = -(r["limit"] + res)
            else:
                want = {"minimum": r["limit"] - res}
            for b in ("minimum", "maximum"):
                if b in want and b not in numeric:
                    out.append(f"{where}: no {b} (spec row {row} is a {r['bound']} row)")
                elif b not in want and b in numeric:
                    out.append(f"{where}: a {b} the spec row {row} ({r['bound']}) does not have")
                elif b in want and not _same(numeric[b] * scale, want[b]):
                    out.append(f"{where}: {b} {numeric[b]} {unit} is not the spec's {want[b]:g} {r['unit']}")
    out += [f"spec row {row}: judged by no limit of the datasheet" for row in spec["rows"] if row not in judged]
    return out


def _mc_param(ds):
    return next((n for n, p in ds["parameters"].items() if "seed" in (p.get("conditions") or {})), None)


def _condition_lines(spec, ds, scalars, levels):
    c = spec["conditions"]
    out = []
    defaults = ds.get("default_conditions") or {}
    mc = c.get("monte_carlo")
    mc_name = _mc_param(ds)
    if mc and not mc_name:
        out.append("the spec names a Monte Carlo, the datasheet has no parameter with seeds")
    for pname, p in ds["parameters"].items():
        if not isinstance(p.get("tool"), dict):        # magic_area: no simulation conditions
            continue
        eff = {**defaults, **(p.get("conditions") or {})}
        where = f"parameter {pname}"
        if pname == mc_name and mc:
            want = {"corner": [mc["corner"]], "vdd": [mc["vdd"]], "temperature": [mc["temp"]],
                    "seed": list(range(mc["first_seed"], mc["first_seed"] + mc["seeds"]))}
        else:
            want = {LISTS[k]: list(c[k]) for k in LISTS}
        for k, v in want.items():
            got = _values(eff.get(k))
            if not _same_list(got, v):
                out.append(f"{where}: {k} {got} is not the spec's {v}")
        for k, dk in scalars.items():
            if k in c and dk in eff and not _same_list(_values(eff[dk]), [c[k]]):
                out.append(f"{where}: {dk} {_values(eff[dk])} is not the spec's {c[k]}")
        for k, (lo_key, hi_key) in levels.items():
            got = _values(eff.get(k))
            if got is None:
                continue
            lo, hi = c[lo_key], c[hi_key]
            inside = all(lo - 1e-12 <= x <= hi + 1e-12 for x in got)
            ends = any(_same(x, lo) for x in got) and any(_same(x, hi) for x in got)
            if not (inside and ends):
                out.append(f"{where}: input levels {k} {got} do not span the spec's {lo}..{hi} V")
    for k, dk in scalars.items():       # every spec condition stated somewhere in the datasheet
        stated = [p.get("conditions", {}).get(dk) for p in ds["parameters"].values()] + [defaults.get(dk)]
        if k in c and not any(s is not None for s in stated):
            out.append(f"condition {k}: the datasheet states it nowhere")
    return out


def mismatches(spec, ds, cell=None):
    """Every disagreement between the spec table and a CACE datasheet (empty when they agree);
    the cell (default: the current one) says where its spec conditions stand in the datasheet."""
    cell = cell or cells.current()
    scalars = cell.hook("datasheet", "SPEC_CONDITIONS", {})
    levels = cell.hook("datasheet", "INPUT_LEVELS", {})
    out = []
    if ds.get("name") != spec.get("cell"):
        out.append(f"datasheet name {ds.get('name')!r} is not the spec's cell {spec.get('cell')!r}")
    return out + _limit_lines(spec, ds) + _condition_lines(spec, ds, scalars, levels)


def pair_mismatches(spec, name, ds):
    """Disagreements between the spec's corner pair `name` and the datasheet of that pair's run:
    the corners are every FET corner of the spec crossed with the pair's capacitor corner, the
    vdd and temperature lists are the pair's points, the bench timing and limits are the
    nominal datasheet's (mismatches() on the same datasheet), no Monte Carlo."""
    from . import pairs
    pair = pairs.pairs(spec).get(name)
    if pair is None:
        return [f"no corner pair {name} in the spec"]
    out = []
    corners, vdd, temp = pairs.points(spec, pair)
    want = {"corner": [pairs.corner_name(k, pair["cap"]) for k in corners], "vdd": vdd, "temperature": temp}
    dc = ds.get("default_conditions") or {}
    for k, v in want.items():
        got = _values(dc.get(k))
        if not _same_list(got, v):
            out.append(f"pair {name}: {k} {got} is not the pair's {v}")
    for pname, p in ds["parameters"].items():
        if "seed" in (p.get("conditions") or {}):
            out.append(f"pair {name}: parameter {pname} runs the Monte Carlo (nominal pair only)")
        for k in want:
            if k in (p.get("conditions") or {}):
                out.append(f"pair {name}: parameter {pname} overrides {k}")
    if f"pair_{name}" not in ds["paths"]["netlist"]:
        out.append(f"pair {name}: netlist folder {ds['paths']['netlist']} is not the pair's own")
    # limits, units, timing: the same comparison as the nominal datasheet's, on the pair's points
    nominal = {**spec, "conditions": {**spec["conditions"], "corners": want["corner"], "vdd": vdd, "temp": temp}}
    out += [f"pair {name}: {x}" for x in mismatches(nominal, ds)
            if "judged by no limit" not in x and "Monte Carlo" not in x]
    return out
