# cumgm build

CELLS := preamp gmcell gilbert cmfb capbank biasgen boostctl
NETLISTS := $(CELLS:%=build/cells/%.spice)
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

CORNER ?= tt
RANGE ?= wide
BOOST ?= max

# map the channel settings
range_wide := 0
range_narrow := 1
sim_range = $(range_$(RANGE))
sim_boost = $(if $(filter max,$(BOOST)),15,$(filter $(BOOST),0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15))

.PHONY: cells layout extract sim test signoff corners mc core model records datasheet clean
.DELETE_ON_ERROR:

cells: $(NETLISTS) build/cells/filter.spice

# netlist one leaf
# xschem writes IS MISSING for an unresolved symbol and still exits 0,
# and it needs a writable home, so it gets one under build/.
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells build/home/.xschem
	@echo "netlisting $*"
	HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o build/cells -N $*.spice $< </dev/null
	@if grep -q 'IS MISSING' $@; then \
	    echo "$@: unresolved symbol" >&2; grep 'IS MISSING' $@ >&2; exit 1; fi
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $*" >&2; exit 1; }

# the slices are drawn once and netlisted inside their parents
build/cells/gmcell.spice: cells/gmslice.sch cells/gmslice.sym
build/cells/gilbert.spice: cells/gilslice.sch cells/gilslice.sym

# the drawn core's schematic holds its children
FILTER_PARTS := build/cells/gmcell.spice build/cells/gilbert.spice build/cells/cmfb.spice build/cells/capbank.spice
build/cells/filter.spice: $(FILTER_PARTS) cells/filter.sp
	@echo "collecting filter"
	@{ echo "* filter with its children (written by make from the leaves and cells/filter.sp)"; \
	    cat $(FILTER_PARTS) cells/filter.sp; } >$@

# draw the filter core
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
layout: build/layout/filter.gds
build/layout/filter.gds: layout/filter.tcl
	@rm -rf build/layout && mkdir -p build
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/filter.tcl </dev/null >build/magic.log 2>&1 \
	    || { tail -20 build/magic.log >&2; exit 1; }
	@test -s $@ || { echo "$@ was not written; see build/magic.log" >&2; exit 1; }

# the whole channel at one corner, range and boost setting
# BRIDGE is the two tones' signal at the bridge, at most its 75 mVpp range.
BRIDGE ?= 75
sim_scale = $(if $(filter narrow,$(RANGE)),4,1)
sim: cells extract
	$(if $(sim_range),,$(error RANGE must be wide or narrow, not "$(RANGE)"))
	$(if $(sim_boost),,$(error BOOST must be max or 0 to 15, not "$(BOOST)"))
	@awk 'BEGIN { exit !("$(BRIDGE)" + 0 > 0 && "$(BRIDGE)" + 0 <= 75) }' \
	    || { echo "BRIDGE must be a signal of more than 0 and at most 75 mVpp, not \"$(BRIDGE)\"" >&2; exit 1; }
	rm -rf build/sim
	tclsh scripts/deck.tcl benches/sim.sp $(CORNER) build/sim core=extracted rng=$(sim_range) bst=$(sim_boost) \
	    bridge_mvpp=$(BRIDGE) >build/sim.figures
	tclsh benches/im3.tcl build/sim/im3.txt >>build/sim.figures
	mv build/sim.figures build/sim/figures.txt
	gnuplot -e "folder='build/sim'; scale=$(sim_scale)" benches/sim.gp
	tclsh benches/sim_table.tcl build/sim/figures.txt $(CORNER) $(RANGE) $(sim_boost)
	@echo "plots in build/sim: ac.png noise.png im3.png"

test: cells
	tclsh tests/all.tcl

signoff: cells extract
	signoff run signoff/filter.toml
	signoff run signoff/cumgm.toml

# run each block's deck at the crossings of the corners (outside CI)
# Earlier results are cleared, because runs.tcl reuses a finished run's
# figures and would keep those of cells since changed.
corners: cells extract
	rm -rf build/corners
	tclsh scripts/runs.tcl corners build/corners 4
	cp build/corners/corners.md doc/crossings.md

# run fixed-seed mismatch samples on the extracted core (outside CI)
mc: cells extract
	rm -rf build/mc
	tclsh scripts/runs.tcl mc build/mc 10 4
	cp build/mc/mc.md doc/mismatch_runs.md

