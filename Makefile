# chemcap-readout build and checks

IVERILOG ?= iverilog
VVP ?= vvp
PYTHON ?= python3
IVERILOG_FLAGS = -g2012 -Wall

BUILD = build
RTL_BUILD = $(BUILD)/rtl

SEQUENCER_RTL = rtl/chemcap_sequencer.sv
COSIM_TOP = rtl/sequencer_cosim.sv
LOGIC_BENCH = rtl/sequencer_tb.sv
RESET_BENCH = rtl/sequencer_reset_tb.sv
SOURCES = $(SEQUENCER_RTL) $(COSIM_TOP) $(LOGIC_BENCH) $(RESET_BENCH)

COSIM_LIBRARY = $(RTL_BUILD)/sequencer.so
VERILATOR_BUILD = $(RTL_BUILD)/verilator
LOGIC_VVP = $(RTL_BUILD)/sequencer_tb.vvp
RESET_VVP = $(RTL_BUILD)/sequencer_reset_tb.vvp

TARGETS = help rtl logic-bench flow flow-bench test sim signoff records gds layout layout-png datasheet crossings clean

# Folders that are no target, which make would otherwise call up to date
FOLDERS = benches cells chemcap doc

.DEFAULT_GOAL := help
.DELETE_ON_ERROR:
.PHONY: $(TARGETS) $(FOLDERS) tests icarus verilator layout-built

help:
	@echo "make targets:"
	@echo "  rtl          sequencer for d_cosim (build/rtl), needed by every channel bench"
	@echo "  gds          every drawn cell from layout/CELL.tcl into build/layout/CELL.gds"
	@echo "  layout       gds, then each cell's extraction with merged fingers into"
	@echo "               build/reduced/CELL.spice (the netlists that the channel benches simulate)"
	@echo "  test         Python tests (pytest)"
	@echo "  sim          one bench at one corner, e.g. make sim BENCH=steps CORNER=tt"
	@echo "  signoff      signoff run of every configuration in signoff/, as CI runs it"
	@echo "  logic-bench  sequencer self-checking and reset benches in Icarus"
	@echo "  flow         sequencer through OpenROAD into build/flow"
	@echo "  flow-bench   flow, then its slack and violations"
	@echo "  records      model records at each corner into build/records"
	@echo "  datasheet    datasheet plots in doc/ from a sign-off run and make records"
	@echo "  layout-png   doc/ota_layout.png from the drawn OTA"
	@echo "  crossings    block benches at the crossed corners, outside CI"
	@echo "  clean        remove build/"

tests: test

$(FOLDERS):
	@echo "make: '$@' is a folder, not a target (targets: $(TARGETS))" >&2; exit 1

# Tool check
verilator:
	@command -v $(VERILATOR) >/dev/null 2>&1 || { echo "make: $(VERILATOR) not found, Verilator is needed for the channel benches' sequencer" >&2; exit 1; }
	@command -v ngspice >/dev/null 2>&1 || { echo "make: ngspice not found, its vlnggen script builds the sequencer library" >&2; exit 1; }

icarus:
	@command -v $(IVERILOG) >/dev/null 2>&1 || { echo "make: $(IVERILOG) not found, Icarus Verilog is needed" >&2; exit 1; }
	@command -v $(VVP) >/dev/null 2>&1 || { echo "make: $(VVP) not found, Icarus Verilog is needed" >&2; exit 1; }

$(RTL_BUILD):
	@mkdir -p $@

$(SOURCES):
	@test -f $@ || { echo "make: source $@ is missing" >&2; exit 1; }

# Sequencer for d_cosim: ngspice's vlnggen script takes the RTL through Verilator, run
# without timing, into a shared library.
VERILATOR ?= verilator

rtl: $(COSIM_LIBRARY)

$(COSIM_LIBRARY): $(COSIM_TOP) $(SEQUENCER_RTL) | verilator $(RTL_BUILD)
	@rm -rf $(VERILATOR_BUILD) && mkdir -p $(VERILATOR_BUILD)
	@echo "ngspice vlnggen $(COSIM_TOP) $(SEQUENCER_RTL)"
	@cd $(VERILATOR_BUILD) && ngspice -b vlnggen -- --no-timing --top-module sequencer_cosim \
		$(abspath $(COSIM_TOP)) $(abspath $(SEQUENCER_RTL)) > vlnggen.log 2>&1 < /dev/null
	@test -s $(VERILATOR_BUILD)/.so || { cat $(VERILATOR_BUILD)/vlnggen.log >&2; echo "make: vlnggen built no library" >&2; exit 1; }
	@mv $(VERILATOR_BUILD)/.so $@

