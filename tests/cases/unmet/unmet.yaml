# The unmet list of the synthetic shelf (tests/test_unmet.py): exactly what its reports show
# unmet, each figure as the report states it. The tests plant their cases on copies of it.
unmet:
  - cell: demo
    row: settling
    kind: limit
    value: 5.505e-3
    condition: "extracted at corner pair caplow_hrhc, fs/1.62 V/85 C, step up (datasheet_pairs.md)"
    target: "<= 2 mV at every corner pair"
    source: "spec row settling"
  - cell: demo
    row: pedestal
    kind: target
    value: 2.674e-3
    condition: "Monte Carlo at corner pair caplow_hrhc, 30 seeds (datasheet_pairs.md)"
    target: "<= 2.5 mV at every corner pair, the Monte Carlo worst included"
    source: "spec target pedestal"
  - cell: demo
    row: sfdr
    kind: target
    value: 51.62
    condition: "extracted at corner pair caplow_hrhc, fs/1.62 V/85 C (datasheet_pairs.md)"
    target: ">= 56 dB at every corner pair"
    source: "spec target sfdr"
  - cell: demo
    row: "compare:noise"
    kind: compare
    value: 5.87e-05
    condition: "schematic 91.3 uV against extracted 150 uV, 37 % of the schematic's margin"
    target: "the shift explained in docs/extraction_notes.yaml"
    source: "spec row noise"
  - cell: demo
    row: "crosscheck:noise"
    kind: crosscheck
    value: 2.607e-05
    condition: "worst point ff/cap_low/hrhc/1.98 V/85 C: datasheet 119.3 uV, independent 93.23 uV"
    target: "the two agree within 2 %"
    source: "spec row noise"
  - cell: demo
    row: "model:settling"
    kind: model
    value: 0.00061
    condition: "ss/1.62 V/85 C: extracted 0.9696 mV, model 1.58 mV"
    target: "within 0.5 mV"
    source: "spec row settling"
  - cell: demo
    row: "view:liberty"
    kind: unbuilt
    condition: "no lib/*.lib in the cell's folder"
    target: "a Liberty view"
    source: "docs/shelf.yaml (views: liberty)"
  - cell: later
    row: cell
    kind: unbuilt
    condition: "no cells/later/"
    target: "the cell on the shelf, signed off"
    source: "docs/shelf.yaml (cells: later)"
