# hacvar: netlists, sizing, benches and sign-off.
#   make               netlist, size, every bench at tt, then the table of results
#   make test          make size, the drawn core and its extraction, the model, the tests, then signoff run of every configuration
#   make sparams CORNER=slow   one bench at one corner (tt, slow, cold, fast; default tt)
#   make layout extract   Magic draws lna_core and esd_clamp; their extracted netlists
#   make crossings     outside CI: the shortest benches at the crossings of the ranges
#   make model         OpenVAF compiles model/hacvar.va; make model-check CORNER=slow fits and checks it
#   make logic         the gain controller around the model, from rtl/gain_ctrl.sv
#   make linearity     outside CI: IIP3 and P1dB from 20 to 28 GHz on the model at tt, slow and fast
#   make model-wideband   outside CI: the model fitted at tt against the transistors from 1 to 60 GHz
#   make logic         the gain controller's benches in Icarus: its reset test
#   make flow          the stock OpenROAD flow on gain_ctrl, then OpenSTA at slow and fast; make flow-plot draws the routed block

SHELL := /bin/bash
PYTHON ?= python3
CONFIG := signoff/hacvar.toml
CORNERS := tt slow cold fast
CORNER ?= tt
SAMPLES ?= 0
CELLS := lna_core esd_clamp
XSCHEMRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/netlist/%.spice) $(CELLS:%=build/netlist/lvs/%.spice)
SIM = signoff sim $(CONFIG)

ifeq ($(strip $(PDK_ROOT)),)
$(error PDK_ROOT is not set: point it at the folder that holds ihp-sg13g2)
else ifeq ($(wildcard $(PDK_ROOT)/ihp-sg13g2/.),)
$(error PDK_ROOT is $(PDK_ROOT), which does not hold ihp-sg13g2)
endif
ifeq ($(filter $(CORNER),$(CORNERS)),)
$(error unknown CORNER '$(CORNER)': use one of $(CORNERS))
endif

.PHONY: all netlist size sparams noise esd-pulse esd-margin power gainstep gainstep_ac penalty ring core crossings benches table plots test clean

all: netlist size extract benches table

netlist: $(NETLISTS)

# the simulation netlist keeps the wire loads; the LVS netlist leaves out every instance marked lvs_ignore
build/netlist/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/netlist $<
	@test -s $@ || { echo "make: xschem wrote no $@" >&2; exit 1; }

build/netlist/lvs/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/netlist/lvs $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set lvs_ignore 1' -o build/netlist/lvs $<
	@test -s $@ || { echo "make: xschem wrote no $@" >&2; exit 1; }

size: netlist
	$(PYTHON) -m hacvar.size

# every macro bench simulates lna_core from its extraction, so each builds it first
sparams noise power gainstep gainstep_ac: netlist extract
	$(SIM) $@ --corner $(CORNER) --samples $(SAMPLES)

esd-pulse: netlist extract
	$(SIM) esd_ns --corner $(CORNER)
	$(SIM) esd_ps --corner $(CORNER)

penalty: netlist extract
	$(SIM) esd_penalty --corner tt

ring: netlist extract
	$(SIM) ring --corner $(CORNER) --samples $(SAMPLES)

core: netlist extract
	signoff sim signoff/lna_core.toml core --corner $(CORNER) --samples $(SAMPLES)

# outside CI: the lna's and the clamp's shortest benches at the crossings of the ranges (hacvar.crossings)
crossings: netlist extract
	$(PYTHON) -m hacvar.crossings
	$(PYTHON) -m hacvar.crossings --extracted build/extracted/lna_core_project.spice --clamp-extracted build/extracted/esd_clamp_project.spice --ground

benches: netlist extract
	@for b in sparams noise power gainstep esd_ns esd_ps ring esd_penalty; do \
	  $(SIM) $$b --corner tt --samples 0 || exit 1; done

# outside CI: the pulse benches from 0.5 to 4 A at every corner, and the highest current that each limit holds
esd-margin: netlist extract
	$(PYTHON) -m hacvar.esdmargin

