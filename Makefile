# SUBCIA build. Leaf cells are xschem schematics netlisted here; levels above are hand-written SPICE.
# Every target builds from source into build/ (never committed).
#
#   make setup     installs what is missing on a fresh machine (both commands below run it first)
#   make typical   the main job: the whole amplifier at tt, every bench once, in parallel (JOBS=N,
#                  default every core), ending with one table of rows and limits
#   make crossings each block's shortest bench at the three crossings (outside CI; doc/crossings.md)
#   make test      netlists, the layout, the measurement code's tests, and one short whole-circuit bench
#   make layout    the pre-amplifier's layout (Magic, layout/preamp.tcl) and its LVS schematic
#   make layout-png  the layout's picture for the README (doc/preamp_layout.png)
#   make datasheet-plots  the datasheet's plots from a whole sign-off run's folders (doc/plots/)
#   make area        each block's device area, footprint and estimated drawn area
#   make bypass      design-review run (R7)
#   make cmrr-terms  the cmrr bench on the schematic with the X and Z copies' Vds margins (outside CI)
#   make cmrr-schematic  the cmrr rows' 120 runs on the schematic (outside CI)
#   make enlow       supply current and OUT with EN low at the three corners (datasheet)
#   make iref-absent the iref_absent rows' bench (R6) at the three corners
#   make logic     the settle logic's self-checking bench and reset test in Icarus (needs model/subcia.sv)
#   make flow      the settle logic through the stock OpenROAD flow, slow and fast corners (~1 min)
#   make flow-png  the routed settle logic's picture (doc/ctrl_layout.png)
#   make logic-gates  the self-checking bench with the routed netlist in place of the RTL (outside CI)

#   make model       the real-number model at tt: its block benches, the model against the transistors'
#                    1 kHz gain, and the 60 s ECG-like record with 50 Hz common mode
#   make model-plots the model's datasheet curves (doc/model_*.png) from make model's runs

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS    := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/cells/%.spice)
CTRL_SO  := build/ctrl/subcia_ctrl_cosim.so
CONFIG   := signoff/subcia.toml
SIM      := signoff sim $(CONFIG)
TT_BENCHES := ac outdc noise idd servo_pm xloop_pm startup cmrr func settle model model_ecg logic flow

.PHONY: all setup netlist layout layout-png datasheet-plots area test unit typical crossings bypass enlow iref-absent cmrr-terms cmrr-schematic logic flow flow-png logic-gates model model-plots clean
all: netlist layout

netlist: $(NETLISTS) $(CTRL_SO)

# The settle logic as ngspice runs it beside the transistors (netlist/ctrl.spice): ngspice's vlnggen
# script has Verilator compile rtl/subcia_ctrl.sv under netlist/subcia_ctrl_cosim.v (one input and one
# output vector) into the shared object that d_cosim loads ($ROOT/build/ctrl/subcia_ctrl_cosim.so).
# Registers start at 0 (--x-initial 0) but for the wrapper's start state. vlnggen exits 0 on a failed
# build: the object's presence is the check.
VLNGGEN := $(dir $(shell command -v ngspice))../share/ngspice/scripts/vlnggen
$(CTRL_SO): rtl/subcia_ctrl.sv netlist/subcia_ctrl_cosim.v
	@rm -rf build/ctrl; mkdir -p build/ctrl
	cd build/ctrl && ngspice -b -- $(VLNGGEN) --top-module subcia_ctrl_cosim -Wall --x-initial 0 --x-assign 0 \
	  $(abspath rtl/subcia_ctrl.sv) $(abspath netlist/subcia_ctrl_cosim.v) >vlnggen.log 2>&1 || true
	@test -s $@ || { tail -30 build/ctrl/vlnggen.log; echo "$@ was not built (build/ctrl/vlnggen.log)"; exit 1; }

# xschem writes build/cells/NAME.spice with the cell as a .subckt (top_is_subckt).
# An empty HOME has no ~/.xschem, which makes xschem exit 1 without a netlist: make it first.
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/cells $< >build/cells/$*.log 2>&1 || { cat build/cells/$*.log; exit 1; }
	@grep -q '^\.subckt $* ' $@ && grep -q '^\.ends' $@ || { echo "netlist of $* is incomplete"; exit 1; }

