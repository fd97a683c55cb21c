"""th_boot's corner pairs: every pair the spec names gives a datasheet that says what the spec
says (its corners crossed with the pair's capacitor corner, its points, no Monte Carlo, the
nominal limits and timing), and a copy with one planted mismatch of each kind fails."""
import copy

import pytest

from scrim import benches, cace_run, cells, dscheck, pairs, paths, spec

CELL = cells.get("th_boot")
SPEC = spec.load(CELL.spec)
NON_NOMINAL = [n for n, p in pairs.pairs(SPEC).items() if not pairs.is_nominal(p)]


def _ds(name):
    return pairs.datasheet(name, pairs.pairs(SPEC)[name], SPEC, CELL)[0]


def test_spec_names_the_nominal_pair_and_the_four_crossed_extremes():
    got = {(p["cap"], p["rc"]) for p in pairs.pairs(SPEC).values()}
    assert ("cap_nom", pairs.NOMINAL_STYLE) in got
    for cap in ("cap_low", "cap_high"):
        assert {(cap, "hrhc"), (cap, "lrlc")} <= got
    for p in pairs.pairs(SPEC).values():
        assert p["why"].strip()


@pytest.mark.parametrize("name", NON_NOMINAL)
def test_pair_datasheet_matches_the_spec(name):
    assert dscheck.pair_mismatches(SPEC, name, _ds(name)) == []


def test_pair_templates_swap_only_the_library_line(tmp_path):
    """Every bench loads one section of the kit's combined library (the Monte Carlo bench too);
    a pair's copy loads the same section name from the corner library, nothing else changed,
    and every section a pair names exists as its own file."""
    out = pairs.templates(CELL, tmp_path)
    for t in CELL.templates.glob("*.sch"):
        a, b = t.read_text().splitlines(), (out / t.name).read_text().splitlines()
        diff = [(x, y) for x, y in zip(a, b) if x != y]
        assert len(a) == len(b) and len(diff) == 1, t.name
        x, y = diff[0]
        assert x == r".lib CACE\{root\}/build/lib/combined/CACE\{corner\}.lib.spice CACE\{corner\}"
        assert y == x.replace("/combined/", "/corners/")
    for name in NON_NOMINAL:
        ds = _ds(name)
        for sec in ds["default_conditions"]["corner"]["enumerate"]:
            assert (paths.ROOT / "build/lib/corners" / f"{sec}.lib.spice").is_file(), sec


@pytest.mark.parametrize("name", NON_NOMINAL)
def test_monte_carlo_pair_datasheet_is_the_mc_at_the_pairs_capacitor_corner(name):
    """The Monte Carlo at a pair: the cell's MC parameter only, on the kit's mc section with the
    pair's capacitor corner, every seed and the vdd/temperature of the spec's monte_carlo."""
    pair = pairs.pairs(SPEC)[name]
    ds = pairs.datasheet(name, pair, SPEC, CELL, mc=True)[0]
    mc = SPEC["conditions"]["monte_carlo"]
    assert list(ds["parameters"]) == ["mc"]
    cond = ds["parameters"]["mc"]["conditions"]
    assert cond["corner"]["enumerate"] == [f"mc_{pair['cap']}"]
    assert cond["seed"]["enumerate"] == list(range(mc["first_seed"], mc["first_seed"] + mc["seeds"]))
    assert cond["vdd"]["enumerate"] == [mc["vdd"]] and cond["temperature"]["enumerate"] == [mc["temp"]]
    assert cace_run.planned(ds) == mc["seeds"]
    assert benches.libraries()[f"mc_{pair['cap']}"] == paths.ROOT / "build/lib/corners" / f"mc_{pair['cap']}.lib.spice"


def test_worst_pair_takes_the_least_margin_and_the_pedestals_magnitude():
    """The Monte Carlo goes to the pair worst for its row: the pedestal judged by magnitude (a
    negative pedestal of -2.9 mV is worse than +2.5 mV), the least margin, not the largest value."""
    per = {"nominal": {"pedestal": (0.0025, "a")}, "caplow_lrlc": {"pedestal": (-0.0029, "b")},
           "caphigh_hrhc": {"pedestal": (0.0011, "c")}, "caplow_hrhc": {"settling": (0.005, "d")}}
    assert pairs.worst_pair(SPEC, per, "pedestal") == "caplow_lrlc"
    per["caplow_lrlc"] = {"pedestal": (-0.0024, "b")}
    assert pairs.worst_pair(SPEC, per, "pedestal") == "nominal"
    # a min row (sfdr): the least value is the worst
    per = {"a": {"sfdr": (55.0, "")}, "b": {"sfdr": (49.0, "")}, "c": {"sfdr": (60.0, "")}}
    assert pairs.worst_pair(SPEC, per, "sfdr") == "b"
    assert pairs.worst_pair(SPEC, per, "pedestal") is None


def _drop_corner(ds):
    ds["default_conditions"]["corner"]["enumerate"].pop()


def _wrong_cap(ds):
    dc = ds["default_conditions"]["corner"]
    dc["enumerate"] = [c.replace("cap_low", "cap_nom").replace("cap_high", "cap_nom") for c in dc["enumerate"]]


def _vdd(ds):
    ds["default_conditions"]["vdd"]["enumerate"] = [1.62, 1.8]


def _temp(ds):
    ds["default_conditions"]["temperature"]["enumerate"] = [-20, 27, 85]


def _mc(ds):
    p = copy.deepcopy(next(iter(ds["parameters"].values())))
    p["conditions"] = {"seed": {"enumerate": [1, 2]}}
    ds["parameters"]["mc"] = p


def _override(ds):
    next(iter(ds["parameters"].values()))["conditions"]["vdd"] = {"enumerate": [1.8]}


def _netlist(ds):
    ds["paths"]["netlist"] = "build/th_boot/cace/rcx/netlist"


def _limit(ds):
    p = ds["parameters"]["settling"]["spec"]["settling"]["maximum"]
    p["value"] *= 1.0001


PLANTS = {f.__name__.lstrip("_"): f for f in (_drop_corner, _wrong_cap, _vdd, _temp, _mc, _override,
                                               _netlist, _limit)}


@pytest.mark.parametrize("kind", sorted(PLANTS))
def test_planted_pair_mismatch_is_caught(kind):
    ds = copy.deepcopy(_ds(NON_NOMINAL[0]))
    PLANTS[kind](ds)
    assert dscheck.pair_mismatches(SPEC, NON_NOMINAL[0], ds), kind


def _rows():
    return pairs.pair_rows(SPEC, CELL)


def _complete(rows):
    """Every row at every pair, half-way inside its limit (a min row at twice its limit)."""
    half = {r: (SPEC["rows"][r]["limit"] * (0.5 if SPEC["rows"][r]["bound"] == "max" else 2)) for r in rows}
    return {n: {r: (half[r], f"[{n}] {r}") for r in rows} for n in pairs.pairs(SPEC)}


def test_the_pairs_leave_out_only_the_rows_no_bench_they_run_measures():
    """Derived from the datasheet's parameters the pairs leave out: area (CACE's magic_area on
    the one layout) is the nominal run's only; every other row is measured at every pair."""
    assert set(SPEC["rows"]) - set(_rows()) == {"area"}


def test_worst_of_the_pairs_takes_the_worst_side():
    rows = _rows()
    per = _complete(rows)
    per["caplow_hrhc"].update(settling=(1e-3, "a"), sfdr=(60.0, "a"), pedestal=(-2.0e-3, "a"))
    per["caphigh_lrlc"].update(settling=(1.5e-3, "b"), sfdr=(55.0, "b"), pedestal=(1.0e-3, "b"))
    lines, ok, worst = pairs.table(SPEC, per, rows)
    assert worst["settling"][1] == "b" and worst["sfdr"][1] == "b" and worst["pedestal"][1] == "a"
    assert ok, lines
    assert pairs.table(SPEC, per, cell=CELL)[1]          # the cell's own rows by default
    per["caphigh_lrlc"]["sfdr"] = (49.99, "b")
    assert not pairs.table(SPEC, per, rows)[1]


def test_a_row_missing_at_one_pair_fails_the_cells_table():
    rows = _rows()
    for row in rows:
        for name in pairs.pairs(SPEC):
            per = _complete(rows)
            del per[name][row]
            lines, ok, _ = pairs.table(SPEC, per, rows)
            assert not ok, (row, name)
            assert [ln for ln in lines if ln.startswith("MISSING")] == \
                [f"MISSING: row {row} not measured at pair {name} (the table fails)"]


# CI's short form of the pairs: the pair the committed report names as worst for each row (its
# .json, else the "Worst over the pairs" block of its .md), stress included
REPORT = CELL.docs / "datasheet_pairs.md"


def test_committed_report_names_a_worst_pair_for_every_row():
    """CI's short form runs the pairs this names: every row the pairs run has its worst pair,
    and every pair named is one of the spec's."""
    named = pairs.named_worst(REPORT)
    assert all(r in named for r in _rows()), (sorted(named), _rows())
    assert {named[r] for r in _rows()} <= set(pairs.pairs(SPEC))


def test_short_form_of_the_worst_pairs_fails_only_rows_on_the_unmet_list():
    """Each pair's run finishes with every row measured (a row missing at a pair fails); a row
    that fails at a pair stands on docs/unmet.yaml (nothing is hidden: the pair is run and its
    failure printed)."""
    from scrim import summary, unmet
    cells.use("th_boot")
    listed = unmet.rows_of("th_boot")
    rows = _rows()
    named = pairs.named_worst(REPORT)
    todo = sorted({named[r] for r in rows})
    print(f"short form of the pairs {', '.join(todo)} (the worst of each row in {CELL.rel(REPORT)})")
    for name in todo:
        rc, run_dir, log = pairs.run_pair(name, pairs.pairs(SPEC)[name], 2, SPEC, CELL, short=True)
        assert rc in (0, 2) and run_dir, log
        assert not summary.missing_simulations(summary.collect(run_dir)), log
        meas = pairs.measured(SPEC, name, pairs.pairs(SPEC)[name], run_dir)
        for row in rows:
            assert row in meas, (name, row, "not measured at the pair", sorted(meas))
            v = meas[row][0]
            good = spec.passes(SPEC, row, abs(v) if SPEC["rows"][row].get("signed") else v)
            assert good or row in listed, (name, row, meas[row])
        assert {"settling", "pedestal", "noise", "sfdr", "stress"} <= set(meas), (name, sorted(meas))
