# scrim: SKY130 analog cell shelf. Everything generated goes to build/ (git-ignored).
#   make datasheet               every cell's main job (each cell in its own make run)
#   make datasheet CELL=name     one cell; any step target takes CELL= too
#   make test                    the tests of the flow and of every cell
PY      := .venv/bin/python
STAMP   := .venv/.installed-$(shell sha1sum requirements.txt | cut -c1-12)
REFS    := ../shared/refs
# cells found by convention: every cells/<name>/manifest.yaml ('_' folders are templates)
CELLS   := $(patsubst cells/%/manifest.yaml,%,$(filter-out cells/_%,$(wildcard cells/*/manifest.yaml)))
CELL    ?=
# the flow's current cell (scrim.cells); empty: the only cell on the shelf
export SCRIM_CELL := $(CELL)

.PHONY: all datasheet main-job test check-env check-cell characterize sizing schematic layout drc lvs shield signoff extract cace cace-extracted pairs crosscheck views model unmet release refs clean

all: datasheet

# The project venv, rebuilt when requirements.txt changes.
$(STAMP): requirements.txt
	@python3 -m venv .venv
	@.venv/bin/pip install -q --disable-pip-version-check -r requirements.txt
	@rm -f .venv/.installed-* && touch $@

# One clear line and a non-zero exit when a tool or the kit is missing.
check-env: $(STAMP)
	@$(PY) -m scrim.env
	@$(PY) -m scrim.cells $(CELL) >/dev/null

characterize: check-env
	$(PY) -m scrim.characterize

# Sizing (the cell's own sizing.py): prints the table, writes the cell's sizing.yaml and report.
sizing: check-env
	$(PY) -m scrim.sizing --report

# xschem schematic and symbol drawn from sizing.yaml; netlists (sim, LVS) into build/<cell>/xschem/.
schematic: check-env
	$(PY) -m scrim.schematic --netlist

# Layout: Python computes floorplan and routing, writes the Magic Tcl, Magic draws the cell into
# build/<cell>/layout/ok (.mag, .gds; never committed).
layout: check-env
	$(PY) -m scrim.layout

# DRC on Magic's full deck and the kit's KLayout deck (feol, beol, offgrid); non-zero on any error.
drc: layout
	$(PY) -m scrim.drc

# LVS: Magic extraction against the xschem netlist with netgen; non-zero unless a unique match
# without property errors.
lvs: layout schematic
	$(PY) -m scrim.lvs

# Guard ring and hold-node shield check on the GDS.
shield: layout
	$(PY) -m scrim.shieldcheck

# All of the above plus every planted layout fault of the cell; writes the cell's docs/layout.md
# and docs/plots/layout.png.
signoff: schematic
	$(PY) -m scrim.signoff

# Parasitic extraction: flat R+C netlist of the layout (Magic extresist, coupling caps above
# 0.01 fF) in build/<cell>/extract/ok/, and the check that the sizing's parasitic assumptions are the
# layout's (non-zero exit when one is more than 30 % off).
extract: layout
	$(PY) -m scrim.extract

# CACE datasheet on the schematic: bench templates and datasheet written from the spec table,
# then every bench at all 45 PVT points and the 30-seed Monte Carlo on every core (runs in
# build/<cell>/cace/runs/full); the spec check prints one line per row and writes the cell's
# docs/datasheet_schematic.md with the plots in docs/plots/. Non-zero exit on any FAIL.
cace: check-env
	$(PY) -m scrim.benches --write
	$(PY) -m scrim.cace_run --write
	$(PY) -m scrim.cace_run --full -j $(shell nproc)

# The same datasheet on the extracted netlist (all 45 points, 30 seeds, runs in
# build/<cell>/cace/runs/rcx); writes the cell's docs/datasheet_extracted.md with the row-by-row
# comparison against the schematic datasheet and the plots in docs/plots/extracted/; non-zero
# exit on any FAIL or an unexplained shift.
cace-extracted: extract
	$(PY) -m scrim.cace_run --full -s rcx -j $(shell nproc)

# The extracted datasheet over the spec's corner pairs (capacitor corner x extraction RC style,
# scrim.pairs, each pair's extraction in its own folder): the cell's docs/datasheet_pairs.md with
# each row's worst per pair and its full condition; non-zero on any FAIL (the failing rows stand
# on docs/unmet.yaml).
pairs: extract
	$(PY) -m scrim.pairs -j $(shell nproc)

# The independent cross-check (scrim.crosscheck with the cell's crosscheck.py): every datasheet
# figure measured again by decks and measurement code of the cell's own, on the extracted
# netlist at tt, at the datasheet's reported worst point and over a scan of FET and corner
# pairs; writes the cell's docs/crosscheck.md with the planted errors it must catch; non-zero on
# any disagreement beyond tolerance or a planted error not caught.
crosscheck: extract
	$(PY) -m scrim.crosscheck -j $(shell nproc)

# Shelf views: the LEF abstract written by Magic from the layout (cells/<cell>/lef/<cell>.lef,
# checked against the symbol's pins and the layout's size).
views: layout
	$(PY) -m scrim.views

# Behavioural model (the cell's model.py): compiled by OpenVAF, its parameter laws fitted at the
# fit points the cell names (extracted runs, nominal and corner pairs: after `pairs` in the main
# job) and checked with the same benches at points outside the fit; writes the cell's
# docs/model_check.md.
model: check-env
	$(PY) -m scrim.vamodel --main-job

# Main job of one cell: characterize, size (table printed, the cell's sizing report), draw the
# schematic, then the layout sign-off, the full CACE datasheet of the schematic (area from the
# layout), the extraction and the same datasheet on the extracted netlist, each with its spec
# check (the design target beside every row's limit), summary and plots; then the shelf views (LEF,
# model check). Without CELL: every cell, each in its own make run.
# A failing row does not stop the job: every step runs (make -k), the unmet list is printed, and
# the exit code is non-zero when any step failed (its failing rows stand on docs/unmet.yaml).
ifeq ($(strip $(CELL)),)
datasheet: $(STAMP)
	@rc=0; for c in $(CELLS); do echo "scrim: == $$c"; $(MAKE) --no-print-directory datasheet CELL=$$c || rc=1; done; exit $$rc
else
datasheet: check-cell
	@rc=0; $(MAKE) --no-print-directory -k main-job CELL=$(CELL) || rc=1; \
	$(PY) -m scrim.unmet; test $$rc = 0 || echo "scrim: $(CELL): main job FAILED (a step or a row; see above)"; exit $$rc
endif
main-job: characterize sizing schematic signoff cace cace-extracted views pairs model crosscheck

# One line naming an unknown cell (and the known ones) before anything runs.
check-cell: $(STAMP)
	@$(PY) -m scrim.cells $(CELL) >/dev/null

# The flow's tests (synthetic inputs) and every cell's (tests/<cell>/, and the contract test over
# every discovered cell).
test: check-env
	$(PY) -m pytest -q tests

# The one list of figures not yet met (docs/unmet.yaml), as a table; then its check against every
# committed report of every cell and the shelf's specification (docs/shelf.yaml): non-zero on any miss it lacks.
unmet: $(STAMP)
	@$(PY) -m scrim.unmet
	@$(PY) -m scrim.unmet --check

# Each cell's views and datasheets under build/release/; refused, one line per row, while the
# unmet list holds any row.
release: $(STAMP)
	$(PY) -m scrim.release

# Reference documents copied verbatim from ../shared/refs (committed copies): exactly its readable
# files and INDEX.md; a numbered copy (000_<hex>.txt) is neither copied nor kept.
refs:
	@test -d $(REFS) || { echo "scrim: $(REFS) not found"; exit 2; }
	mkdir -p docs/refs
	rm -f docs/refs/*
	for f in $(REFS)/*; do case "$${f##*/}" in [0-9][0-9][0-9]_*.txt) ;; *) cp "$$f" docs/refs/ ;; esac; done

clean:
	rm -rf build