# The pre-amplifier's layout, drawn by Magic from layout/preamp.tcl (GDS and device cells in
# build/layout), and the schematic that LVS compares it with: preamp_core with the cells below it.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: build/layout/preamp_core.gds build/layout/preamp_core.spice

build/layout/preamp_core.gds: layout/preamp.tcl layout/draw.tcl build/cells/ddcc.spice
	@rm -rf build/layout; mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/preamp.tcl >build/layout.log 2>&1 || { tail -20 build/layout.log; exit 1; }
	@grep -q '^preamp_core: ' build/layout.log && test -s $@ || { tail -20 build/layout.log; exit 1; }

build/layout/preamp_core.spice: netlist/preamp.spice netlist/runit.spice build/cells/ddcc.spice build/layout/preamp_core.gds
	{ echo "* preamp_core for LVS, generated by make from build/cells/ddcc.spice, netlist/runit.spice"; \
	  echo "* and netlist/preamp.spice (whose .include lines it drops)"; \
	  cat build/cells/ddcc.spice netlist/runit.spice; sed '/^\.include/d' netlist/preamp.spice; } >$@

layout-png: layout
	$(PYTHON_EXE) layout/plot.py build/layout/preamp_core.gds doc/preamp_layout.png

# The datasheet's plots (doc/plots/) from the run folders of a whole sign-off run; RUN names that
# run in each plot's footnote. Default: the run that `signoff run signoff/subcia.toml` leaves.
SPECDIR ?= build/signoff/subcia/spec
RUN ?= signoff run signoff/subcia.toml
datasheet-plots: setup
	python3 benches/report/datasheet_plots.py $(SPECDIR) doc/plots --run "$(RUN)"