# Logic benches
$(LOGIC_VVP): $(LOGIC_BENCH) $(SEQUENCER_RTL) | icarus $(RTL_BUILD)
	$(IVERILOG) $(IVERILOG_FLAGS) -s sequencer_tb -o $@ $(LOGIC_BENCH) $(SEQUENCER_RTL)

$(RESET_VVP): $(RESET_BENCH) $(SEQUENCER_RTL) | icarus $(RTL_BUILD)
	$(IVERILOG) $(IVERILOG_FLAGS) -s sequencer_reset_tb -o $@ $(RESET_BENCH) $(SEQUENCER_RTL)

# A bench that stops before its figure line has not run, so the target fails
# rather than let a missing figure pass for zero.
run_bench = $(VVP) -n $(1) > $(1:.vvp=.log) 2>&1; status=$$?; \
	grep -v '^$(2) = ' $(1:.vvp=.log); \
	if [ $$status -ne 0 ] || ! grep -Eq '^$(2) = [0-9]+$$' $(1:.vvp=.log); then \
		echo "make: $(1) did not run to its end, see $(1:.vvp=.log)" >&2; exit 1; \
	fi; \
	grep -E '^$(2) = [0-9]+$$' $(1:.vvp=.log)

logic-bench: $(LOGIC_VVP) $(RESET_VVP) | icarus
	@$(call run_bench,$(LOGIC_VVP),failures)
	@$(call run_bench,$(RESET_VVP),reset_unknowns)

# Sequencer through OpenROAD
flow:
	@flow/run

flow-bench: flow
	@$(PYTHON) -m chemcap.flow_report figures $(BUILD)/flow

# Python tests
test:
	@$(PYTHON) -c 'import numpy, scipy, pytest' 2>/dev/null || { echo "make: numpy, scipy and pytest are needed (pip install -r requirements.txt)" >&2; exit 1; }
	$(PYTHON) -m pytest -q tests

# Datasheet plots (doc/*.png) from build/, which needs a sign-off run and make records
# first; this target runs no simulation
datasheet:
	@$(PYTHON) -c 'import numpy, matplotlib' 2>/dev/null || { echo "make: numpy and matplotlib are needed (pip install -r requirements.txt)" >&2; exit 1; }
	@test -f $(BUILD)/signoff/chemcap/spec/values.csv || { echo "make: $(BUILD)/signoff/chemcap/spec/values.csv is missing, run make signoff (or signoff run $(CONFIG)) first" >&2; exit 1; }
	@test -d $(RECORDS) || { echo "make: $(RECORDS) is missing, run make records first" >&2; exit 1; }
	$(PYTHON) doc/plots.py $(BUILD)

# One bench at one corner while designing, e.g. make sim BENCH=steps CORNER=tt
CONFIG = signoff/chemcap.toml
BENCH_NAMES := $(shell sed -n '/^\[\[bench\]\]/{n;s/^name = "\(.*\)"$$/\1/p;}' $(CONFIG))
CORNER_NAMES := $(shell sed -n '/^\[\[corner\]\]/{n;s/^name = "\(.*\)"$$/\1/p;}' signoff/chemcap.limits.toml)
CORNER ?= tt

sim: rtl
	@test -n "$(BENCH)" || { echo "make: say which bench, e.g. make sim BENCH=steps (benches: $(BENCH_NAMES))" >&2; exit 1; }
	@case " $(BENCH_NAMES) " in *" $(BENCH) "*) ;; *) echo "make: unknown bench '$(BENCH)' (benches: $(BENCH_NAMES))" >&2; exit 1 ;; esac
	@case " $(CORNER_NAMES) " in *" $(CORNER) "*) ;; *) echo "make: unknown corner '$(CORNER)' (corners: $(CORNER_NAMES))" >&2; exit 1 ;; esac
	@command -v signoff >/dev/null 2>&1 || { echo "make: signoff is not installed" >&2; exit 1; }
	@$(MAKE) --no-print-directory -s layout-built
	@echo "signoff sim $(CONFIG) $(BENCH) --corner $(CORNER): a channel bench takes 2 to 6 minutes and prints its figures at the end"
	@signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)
	@for log in $(BUILD)/signoff/chemcap.sim.$(BENCH)/spec/$(BENCH)/$(CORNER)*/post.log; do \
		if [ -f "$$log" ]; then cat "$$log"; fi; done

