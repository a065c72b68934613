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

.PHONY: all sequencer flow layout model plots whole test unit signoff crossings clean \
	datasheet-plots results record-mismatch record-trim

all: sequencer flow layout model

# ----------------------------------------------------------------------------
# Sequencer: RTL to kit standard cells to a transistor netlist
# ----------------------------------------------------------------------------

sequencer: build/sequencer/sequencer.spice

build/sequencer/sequencer.json: rtl/sequencer.sv flow/synth.tcl
	mkdir -p build/sequencer
	$(YOSYS) -q -c flow/synth.tcl

build/sequencer/sequencer.spice: build/sequencer/sequencer.json tools/json_to_spice.tcl
	$(TCLSH) tools/json_to_spice.tcl $< $@

# ----------------------------------------------------------------------------
# Flow: the sequencer through the kit's OpenROAD flow
# ----------------------------------------------------------------------------
# The flow's own rules miss a changed SDC or track script, so every change
# runs it again from an empty folder.

FLOW_WORK   := build/flow
FLOW_RUN    := ihp-sg13g2/sequencer/base
FLOW_INPUTS := rtl/sequencer.sv flow/config.mk flow/sequencer.sdc flow/tracks.tcl

flow: $(FLOW_WORK)/logs/$(FLOW_RUN)/6_report.json

$(FLOW_WORK)/logs/$(FLOW_RUN)/6_report.json: $(FLOW_INPUTS)
	test -n "$(FLOW_HOME)" || { echo "FLOW_HOME is not set"; exit 1; }
	rm -rf $(FLOW_WORK)
	mkdir -p $(FLOW_WORK)
	$(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/config.mk \
		WORK_HOME=$(CURDIR)/$(FLOW_WORK) > $(FLOW_WORK)/flow.log 2>&1 \
		|| { tail -n 40 $(FLOW_WORK)/flow.log; exit 1; }
	test -s $@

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
# Long records and datasheet curves, outside CI
# ----------------------------------------------------------------------------
# Failures are part of a record, so the exit status of signoff is ignored
# and the table is written from whatever values it left. The curves are
# drawn from the folder of the latest signoff run on lucid_burst.

RECORDS := build/records
RUN     := build/signoff/lucid_burst/spec

record-mismatch: all
	-$(SIGNOFF) sim signoff/lucid_burst.toml burst --corner tt --samples 100 \
		-j 8 --out $(RECORDS)/mismatch
	$(TCLSH) tools/records.tcl mismatch $(RECORDS)/mismatch/spec/values.csv \
		doc/records_mismatch.rst

record-trim: all
	-$(SIGNOFF) sim signoff/lucid_burst.toml trim --samples 0 -j 4 \
		--out $(RECORDS)/trim
	$(TCLSH) tools/records.tcl trim $(RECORDS)/trim/spec/trim doc/records_trim.rst

# Line spectrum of 200 model pulses at 10 MP/s. The old record is removed
# first, so a failed run never leaves one behind for the script.
SPECTRUM := $(RECORDS)/spectrum

.PHONY: record-spectrum

record-spectrum: $(SPECTRUM)/pulse_train.vvp tools/pulse_spectrum.tcl
	rm -f $(SPECTRUM)/pulse_train.txt $(SPECTRUM)/pulse_train.log
	$(VVP) -n $< +out=$(SPECTRUM)/pulse_train.txt > $(SPECTRUM)/pulse_train.log
	mkdir -p doc/plots
	$(TCLSH) tools/pulse_spectrum.tcl $(SPECTRUM)/pulse_train.txt \
		$(SPECTRUM)/pulse_train.log doc/records_spectrum.rst \
		doc/plots/pulse_train_spectrum.png

$(SPECTRUM)/pulse_train.vvp: model/lucid_burst.sv model/pulse_train.sv
	mkdir -p $(SPECTRUM)
	$(IVERILOG) $(IVERILOG_FLAGS) -s pulse_train -o $@ $^

# Results table of the README and characteristics of the datasheet
results:
	$(TCLSH) tools/results_table.tcl splice $(RUN) README.md doc/datasheet.rst

datasheet-plots: build/plots/tx_core.png
	$(TCLSH) tools/datasheet_plots.tcl $(RUN) doc/plots
	cp build/plots/tx_core.png doc/plots/tx_core_layout.png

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
