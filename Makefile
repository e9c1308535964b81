# ============================================================================
# Makefile  indigo-vane build, benches and tests
# ============================================================================

SHELL        := /bin/bash
PYTHON       ?= python3
CONFIG       := signoff/indigo_vane.toml
XSCHEMRC     := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAF_CELLS   := bit45_core bit180_core bit90_core gain_stage bias_gen gate_drv
NETLISTS     := $(LEAF_CELLS:%=build/netlist/%.spice)

CORNER       ?= tt
VDD          ?=
TEMP         ?=

# make exports command-line variables to every recipe, and iverilog takes TEMP
# as its temporary folder, so keep the bench settings out of the environment
unexport CORNER VDD TEMP

# corner names: tt ss ff pick the cold corner, full names pass through
corner_name   = $(if $(filter ss ff,$(1)),$(1)_cold,$(1))
at_args       = $(if $(VDD),--at vdd=$(VDD)) $(if $(TEMP),--at temp=$(TEMP))
SIM           = signoff sim $(CONFIG)

.PHONY: all help netlist rtl states bits order wakeup power powerdown noise p1db \
        stability startup mismatch headroom mute optimize-bits datasheet test signoff clean

all: netlist rtl

help:
	@echo "make all                                  netlists and the sequencer build"
	@echo "make states CORNER=ss VDD=1.62 TEMP=-40   eight phase words over the band"
	@echo "make bits CORNER=ff                       each bit alone, both states, 50 ohm"
	@echo "make wakeup CORNER=tt                     tone through the enable release"
	@echo "make BENCH CORNER=...                     power powerdown noise p1db stability"
	@echo "                                          startup mismatch headroom mute"
	@echo "make optimize-bits                        bit co-optimisation over the switch corners"
	@echo "make test                                 measurement tests and sequencer bench"
	@echo "make signoff                              signoff run of the macro"
	@echo "CORNER is tt, ss, ff (cold) or a full corner name; VDD and TEMP override it."

# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------
netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist "$(HOME)/.xschem"
	xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' \
	  --rcfile $(XSCHEMRC) -o build/netlist -N $*.spice $<
	@test -s $@

# ----------------------------------------------------------------------------
# Sequencer for d_cosim
# ----------------------------------------------------------------------------
SEQ_CELLS    := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
SEQ_FLAGS    := -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s wake_seq

rtl: build/rtl/wake_seq.vvp

# the kit's clock gate comes from its functional Verilog model
build/rtl/wake_seq.vvp: rtl/wake_seq.sv
	@mkdir -p build/rtl
	iverilog $(SEQ_FLAGS) -o $@ $< $(SEQ_CELLS)/primitives.v $(SEQ_CELLS)/sky130_fd_sc_hd.v

# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------
states bits power powerdown noise p1db stability startup mismatch headroom mute: netlist
	$(SIM) $@ --corner $(call corner_name,$(CORNER)) $(at_args)

wakeup: netlist rtl
	$(SIM) $@ --corner $(call corner_name,$(CORNER)) $(at_args)

# ----------------------------------------------------------------------------
# Parts not built yet
# ----------------------------------------------------------------------------
order datasheet:
	@echo "make $@: not built yet (signoff/pending lists it)" >&2
	@exit 2

# ----------------------------------------------------------------------------
# Bit co-optimisation over the switch corners
# ----------------------------------------------------------------------------
optimize-bits: netlist
	$(PYTHON) -m indigo_vane.optimize_bits --bit90-amp --json build/optimize_bits/values.json

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
test: netlist rtl
	$(PYTHON) -m pytest -q tests

signoff: netlist rtl
	signoff run $(CONFIG)

clean:
	rm -rf build
