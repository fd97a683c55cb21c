# scrim — SKY130 analog cell shelf

On the shelf: **th_boot** (`cells/th_boot/`), a track-and-hold with a bootstrapped switch on SKY130 1.8 V devices,
between the energy detector and the comparator of a bit-level duty-cycled IR-UWB receiver
(the 9.8 GHz crystal-less UWB transceiver paper, Section II-B). Interface, invariants and the
spec table: `cells/th_boot/spec.yaml`.

## Set-up on a fresh machine

```sh
make datasheet
make test
```

The first runs the main job of every cell on the shelf (`make datasheet CELL=th_boot` runs
one; every step target takes `CELL=` too, and an unknown name is one line naming the known
cells). It creates the project venv (`.venv`, Python packages from `requirements.txt`), checks
that ngspice, xschem, magic, netgen, klayout and openvaf are on PATH and that `$PDK_ROOT/$PDK`
holds sky130A (one line naming what is missing otherwise), then, per cell: device
characterization in ngspice, the cell's least-area sizing (table printed and written to
`cells/<cell>/sizing.yaml`, its report in `cells/<cell>/docs/`), the xschem schematic drawn from
the sizing table, the layout and its sign-off, the CACE datasheet (`cells/<cell>/cace/<cell>.yaml`,
benches in `cells/<cell>/cace/templates/`) over every PVT point with the Monte Carlo, then the
spec check: one line per spec row with the worst value and condition, the limit and the design
target beside it, PASS/FAIL against the limit and whether the target is met, written with the
plots to `cells/<cell>/docs/datasheet_schematic.md`; then the parasitic extraction and the same
datasheet on the extracted netlist, `docs/datasheet_extracted.md` of the cell, with the row-by-row
comparison against the schematic; then the views, the corner pairs and the independent
cross-check. A failing step or row does not stop the job: every step runs, the
unmet list is printed, and the job exits non-zero on any failure.

The layout (`make layout`, `make signoff`): `scrim.layout` asks the cell's floorplan
(`cells/<cell>/floorplan.py`) for the drawing and the routing (its own grid router on met1/met2),
writes one Magic Tcl script, and Magic draws the cell with the kit's device generators into
`build/<cell>/layout/ok/` (.mag and .gds, never committed). `make drc` runs Magic's full deck and
the kit's KLayout deck, `make lvs` netgen against the xschem netlist, `make shield` the
guard-ring and hold-node shield check; `make signoff` runs all three and every planted layout
fault of the cell and writes the cell's `docs/layout.md` with `docs/plots/layout.png`. The
datasheet's area row is CACE's magic_area on that layout.

