A synthetic shelf for tests/test_unmet.py and tests/test_release.py (scrim.unmet's check of the
unmet list against every committed report, and the release that refuses it):

- `shelf.yaml`: the shelf's specification, owing the cell `demo` (on this shelf) and `later` (no
  folder), and the views every cell owes (the Liberty view `lib/*.lib` is not built for demo).
- `cells/demo/`: a manifest, a spec table (settling, pedestal and sfdr with targets, stress with a
  resolution), a stand-in symbol and `docs/`, the committed reports: both datasheets (.md and
  .json, the extracted one with its comparison), the corner pairs (.md and .json), the
  cross-check and the model check.
- `write_reports.py` writes those reports with the flow's own report writers from the figures it
  names (its docstring says what each shows unmet); the tests check that the committed reports
  are what it writes today, and plant their cases by writing it again with one figure moved.
- `unmet.yaml`: the list that holds exactly what the reports show unmet, at their figures; the
  tests plant their cases on copies of it.
