# th_boot: where a CACE datasheet run's time goes

Measured outside CACE on the decks of the main job's own run folders of 16 December 2026
(schematic `build/th_boot/cace/runs/full/RUN_2026-12-16_19-24-55`, extracted
`build/th_boot/cace/runs/rcx/RUN_2026-12-16_19-45-05`, 480 simulations each). The tables are what

    python -m scrim.profile RUN_DIR [--repeat N] [--try sections saves] [--target rcx=1300]

prints (the flow's `scrim/profile.py`, cell-agnostic): for each bench, one run folder at
tt/1.8 V/27 °C and one at ss/1.62 V/85 °C (the Monte Carlo at its own point, seed 1) is copied to
`build/th_boot/profile/` and re-run one process at a time in variants (only the library; the
deck with an empty `.control`; the deck without `write` and `shell`; the deck without `shell`;
scrim/post.py on the raw file, and its steps one by one in the profiler's process; CACE's xschem
command line on the run's template). Every figure is CPU seconds (user + sys) of the process, the
least of the repeats. CACE's own share is read from the run folder's file times (netlisting phase
per run less the xschem time, and the collection after the last simulation per run).

**Read the seconds as ±30 %.** The machine was shared with the main job, CI and a corner-pair
run while these were taken: the same library load measured 3.2 s with one other job and 4 to 8 s
with eight (hyperthread siblings busy), and two figures that are differences of two runs
(netlist parse, raw write) come out negative. The shares and the library's ratio (25x) hold;
single cells do not. Every re-run gave the CACE run's own figures (the `.data` columns the run
has, as printed, and the stress monitor's per-device figures): no row is marked (*).

## Per simulation (after the post-processing changes below)

**schematic** (CACE wall 1113 s on `-j 6` sharing the machine; 480 simulations), `--repeat 2`

| bench | PVT | sims | library | netlist parse | analysis | raw write | python start-up | raw read | stress monitor | measurement | post rest | xschem | CACE | total |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| droop | ss/1.62/85 | 90 | 6.09 | 0.18 | 2.41 | 1.12 | 0.20 | 0.03 | 0.24 | 0.00 | 0.02 | 0.08 | 0.01 | 10.39 |
| droop | tt/1.8/27 | 90 | 5.78 | -0.27 | 3.68 | 0.47 | 0.20 | 0.02 | 0.19 | 0.00 | 0.05 | 0.08 | 0.01 | 10.22 |
| mc | 1.8 V 27 C seed 1 | 30 | 6.06 | 0.01 | 3.36 | 0.51 | 0.23 | 0.02 | 0.23 | 0.00 | 0.10 | 0.08 | 0.04 | 10.64 |
| noise | ss/1.62/85 | 90 | 5.94 | -0.01 | 0.95 | -0.21 | 0.20 | 0.00 | 0.14 | 0.00 | 0.14 | 0.07 | 0.05 | 7.28 |
| noise | tt/1.8/27 | 90 | 4.79 | -0.53 | 0.72 | 0.17 | 0.16 | 0.01 | 0.11 | 0.00 | 0.03 | 0.07 | 0.05 | 5.58 |
| pedestal | ss/1.62/85 | 45 | 5.10 | 0.17 | 2.61 | 0.56 | 0.16 | 0.03 | 0.26 | 0.00 | -0.06 | 0.08 | 0.00 | 8.91 |
| pedestal | tt/1.8/27 | 45 | 5.60 | 0.46 | 2.98 | 1.38 | 0.22 | 0.02 | 0.24 | 0.00 | 0.06 | 0.07 | 0.00 | 11.03 |
| ron | ss/1.62/85 | 45 | 5.60 | 0.60 | 4.44 | 3.07 | 0.26 | 0.06 | 0.27 | 0.00 | 0.06 | 0.10 | 0.00 | 14.46 |
| ron | tt/1.8/27 | 45 | 6.96 | -0.20 | 4.30 | 1.16 | 0.23 | 0.04 | 0.20 | 0.00 | 0.19 | 0.10 | 0.00 | 12.98 |
| settling | ss/1.62/85 | 45 | 6.77 | 1.01 | -0.48 | 0.81 | 0.28 | 0.01 | 0.14 | 0.00 | 0.06 | 0.08 | 0.00 | 8.68 |
| settling | tt/1.8/27 | 45 | 5.76 | -0.59 | 1.58 | 0.84 | 0.18 | 0.01 | 0.16 | 0.00 | 0.14 | 0.07 | 0.00 | 8.14 |
| sfdr | ss/1.62/85 | 45 | 4.48 | -0.27 | 11.06 | 0.28 | 0.14 | 0.13 | 0.34 | 0.00 | 0.22 | 0.05 | 0.08 | 16.50 |
| sfdr | tt/1.8/27 | 45 | 3.95 | -0.39 | 11.96 | -0.82 | 0.14 | 0.13 | 0.35 | 0.00 | 0.15 | 0.06 | 0.07 | 15.60 |
| sleep | ss/1.62/85 | 90 | 5.34 | -0.28 | -0.45 | 0.31 |  |  |  |  |  | 0.08 | 0.03 | 5.02 |
| sleep | tt/1.8/27 | 90 | 5.34 | -0.26 | -0.08 | 0.17 |  |  |  |  |  | 0.08 | 0.03 | 5.28 |

**rcx** (the flat R+C extraction; CACE wall 2048 s on `-j 6` sharing the machine; 480 simulations), `--repeat 1`

| bench | PVT | sims | library | netlist parse | analysis | raw write | python start-up | raw read | stress monitor | measurement | post rest | xschem | CACE | total |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| droop | ss/1.62/85 | 90 | 6.40 | -0.01 | 11.38 | -0.22 | 0.20 | 0.22 | 0.44 | 0.00 | 0.18 | 0.07 | 0.00 | 18.65 |
| droop | tt/1.8/27 | 90 | 5.80 | -0.26 | 10.35 | 1.07 | 0.20 | 0.18 | 0.45 | 0.00 | 0.16 | 0.08 | 0.00 | 18.03 |
| mc | 1.8 V 27 C seed 1 | 30 | 5.45 | 0.88 | 9.90 | 2.42 | 0.22 | 0.18 | 0.42 | 0.00 | 0.17 | 0.09 | 0.06 | 19.80 |
| noise | ss/1.62/85 | 90 | 6.51 | 0.25 | 2.66 | 0.35 | 0.23 | 0.03 | 0.40 | 0.00 | -0.02 | 0.09 | 0.03 | 10.53 |
| noise | tt/1.8/27 | 90 | 6.53 | -0.03 | 3.74 | -0.06 | 0.23 | 0.03 | 0.35 | 0.00 | -0.04 | 0.07 | 0.04 | 10.87 |
| pedestal | ss/1.62/85 | 45 | 5.84 | 0.28 | 9.35 | -3.24 | 0.17 | 0.14 | 0.32 | 0.00 | 0.01 | 0.07 | 0.00 | 12.94 |
| pedestal | tt/1.8/27 | 45 | 4.56 | 0.56 | 9.09 | 1.69 | 0.25 | 0.17 | 0.44 | 0.00 | 0.10 | 0.08 | 0.00 | 16.93 |
| ron | ss/1.62/85 | 45 | 5.17 | 0.34 | 13.42 | 0.91 | 0.21 | 0.22 | 0.47 | 0.00 | 0.12 | 0.09 | 0.00 | 20.97 |
| ron | tt/1.8/27 | 45 | 7.53 | -0.02 | 13.41 | -2.13 | 0.24 | 0.25 | 0.46 | 0.00 | 0.13 | 0.09 | 0.00 | 19.97 |
| settling | ss/1.62/85 | 45 | 8.47 | 0.13 | 7.99 | 1.27 | 0.26 | 0.12 | 0.24 | 0.00 | 0.28 | 0.08 | 0.00 | 18.86 |
| settling | tt/1.8/27 | 45 | 7.91 | 0.90 | 4.96 | 1.24 | 0.22 | 0.11 | 0.45 | 0.00 | 0.08 | 0.09 | 0.00 | 15.98 |
| sfdr | ss/1.62/85 | 45 | 7.76 | 1.17 | 54.74 | -7.07 | 0.24 | 1.52 | 0.94 | 0.01 | 0.54 | 0.09 | 0.04 | 59.97 |
| sfdr | tt/1.8/27 | 45 | 4.33 | -0.15 | 34.02 | -0.81 | 0.16 | 1.01 | 0.69 | 0.00 | 0.37 | 0.09 | 0.04 | 39.74 |
| sleep | ss/1.62/85 | 90 | 6.03 | 0.03 | 0.52 | -0.38 |  |  |  |  |  | 0.08 | 0.05 | 6.33 |
| sleep | tt/1.8/27 | 90 | 5.78 | 0.97 | -0.47 | 0.31 |  |  |  |  |  | 0.09 | 0.04 | 6.72 |

Sums over the datasheet (each bench's mean of its two points x its simulations, CPU s; wall =
CPU / 8, every core busy):

| run | sims | library | netlist parse | analysis | raw write | post (all) | xschem | CACE | total | wall on 8 |
|---|---|---|---|---|---|---|---|---|---|---|
| schematic | 480 | 2674 | -34 | 1291 | 270 | 204 | 38 | 12 | 4456 | 557 s |
| rcx | 480 | 2991 | 141 | 4872 | -62 | 422 | 39 | 11 | 8415 | 1052 s |
| rcx (corner-RC pairs) | 1300 | 8144 | 350 | 13209 | -306 | 1137 | 107 | 28 | 22667 | 2833 s |

(1300: every bench without a seed condition grown in proportion, the Monte Carlo's 30 kept.)

Where it goes: **the library load is 60 % of a schematic simulation and 35 % of an extracted
one**, the analysis most of the rest (the extracted SFDR bench alone, 45 simulations of 35-55 s, is
a quarter of the extracted datasheet). xschem's netlisting per run (0.05-0.1 s, one after another
in each parameter's thread before its simulations start) and CACE's own work per run (under
0.1 s) are 1 %. The post-processing is 5 %.

## The library: ngspice reads every section's files

`.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt` costs ~3.2 s of CPU on a quiet core
(4-6 s on this loaded machine) although the tt section's own files load in 0.2 s: ngspice reads
the library file and **every file that any of its 19 sections includes**, then keeps one section.
Measured on a deck with the library and one resistor (3 runs each, CPU s, same load):

| deck | kit library | the same section alone in a file |
|---|---|---|
| ss (combined library, 19 sections) | 5.69 / 5.81 / 6.56 | 0.19 / 0.24 / 0.20 |
| mc (Monte Carlo section) | 5.70 / 5.44 / 5.23 | 0.24 / 0.20 / 0.19 |
| ss_cap_high of scrim.corners' pairs.lib (15 sections) | 3.81 / 3.85 / 3.75 | 0.20 / 0.20 / 0.20 |

`scrim.spice.section_lib(section, lib)` (new) writes `build/lib/<library folder>/<section>.lib.spice`
at run time from the library's own lines: a two-line header, `.lib <section>`, the section's
lines as the kit writes them with each relative file path made absolute into the kit's folder,
`.endl`. Nothing of the kit is copied or edited; ngspice then reads that file and exactly the kit
files the kit's section names, in the kit's order. Written only when missing or stale, atomically
(parallel decks never read half a file). Figures: the raw file's data (every vector, every point,
to the bit) and the `.data` line are identical on every row tried (all 15 schematic and 15
extracted rows, and tests/test_profile.py on tt and on the Monte Carlo section with a seeded
`mc_source`), e.g.

| bench | PVT | netlist | .data line (kit library = one-section file) | ngspice CPU s kit -> section |
|---|---|---|---|---|
| settling | ss/1.62/85 | rcx | `8.602072463e-04 1.621220272e+00 3.271871607e-04 4.726207571e-10 1.798371556e+00` | 17.87 -> 6.86 |
| ron | ss/1.62/85 | schematic | `5.479578095e+03 1.030808469e+00 5.315806242e+03 1.620204867e+00 0.000000000e+00 2.790526716e-10 1.960987164e+00` | 13.71 -> 5.47 |
| mc | seed 1 | rcx | `-2.238290066e-03 1.801047076e+00 8.170673054e-05 4.152611127e-10 1.930389740e+00` | 18.66 -> 10.68 |
| sleep | tt/1.8/27 | rcx | `1.55678E-11 1.09506E-11` | 6.59 -> 0.92 |

It saves the library column less 0.2 s on every simulation: ~2600 CPU s of the schematic
datasheet and ~2800 of the extracted one now, ~7700 at 1300 extracted simulations (16 minutes of
wall on 8 cores). It needs the templates' library line (scrim/benches.py, th_boot's Monte Carlo
bench) and the run's generation step (scrim/cace_run.py), which others are editing now: proposed
below, not made.

Trap found on the way: `corners/tt.spice` of the kit includes `"all.spice"`, and ngspice looks in
the deck's working folder first: a file named `all.spice` in a run folder is read in its place
(a test deck of that name made the library load 200 s and 1.5 GB). No run folder of the flow holds
one.

## Changes made (post-processing; figures identical)

| change | file | figure before = after | CPU s per simulation before -> after |
|---|---|---|---|
| OPENBLAS_NUM_THREADS=1 before numpy's import, in post.py run as a script only (numpy's OpenBLAS started a thread per core at import and spun them: user time 0.47 s for 0.2 s of wall; post.py calls no BLAS routine) | scrim/post.py | every `.data` line of the 30 re-run rows the CACE run's own, e.g. rcx settling tt `1.507811256e-07 1.801043647e+00 3.267502854e-04 4.135989562e-10` | start-up 0.47 -> 0.11 (5 runs each), on every transient simulation (390 of 480) |
| held() of a terminal pair computed once per time axis (a memo keyed on the waveform arrays themselves, in `stress.held_pairs`): devices share pairs of nets, 120 pairs / 52 distinct in the schematic, 136 / 119 in the extraction | scrim/stress.py | stress monitor of schematic sfdr tt: 1.8006511978125492 V both (every device's held and peak identical); rcx sfdr tt 1.8010433636696486 V both | schematic sfdr 0.83 -> 0.36, rcx sfdr 0.71 -> 0.62 (same raw, same process) |

Together ~0.4-0.8 s of the 5-60 s of a simulation: ~200 CPU s on the schematic datasheet, ~600 at
1300 extracted simulations. The reading of the raw file was tried faster (one transposed copy in
place of a copy per column): no gain (1.59 vs 1.63 s on a 357 MB raw file), left as it was; the
time is the file's size.

## Tried and not taken

- **KLU in place of Sparse 1.3** (`.option klu`, same tolerances): the figures move
  (rcx settling tt 1.507810408e-07 -> 1.507150238e-07, sleep_inv 4.135989690e-10 -> 4.134543826e-10):
  not taken.
- **Save only what the post-processing reads** (a `save` line before the transient: the bench's
  nets and sources and the DUT nets a device touches; the extraction's 329 nodes and 69 device
  body nodes are otherwise all written, 357 MB for one extracted SFDR run, 430 MB of ngspice
  memory; the list keeps 68 of 398 vectors, 62 MB): `.data` identical on every row tried, but
  the CPU it saves is inside this machine's noise: with `--repeat 3` the extracted SFDR deck at
  tt read 43.8 s, 32.6 s with the list, and 31.5 s with the one-section library alone (whose whole
  library load is 5.2 s): ±10 s on the long runs. It also cuts `.noise`
  output (`save` applies to every later analysis), so the noise bench would need the list
  dropped after its transient. Not proposed as a speed change; worth it for memory if eight
  extracted SFDR runs ever share a small machine.
- **TMAX** (0.1 ns, set for the stress monitor's 1 ns resolution): not loosened; a coarser step
  moves every figure, nothing to prove identical. (The SFDR bench gives no TMAX: ngspice then
  takes its TSTEP, 0.2 ns, as the largest step.)
- **gear -> trap**: no (gear is set against trap's ringing on stiff nodes).
- **reltol/abstol/vntol/chgtol**: untouched.

## CACE's schedule

CACE 2.13 runs at most 4 parameters at once (`--parallel-parameters`, default 4) in the
datasheet's order; each netlists all its runs one after another, then hands them to a pool of
8 threads waiting on the `-j` semaphore, whose freed slot goes to any waiting thread. A model of
that (`scrim.profile.schedule`, 5 seeded draws) on the measured seconds: the cores stay busy to
within 2-3 % of CPU / cores; starting the longest benches first with every parameter in parallel
gains 1-2 % (rcx 1300 with the one-section library: 1806 s -> 1775 s). The 34-minute extracted run
of 16 December (2048 s of CACE) was the machine shared by 9+ jobs, not the schedule.

## Projection: ~1300 extracted + 480 schematic simulations on 8 cores

| | schematic 480 | rcx 1300 | datasheets | + rest of the main job (~4 min) |
|---|---|---|---|---|
| as measured (this machine's load), post changes made | 557 s | 2833 s | 57 min | **~61 min** |
| + one-section library (proposed) | 238 s | 1765 s | 33 min | **~37 min** |
| + longest first, all parameters in parallel (proposed) | 245 s (model) | 1775 s (model) | 34 min | ~38 min |

On a quiet machine the library share is smaller (3.2 s, not 5-6 s), so both lines are
pessimistic: the 60-minute budget holds with the one-section library and is at its edge without it.

## Proposed (files others are editing now; not changed here)

1. scrim/benches.py, `LIB`:
   `.lib CACE{root}/build/lib/combined/CACE{corner}.lib.spice CACE{corner}` (comment: the
   corner's section of the kit's combined library on its own, scrim.spice.section_lib), and in
   th_boot's Monte Carlo bench (cells/th_boot/benches.py) `.lib CACE{root}/build/lib/combined/mc.lib.spice mc`;
   then `python -m scrim.benches --write`.
2. scrim/cace_run.py, `run()`: `spice.section_libs(env.combined_lib())` before CACE starts (19
   small files, milliseconds, rewritten only when stale). scrim/pairs.py: `spice.section_libs(corners.library())`
   and the templates' line `.lib CACE{root}/build/lib/corners/CACE{corner}.lib.spice CACE{corner}`
   in place of `.lib <pairs.lib> CACE{corner}` (the 15-section pairs.lib loads in 3.8 s, one of its
   sections alone in 0.2 s). Other decks that load the kit library (characterization, the model
   check) can do the same.
3. scrim/cace_run.py, the CACE command: `--parallel-parameters` = the number of parameters, and
   the datasheet's parameters longest first (sfdr, ron, droop, pedestal, ...): 1-2 % by the model.

## The main job with one-section libraries (16 December 2026, 22:53 to 23:27)

Every bench now loads its corner's section of the kit's combined library (or of the flow's corner
library) from a file of its own (`scrim.benches.libraries`, `build/lib/`): the short form's 43
simulations gave the same 232 figures to the last digit (CPU 4 min 12 s before, 1 min 57 s
after); the full datasheets' rows are the same to 9 significant digits (schematic to every digit).
`make datasheet` on 8 cores (two other single-core runs beside it), **33 min 05 s** in all:

| step | wall | simulations |
|---|---|---|
| characterize, sizing, schematic | 9 s | |
| sign-off (DRC both decks, LVS, shield, planted layout faults) | 26 s | |
| schematic datasheet (CACE) | 196 s | 570 |
| its planted faults (short forms) and report | 59 s | 7 x 43 |
| layout, extraction, extracted datasheet (CACE) | 690 s | 570 |
| its report and CACE's document, views, model check | 28 s | |
| corner pairs: caplow_hrhc, caplow_lrlc, caphigh_hrhc, caphigh_lrlc | 216 + 231 + 221 + 261 s | 4 x 240 |
| Monte Carlo at the worst pedestal pair (caplow_hrhc, mc_cap_low) | 43 s | 30 |

Before (one process per deck reading the whole combined library): the schematic datasheet 1114 s
and the extracted one 2054 s on 6 shared cores for 480 simulations each.