Extraction (`make extract`, `scrim.extract`): Magic flattens the cell, extracts resistance
(extresist) and every coupling capacitance above 0.01 fF into `build/<cell>/extract/ok/`
(the commands of CACE's `rcx` source, run by us so that one netlist feeds both the check and the
CACE runs: it is copied where CACE's `-s rcx` looks, newer than the layout). Flat on purpose:
CACE's hierarchical `pex` source gives the substrate capacitance of every top-level net to the
first well it meets. The same step checks that the parasitic capacitances the sizing assumed
(`design_inputs.yaml`, `assumptions`, grouped by the cell's `parasitics.py`) are the layout's,
within 30 %. `make cace-extracted` runs the full datasheet on that netlist.

Corner pairs (`make pairs`, `scrim.pairs`, part of the main job): the spec table names the
pairs of a capacitor/resistor corner of the kit (cap_low, cap_nom, cap_high) and an extraction
RC style of Magic (`ngspice()`, `(hrhc)`, `(lrlc)`, ...) that the extracted datasheet runs, with
the reason for each: the nominal pair at every PVT point, the four crossed extremes at every FET
corner with the vdd and temperature extremes. The flow generates the library of each FET corner
crossed with a capacitor corner from the kit's continuous/ files (`scrim.corners`) and extracts
once per RC style; the cell's `docs/datasheet_pairs.md` gives each row's worst per pair and the
worst over all pairs with its full condition (FET corner, capacitor corner, RC style, vdd,
temperature, input).

The independent cross-check (`make crosscheck`, `scrim.crosscheck`, part of the main job): the
cell's `crosscheck.py` measures every datasheet figure again with plain ngspice decks and
measurement code of its own (sharing only the kit's library lines and the DUT netlist), on the
extracted netlist at tt, at the datasheet's reported worst point of each figure (its full
condition) and over a scan of FET corners, corner pairs and tt. It compares the values the spec
judges (settling as the larger step, the pedestal at its worst input with its sign, SFDR as the
minimum, the 30-seed Monte Carlo worst, the area from its own bounding box of the GDS) besides
their parts; each figure agrees within its written tolerance, which is under half the figure
wherever it is applied (a figure too small to resolve at a point is not compared there, with the
reason in the report), the scan finds nothing worse than the reported worst, and six planted
errors (a factor of 2, a swapped edge, a swapped sign, and the best point reported as the worst
on a max, a min and a signed row) must each be caught. Report: the cell's `docs/crosscheck.md`.

Shelf views (`make views` and `make model`, both part of the main job): the xschem symbol
`cells/<cell>/xschem/<cell>.sym` (drawn with the schematic; every bench instantiates it), the LEF
abstract `cells/<cell>/lef/<cell>.lef` written by Magic from the layout (`scrim.views`), the
Verilog-A model `cells/<cell>/veriloga/<cell>.va` (compiled by OpenVAF to OSDI and loaded in
ngspice; the cell's `model.py` fits a law for each of its parameters at fit points of the
extracted runs, nominal and corner pairs, and checks the model with the same benches at points
outside the fit, each tolerance tight enough to catch a factor of 2; report `docs/model_check.md`
of the cell), and CACE's own datasheet document of the
extracted run in the cell's `docs/cace/`.

The second runs the tests (pytest) after the same venv and machine checks; `.ci/run` calls it
after installing the Debian packages the scripts call when they are missing (make, python3-venv,
coreutils; `apt-get update` first) and checking the EDA tools and the kit (one line naming what is
missing), and it ends, green or red, by printing the unmet list.

**The spec table** (`cells/<cell>/spec.yaml`): each row holds the specification's own wording,
its one `limit` (which never changes: `tests/<cell>/cases/spec_frozen.yaml` holds every limit,
bound and condition, and the reader refuses any field that would carry a second figure), its
bound, unit and conditions, a `resolution` only where the solver sets one (with its reason), and
a design `target` tighter than the limit where the design works to one (with its reason). A row
the project adds to the specification says so (`origin: project`, with its reason).

**The unmet list** (`docs/unmet.yaml`, `make unmet`): everything the shelf owes and does not
meet yet. Each row names the cell, the row (a spec row; `crosscheck:<figure>`, `compare:<row>`,
`model:<figure>`; `view:<view>` or `cell` for what is not built), its kind (limit, target,
crosscheck, compare, model, unbuilt), the figure as the committed report states it (`value`, in
the row's unit), where it was measured, what must become true and the source: the spec row or
target it answers to, or the shelf's own specification `docs/shelf.yaml` (the cells the shelf
owes and the views every cell owes). `make unmet` prints it and checks it against every
committed report of every cell (`python -m scrim.unmet --check`): every FAIL, UNEXPLAINED or
missed target there must stand on the list with its current figure (a figure worse than listed,
or better, fails), and every owed cell or view not built yet too. `make release` (each cell's
views and datasheets under `build/release/`) refuses, one line per row, while the list holds
any; the one exception is a row with a recorded out-of-reach case (`out_of_reach`: the
analysis, at least three attempts each with what was tried and the figure it gave, the best
figure), which stays printed on the list. A spec row may stay unmeasured (PENDING) only while it
is on the list; nothing is skipped or xfailed (the tests' conftest fails a run that skips).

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
EDA tools named above. Python packages from PyPI: cace, numpy, PyYAML, pytest, matplotlib, as
the shelf's set-up names them, and klayout (the KLayout Python module: the shield check reads the GDS with
net names through it, and the layout picture is rendered with it). spicelib, also named, is not installed: the project does not import it. Its
RawRead needed 5.6 GB of memory for one 71 MB ngspice raw file (eight parallel benches were
killed), so scrim/post.py reads ngspice's binary raw format itself with numpy (20 lines).

## Layout of the repository

- `scrim/` — the flow, cell-agnostic (a test greps it for every cell's name): cell discovery
  (`cells`), machine checks (`env`), the kit's rules and layers (`kit/sky130`), ngspice runner
  (`spice`), device characterization and its table (`characterize`, `devchar`), spec table and
  check (`spec`, `speccheck`), schematic and netlist writers (`schematic`, `netlist`), CACE bench
  template writer (`benches`), post-processing with the invariants (`post`, `stress`), CACE
  datasheet, runs, faults and bisection (`cace_run`, `runs`), summary and comparison
  (`summary`, `compare`), the datasheet against the spec (`dscheck`), the unmet list and the
  release (`unmet`, `release`); layout flow (`layout`, `magic`, `devices`, `router`), checks
  (`drc`, `lvs`, `shieldcheck`), sign-off loop over the cell's faults (`signoff`), picture
  (`render`), extraction and the parasitic check (`extract`), LEF (`views`), model compile and
  check (`vamodel`). Entry points that a cell may lack (sizing, model) say so in one line.
- `cells/<cell>/` — one folder per cell, found by its `manifest.yaml` (pins with direction and
  kind, the nets the checks need); `spec.yaml`, `design_inputs.yaml`, the generated
  `sizing.yaml`, `data/`, `cace/`, `xschem/`, `lef/`, `veriloga/`, `docs/` (datasheets, plots,
  layout report, CACE's document), and the cell's own Python: sizing and its report, floorplan,
  parasitic groups, benches and measurements, datasheet parameters, planted faults, plots, model
  fit. `cells/_template/` says what a cell must have and what the flow calls in it.
- `tests/` — the flow's tests on synthetic inputs, `tests/test_cells.py` (the contract over every
  cell), `tests/<cell>/` each cell's own; `tests/cases/` inputs the project writes itself,
  `tests/fixtures/` files taken from elsewhere (tool reports, netlists).
- `docs/` — the shelf's: the unmet list `docs/unmet.yaml`; `docs/refs/` the reference papers,
  copied verbatim from `../shared/refs` by the Makefile's `refs` target (its readable files and
  INDEX.md, which gives each paper's title; the project cites a paper by its title and section,
  never by its file name).