# Each block's device area and footprint from the netlists, with the drawn pre-amplifier's area
# (PREAMP_UM2, from signoff's preamp_core.area_um2) setting the estimate of the others; the settle
# logic's area is its standard cells' from its flow (CTRL_UM2, make flow's doc/ctrl.md figure).
PREAMP_UM2 ?= 90468
CTRL_UM2 ?= 986
area: netlist
	python3 benches/report/area.py subcia_core build/cells/*.spice netlist/runit.spice netlist/preamp.spice \
	  netlist/ctrl.spice netlist/subcia.spice --drawn xpre=$(PREAMP_UM2) --given xctrl=$(CTRL_UM2)

# The measurement code's own tests, then the servo loop at tt on the transistors (a short bench
# that exercises every cell and the top level).
# Packages and tools on a fresh machine (.ci/setup): installs what is missing, fails on a missing tool.
setup:
	.ci/setup

test: setup netlist layout unit
	$(SIM) servo_pm --corner tt --schematic | tee build/test_servo_pm.log
	@grep -q 'pm_deg=' build/test_servo_pm.log

unit:
	python3 -m unittest discover -s tests -p 'test_*.py' -v

# The whole amplifier at typical, every bench once (mismatch rows at their nominal sample only):
# one signoff sim call runs the benches in parallel, JOBS at a time (one ngspice thread each), and
# leaves spec/table.md and spec/values.csv, from which benches/report/spec_table.py prints one table
# of every row against its limit with signoff's verdicts. Fails when a row is missed and not pending,
# or not measured.
JOBS ?= $(shell nproc)
typical: setup netlist
	@rm -rf build/typical build/typical.log
	@$(SIM) $(TT_BENCHES) --corner tt --samples 0 --at vcm=0.5 -j $(JOBS) --out build/typical >build/typical.log 2>&1; \
	  cat build/typical.log; echo; \
	  python3 benches/report/spec_table.py build/typical/spec --config $(CONFIG) --pending signoff/pending

# Outside CI: each block's shortest bench once at the crossings of benches/blocks/crossings.toml (tt
# for reference), one signoff sim call a corner; benches/report/crossings_table.py then writes
# doc/crossings.md from the runs. Fails when a block stops working or misses a budget there.
CROSS_CONFIG  := benches/blocks/crossings.toml
CROSS_BENCHES := ddcc_noise ddcc_dc ddcc4_loop servo_leak servo_dc bias_dc refdiv_dc shortlogic_tt
CROSS_CORNERS := tt ss_cold_rclow ff_hot_lv_rchigh ff_hot_rchigh
crossings: setup netlist
	@rm -rf build/crossings; mkdir -p build/crossings
	@for c in $(CROSS_CORNERS); do \
	  signoff sim $(CROSS_CONFIG) $(CROSS_BENCHES) --corner $$c --schematic -j $(JOBS) --out build/crossings/$$c >build/crossings/$$c.log 2>&1; \
	  cat build/crossings/$$c.log; \
	done
	python3 benches/report/crossings_table.py build/crossings --config $(CROSS_CONFIG) --out doc/crossings.md

# Design review R7 at typical (not a row: its figures go in doc/design_review.rst); R6, IREF absent,
# is the project's rows iref_absent and iref_absent_peak, run here at the three corners.
bypass: netlist
	$(SIM) bypass --corner tt | tee build/bypass.log

# The cmrr rows on the schematic (the sign-off runs them with the pre-amplifier extracted): the same
# 120 runs at the three corners, 20 fixed-seed samples, both vcm ends; spec_table.py prints the rows.
cmrr-schematic: netlist
	@rm -rf build/cmrr_schematic
	$(SIM) cmrr --schematic --corner tt,ss_cold,ff_hot --samples 20 --at vcm=0.3,0.7 \
	  -j $(JOBS) --out build/cmrr_schematic | tee build/cmrr_schematic.log
	python3 benches/report/spec_table.py build/cmrr_schematic/spec --config $(CONFIG) --pending signoff/pending

# The cmrr rows' bench on the schematic with probe=1: beside each CMRR and its terms, vds_margin_mv
# (the extracted pre-amplifier's devices carry other names, so the sign-off's runs print no margin).
# 120 runs; the figures go in doc/failures.md (first-cut servo: with the split-output servo the
# power-up stops on the schematic, as in cmrr-schematic).
cmrr-terms: netlist layout
	$(SIM) cmrr --schematic --corner tt,ss_cold,ff_hot --samples 20 --at vcm=0.3,0.7 --at probe=1 \
	  -j $$(nproc) --out build/cmrr_terms | tee build/cmrr_terms.log

# The amplifier off (EN low) at the three corners: supply current and OUT's state, for the datasheet.
enlow: netlist
	@for c in tt ss_cold ff_hot; do $(SIM) enlow --corner $$c; done | tee build/enlow.log

iref-absent: netlist
	@for c in tt ss_cold ff_hot; do $(SIM) iref_absent --corner $$c; done | tee build/iref_absent.log

# The settle logic (rtl/subcia_ctrl.sv): benches/logic/ around the model, and flow/ctrl/ through
# OpenROAD-flow-scripts ($$FLOW_HOME) in build/flow/ctrl; the same commands as the logic and flow benches.
logic:
	python3 benches/logic/run_logic.py --work build/logic

flow:
	flow/ctrl/run.sh build/flow/ctrl

# The self-checking bench on the routed netlist (the kit's functional cell models, unit delays).
logic-gates: flow
	python3 benches/logic/run_logic.py --gates build/flow/ctrl/results/sky130hd/subcia_ctrl/base/6_final.v \
	  --work build/logic_gates

flow-png: flow
	$(PYTHON_EXE) -c "import sys; sys.path.insert(0, 'layout'); import plot; \
	  plot.main('build/flow/ctrl/results/sky130hd/subcia_ctrl/base/6_final.gds', 'doc/ctrl_layout.png', 600)"

# The real-number model (model/subcia.sv) at tt: the command benches model and model_ecg
# (benches/model/model_bench.py), one after the other (each runs two ngspice processes at a time).
model: setup netlist layout
	@rm -rf build/model
	$(SIM) model model_ecg --corner tt -j 1 --out build/model | tee build/model.log
	@grep -q 'row model_gain, met' build/model.log && grep -q 'row model_ecg_length, met' build/model.log && \
	  grep -q 'row model_ecg_hum, met' build/model.log

# The model's datasheet curves from make model's runs (its tt parameters and the ECG record):
# benches/model/model_plots.py; matplotlib comes from the set-up.
model-plots: model
	@python3 -c 'import matplotlib' 2>/dev/null || python3 -m pip install -q matplotlib
	python3 benches/model/model_plots.py build/model/spec doc

clean:
	rm -rf build
