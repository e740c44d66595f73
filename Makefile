# PATHS AND TOOLS
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
BUILD := build
export PDK_ROOT PDK

LEAF_CELLS := sram_cell cell_load precharge write_driver preamp strongarm sr_latch
CELL_NETLISTS := $(LEAF_CELLS:%=$(BUILD)/cells/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all cells calc-test bench-test combs layout layout-png column test clean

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
$(BUILD)/spice/sequencer.spice: rtl/sequencer.sv synth/synth.tcl synth/to_spice.tcl
	@mkdir -p $(BUILD)/synth $(@D)
	TMPDIR=/tmp yosys -q -c synth/synth.tcl -l $(BUILD)/synth/yosys.log
	tclsh synth/to_spice.tcl $(BUILD)/synth/sequencer.v > $@.tmp && mv $@.tmp $@

# RUNS
column: all
	@status=0; signoff sim signoff/cansense.toml column --corner tt --out $(BUILD)/column || status=1; \
	grep -h '^access' $(BUILD)/column/spec/column/tt/run.log || status=1; exit $$status

test: all calc-test bench-test
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf $(BUILD)
