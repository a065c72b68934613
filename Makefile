# ----------------------------------------------------------------------------
# Makefile   build, main job and tests of lucid-burst
# ----------------------------------------------------------------------------

SIGNOFF   ?= signoff
TCLSH     ?= tclsh
YOSYS     ?= yosys
IVERILOG  ?= iverilog
MAGIC     ?= magic
PYTHON    ?= $(PYTHON_EXE)
MAGICRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
BLOCKS    := vco capacitor_bank tank_buffer prescaler stop_latch
LAYOUTS   := $(BLOCKS) tx_core
CONFIGS   := $(wildcard signoff/*.toml)
CONFIGS   := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all sequencer layout model plots whole test unit signoff crossings clean

all: sequencer layout model

# ----------------------------------------------------------------------------
# Sequencer: RTL to kit standard cells to a transistor netlist
# ----------------------------------------------------------------------------

sequencer: build/sequencer/sequencer.spice

build/sequencer/sequencer_syn.v: rtl/sequencer.sv flow/synth.tcl
	mkdir -p build/sequencer
	$(YOSYS) -q -c flow/synth.tcl

build/sequencer/sequencer.spice: build/sequencer/sequencer_syn.v tools/netlist_to_spice.tcl
	$(TCLSH) tools/netlist_to_spice.tcl $< $@

# ----------------------------------------------------------------------------
# Logic testbenches in Icarus
# ----------------------------------------------------------------------------

VVP            ?= vvp
IVERILOG_FLAGS := -g2012 -Wall -Wno-timescale
MACRO_MODEL    := model/lucid_burst.sv

.PHONY: logic-bench reset-bench

logic-bench: build/tb/sequencer_tb.vvp
	$(VVP) -n $<

reset-bench: build/tb/sequencer_reset_tb.vvp
	$(VVP) -n $<

build/tb/sequencer_tb.vvp: tb/sequencer_tb.sv rtl/sequencer.sv $(MACRO_MODEL)
	mkdir -p build/tb
	$(IVERILOG) $(IVERILOG_FLAGS) -s sequencer_tb -o $@ $^

build/tb/sequencer_reset_tb.vvp: tb/sequencer_reset_tb.sv rtl/sequencer.sv
	mkdir -p build/tb
	$(IVERILOG) $(IVERILOG_FLAGS) -s sequencer_reset_tb -o $@ $^

# ----------------------------------------------------------------------------
# Layout: Magic Tcl to GDS, one cell at a time
# ----------------------------------------------------------------------------

layout: $(LAYOUTS:%=build/gds/%.gds) build/schematic/tx_core.spice

build/gds/%.gds: layout/%.tcl layout/common.tcl layout/extblock.py
	rm -rf build/mag/$*
	mkdir -p build/mag/$* build/gds
	cd build/mag/$* && GDS_OUT=../../gds/$*.gds $(MAGIC) -dnull -noconsole \
		-rcfile $(MAGICRC) ../../../layout/$*.tcl > magic.log 2>&1
	test -s $@
	$(PYTHON) layout/extblock.py $@

build/gds/tx_core.gds: $(BLOCKS:%=build/gds/%.gds)

# The schematic that the drawn core is compared with, its includes taken
# from cells/.
build/schematic/tx_core.spice: cells/tx_core.spice
	mkdir -p build/schematic
	sed -e 's#^\.include #.include ../../cells/#' $< > $@

plots: $(LAYOUTS:%=build/plots/%.png)

build/plots/%.png: build/gds/%.gds layout/plot.py
	mkdir -p build/plots
	$(PYTHON) layout/plot.py $< $@ 800

# ----------------------------------------------------------------------------
# Model: real-number SystemVerilog under Icarus
# ----------------------------------------------------------------------------

model: build/model/burst_record.vvp

build/model/burst_record.vvp: model/lucid_burst.sv model/burst_record.sv
	mkdir -p build/model
	$(IVERILOG) -g2012 -o $@ model/lucid_burst.sv model/burst_record.sv

# ----------------------------------------------------------------------------
# Main job: the whole circuit at typical
# ----------------------------------------------------------------------------

whole: all
	$(SIGNOFF) sim signoff/lucid_burst.toml whole_typ --corner tt

# ----------------------------------------------------------------------------
# Tests: Tcl unit tests, then signoff on every configuration
# ----------------------------------------------------------------------------

test: unit signoff

unit:
	$(TCLSH) tests/all.tcl

signoff: all
	@status=0; \
	for config in $(CONFIGS); do \
		$(SIGNOFF) run $$config || status=1; \
	done; \
	exit $$status

# ----------------------------------------------------------------------------
# Block benches at the corner crossings, outside CI
# ----------------------------------------------------------------------------
# The run's failures are part of the record, so its exit status is ignored
# and the table is written from whatever values it left.

crossings: all
	-$(SIGNOFF) run signoff/crossings/crossings.toml
	$(TCLSH) tools/crossings.tcl signoff/crossings/crossings.toml \
		build/signoff/crossings/spec/values.csv doc/crossings.rst

clean:
	rm -rf build
