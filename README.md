# scrim — SKY130 analog cell shelf

First cell: **th_boot**, a track-and-hold with a bootstrapped switch on SKY130 1.8 V devices,
between the energy detector and the comparator of a bit-level duty-cycled IR-UWB receiver
(docs/refs/). Interface, invariants and the spec table: `cells/th_boot/spec.yaml`.

## Set-up on a fresh machine

```sh
make datasheet
make test
```

The first runs the main job: it creates the project venv (`.venv`, Python packages from
`requirements.txt`), checks that ngspice, xschem, magic, netgen, klayout and openvaf are on PATH
and that `$PDK_ROOT/$PDK` holds sky130A (one line naming what is missing otherwise), then
produces the cell's datasheet: device characterization in ngspice, the least-area sizing (table
printed and written to `cells/th_boot/sizing.yaml`, report `docs/milestone1.md`), the xschem
schematic drawn from the sizing table, the layout and its sign-off, and the CACE datasheet
(`cells/th_boot/cace/th_boot.yaml`, benches in `cells/th_boot/cace/templates/`) over all 45 PVT
points with a 30-seed Monte Carlo, then the spec check: one line per spec row with the worst
value and condition, the limit and the brief's figure, written with the plots to
`docs/datasheet_schematic.md` and `docs/plots/`; then the parasitic extraction of the layout and
the same datasheet on the extracted netlist, `docs/datasheet_extracted.md` (plots in
`docs/plots/extracted/`) with the row-by-row comparison against the schematic. It exits non-zero
on any failing row.

The layout (`make layout`, `make signoff`): `scrim.layout` computes the floorplan and the routing
(its own grid router on met1/met2) in Python and writes one Magic Tcl script; Magic draws the
cell with the kit's device generators into `build/layout/ok/` (.mag and .gds, never committed).
`make drc` runs Magic's full deck and the kit's KLayout deck, `make lvs` netgen against the
xschem netlist, `make shield` the guard-ring and hold-node shield check; `make signoff` runs all
three and every planted layout fault and writes `docs/layout.md` with `docs/plots/layout.png`.
The datasheet's area row is CACE's magic_area on that layout.

Extraction (`make extract`, `scrim.extract`): Magic flattens the cell, extracts resistance
(extresist) and every coupling capacitance above 0.01 fF into `build/extract/ok/th_boot.spice`
(the commands of CACE's `rcx` source, run by us so that one netlist feeds both the check and the
CACE runs: it is copied where CACE's `-s rcx` looks, newer than the layout). Flat on purpose:
CACE's hierarchical `pex` source gives the substrate capacitance of every top-level net to the
isolated p-well net bb. The same step checks that the parasitic capacitances the sizing assumed
(`design_inputs.yaml`, `assumptions`) are the layout's, within 30 %. `make cace-extracted` runs
the full datasheet on that netlist (R and C: it runs in about the time of the schematic's).

Shelf views (`make views` and `make model`, both part of the main job): the xschem symbol
`cells/th_boot/xschem/th_boot.sym` (drawn with the schematic; every bench instantiates it), the
LEF abstract `cells/th_boot/lef/th_boot.lef` written by Magic from the layout (`scrim.views`:
pins with their layers and shapes, obstructions on every routing layer used inside), the
Verilog-A model `cells/th_boot/veriloga/th_boot.va` (`scrim.vamodel`: compiled by OpenVAF to OSDI
and loaded in ngspice; its parameters are fitted to the extracted datasheet run, and the same
benches (settling, pedestal, droop, the 64-point FFT with its held samples, average current,
sampled noise, sleep power) run on the model and on the extracted netlist at tt and the two
extreme corners must agree within the tolerances stated in `docs/model_check.md`), and CACE's own
datasheet document of the extracted run in
`docs/cace/`.

The second runs the tests (pytest) after the same venv and machine checks; `.ci/run` calls it
after installing the Debian packages the scripts call when they are missing (make, python3-venv,
coreutils; `apt-get update` first) and checking the EDA tools and the kit (one line naming what is
missing), and it ends, green or red, by printing the unmet list.

**The unmet list** (`docs/unmet.yaml`, `make unmet`): every figure the shelf owes and does not
meet yet, with its measured value and condition, the target and where the target comes from.
`make release` (each cell's views and datasheets under `build/release/`) refuses, one line per
row, while it holds any. A spec row may stay unmeasured (PENDING) only while it is on the list;
nothing is skipped or xfailed (the tests' conftest fails a run that skips).

**Runs.** Every ngspice run is one thread (`set num_threads=1` in every deck and bench
template); parallelism is across runs only (CACE `-j`), each in its own run folder. No result
depends on seconds: no wall-clock limit anywhere, each solve is bounded by ngspice's iteration
counts. The only random draws are the Monte Carlo's, seeded per run with `setseed N` from the
spec table (`conditions.monte_carlo`: seeds 1..30, the short form the first 5). A CACE run folder
gets its completion mark (`scrim_complete.yaml`) only once CACE has returned; a run killed
halfway is never read as a result. The datasheet is checked against the spec table field by
field (`scrim.dscheck`: limits, bounds, units, corners, vdd, temperatures, input range, load,
bench timing, FFT points, gmin, seeds).

Everything generated goes to `build/` (git-ignored). Needs `python3` (3.11), GNU make and the
EDA tools named above. Python packages from PyPI: cace, numpy, PyYAML, pytest, matplotlib, as the
brief names them, and klayout (the KLayout Python module: the shield check reads the GDS with
net names through it, and the layout picture is rendered with it). spicelib, also named, is not installed: the project does not import it. Its
RawRead needed 5.6 GB of memory for one 71 MB ngspice raw file (eight parallel benches were
killed), so scrim/post.py reads ngspice's binary raw format itself with numpy (20 lines).

## Layout of the repository

- `scrim/` — the Python package: machine checks (`env`), ngspice runner (`spice`), device
  characterization (`characterize`), sizing (`sizing`), spec table (`spec`), reports (`report`),
  schematic generator (`schematic`), CACE bench templates (`benches`), post-processing of every
  transient with the invariants (`post`, `stress`), CACE runs and planted faults (`cace_run`),
  spec check, plots and datasheet summary (`summary`, `speccheck`), schematic against extracted
  (`compare`), the datasheet against the spec (`dscheck`), the unmet list and the release
  (`unmet`, `release`); extraction and the parasitic check (`extract`); layout: device generators
  (`devices`), router (`router`), floorplan and Magic script (`layout`, `magic`), checks (`drc`,
  `lvs`, `shieldcheck`), sign-off and report (`signoff`), layout picture (`render`); views: LEF
  (`views`), Verilog-A model fit and check (`vamodel`).
- `cells/th_boot/` — the cell in the CACE convention: `spec.yaml` (the spec table, frozen at
  milestone 1), `design_inputs.yaml` (topology, fixed sizes, assumptions), `sizing.yaml`
  (generated sizing table that schematic and layout read), `data/` (device characterization
  table), and `cace/`, `xschem/`, `lef/`, `veriloga/`, `docs/` as the later issues fill them.
- `tests/` — pytest; `tests/cases/` inputs the project writes itself (the frozen spec copy),
  `tests/fixtures/` files taken from elsewhere.
- `docs/` — milestone reports, the unmet list `docs/unmet.yaml`; `docs/refs/` the reference papers, copied verbatim from
  `../shared/refs` by the Makefile's `refs` target.
