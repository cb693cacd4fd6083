# egret build and test

SHELL := bash
.SHELLFLAGS := -euo pipefail -c
.DELETE_ON_ERROR:
.SUFFIXES:

export TIMEFORMAT := time: %0R s

VENV := .venv
VENV_STAMP := $(VENV)/installed
EGRET := target/release/egret

RECIPES := $(sort $(wildcard cells/*.toml))
NAMES := $(notdir $(RECIPES:.toml=))
SCHEMATICS := $(RECIPES:.toml=.spice)
BUILT_GDS := $(NAMES:%=build/gds/%.gds)
BUILT_LEF := $(NAMES:%=build/lef/%.lef)
CELL_REPORT := build/reports/cells.md
KIT_REPORT := build/reports/qa_kit.md

CORNERS := tt ss
EXTRACTED := $(NAMES:%=build/extracted/%.spice)
LIBS := $(foreach corner,$(CORNERS),build/lib/$(corner)/egret_$(corner).lib)
VERILOG := $(NAMES:%=build/verilog/%.v)
JOBS ?= $(shell nproc)

# cells with no layout yet, characterised on their schematics with the area that each is planned at
# (egret_c2_x1: 12 sites of 0.48 um by 3.78 um)
NEXT_RECIPES := $(sort $(wildcard cells/next/*.toml))
NEXT_AREAS := egret_c2_x1=21.7728
NEXT_LIBS := $(foreach corner,$(CORNERS),build/lib/next/$(corner)/egret_next_$(corner).lib)

KIT_STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
KIT_RECIPES := $(sort $(wildcard benches/kit/*.toml))
KIT_NAMES := $(notdir $(KIT_RECIPES:.toml=))
KIT_EXTRACTED := $(KIT_NAMES:%=build/extracted/%.spice)
KIT_LIBS := $(foreach corner,$(CORNERS),build/lib/kit/$(corner)/kit_$(corner).lib)
COMPARE_REPORT := build/reports/kit_compare.md

NDR_SCHEMATICS := cells/egret_ndrc2_x1.spice cells/egret_ndrc4_x1.spice
LOADLINE_REPORT := build/reports/loadline.md
LOADLINE_PLOT := build/reports/loadline.png

BLOCK_WORK := build/block
BLOCK_PLATFORM := $(BLOCK_WORK)/platform
BLOCK_RESULTS := $(BLOCK_WORK)/results/ihp-sg13g2/egret_block/base
BLOCK_TRACKS := make_tracks Metal2 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.48

.PHONY: all venv tool cells extract char char-next verilog compare loadline qa qa-kit block block-flow block-check views test clean FORCE

all: venv tool cells char verilog

# install the pinned OR-Tools and matplotlib
# The stamp is written after pip has installed every package, so a changed requirements.txt installs again.
venv: $(VENV_STAMP)

$(VENV_STAMP): requirements.txt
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

$(BUILT_GDS) $(BUILT_LEF) $(CELL_REPORT) &: $(EGRET) $(VENV_STAMP) tools/cpsat_solve.py tech/sg13g2.toml $(RECIPES) $(SCHEMATICS)
	@if [ -z "$(RECIPES)" ]; then echo "error: no cell recipe in cells/" >&2; exit 1; fi
	time $(EGRET) gen --out build $(RECIPES)

# extract the cells with signoff, the netlists that characterisation must use
extract: $(EXTRACTED)

$(EXTRACTED) &: $(BUILT_GDS) $(SCHEMATICS) signoff/egret.toml
	signoff extract signoff/egret.toml $(NAMES)

# characterise every cell at each corner
char: $(LIBS)

# one Liberty file of the egret cells and one of the kit's cells at each corner
define corner_rules
build/lib/$(1)/egret_$(1).lib: $$(EGRET) $$(EXTRACTED) $$(BUILT_LEF) $$(RECIPES) signoff/egret.limits.toml
	time $$(EGRET) char --corner $(1) --jobs $$(JOBS) --work build/char/$(1) --out $$@ $$(RECIPES)

build/lib/kit/$(1)/kit_$(1).lib: $$(EGRET) $$(KIT_EXTRACTED) $$(KIT_RECIPES) signoff/egret.limits.toml
	time $$(EGRET) char --corner $(1) --jobs $$(JOBS) --lef $$(KIT_STDCELL)/lef/sg13g2_stdcell.lef --work build/char/kit/$(1) --out $$@ $$(KIT_RECIPES)

build/lib/next/$(1)/egret_next_$(1).lib: $$(EGRET) $$(NEXT_RECIPES) $$(NEXT_RECIPES:.toml=.spice) signoff/egret.limits.toml
	time $$(EGRET) char --corner $(1) --jobs $$(JOBS) --schematics $$(NEXT_AREAS:%=--area %) --work build/char/next/$(1) --out $$@ $$(NEXT_RECIPES)
endef

$(foreach corner,$(CORNERS),$(eval $(call corner_rules,$(corner))))

# characterise the cells of cells/next on their schematics, a scratch Liberty that is not committed
char-next: $(NEXT_LIBS)

# write the Verilog models with delays from the typical Liberty
verilog: $(VERILOG)

$(VERILOG) &: $(EGRET) build/lib/tt/egret_tt.lib $(RECIPES)
	$(EGRET) verilog --liberty build/lib/tt/egret_tt.lib --out build/verilog $(RECIPES)

# characterise the kit's nearest cells the same way and compare
compare: $(COMPARE_REPORT)

$(KIT_EXTRACTED) &: signoff/egret.toml
	signoff extract signoff/egret.toml $(KIT_NAMES)

$(COMPARE_REPORT): $(EGRET) $(LIBS) $(KIT_LIBS) benches/kit_compare.toml
	$(EGRET) compare --config benches/kit_compare.toml --out $@

# sweep the load lines of the NDR schematics at every corner of the study, time their reset over the operating range, and plot tt and ss
loadline: $(LOADLINE_REPORT) $(LOADLINE_PLOT)

$(LOADLINE_REPORT) &: $(EGRET) benches/loadline.toml $(NDR_SCHEMATICS) signoff/egret.limits.toml
	time $(EGRET) loadline --config benches/loadline.toml --jobs $(JOBS) --out build/loadline --report $(LOADLINE_REPORT)

$(LOADLINE_PLOT): $(LOADLINE_REPORT) benches/plot_loadline.py $(VENV_STAMP)
	$(VENV)/bin/python benches/plot_loadline.py --curves build/loadline --cells $(notdir $(NDR_SCHEMATICS:.spice=)) --out $@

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

# place and route the block and check its netlist and pin access
block:
	$(MAKE) --no-print-directory block-flow
	$(MAKE) --no-print-directory block-check

# place and route the block with the OpenROAD flow on a platform copy
# The built layouts are not remade here, as in make qa.
block-flow:
	@for layout in $(BUILT_GDS); do \
	  if [ ! -f "$$layout" ]; then echo "error: $$layout is missing: run make first" >&2; exit 1; fi; \
	done
	@if [ ! -f "$(FLOW_HOME)/Makefile" ]; then echo "error: no OpenROAD flow in FLOW_HOME ($(FLOW_HOME))" >&2; exit 1; fi
	rm -rf $(BLOCK_WORK)
	mkdir -p $(BLOCK_WORK)
	cp -r $(FLOW_HOME)/platforms/ihp-sg13g2 $(BLOCK_PLATFORM)
	chmod -R u+w $(BLOCK_PLATFORM)
	@echo "== Metal2 tracks of the platform copy"
	sed -i '/^make_tracks Metal2 /c\$(BLOCK_TRACKS)' $(BLOCK_PLATFORM)/make_tracks.tcl
	sed -i '1i # Copied from the flow'"'"'s ihp-sg13g2 platform by make block, with the Metal2 tracks changed.' $(BLOCK_PLATFORM)/make_tracks.tcl
	@if ! grep -qx '$(BLOCK_TRACKS)' $(BLOCK_PLATFORM)/make_tracks.tcl; then \
	  echo "error: the Metal2 tracks of $(BLOCK_PLATFORM)/make_tracks.tcl were not set" >&2; exit 1; \
	fi
	@echo "== OpenROAD flow on $(JOBS) cores"
	cd $(BLOCK_WORK) && time $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile \
	  DESIGN_CONFIG=$(CURDIR)/block/config.mk WORK_HOME=$(CURDIR)/$(BLOCK_WORK) NUM_CORES=$(JOBS) finish
	cp $(BLOCK_RESULTS)/6_final.odb $(BLOCK_RESULTS)/6_final.gds $(BLOCK_RESULTS)/6_final.v $(BLOCK_RESULTS)/6_final.def $(BLOCK_WORK)/
	@echo "== picture of the routed block"
	klayout -zz -r block/draw_block.py -rd gds=$(BLOCK_WORK)/6_final.gds \
	  -rd layers=$(BLOCK_PLATFORM)/sg13g2.lyp -rd png=$(BLOCK_WORK)/block.png

# compare the final netlist with the intended one, and the pin access points with the tracks
block-check: tool
	@echo "== final netlist against the intended one"
	$(EGRET) block netlist --intended block/egret_block.v --final $(BLOCK_WORK)/6_final.v --allow sg13g2_fill_1,sg13g2_fill_2
	@echo "== pin access points of the egret cells on the block's Metal2 tracks"
	$(EGRET) block access --def $(BLOCK_WORK)/6_final.def --lef $(NAMES:%=lef/%.lef) --misses block/access_misses.toml

# copy the committed views
views: cells char verilog compare qa-kit loadline
	mkdir -p lef lib verilog reports
	cp $(BUILT_LEF) lef/
	cp $(LIBS) lib/
	cp $(VERILOG) verilog/
	cp $(CELL_REPORT) reports/cells.md
	cp $(KIT_REPORT) reports/qa_kit.md
	cp $(COMPARE_REPORT) reports/kit_compare.md
	cp $(LOADLINE_REPORT) reports/loadline.md
	cp $(LOADLINE_PLOT) reports/loadline.png

# run the tests and sign-off
test: venv
	@echo "== cargo test"
	time cargo test --release --locked
	@echo "== build every cell"
	$(MAKE) --no-print-directory all
	@echo "== QA decks"
	$(MAKE) --no-print-directory qa qa-kit
	@echo "== kit comparison"
	$(MAKE) --no-print-directory compare
	@echo "== load-line study of the NDR schematics"
	$(MAKE) --no-print-directory loadline
	@echo "== routed block"
	$(MAKE) --no-print-directory block
	@echo "== netlists that must stop make block"
	time bash tests/cases/block/flow/run.sh
	@echo "== egret_c2_x1 schematic bench and Verilog model"
	time bash tests/cases/c2/run.sh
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
