"""The spec check of a short-form run against the unmet list: every row not on the list passes,
a row that fails is one the list owes, and CACE's exit status says the same."""
from scrim import spec, unmet

CACE_FAILED = 2        # CACE's exit status when a parameter does not meet its spec


def results(lines, rows):
    """{row: PASS/FAIL/PENDING/MISSING} from the spec check's table: a line reads row, worst,
    limit, target, margin, result (token 5), then the target's verdict (met, MISSED or -), which
    never fails a row. Only the table's lines, up to the first blank one: the informative lines
    after it may start with a row's name ("noise 91.3 uV rms ...")."""
    out = {}
    for line in lines[:lines.index("")] if "" in lines else lines:
        tok = line.split()
        if tok and tok[0] in rows and len(tok) > 5:
            out[tok[0]] = tok[5]
    return out


def check(cell, lines, ok, rc, log=""):
    """Assert the rule above; returns {row: result}."""
    rows = spec.load(cell.spec)["rows"]
    owed = unmet.rows_of(cell.name) & set(rows)
    text = "\n".join(lines)
    got = results(lines, rows)
    assert set(got) == set(rows), text
    failing = {r for r, res in got.items() if res != "PASS"}
    assert failing <= owed and all(got[r] == "FAIL" for r in failing), (sorted(owed), text)
    assert all(got[r] == "PASS" for r in set(rows) - owed), text
    assert ok == (not failing) and rc == (CACE_FAILED if failing else 0), (rc, log)
    return got