# Layouts: every layout/CELL.tcl writes build/layout/CELL.gds
MAGIC ?= magic
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_CELLS := $(basename $(notdir $(wildcard layout/*.tcl)))
LAYOUT_GDS = $(BUILD)/layout/ota.gds
LAYOUT_PNG = doc/ota_layout.png
PYTHON_KLAYOUT ?= $(or $(PYTHON_EXE),python3)

# gds draws only. A layout fault that LVS must refuse is built with make gds, so that
# signoff's own LVS, and not the extraction of make layout, is what refuses it.
gds:
	@command -v $(MAGIC) >/dev/null 2>&1 || { echo "make: $(MAGIC) not found, Magic is needed" >&2; exit 1; }
	@test -f "$(MAGICRC)" || { echo "make: $(MAGICRC) not found, set PDK_ROOT" >&2; exit 1; }
	@mkdir -p $(BUILD)/layout
	@for cell in $(LAYOUT_CELLS); do \
		rm -f $(BUILD)/layout/$$cell.gds; \
		echo "$(MAGIC) layout/$$cell.tcl"; \
		$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/$$cell.tcl > $(BUILD)/layout/$$cell.log 2>&1 < /dev/null \
			|| { cat $(BUILD)/layout/$$cell.log >&2; exit 1; }; \
		test -s $(BUILD)/layout/$$cell.gds \
			|| { cat $(BUILD)/layout/$$cell.log >&2; echo "make: Magic wrote no $(BUILD)/layout/$$cell.gds" >&2; exit 1; }; \
	done

layout: gds
	@command -v signoff >/dev/null 2>&1 || { echo "make: signoff is not installed, its extraction is needed" >&2; exit 1; }
	@mkdir -p $(BUILD)/reduced
	@for cell in $(LAYOUT_CELLS); do \
		rm -f $(BUILD)/extracted/$$cell.spice $(BUILD)/reduced/$$cell.spice; \
		echo "signoff extract signoff/$$cell.toml $$cell"; \
		signoff extract signoff/$$cell.toml $$cell > $(BUILD)/layout/$$cell.extract.log 2>&1 \
			|| { cat $(BUILD)/layout/$$cell.extract.log >&2; exit 1; }; \
		$(PYTHON) -m chemcap.reduce $(BUILD)/extracted/$$cell.spice $(BUILD)/reduced/$$cell.spice || exit 1; \
	done

# The channel benches simulate the drawn cells' extractions, so they need the GDS and
# the netlist with merged fingers.
layout-built:
	@for cell in $(LAYOUT_CELLS); do for file in $(BUILD)/layout/$$cell.gds $(BUILD)/reduced/$$cell.spice; do \
		test -s $$file || { echo "make: $$file is missing, run make layout first" >&2; exit 1; }; done; done

layout-png: $(LAYOUT_GDS)
	$(PYTHON_KLAYOUT) layout/ota_png.py $(LAYOUT_GDS) $(LAYOUT_PNG)

$(LAYOUT_GDS):
	@$(MAKE) --no-print-directory layout

# Whole sign-off of every configuration in signoff/, as CI runs it. Only a last line
# of SIGNOFF PASS is signed off; OPEN means that all that failed is pending.
SIGNOFF_CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: rtl layout
	@command -v signoff >/dev/null 2>&1 || { echo "make: signoff is not installed" >&2; exit 1; }
	@status=0; for config in $(SIGNOFF_CONFIGS); do \
		echo "== signoff run $$config"; signoff run $$config || status=1; done; exit $$status

# Model records (transfer, PSRR, noise budget, parameters) at each sign-off corner,
# all corners in one signoff sim. The target fails if a corner left no records.
RECORDS = $(BUILD)/records
RECORD_CORNERS = tt slow_cold fast_hot
RECORD_JOBS ?= 3
comma = ,
empty =
space = $(empty) $(empty)

records: rtl $(LAYOUT_GDS)
	@command -v signoff >/dev/null 2>&1 || { echo "make: signoff is not installed" >&2; exit 1; }
	@rm -rf $(RECORDS)
	@mkdir -p $(RECORDS)
	@signoff sim $(CONFIG) model --corner $(subst $(space),$(comma),$(RECORD_CORNERS)) -j $(RECORD_JOBS) \
		--out $(RECORDS)/sim > $(RECORDS)/sim.log 2>&1; \
	grep -E '^model |^row ' $(RECORDS)/sim.log || true
	@missing=""; for corner in $(RECORD_CORNERS); do \
		if [ -d $(RECORDS)/sim/spec/model/$$corner/records ]; then \
			mkdir -p $(RECORDS)/$$corner && cp $(RECORDS)/sim/spec/model/$$corner/records/* $(RECORDS)/$$corner/; fi; \
		for name in transfer psrr noise_budget parameters; do \
			test -s $(RECORDS)/$$corner/$$name.csv || missing="$$missing $$corner/$$name.csv"; done; done; \
	if [ -n "$$missing" ]; then echo "make: records missing:$$missing, see $(RECORDS)/sim.log" >&2; exit 1; fi

# Crossings of the corners, outside CI: each block's shortest bench once per case,
# the wake bench in every case, and the channel's psrr and steps with fast devices
# at 85 C and VDDA 1.08 V, one run each (--samples 0). Every case runs; the target
# fails at the end if any case missed a row or did not run. Logs in build/crossings/.
CROSSED = crossings/chemcap_crossed.toml
CROSSING_JOBS ?= 2
BLOCK_BENCHES = startup ota_ol stability noise
LOGIC_BENCHES = phasegen_tr tnh_tr
CHANNEL_BENCHES = psrr steps wake
crossing = mkdir -p $(BUILD)/crossings; \
	echo "== $(1): $(2)"; \
	if signoff sim $(2) -j $(CROSSING_JOBS) --out $(BUILD)/crossings/$(1) > $(BUILD)/crossings/$(1).log 2>&1; \
	then echo "$(1): done"; else echo "$(1): FAILED" >> $(BUILD)/crossings/failed; echo "$(1): FAILED"; fi; \
	grep -E '^row |^[a-z_]+ [a-z_0-9]+.*: ' $(BUILD)/crossings/$(1).log || true

crossings: rtl layout
	@command -v signoff >/dev/null 2>&1 || { echo "make: signoff is not installed" >&2; exit 1; }
	@rm -rf $(BUILD)/crossings
	@$(call crossing,slow_cold,$(CONFIG) $(BLOCK_BENCHES) $(LOGIC_BENCHES) --corner slow_cold)
	@$(call crossing,fast_hot_1v08,$(CONFIG) $(BLOCK_BENCHES) $(CHANNEL_BENCHES) --corner fast_hot --at vdd=1.08 --samples 0)
	@$(call crossing,fast_hot_1v08_vddd_1v08,$(CONFIG) $(LOGIC_BENCHES) wake --corner fast_hot --at vdd=1.08 --at vddd=1.08)
	@$(call crossing,ss_bcs,$(CROSSED) $(BLOCK_BENCHES) $(LOGIC_BENCHES) wake --corner ss_bcs)
	@$(call crossing,ff_wcs,$(CROSSED) $(BLOCK_BENCHES) $(LOGIC_BENCHES) wake --corner ff_wcs)
	@$(call crossing,fast_hot_vdda_1v08_vddd_1v32,$(CONFIG) phasegen_tr wake --corner fast_hot --at vdd=1.08 --at vddd=1.32)
	@$(call crossing,fast_hot_vdda_1v32_vddd_1v08,$(CONFIG) phasegen_tr wake --corner fast_hot --at vdd=1.32 --at vddd=1.08)
	@$(call crossing,slow_cold_vdda_1v08_vddd_1v32,$(CONFIG) phasegen_tr wake --corner slow_cold --at vdd=1.08 --at vddd=1.32)
	@$(call crossing,slow_cold_vdda_1v32_vddd_1v08,$(CONFIG) phasegen_tr wake --corner slow_cold --at vdd=1.32 --at vddd=1.08)
	@if [ -f $(BUILD)/crossings/failed ]; then echo "make: crossings that failed:" >&2; cat $(BUILD)/crossings/failed >&2; exit 1; fi

clean:
	rm -rf $(BUILD)

# Anything else is a mistake, not a file to make
Makefile: ;

.DEFAULT:
	@echo "make: no target or file '$@' (targets: $(TARGETS))" >&2; exit 1