# one header, then each bench's rows (each signoff sim writes its own table.md)
table:
	@set -- build/signoff/hacvar.sim.*/spec/table.md; [ -e "$$1" ] || { echo "make: no bench has run yet" >&2; exit 1; }; \
	  head -n 2 "$$1"; for f in "$$@"; do tail -n +3 "$$f"; done

# the datasheet's plots: sparams, noise and gainstep at every corner, the ESD pulses and the gain_ctrl bench at tt, each run in its own folder
plots: netlist extract
	@for b in sparams noise gainstep; do for c in $(CORNERS); do \
	  $(SIM) $$b --corner $$c --samples 0 --out build/plots/$$b.$$c >/dev/null || exit 1; done; done
	@for b in esd_ns esd_ps gain_ctrl; do $(SIM) $$b --corner tt --out build/plots/$$b.tt >/dev/null || exit 1; done
	$(PYTHON) -m hacvar.plots

# every configuration is run, and the first failure sets the exit status
test: netlist size extract model lef
	$(PYTHON) -m pytest -q tests; rc=$$?; [ $$rc -eq 0 ] || exit $$rc
	status=0; for config in signoff/lna_core.toml signoff/esd_clamp.toml $(CONFIG); do signoff run $$config || status=1; done; exit $$status

clean:
	rm -rf build

# The drawn cells: Magic draws lna_core (layout/lna_core.tcl, which runs layout/npn_cells.py,
# layout/mos_cells.py and layout/finish_gds.py), then esd_clamp (layout/esd_clamp.tcl); then the core's
# project extraction, which signoff extract checks and copies to build/extracted/lna_core.spice, and the
# clamp's extraction by signoff (build/extracted/esd_clamp.spice). LVS_NETLIST is the core's LVS netlist (no wire loads).
PYTHON_EXE ?= $(PYTHON)
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LVS_NETLIST := build/netlist/lvs/lna_core.spice

.PHONY: layout extract layout-plot lef model model-check model-wideband linearity logic

# The Verilog-A model: compiled by OpenVAF; the model bench fits it to the transistors at one corner
model: build/model/hacvar.osdi

build/model/hacvar.osdi: model/hacvar.va
	@mkdir -p build/model
	openvaf $< -o $@

model-check: netlist extract model
	$(SIM) model --corner $(CORNER)

# The gain controller's benches, judged once at tt: its reset test in Icarus, and its bench around the
# model fitted at tt (the RTL in Icarus through d_cosim), which needs the netlists and the model; and the
# RTL at its own parameters for the gainstep bench's d_cosim. Icarus's default time unit of 1 s would
# never let d_cosim's inputs through, hence the timescale.
LOGIC_BENCHES := reset gain_ctrl

.PHONY: logic logic-rtl
logic: netlist extract model
	@for b in $(LOGIC_BENCHES); do $(SIM) $$b --corner tt || exit 1; done

logic-rtl: build/logic/gain_ctrl.vvp

build/logic/gain_ctrl.vvp: rtl/gain_ctrl.sv
	@mkdir -p build/logic
	printf '+timescale+1ps/1ps\n%s\n' $< >build/logic/gain_ctrl.cmd
	iverilog -g2012 -s gain_ctrl -o $@ -c build/logic/gain_ctrl.cmd

gainstep plots benches test: build/logic/gain_ctrl.vvp

# outside CI: the model bench at tt, slow and fast, then the model's IIP3 and P1dB across the band (hacvar.linearity)
linearity: netlist extract model
	@for c in tt slow fast; do $(SIM) model --corner $$c --out build/linearity/fit.$$c >/dev/null || exit 1; done
	$(PYTHON) -m hacvar.linearity

# outside CI: the model fitted at tt against the transistors from 1 to 60 GHz (hacvar.wideband)
model-wideband: netlist extract model
	$(SIM) model --corner tt --out build/wideband/fit.tt >/dev/null
	$(PYTHON) -m hacvar.wideband

