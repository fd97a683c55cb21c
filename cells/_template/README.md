# A cell of the shelf: what its folder holds and what the flow calls in it

A cell is a folder `cells/<name>/` with a `manifest.yaml`; the flow (`scrim/`) finds it by that
file and names no cell itself. Folders whose name starts with `_` (this one) are not cells.
Copy this folder to `cells/<name>/`, rename `manifest.yaml`'s name, and fill in the files below.
`tests/test_cells.py` states the contract in its docstring and checks every cell against it.

## Files (fixed places; `scrim.cells.Cell` has a property for each)

| file | who writes it | what |
|---|---|---|
| `manifest.yaml` | the designer | name (= folder name), description, pins in subcircuit order with direction (in/out/inout) and kind (signal/clock/power/ground), nets the checks need (`clock`, `fixed`, `internal`, `hold`) |
| `spec.yaml` | the designer | the spec table: per row `specification` (the specification's own wording), `limit` (its figure, never changed), bound, unit, conditions; optional `resolution` with `resolution_reason`, `target` (a design figure tighter than the limit) with `target_reason`, `origin: project` with `reason`, `note`; `variables` naming the datasheet variables judged against it (default: the row's name); `signed: true` for a signed figure held to a max on its magnitude; `conditions` with corners, vdd, temp, monte_carlo |
| `design_inputs.yaml` | the designer | topology (devices with nets and wells), fixed sizes, characterization grid, assumptions, `layout:` floorplan figures |
| `sizing.yaml` | the cell's sizing (generated) | every device and capacitor size; schematic and layout read it |
| `data/device_char.json` | `scrim.characterize` (generated) | device characterization over the grid of design_inputs |
| `cace/<name>.yaml`, `cace/templates/` | `scrim.cace_run --write`, `scrim.benches --write` (generated) | CACE datasheet (cace_format 5.2) and bench templates |
| `xschem/<name>.sch`, `.sym` | `scrim.schematic` (generated) | schematic and symbol |
| `lef/<name>.lef` | `scrim.views` (generated) | LEF abstract |
| `veriloga/<name>.va` | the designer, fitted by the cell's model code | behavioural model |
| `docs/` | the flow (generated reports) and the designer (notes) | datasheets, plots, layout report, CACE's document, extraction notes |

## Python modules of the cell (imported as `cells.<name>.<module>`)

Each is optional unless marked required; where a cell lacks one the flow's default applies (or
the step says in one line that the cell has none).

| module | what the flow calls in it | called by |
|---|---|---|
| `sizing.py` (for `make sizing`) | `main(argv)`: write sizing.yaml and the sizing report | `scrim.sizing` |
| `report.py`, `firstlook.py` | whatever the cell's sizing uses (not called by the flow) | the cell's sizing |
| `schematic.py` | `groups(sizing)`: {group title: [instances]} for the schematic's layout | `scrim.schematic` (default: one group) |
| `floorplan.py` (for a layout) | `device_specs(sizing, fp, variant)`, `draw(sizing, fp, geoms, variant)` (a `scrim.layout.Plan`), `VARIANTS` {variant: what it plants}, `FAULT_CHECK` {variant: check that must catch it}; optional `li_gate_devices(sizing, fp)`, `report_sections(result)` | `scrim.layout`, `scrim.signoff` |
| `parasitics.py` | `groups(fixed_nets)`: {assumption: [net pairs]} the parasitic check sums | `scrim.extract` |
| `benches.py` (for a datasheet) | `benches()`: {bench: stimulus and .control}; `SOURCES`, `LOADS` | `scrim.benches` |
| `measure.py` (for a datasheet) | `VARIABLES` {bench: [variables]}, `measure(bench, waves, conditions, simpath)` | `scrim.post` (the invariants stay in the flow) |
| `datasheet.py` (for a datasheet) | `parameters(spec)`, `conditions(spec)`, `SHORT_PVT`, `SHORT_EXTRA`, `SHORT_PARAMS`, `MC_PARAM`, `MC_ROWS`, `CONDITION_KEYS`, `SPEC_CONDITIONS`, `INPUT_LEVELS`, `extra_lines(entries, spec)`, `NOTES`; the planted faults `FAULTS`, `RCX_FAULTS`, `BISECT` (may live in `faults.py`, imported here) | `scrim.cace_run`, `scrim.summary`, `scrim.dscheck` |
| `plots.py` | `plots(entries, stats, folder)`: the datasheet's plots | `scrim.summary` |
| `model.py` | `main(argv)`: fit and check the behavioural model; `MAIN_JOB_ARGS` for `make model` | `scrim.vamodel` |

## Make

`make datasheet` runs every cell, `make datasheet CELL=<name>` one; `make test` tests every
cell. Inside a run the flow's current cell is `$SCRIM_CELL` (set from CELL).
