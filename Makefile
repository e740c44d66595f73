# PATHS AND TOOLS
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
FLOW_HOME ?= /opt/orfs/flow
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
BUILD := build
export PDK_ROOT PDK FLOW_HOME

LEAF_CELLS := sram_cell cell_load precharge write_driver preamp strongarm sr_latch
CELL_NETLISTS := $(LEAF_CELLS:%=$(BUILD)/cells/%.spice)
KIT_CELLS := signoff/kit_cells.toml
CONFIGS := $(filter-out %.limits.toml $(KIT_CELLS),$(wildcard signoff/*.toml))

.PHONY: all synth cells calc-test bench-test kit-cells kit-cells-check combs layout layout-png column flow phase-timing failrate plots test clean

all: cells $(BUILD)/cells/sense_core.spice $(BUILD)/spice/sequencer.spice layout

cells: $(CELL_NETLISTS)

# LEAF CELLS
# xschem gets an in-memory undo, because runs that start together can exit with no netlist.
$(BUILD)/cells/%.spice: cells/%.sch cells/*.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :$(CURDIR)/cells' \
	  -o $(CURDIR)/$(@D) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "xschem wrote no subcircuit for $*"; exit 1; }

# FINGER CAPACITOR
$(BUILD)/spice/finger_cap.spice: calc/fingercap.tcl calc/design.tcl calc/pimodel.tcl
	@mkdir -p $(@D)
	tclsh calc/pimodel.tcl > $@.tmp && mv $@.tmp $@

calc-test:
	tclsh calc/tests/all.tcl

bench-test:
	tclsh calc/tests/all.tcl -testdir $(CURDIR)/benches/tests

combs: $(BUILD)/spice/finger_cap.spice
	tclsh layout/combs.tcl $(BUILD)/combs

# SENSE CORE
# One file holds the core and its children, because signoff lists the core as one cell.
$(BUILD)/cells/sense_core.spice: spice/sense_core.spice $(BUILD)/cells/preamp.spice $(BUILD)/cells/strongarm.spice $(BUILD)/spice/finger_cap.spice
	cat $^ > $@

# DRAWN CORE
# Magic writes its device cells beside the layout, so every run starts in an empty folder.
$(BUILD)/layout/sense_core.gds: layout/sense_core.tcl layout/comb.tcl calc/design.tcl
	@rm -rf $(@D) && mkdir -p $(@D)
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/sense_core.tcl < /dev/null > draw.log 2>&1 \
	  || { cat draw.log; exit 1; }
	@test -s $@ || { echo "Magic wrote no sense_core.gds"; exit 1; }

# The extraction supplies the finger capacitors and the wiring, so the LVS
# schematic leaves out their models and the estimated wire loads.
$(BUILD)/lvs/sense_core.spice: spice/sense_core.spice $(BUILD)/cells/preamp.spice $(BUILD)/cells/strongarm.spice
	@mkdir -p $(@D)
	{ grep -v '^cwire' spice/sense_core.spice; grep -v '^xc[lr] ' $(BUILD)/cells/preamp.spice; cat $(BUILD)/cells/strongarm.spice; } > $@.tmp
	mv $@.tmp $@

layout: $(BUILD)/layout/sense_core.gds $(BUILD)/lvs/sense_core.spice

# The committed picture of the drawn core; KLayout's Python module comes with PYTHON_EXE.
PYTHON_EXE ?= python3
layout-png: $(BUILD)/layout/sense_core.gds
	$(PYTHON_EXE) layout/render.py $< doc/sense_core_layout.png 480

# SEQUENCER
# The SPICE netlist carries the wire loads that the flow estimates from the
# routed sequencer (tclsh flow/run.tcl --write-wire-loads rewrites the table),
# so a changed RTL needs the flow before its SPICE netlist can be written.
$(BUILD)/synth/sequencer.v: rtl/sequencer.sv synth/synth.tcl
	@mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -c synth/synth.tcl -l $(BUILD)/synth/yosys.log

$(BUILD)/spice/sequencer.spice: $(BUILD)/synth/sequencer.v synth/to_spice.tcl flow/wire_loads.tcl synth/wire_loads.txt
	@mkdir -p $(@D)
	tclsh synth/to_spice.tcl $< synth/wire_loads.txt > $@.tmp && mv $@.tmp $@

synth: $(BUILD)/synth/sequencer.v

# KIT CELLS
# signoff simulates a kit cell from its extracted layout only where the
# configuration has an entry for it, so the check fails on a cell without one.
KIT_CELL_SOURCES = $(BUILD)/spice/sequencer.spice $(wildcard benches/*.sp benches/*.inc) \
  benches/model.tcl benches/timed.tcl benches/phases.tcl

kit-cells: $(BUILD)/spice/sequencer.spice
	tclsh synth/kit_cells.tcl write $(KIT_CELL_SOURCES) > $(KIT_CELLS).tmp && mv $(KIT_CELLS).tmp $(KIT_CELLS)

kit-cells-check: $(BUILD)/spice/sequencer.spice
	tclsh synth/kit_cells.tcl check $(KIT_CELLS) signoff/cansense.toml $(KIT_CELL_SOURCES)

# RUNS
column: all
	@status=0; signoff sim signoff/cansense.toml column --corner tt --out $(BUILD)/column || status=1; \
	grep -h '^access' $(BUILD)/column/spec/column/tt/run.log || status=1; exit $$status

# The sequencer through ORFS; the same run is the flow bench of the configuration.
flow: all
	tclsh flow/run.tcl

test: all calc-test bench-test kit-cells-check
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# PHASE TIMING
# The table from which the sense core's benches take the column's phase
# timing, written from the phases bench at every point where they run. The
# phases bench fails its rows against a stale table, so each run's figures
# are not waited for, and the table writer checks that every log is whole.
# Each point is a corner at one supply and temperature, so each run makes one log.
PHASE_POINTS := tt,1.8,27 ss,1.62,-40 ff,1.98,125 sf,1.62,-40 fs,1.62,125 \
  tt,1.62,-40 tt,1.62,125 ss,1.62,125

phase-timing: all
	@rm -rf $(BUILD)/phase-timing
	@for point in $(PHASE_POINTS); do \
	  set -- $$(echo $$point | tr ',' ' '); \
	  signoff sim signoff/cansense.toml phases --corner $$1 --at vdd=$$2 --at temp=$$3 \
	    --out $(BUILD)/phase-timing/$$1_$$2_$$3 > /dev/null & \
	done; wait
	tclsh benches/phases.tcl table $(BUILD)/phase-timing/*/spec/phases/*/command.log > benches/phase_timing.txt.tmp
	mv benches/phase_timing.txt.tmp benches/phase_timing.txt

# FAILURE RATE
# The model bench runs at each corner under signoff, and the model then counts
# its read failures on the parameter file that the bench wrote there.
FAILRATE_CONFIG ?= signoff/cansense.toml
FAILRATE_CORNERS ?= tt ss ff sf fs
FAILRATE_SPLITS ?= 2,4,6,8,10,15,20,30
FAILRATE_DRAWS ?= 1000000
FAILRATE_SEED ?= 1
FAILRATE_BOUNCE_MV ?= 100
PLOT_PYTHON ?= python3

# signoff sim exits non-zero when a row is missed, so a finished run is told by
# the last figure that the bench prints.
failrate: all
	@for corner in $(FAILRATE_CORNERS); do \
	  run=$(BUILD)/failrate/$$corner/spec/model/$$corner; \
	  rm -rf $(BUILD)/failrate/$$corner; \
	  signoff sim $(FAILRATE_CONFIG) model --corner $$corner --out $(BUILD)/failrate/$$corner; \
	  grep -q '^fail_10mv_draws = ' $$run/command.log && test -s $$run/read_path.params \
	    || { echo "failrate: the model bench did not finish at $$corner"; exit 1; }; \
	done
	tclsh model/failrate.tcl doc/failrate.csv $(FAILRATE_DRAWS) $(FAILRATE_SEED) $(FAILRATE_BOUNCE_MV) $(FAILRATE_SPLITS) \
	  $(foreach corner,$(FAILRATE_CORNERS),$(corner)=$(BUILD)/failrate/$(corner)/spec/model/$(corner)/read_path.params)
	$(PLOT_PYTHON) model/plot_failrate.py doc/failrate.csv doc/failrate.png

# DATASHEET PLOTS
# The bounced read has a bench that no row judges, so it runs from a
# configuration that adds it to the sign-off one. The delay plot reads the
# parameter files of the last make failrate. signoff sim exits non-zero when
# a row of the offset bench is missed, so the plot script counts the samples.
PLOTS := $(BUILD)/plots
OFFSET_POINT := --corner ss --at temp=125 --at vdd=1.62 --samples 30

plots: all
	@mkdir -p $(PLOTS)
	printf '%s\n' 'include = "signoff/cansense.toml"' '' '[[bench]]' 'name = "bounced_read"' \
	  'command = "tclsh benches/timed.tcl benches/bounced_read.sp"' \
	  'cell = ["sense_core", "sram_cell", "cell_load", "precharge", "write_driver", "sr_latch",' \
	  '  "sky130_fd_sc_hd__and2_2", "sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__nand3b_1",' \
	  '  "sky130_fd_sc_hd__o21bai_2"]' > $(PLOTS)/plots.toml
	signoff sim $(PLOTS)/plots.toml bounced_read --corner ss --out $(PLOTS)/bounced_read
	signoff sim signoff/cansense.toml offset $(OFFSET_POINT) --out $(PLOTS)/offset || true
	$(PLOT_PYTHON) doc/plots.py bounced-read $(PLOTS)/bounced_read/spec/bounced_read/ss/bounced_read.txt \
	  doc/bounced_read.png "signoff sim (bounced_read bench) --corner ss"
	$(PLOT_PYTHON) doc/plots.py offset $(PLOTS)/offset/spec/offset "ss, 1.62 V, 125 C" \
	  doc/offset_histogram.png "signoff sim signoff/cansense.toml offset $(OFFSET_POINT)"
	$(PLOT_PYTHON) doc/plots.py delay doc/delay_split.png "make failrate (model bench, decision block run at each corner)" \
	  $(foreach corner,$(FAILRATE_CORNERS),$(corner)=$(BUILD)/failrate/$(corner)/spec/model/$(corner)/read_path.params)

clean:
	rm -rf $(BUILD)
