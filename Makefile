# SUBCIA build. Leaf cells are xschem schematics netlisted here; levels above are hand-written SPICE.
# Every target builds from source into build/ (never committed).

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS    := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/cells/%.spice)

.PHONY: all netlist clean
all: netlist

netlist: $(NETLISTS)

# xschem writes build/cells/NAME.spice with the cell as a .subckt (top_is_subckt).
# An empty HOME has no ~/.xschem, which makes xschem exit 1 without a netlist: make it first.
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/cells $< >build/cells/$*.log 2>&1 || { cat build/cells/$*.log; exit 1; }
	@grep -q '^\.subckt $* ' $@ && grep -q '^\.ends' $@ || { echo "netlist of $* is incomplete"; exit 1; }

clean:
	rm -rf build
