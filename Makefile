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
CONFIGS      := $(filter-out %.limits,$(basename $(notdir $(wildcard signoff/*.toml))))
STATES_OUT    = build/states/$(call corner_name,$(CORNER))$(if $(VDD),_vdd$(VDD))$(if $(TEMP),_temp$(TEMP))

# A supply or temperature that can't be simulated stops a bench before any
# run, and one outside the datasheet's conditions is warned of.
BENCH_GOALS  := states bits order tolerance wakeup power powerdown noise p1db stability startup mismatch \
                headroom mute pex
ifneq ($(filter $(BENCH_GOALS),$(MAKECMDGOALS)),)
  CONDITIONS := $(shell $(PYTHON) -m indigo_vane.conditions --vdd '$(VDD)' --temp '$(TEMP)' >&2; echo $$?)
  ifneq ($(CONDITIONS),0)
    $(error VDD=$(VDD) TEMP=$(TEMP) not simulated)
  endif
endif

.PHONY: all help netlist rtl flow layout merged pex layout-png states bits order tolerance wakeup power \
        powerdown noise p1db stability startup mismatch headroom mute optimize-bits centre-bits \
        datasheet plots test signoff clean

all: netlist rtl layout merged flow

help:
	@echo "make all                                  netlists, cores and the sequencer builds"
	@echo "make flow                                 sequencer through ORFS, then to SPICE"
	@echo "make states CORNER=ss VDD=1.62 TEMP=-40   eight phase words over the band, worst points,"
	@echo "                                          Touchstone files in build/states/CORNER/"
	@echo "make bits CORNER=ff                       each bit alone, both states, 50 ohm"
	@echo "make order CORNER=ss_hot                  cascade model over every bit order and flip"
	@echo "make tolerance CORNER=ss_hot              inductor tolerance cases on both core netlists"
	@echo "make wakeup CORNER=tt                     tone through both enable releases"
	@echo "make layout                               the bit cores, gain stage, bias generator and gate"
	@echo "                                          driver drawn in Magic"
	@echo "make merged                               their extraction, parallel fingers merged, as the"
	@echo "                                          benches simulate it"
	@echo "make pex                                  states, and the gain stage alone, on the"
	@echo "                                          extracted blocks and on the schematics"
	@echo "make layout-png                           pictures of the drawn blocks in doc/"
	@echo "make power, make powerdown CORNER=...     macro and gate-level sequencer"
	@echo "make BENCH CORNER=...                     noise p1db stability"
	@echo "                                          startup mismatch headroom mute"
	@echo "make optimize-bits                        bit co-optimisation over the switch corners"
	@echo "make centre-bits                          the bits centred on the macro cascade, from the"
	@echo "                                          drawn cores; CENTRE_WRITE=1 writes the values"
	@echo "make datasheet                            plots, doc/datasheet.md and the README results"
	@echo "                                          from build/signoff/ (runs make signoff if absent)"
	@echo "make plots                                doc/plot_*.png from the last sign-off run"
	@echo "make test                                 measurement tests and sequencer bench"
	@echo "make signoff                              signoff run of every configuration"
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
# Layout: Magic draws every block from the kit's device generators
# ----------------------------------------------------------------------------
CORES        := bit45_core bit180_core bit90_core
BLOCKS       := gain_stage bias_gen gate_drv
LAYOUTS      := $(CORES:%=build/layout/%.gds)
BLOCK_LAYOUTS := $(BLOCKS:%=build/layout/%.gds)
MAGICRC      := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_LYP  := $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp

layout: $(LAYOUTS) $(BLOCK_LAYOUTS)

$(LAYOUTS) &: layout/cores.tcl layout/kit.tcl
	@mkdir -p build/layout/cores && rm -f build/layout/cores/* $(LAYOUTS)
	cd build/layout/cores && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/cores.tcl </dev/null
	@for gds in $(LAYOUTS); do test -s $$gds || { echo "$$gds not written"; exit 1; }; done

# one script a block, run in a folder of its own for its generated device
# cells, writing build/layout/BLOCK.gds
$(BLOCK_LAYOUTS): build/layout/%.gds: layout/%.tcl layout/kit.tcl
	@mkdir -p build/layout/$* && rm -f build/layout/$*/* $@
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/$*.tcl </dev/null
	@test -s $@ || { echo "$@ not written"; exit 1; }

# Magic writes every finger of a device as a device of its own. The benches
# simulate the extraction with the fingers that share nets, orientation and
# geometry merged into one device, which gives the same figures in a fifth of
# the time (design notes, section 25), and each device named after its
# schematic one for the operating-point probes. The gate driver has no fingers
# to merge, so signoff simulates its own extraction of it.
MERGED       := $(CORES:%=build/merged/%.spice) build/merged/gain_stage.spice build/merged/bias_gen.spice

merged: $(MERGED) build/layout/gate_drv.gds

build/merged/%.spice: build/layout/%.gds build/netlist/%.spice indigo_vane/fingers.py
	signoff extract signoff/$*.toml $*
	$(PYTHON) -m indigo_vane.fingers build/extracted/$*.spice $@ build/netlist/$*.spice

# one bench on the schematic and on the extraction, its figures side by side;
# a row missed on either view still prints, but a run without figures fails
define side_by_side
	$(SIM_$(1)) $(2) --corner $(call corner_name,$(CORNER)) $(at_args) --schematic \
	  --out build/pex/$(2)_schematic | tee build/pex/$(2)_schematic.log; \
	  grep -q '^$(2) ' build/pex/$(2)_schematic.log
	$(SIM_$(1)) $(2) --corner $(call corner_name,$(CORNER)) $(at_args) \
	  --out build/pex/$(2)_extracted | tee build/pex/$(2)_extracted.log; \
	  grep -q '^$(2) ' build/pex/$(2)_extracted.log
	@awk -v title="$(2), $(call corner_name,$(CORNER))" -v bench=$(2) -F'[:,] *' \
	  '$$1 ~ "^" bench " " { for (i = 2; i <= NF; i++) { split($$i, kv, "="); \
	    if (FILENAME == ARGV[1]) { names[++n] = kv[1]; schematic[kv[1]] = kv[2] } else extracted[kv[1]] = kv[2] } } \
	  END { printf "\n%-22s %12s %12s\n", title, "schematic", "extracted"; \
	    for (i = 1; i <= n; i++) printf "%-22s %12s %12s\n", names[i], schematic[names[i]], extracted[names[i]] }' \
	  build/pex/$(2)_schematic.log build/pex/$(2)_extracted.log
endef
SIM_macro     = $(SIM)
SIM_stage     = signoff sim signoff/gain_stage.toml

# the macro's states and the gain stage alone, on the schematics and on the
# extracted blocks
pex: netlist merged
	@rm -rf build/pex && mkdir -p build/pex
	$(call side_by_side,macro,states)
	$(call side_by_side,stage,stage)

# one small picture of each drawn block for the documentation
layout-png: layout
	for cell in $(CORES) $(BLOCKS); do \
	  klayout -zz -rd gds=build/layout/$$cell.gds -rd png=doc/$$cell.png -rd lyp=$(KLAYOUT_LYP) \
	    -r layout/png.py || exit 1; \
	done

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
# Sequencer through the stock OpenROAD flow, then on the kit's cells
# ----------------------------------------------------------------------------
FLOW_DIR     := build/flow
FLOW_VERILOG := $(FLOW_DIR)/results/sky130hd/wake_seq/base/6_final.v
SEQ_SPICE    := $(FLOW_DIR)/wake_seq.spice
KIT_CELLS    := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

flow: $(SEQ_SPICE)

$(FLOW_VERILOG): rtl/wake_seq.sv flow/config.mk flow/constraint.sdc flow/corner_slack.tcl flow/run.sh \
                 indigo_vane/flow_report.py
	SIGNOFF_DIR= bash flow/run.sh

$(SEQ_SPICE): $(FLOW_VERILOG) indigo_vane/gate_netlist.py
	$(PYTHON) -m indigo_vane.gate_netlist $< $(KIT_CELLS) $@

# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------
bits noise p1db stability startup mismatch headroom mute: netlist merged
	$(SIM) $@ --corner $(call corner_name,$(CORNER)) $(at_args)

power powerdown: netlist merged flow
	$(SIM) $@ --corner $(call corner_name,$(CORNER)) $(at_args)

# the bench's figures, then its worst points and one Touchstone file a state
states: netlist merged
	$(SIM) states --corner $(call corner_name,$(CORNER)) $(at_args) -j 2 --out $(STATES_OUT)
	$(PYTHON) -m indigo_vane.states_report $(STATES_OUT) --label $(notdir $(STATES_OUT))

# both releases of en: after a clock edge, and after power-down from the active state
wakeup: netlist rtl merged
	$(SIM) wakeup wakeup_pd --corner $(call corner_name,$(CORNER)) $(at_args)

# the cascade model against the macro, and its ranking of bit orders and flips
order: netlist merged
	rm -rf build/order/$(call corner_name,$(CORNER))
	$(SIM) order --corner $(call corner_name,$(CORNER)) $(at_args) --out build/order/$(call corner_name,$(CORNER))
	@for ranking in build/order/$(call corner_name,$(CORNER))/spec/order/*/ranking.csv; do \
	  echo; echo "$$ranking"; column -t -s, "$$ranking"; \
	done

# the inductor tolerance cases, each case and netlist with its figures in the log
tolerance: netlist merged
	rm -rf build/tolerance/$(call corner_name,$(CORNER))
	@$(SIM) tolerance --corner $(call corner_name,$(CORNER)) $(at_args) --out build/tolerance/$(call corner_name,$(CORNER)); \
	  status=$$?; \
	  sed -n '/^view /,/^worst s21_min_db/p' build/tolerance/$(call corner_name,$(CORNER))/spec/tolerance/*/command.log; \
	  exit $$status

# ----------------------------------------------------------------------------
# Datasheet from the last sign-off run of each configuration
# ----------------------------------------------------------------------------
# A fresh clone has no sign-off output, so the whole sign-off runs first, in
# about 10 minutes on eight cores. A configuration whose verdict is FAIL still
# gets its figures into the datasheet, whose first line gives every verdict.
datasheet:
	@for config in $(CONFIGS); do \
	  test -s build/signoff/$$config/report.json || { \
	    echo "make datasheet: build/signoff/$$config has no sign-off output, running make signoff first"; \
	    $(MAKE) --no-print-directory signoff; break; }; \
	done
	@for config in $(CONFIGS); do \
	  test -s build/signoff/$$config/report.json || \
	    { echo "make datasheet: signoff run signoff/$$config.toml left no report" >&2; exit 1; }; \
	done
	$(PYTHON) -m indigo_vane.plots
	$(PYTHON) -m indigo_vane.datasheet

plots:
	$(PYTHON) -m indigo_vane.plots

# ----------------------------------------------------------------------------
# Bit co-optimisation over the switch corners
# ----------------------------------------------------------------------------
# the three bits centred together on the macro cascade over corners, modes and
# inductor tolerances, from the drawn cores' wiring (about 40 minutes on 8 cores)
centre-bits: netlist merged
	$(PYTHON) -m indigo_vane.centre_bits --json build/centre_bits/values.json --workers 8
	$(if $(CENTRE_WRITE),$(PYTHON) -m indigo_vane.centre_bits --write build/centre_bits/values.json)

optimize-bits: netlist merged
	$(PYTHON) -m indigo_vane.optimize_bits --bit90-amp --drawn --json build/optimize_bits/values.json

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
test: netlist rtl
	$(PYTHON) -m pytest -q tests

# every configuration runs, and the target fails if any verdict is FAIL
signoff: netlist rtl merged flow
	@status=0; for config in $(CONFIGS); do \
	  echo "=== signoff run signoff/$$config.toml"; \
	  signoff run signoff/$$config.toml || status=1; \
	done; exit $$status

clean:
	rm -rf build