# extract the drawn core and reduce it for simulation
# Magic's extraction comes from signoff, with the project's own netlist
# switched off; fingers are then merged and couplings under 10 fF grounded.
extract: build/extracted/filter_reduced.spice
build/extracted/filter_reduced.spice: build/layout/filter.gds build/cells/filter.spice scripts/reduce.tcl
	signoff extract -D reduced= --out build/signoff/extract signoff/filter.toml filter
	tclsh scripts/reduce.tcl build/extracted/filter.spice $@ 10e-15

# sign off the drawn core: DRC, LVS, extraction and its own bench
core: cells extract
	signoff run signoff/filter.toml
	$(PYTHON_EXE) scripts/layout_png.py build/layout/filter.gds doc/filter_layout.png

# fit the model at one corner and compare it with the transistors
model: cells extract
	signoff sim signoff/cumgm.toml model --corner $(CORNER)
	@cat build/signoff/cumgm.sim.model/spec/model/$(CORNER)/model_table.md

# run the model's long records at tt into doc/records.md (outside CI)
records:
	$(MAKE) model CORNER=tt
	tclsh scripts/records.tcl build/signoff/cumgm.sim.model/spec/model/tt/model_card.inc build/records doc/records.md

# write doc/datasheet.md and its plots from the last sign-off runs and records
# Each leaf's schematic is drawn by xschem as SVG and turned into a small
# PNG by rsvg-convert (Debian's librsvg2-bin), cut to 32 colours by
# ImageMagick.
SCHEMATICS := $(CELLS) gmslice gilslice
datasheet:
	@mkdir -p build/datasheet build/home/.xschem
	@for cell in $(SCHEMATICS); do \
	    echo "drawing $$cell"; \
	    HOME=$(CURDIR)/build/home xschem -q -x --rcfile $(XSCHEMRC) --tcl 'set dark_colorscheme 0' \
	        --svg --plotfile build/datasheet/$$cell.svg cells/$$cell.sch </dev/null >/dev/null 2>&1; \
	    test -s build/datasheet/$$cell.svg || { echo "xschem drew no $$cell.svg" >&2; exit 1; }; \
	    rsvg-convert --zoom 1.0 --background-color white build/datasheet/$$cell.svg \
	        -o build/datasheet/$$cell.png || exit 1; \
	    convert build/datasheet/$$cell.png -colors 32 PNG8:doc/schematic_$$cell.png || exit 1; \
	done
	tclsh scripts/datasheet.tcl doc/datasheet.md

clean:
	rm -rf build

# print the saturation margin of every device at one corner
.PHONY: levels
levels: cells
	tclsh scripts/devices.tcl build/levels_devices.inc $(NETLISTS) cells/filter.sp cells/cumgm.sp
	tclsh scripts/deck.tcl benches/review/levels.sp $(CORNER) build/review/levels_$(CORNER)
	tclsh benches/review/levels.tcl build/review/levels_$(CORNER)

# run every block bench at tt, stopping at the first failure
.PHONY: blocks
blocks: cells
	@for deck in benches/blocks/*.sp; do \
	    name=$$(basename $$deck .sp); \
	    mkdir -p build/blocks/$$name; \
	    tclsh scripts/deck.tcl $$deck tt build/blocks/$$name \
	        >build/blocks/$$name/figures.txt || exit 1; \
	    cat build/blocks/$$name/figures.txt; \
	done

# split the IM3 by block on the extracted core at TRIM 0 (outside CI)
SPLIT_CORNER ?= ff_cold
.PHONY: im3split
im3split: cells extract
	rm -rf build/review/im3_split_$(SPLIT_CORNER)
	tclsh scripts/deck.tcl benches/review/im3_split.sp $(SPLIT_CORNER) build/review/im3_split_$(SPLIT_CORNER) \
	    core=extracted code=0 >/dev/null
	tclsh scripts/deck.tcl benches/review/gil_residue.sp $(SPLIT_CORNER) build/review/im3_split_$(SPLIT_CORNER)/gilbert \
	    >/dev/null
	tclsh benches/review/im3_split.tcl build/review/im3_split_$(SPLIT_CORNER)
