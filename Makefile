PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
PYTHON_EXE ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CELL_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)

CELLS := salto_la salto_coupler salto_driver salto_bias salto_pump salto_feedback salto_por
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIGNOFF_RUNS := $(CONFIGS:signoff/%.toml=signoff-%)
CHANNEL_RUNS := build/signoff/salto.sim.channel/spec/channel
DRAWN := salto_pump salto_feedback
RAILED := salto_pump
LAYOUTS := $(DRAWN:%=build/layout/%.gds) build/layout/salto_core.gds
EXTRACTED := $(DRAWN:%=build/layout/%.extracted.spice) build/layout/salto_core.extracted.spice
LVS_NETLISTS := $(DRAWN:%=build/layout/%.lvs.spice) build/layout/salto_core.lvs.spice

.PHONY: all netlists ctrl stim layout draw feedback-extracted plots sim blocks test pytest signoff clean $(SIGNOFF_RUNS)

all: netlists ctrl stim layout

netlists: $(NETLISTS)

# xschem wants a writable ~/.xschem, which a fresh HOME lacks
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $<
	@test -s $@

# the drawn core; the layout replaces the schematic's estimated wire loads
# (its plain C elements), so LVS compares against the netlist without them
layout: $(LAYOUTS) $(EXTRACTED) $(LVS_NETLISTS)

$(LAYOUTS) &: layout/salto_core.tcl layout/devices.tcl layout/salto_pump.tcl layout/salto_feedback.tcl layout/compose.py
	@mkdir -p build/layout
	rm -f build/layout/*.mag
	LAYOUT_OUT=build/layout $(MAGIC) layout/salto_core.tcl > build/layout/draw.log 2>&1 || (tail -20 build/layout/draw.log; exit 1)
	@for cell in $(DRAWN) salto_core; do test -s build/layout/$$cell.gds || exit 1; done
	$(PYTHON_EXE) layout/compose.py build/layout/salto_core.gds $(DRAWN:%=build/layout/%.gds)

# the pump's rails get their wiring resistance, reduced to its devices
$(EXTRACTED) &: $(LAYOUTS) $(LVS_NETLISTS) layout/extract.tcl layout/reduce.py layout/flatten.py
	$(PYTHON_EXE) layout/flatten.py build/layout/salto_core.gds build/layout/salto_core.flat.gds spice/salto_core.spice \
		$(DRAWN:%=build/layout/%.lvs.spice)
	LAYOUT_OUT=build/layout $(MAGIC) layout/extract.tcl > build/layout/extract.log 2>&1 || (tail -20 build/layout/extract.log; exit 1)
	for cell in $(RAILED); do $(PYTHON) layout/reduce.py build/layout/$$cell.merged.spice build/layout/$${cell}_rc.spice \
		build/layout/extract_$${cell}_rc/$${cell}_flat.res.ext build/layout/$$cell.extracted.spice build/layout/$$cell.lvs.spice || exit 1; done
	@for cell in $(DRAWN) salto_core; do grep -q "^.subckt $$cell " build/layout/$$cell.extracted.spice || exit 1; done

# what the planted faults rebuild: the drawn GDS alone for LVS, and the
# feedback's own extraction for its margin
draw: $(LAYOUTS)

feedback-extracted: $(LAYOUTS) build/layout/salto_feedback.lvs.spice
	LAYOUT_OUT=build/layout EXTRACT_CELLS=salto_feedback $(MAGIC) layout/extract.tcl > build/layout/extract_feedback.log 2>&1 || \
		(tail -20 build/layout/extract_feedback.log; exit 1)
	@grep -q "^.subckt salto_feedback " build/layout/salto_feedback.extracted.spice

# committed plot of the drawn core, made from the script's own layout
plots: layout
	$(PYTHON_EXE) layout/plot.py build/layout/salto_core.gds doc/plots/core_layout.png

build/layout/%.lvs.spice: build/xschem/%.spice
	@mkdir -p $(@D)
	grep -v '^C' $< > $@

build/layout/salto_core.lvs.spice: build/layout/salto_pump.lvs.spice build/layout/salto_feedback.lvs.spice spice/salto_core.spice
	cat $^ > $@

ctrl: build/ctrl/salto_ctrl.spice

build/ctrl/salto_ctrl.spice: rtl/salto_ctrl.sv flow/synth.tcl flow/blackboxes.v flow/ctrl_spice.py build/xschem/salto_por.spice
	@mkdir -p $(@D)
	LIBERTY=$(LIBERTY) OUT=$(@D) TMPDIR=/tmp yosys -q -c flow/synth.tcl
	$(PYTHON) flow/ctrl_spice.py $(@D)/salto_ctrl.json $(CELL_SPICE) $@ build/xschem/salto_por.spice

stim: build/stim/prbs7.inc

build/stim/prbs7.inc: benches/prbs7.py
	@mkdir -p $(@D)
	$(PYTHON) benches/prbs7.py $@

sim: all
	signoff sim signoff/salto.toml channel --corner tt --at bitrate=1e9
	@mkdir -p build/plots
	$(PYTHON) benches/plot_eye.py $$(ls -d $(CHANNEL_RUNS)/tt_bitrate_* | head -n 1) build/plots/eye_tt.png

# block benches; the kit's multi-finger devices need ngspice's hsa behaviour
blocks: netlists
	@mkdir -p build/blocks
	printf 'set ngbehavior=hsa\nset num_threads=1\n' > build/blocks/.spiceinit
	cd build/blocks && for bench in la driver core; do ngspice -b ../../benches/blocks/$$bench.sp > $$bench.log 2>&1 || exit 1; done

pytest:
	$(PYTHON) -m pytest -q tests

# the configurations run side by side, each printing its report whole when done
signoff: all
	$(MAKE) --no-print-directory -j 2 --output-sync=target $(SIGNOFF_RUNS)

$(SIGNOFF_RUNS): signoff-%:
	signoff run signoff/$*.toml

test: pytest signoff

-include benches/review.mk
-include benches/crossings.mk

clean:
	rm -rf build
