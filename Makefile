# SUBCIA build. Leaf cells are xschem schematics netlisted here; levels above are hand-written SPICE.
# Every target builds from source into build/ (never committed).
#
#   make setup     installs what is missing on a fresh machine (both commands below run it first)
#   make typical   the main job: the whole amplifier on the schematic at tt, every bench once, in
#                  parallel (JOBS=N, default every core), ending with one table of rows and limits
#   make test      netlists, the measurement code's tests, and one short whole-circuit bench
#   make bypass, make iref-absent   design-review runs (R7, R6)

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS    := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/cells/%.spice)
CONFIG   := signoff/subcia.toml
SIM      := signoff sim $(CONFIG)
TT_BENCHES := ac outdc noise idd servo_pm xloop_pm startup cmrr func settle

.PHONY: all setup netlist test unit typical crossings bypass iref-absent clean
all: netlist

netlist: $(NETLISTS)

# xschem writes build/cells/NAME.spice with the cell as a .subckt (top_is_subckt).
# An empty HOME has no ~/.xschem, which makes xschem exit 1 without a netlist: make it first.
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/cells $< >build/cells/$*.log 2>&1 || { cat build/cells/$*.log; exit 1; }
	@grep -q '^\.subckt $* ' $@ && grep -q '^\.ends' $@ || { echo "netlist of $* is incomplete"; exit 1; }

# The measurement code's own tests, then the servo loop at tt on the transistors (a short bench
# that exercises every cell and the top level).
# Packages and tools on a fresh machine (.ci/setup): installs what is missing, fails on a missing tool.
setup:
	.ci/setup

test: setup netlist unit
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

# Design review R7 and R6 at typical (not rows: their figures go in doc/design_review.rst).
bypass: netlist
	$(SIM) bypass --corner tt | tee build/bypass.log

iref-absent: netlist
	@for c in tt ss_cold ff_hot; do $(SIM) iref_absent --corner $$c; done | tee build/iref_absent.log

clean:
	rm -rf build
