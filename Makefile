# scrim: SKY130 analog cell shelf. Everything generated goes to build/ (git-ignored).
PY      := .venv/bin/python
STAMP   := .venv/.installed-$(shell sha1sum requirements.txt | cut -c1-12)
REFS    := ../shared/refs

.PHONY: all datasheet test check-env characterize sizing schematic layout drc lvs shield signoff extract cace cace-extracted views model unmet release refs clean

all: datasheet

# The project venv, rebuilt when requirements.txt changes.
$(STAMP): requirements.txt
	@python3 -m venv .venv
	@.venv/bin/pip install -q --disable-pip-version-check -r requirements.txt
	@rm -f .venv/.installed-* && touch $@

# One clear line and a non-zero exit when a tool or the kit is missing.
check-env: $(STAMP)
	@$(PY) -m scrim.env

characterize: check-env
	$(PY) -m scrim.characterize

# Sizing: prints the table, writes cells/th_boot/sizing.yaml and docs/milestone1.md.
sizing: check-env
	$(PY) -m scrim.sizing --report

# xschem schematic and symbol drawn from sizing.yaml; netlists (sim, LVS) into build/xschem/.
schematic: check-env
	$(PY) -m scrim.schematic --netlist

# Layout: Python computes floorplan and routing, writes the Magic Tcl, Magic draws the cell into
# build/layout/ok (.mag, .gds; never committed).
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

# All of the above plus every planted layout fault; writes docs/layout.md, docs/plots/layout.png.
signoff: schematic
	$(PY) -m scrim.signoff

# Parasitic extraction: flat R+C netlist of the layout (Magic extresist, coupling caps above
# 0.01 fF) in build/extract/ok/, and the check that the sizing's parasitic assumptions are the
# layout's (non-zero exit when one is more than 30 % off).
extract: layout
	$(PY) -m scrim.extract

# CACE datasheet on the schematic: bench templates and datasheet written from the spec table,
# then every bench at all 45 PVT points and the 30-seed Monte Carlo on every core (runs in
# build/cace/runs/full); the spec check prints one line per row and writes
# docs/datasheet_schematic.md with the plots in docs/plots/. Non-zero exit on any FAIL.
cace: check-env
	$(PY) -m scrim.benches --write
	$(PY) -m scrim.cace_run --write
	$(PY) -m scrim.cace_run --full -j $(shell nproc)

# The same datasheet on the extracted netlist (all 45 points, 30 seeds, runs in
# build/cace/runs/rcx); writes docs/datasheet_extracted.md with the row-by-row comparison against
# the schematic datasheet and the plots in docs/plots/extracted/. Non-zero exit on any FAIL or an
# unexplained shift.
cace-extracted: extract
	$(PY) -m scrim.cace_run --full -s rcx -j $(shell nproc)

# Shelf views: the LEF abstract written by Magic from the layout (cells/th_boot/lef/th_boot.lef,
# checked against the symbol's pins and the layout's size).
views: layout
	$(PY) -m scrim.views

# Verilog-A model: compiled by OpenVAF, fitted to the extracted datasheet run and checked against
# it with the same benches at tt and the two extreme corners; writes docs/model_check.md.
model: check-env
	$(PY) -m scrim.vamodel --variant rcx --pvt tt/1.8/27 ss/1.62/85 ff/1.98/-20 --report

# Main job: characterize, size (table printed, docs/milestone1.md), draw the schematic, then the
# layout sign-off, the full CACE datasheet of the schematic (area from the layout), the
# extraction and the same datasheet on the extracted netlist, each with its spec check (the
# brief's figure beside every row), summary and plots; then the shelf views (LEF, model check).
datasheet: characterize sizing schematic signoff cace cace-extracted views model

test: check-env
	$(PY) -m pytest -q tests

# The one list of figures not yet met (docs/unmet.yaml), as a table.
unmet: $(STAMP)
	@$(PY) -m scrim.unmet

# Each cell's views and datasheets under build/release/; refused, one line per row, while the
# unmet list holds any row.
release: $(STAMP)
	$(PY) -m scrim.release

# Reference papers copied verbatim from ../shared/refs (committed copies).
refs:
	@test -d $(REFS) || { echo "scrim: $(REFS) not found"; exit 2; }
	mkdir -p docs/refs
	cp $(REFS)/* docs/refs/

clean:
	rm -rf build
