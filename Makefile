PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/botladder.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIMDIR := build/signoff/botladder.sim.gain/spec/gain/tt

.PHONY: all test unit design logic logic-check layout extracted layout-png wire-loads wire-loads-check sim signoff pending crossings model-corners plots clean

all: design logic layout

design:
	$(PYTHON) -m design --json build/design/design.json

KIT_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog

logic:
	TMPDIR=/tmp yosys -q -p 'tcl rtl/synth.tcl build/logic'
	yosys -q -p 'tcl rtl/netlist_to_spice.tcl build/logic/bl_clkdiv_synth.v cells/bl_clkdiv.spice'
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s bl_clkdiv -o build/logic/bl_clkdiv.vvp \
	  $(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v build/logic/bl_clkdiv_synth.v

# the committed netlist must be the one the RTL gives today
logic-check: logic
	git diff --exit-code cells/bl_clkdiv.spice

# self-checking testbench and reset test, on the RTL and on the gate netlist
.PHONY: logic-bench
logic-bench:
	$(SIGNOFF) sim $(CONFIG) logic --corner tt

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# writes build/layout/bl_sec1.gds
layout:
	$(MAGIC) layout/bl_sec1.tcl </dev/null

# signoff's extraction of the drawn section (-D merged= leaves the project's netlist out, so that Magic
# extracts), then that netlist with its parallel fingers and unit capacitors merged, m=mult, which
# signoff/bl_sec1.toml and signoff/botladder.toml simulate
extracted: layout
	$(SIGNOFF) extract signoff/bl_sec1.toml bl_sec1 -D merged= --out build/layout/signoff_extract
	$(PYTHON) layout/merge_extracted.py build/extracted/bl_sec1.spice build/layout/bl_sec1_merged.spice

# the undrawn blocks' wire loads, from a capacitance-only extraction of the drawn section
wire-loads: layout
	CELL=bl_sec1 $(MAGIC) layout/extract.tcl </dev/null >build/layout/extract_bl_sec1.log
	$(PYTHON) cells/wire_loads.py build/layout/bl_sec1_extracted.spice

# the committed wire loads must be the ones the drawn section gives today
wire-loads-check: wire-loads
	git diff --exit-code cells/bl_term.spice cells/bl_sec2.spice cells/bl_sec3.spice

layout-png: layout
	$(PYTHON) layout/snapshot.py build/layout/bl_sec1.gds doc/bl_sec1_layout.png --width 800

unit:
	$(PYTHON) -m pytest -q tests

# every configuration runs even when one fails, and each prints its own time
signoff: logic layout extracted
	@status=0; for config in $(CONFIGS); do \
	  begin=$$(date +%s); \
	  $(SIGNOFF) run $$config -v || status=1; \
	  echo "$$config: $$(( $$(date +%s) - begin )) s"; \
	done; exit $$status

pending:
	@echo "signoff/pending:"
	@if [ -s signoff/pending ]; then cat signoff/pending; else echo "  no open row"; fi

test: design logic-check layout wire-loads-check unit signoff pending

# DIVIDER FLOW
# bl_clkdiv through OpenROAD-flow-scripts, then its timing at both corners and its routing checks (build/flow)
.PHONY: flow
flow:
	$(PYTHON) benches/flow.py

sim: logic layout extracted
	$(SIGNOFF) sim $(CONFIG) gain --corner tt --samples 0
	$(PYTHON) benches/plot_gain.py $(SIMDIR)/gain.txt build/sim/gain_tt.png

# outside CI: the shortest bench of each block at the crossings of the ranges (doc/crossings.md)
crossings: logic extracted
	-$(SIGNOFF) run crossings/crossing_blocks.toml -v | tee build/crossing_blocks.txt
	-$(SIGNOFF) run crossings/crossing_thd.toml -v | tee build/crossing_thd.txt
	-$(SIGNOFF) run crossings/overload.toml -v | tee build/overload.txt
	-$(SIGNOFF) run crossings/thd_edge.toml -v | tee build/thd_edge.txt
	-$(SIGNOFF) run crossings/ota_margin.toml -v | tee build/ota_margin.txt

# outside CI: the error model at every corner, for its corner spread; each corner's report is kept
model-corners: logic layout extracted
	@mkdir -p build/model_corners
	@for corner in tt ss_hot ss_cold ff_cold; do \
	  $(SIGNOFF) sim $(CONFIG) model --corner $$corner || exit 1; \
	  cp build/signoff/botladder.sim.model/spec/model/$$corner/command.log build/model_corners/$$corner.log; \
	done

# the datasheet's plots, from the run that make signoff leaves in build/signoff/botladder
plots:
	$(PYTHON) benches/plots.py build/signoff/botladder doc

clean:
	rm -rf build