layout:
	@mkdir -p build/layout
	@rm -f build/layout/lna_core.gds build/layout/esd_clamp.gds
	PYTHON_EXE=$(PYTHON_EXE) magic -dnull -noconsole -rcfile $(MAGICRC) layout/lna_core.tcl </dev/null >build/layout/magic.log 2>&1 \
	  || { tail -n 20 build/layout/magic.log >&2; echo "make: Magic failed; see build/layout/magic.log" >&2; exit 1; }
	@grep -E '^(lna_core|finish_gds):' build/layout/magic.log
	@test -s build/layout/lna_core.gds || { echo "make: Magic wrote no build/layout/lna_core.gds" >&2; exit 1; }
	PYTHON_EXE=$(PYTHON_EXE) magic -dnull -noconsole -rcfile $(MAGICRC) layout/esd_clamp.tcl </dev/null >build/layout/esd_clamp.log 2>&1 \
	  || { tail -n 20 build/layout/esd_clamp.log >&2; echo "make: Magic failed; see build/layout/esd_clamp.log" >&2; exit 1; }
	@grep -E '^(esd_clamp|finish_gds):' build/layout/esd_clamp.log
	@test -s build/layout/esd_clamp.gds || { echo "make: Magic wrote no build/layout/esd_clamp.gds" >&2; exit 1; }

# The clamp holds only devices that Magic extracts, so signoff's own extraction is its netlist; the macro
# takes it with its parallel fingers merged (layout/merge_parallel.py), which simulates the same a hundred times faster
extract: layout netlist
	@test -s $(LVS_NETLIST) || { echo "make: no LVS netlist $(LVS_NETLIST)" >&2; exit 1; }
	$(PYTHON_EXE) layout/extracted.py build/layout/lna_core.gds $(LVS_NETLIST) build/extracted/lna_core_project.spice
	signoff extract signoff/lna_core.toml lna_core
	signoff extract signoff/esd_clamp.toml esd_clamp
	$(PYTHON_EXE) layout/merge_parallel.py build/extracted/esd_clamp.spice build/extracted/esd_clamp_project.spice

layout-plot: layout
	$(PYTHON_EXE) layout/plot.py build/layout/lna_core.gds doc/lna_core_layout.png
	$(PYTHON_EXE) layout/plot.py build/layout/esd_clamp.gds doc/esd_clamp_layout.png 600

# LEF abstracts of the drawn cells for the level above (Magic reads each GDS back); not committed
LEF_CELLS := lna_core esd_clamp
LEF_PINS_lna_core := RFIN G E1 C2 RFOUT IREF B2R VDDL BSR GLO VDD VSS
LEF_PINS_esd_clamp := VDD VSS

lef: layout
	@mkdir -p build/lef
	@$(foreach cell,$(LEF_CELLS),rm -f build/lef/$(cell).lef; \
	  LEF_CELL=$(cell) LEF_PINS="$(LEF_PINS_$(cell))" LEF_BUILD=build magic -dnull -noconsole -rcfile $(MAGICRC) \
	    layout/lef.tcl </dev/null >build/lef/$(cell).log 2>&1; grep '^lef:' build/lef/$(cell).log; \
	  test -s build/lef/$(cell).lef || { echo "make: Magic wrote no build/lef/$(cell).lef; see build/lef/$(cell).log" >&2; exit 1; };)

# The gain controller through the stock OpenROAD flow (hacvar.flow, FLOW_HOME), then OpenSTA at slow and fast.
# The whole run stays under build/flow; only the routed block's picture is committed.
FLOW_RESULTS := build/flow/spec/flow/tt/orfs/results/ihp-sg13g2/gain_ctrl/base

.PHONY: flow flow-plot

flow:
	$(SIM) flow --corner tt --out build/flow

flow-plot: flow
	$(PYTHON_EXE) layout/plot.py $(FLOW_RESULTS)/6_final.gds doc/gain_ctrl_routed.png 640
