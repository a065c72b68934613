# ----------------------------------------------------------------------------
# Makefile   build, main job and tests of lucid-burst
# ----------------------------------------------------------------------------

SIGNOFF   ?= signoff
TCLSH     ?= tclsh
YOSYS     ?= yosys
CONFIGS   := $(wildcard signoff/*.toml)
CONFIGS   := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all sequencer whole test unit signoff crossings clean

all: sequencer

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
