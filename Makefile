# ------------------------------------------------------------------------------
# Makefile: netlists, the main wake run and the tests
# ------------------------------------------------------------------------------
TYPED     := core amp_pair rstring trim
DRAWN     := enbuf amp bias startup ota vi
CELLS     := $(DRAWN) $(TYPED)
XSCHEMRC  := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS  := $(CELLS:%=build/netlist/%.spice)
SIGNOFF   := signoff
CONFIG    := signoff/hurvane.toml
MAGICRC   := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS   := $(basename $(notdir $(wildcard layout/*.tcl)))
PYTHON    ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)

.PHONY: all netlists layout layout-png schematics schematic-pictures wake test unit signoff crossings trim-mc \
        records plots plot-runs replot model-plots datasheet-table clean

all: wake

# Schematics and netlists. The drawn cells are edited in xschem, and the
# regular ones are typed out from their device lists.
schematics: $(TYPED:%=cells/%.sch)

$(TYPED:%=cells/%.sch): cells/%.sch: cells/%.cell scripts/mkcell.tcl
	tclsh scripts/mkcell.tcl $<

netlists: $(NETLISTS) benches/nodeset.inc

benches/nodeset.inc: cells/core.cell scripts/mknodeset.tcl
	tclsh scripts/mknodeset.tcl cells/core.cell $@

# xschem exits 1 with no netlist where HOME has no .xschem folder, so it
# runs with a home of its own inside build/
build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist build/home/.xschem
	cd cells && HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o ../build/netlist $*.sch > ../build/netlist/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* is missing or cut off"; exit 1; }

# Pictures of the drawn schematics for the documents
schematic-pictures: $(DRAWN:%=doc/%_schematic.svg)

doc/%_schematic.svg: cells/%.sch scripts/schematic_svg.tcl
	@mkdir -p build/home/.xschem
	cd cells && HOME=$(CURDIR)/build/home xschem -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set dark_colorscheme 0; set svg_out $(CURDIR)/$@' \
	    --script $(CURDIR)/scripts/schematic_svg.tcl $*.sch > $(CURDIR)/build/$*_svg.log 2>&1
	@test -s $@ || { echo "picture of $* was not written (build/$*_svg.log)"; exit 1; }

# Layouts: each Magic script writes NAME.gds in its working folder
layout: $(LAYOUTS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< \
	    < /dev/null > $*.log 2>&1
	@test -s $@ || { echo "layout of $* was not written (build/layout/$*.log)"; exit 1; }

# Layout pictures for the documents, in the kit's KLayout colours
layout-png: $(LAYOUTS:%=doc/%_layout.png)

doc/%_layout.png: build/layout/%.gds scripts/layout_png.py
	$(PYTHON) scripts/layout_png.py $< $@

# Main job: the whole circuit woken at the typical corner
wake: netlists layout
	$(SIGNOFF) sim $(CONFIG) wake --corner tt

# Long runs outside CI, recorded in the design review. Each sample's figures
# stay in its run folder under build/signoff.
CROSSINGS := ff_hot_2v7,ss_cold_3v6,sf,fs,ss_cold_rclow,ff_hot_rchigh

crossings: netlists layout
	@mkdir -p build
	$(SIGNOFF) sim -j 6 signoff/crossings/hurvane_crossings.toml \
	    wake line pd supply stab_core stab_vi trim --corner $(CROSSINGS) --samples 0 \
	    > build/crossings.log 2>&1; status=$$?; cat build/crossings.log; exit $$status

trim-mc: netlists layout
	@mkdir -p build
	$(SIGNOFF) sim -j 6 $(CONFIG) trim --corner ss_cold,ff_hot --samples 30 \
	    > build/trim_mc.log 2>&1; status=$$?; cat build/trim_mc.log; exit $$status

# Model records: the model bench at the three corners, then the model's Io
# over temperature, supply and code, its wake and its wake after supply ramps.
# signoff sim exits 1 when a row is missed, so its status is not used here;
# records.tcl stops on any corner that has no fit.
RECORDS := build/records

records: netlists layout
	@mkdir -p $(RECORDS)
	-$(SIGNOFF) sim $(CONFIG) model --corner tt,ss_cold,ff_hot --samples 0 -j 1 \
	    --out $(RECORDS)/signoff > $(RECORDS)/model.log 2>&1
	cat $(RECORDS)/model.log
	tclsh model/records.tcl $(RECORDS)/signoff/spec/model $(RECORDS)

# Plots for the datasheet
PLOT_BENCHES := wake drift trim line psrr
PLOT_CORNERS := tt,ss_cold,ff_hot
PLOT_SCRIPTS := wake drift trim_temp trim_steps line psrr
MODEL_PLOTS  := model_io model_wake
PNG_LIMIT    := 150000
PLOT_JOBS    ?= 2

plots: plot-runs
	$(MAKE) --no-print-directory replot

# One bench at a time on PLOT_JOBS cores, without mismatch samples. Every row is
# judged at all three corners here, so io_typ misses at ss_cold and ff_hot and
# signoff exits 1; the exit status is therefore not used, and scripts/plot_data.tcl
# fails on any figure or waveform that a run did not leave.
plot-runs: netlists layout
	@for bench in $(PLOT_BENCHES); do \
	    echo "plots: signoff sim $$bench at $(PLOT_CORNERS), log build/plots_$$bench.log"; \
	    $(SIGNOFF) sim -j $(PLOT_JOBS) $(CONFIG) $$bench --corner $(PLOT_CORNERS) --samples 0 \
	        > build/plots_$$bench.log 2>&1; \
	    grep '^row .* missed' build/plots_$$bench.log || true; \
	done

replot:
	tclsh scripts/plot_data.tcl bench build/signoff build/plots
	@made="make plots, $$(date -u -r build/signoff/hurvane.sim.wake/spec/values.csv +%F)"; \
	for plot in $(PLOT_SCRIPTS); do \
	    gnuplot -e "data='build/plots'; made='$$made'" scripts/plot_$$plot.gp || exit 1; \
	done
	@tclsh scripts/png_sizes.tcl $(PNG_LIMIT) $(PLOT_SCRIPTS:%=doc/%.png) doc/core_layout.png doc/amp_pair_layout.png

# The model's records come from make records, which must run first
model-plots:
	tclsh scripts/plot_data.tcl model build/records build/plots
	@made="make model-plots, $$(date -u -r build/records +%F)"; \
	for plot in $(MODEL_PLOTS); do \
	    gnuplot -e "data='build/plots'; made='$$made'" scripts/plot_$$plot.gp || exit 1; \
	done
	@tclsh scripts/png_sizes.tcl $(PNG_LIMIT) $(MODEL_PLOTS:%=doc/%.png)

# Characteristics table of the datasheet, from a run's figures
VALUES ?= build/signoff/hurvane/spec/values.csv

datasheet-table:
	tclsh scripts/datasheet_table.tcl $(VALUES)

# Tests
unit:
	tclsh tests/run_unit.tcl

signoff: netlists layout
	$(SIGNOFF) run $(CONFIG)

test: netlists layout unit signoff
	@echo "Pending items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
