# ----------------------------------------------------------------------------
# Makefile   build, main job and tests of lucid-burst
# ----------------------------------------------------------------------------

SIGNOFF   ?= signoff
TCLSH     ?= tclsh
YOSYS     ?= yosys
MAGIC     ?= magic
PYTHON    ?= $(PYTHON_EXE)
MAGICRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS   := vco capacitor_bank tank_buffer prescaler stop_latch
CONFIGS   := $(wildcard signoff/*.toml)
CONFIGS   := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all sequencer layout plots whole test unit signoff clean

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
# Layout: Magic Tcl to GDS, one cell at a time
# ----------------------------------------------------------------------------

layout: $(LAYOUTS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.tcl layout/common.tcl layout/extblock.py
	rm -rf build/mag/$*
	mkdir -p build/mag/$* build/gds
	cd build/mag/$* && GDS_OUT=../../gds/$*.gds $(MAGIC) -dnull -noconsole \
		-rcfile $(MAGICRC) ../../../layout/$*.tcl > magic.log 2>&1
	test -s $@
	$(PYTHON) layout/extblock.py $@

plots: $(LAYOUTS:%=build/plots/%.png)

build/plots/%.png: build/gds/%.gds layout/plot.py
	mkdir -p build/plots
	$(PYTHON) layout/plot.py $< $@ 600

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

clean:
	rm -rf build
