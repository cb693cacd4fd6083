# egret build and test

SHELL := bash
.SHELLFLAGS := -euo pipefail -c
.DELETE_ON_ERROR:
.SUFFIXES:

export TIMEFORMAT := time: %0R s

VENV := .venv
Z3 := $(VENV)/bin/z3
EGRET := target/release/egret

RECIPES := $(sort $(wildcard cells/*.toml))
NAMES := $(notdir $(RECIPES:.toml=))
SCHEMATICS := $(RECIPES:.toml=.spice)
BUILT_GDS := $(NAMES:%=build/gds/%.gds)
BUILT_LEF := $(NAMES:%=build/lef/%.lef)
CELL_REPORT := build/reports/cells.md
KIT_REPORT := build/reports/qa_kit.md

.PHONY: all venv tool cells qa qa-kit views test clean FORCE

all: venv tool cells

# install the pinned z3
venv: $(Z3)

$(Z3): requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --disable-pip-version-check -r requirements.txt
	touch $@

# build the generator
tool: $(EGRET)

# Cargo decides what to rebuild, and leaves the binary untouched when nothing changed.
$(EGRET): FORCE
	cargo build --release --locked

# generate every cell
cells: $(BUILT_GDS) $(BUILT_LEF) $(CELL_REPORT)

$(BUILT_GDS) $(BUILT_LEF) $(CELL_REPORT) &: $(EGRET) $(Z3) tech/sg13g2.toml $(RECIPES) $(SCHEMATICS)
	@if [ -z "$(RECIPES)" ]; then echo "error: no cell recipe in cells/" >&2; exit 1; fi
	time $(EGRET) gen --z3 $(Z3) --out build $(RECIPES)

# run the QA decks on the built cells and the copied cells
# The built layouts are not remade here, so a copy whose layout was edited on purpose keeps its edit.
qa: tool
	@for layout in $(BUILT_GDS); do \
	  if [ ! -f "$$layout" ]; then echo "error: $$layout is missing: run make first" >&2; exit 1; fi; \
	done
	@echo "== QA decks on the built cells"
	time $(EGRET) qa $(BUILT_GDS)
	@echo "== QA decks on the copied cells"
	time $(EGRET) qa --cases tests/cases

# run the abutment deck on every cell of sg13g2_stdcell
qa-kit: tool
	@echo "== abutment deck on the PDK's cells"
	time $(EGRET) qa --kit abutment --report $(KIT_REPORT)

# copy the committed views
views: cells qa-kit
	mkdir -p lef reports
	cp $(BUILT_LEF) lef/
	cp $(CELL_REPORT) reports/cells.md
	cp $(KIT_REPORT) reports/qa_kit.md

# run the tests and sign-off
test: venv
	@echo "== cargo test"
	time cargo test --release --locked
	@echo "== build every cell"
	$(MAKE) --no-print-directory all
	@echo "== QA decks"
	$(MAKE) --no-print-directory qa qa-kit
	@echo "== signoff run signoff/egret.toml"
	@status=0; time signoff run signoff/egret.toml || status=$$?; \
	echo "== open items in signoff/pending"; \
	if [ -f signoff/pending ]; then cat signoff/pending; else echo "(no signoff/pending)"; fi; \
	if [ $$status -ne 0 ]; then echo "error: signoff run exited with $$status" >&2; fi; \
	exit $$status

clean:
	rm -rf build
	cargo clean

FORCE:
