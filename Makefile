SHELL := /bin/bash
XSCHEM ?= xschem
LEAVES := ikalna_pair ikalna_bias ikalna_att ikalna_det ikalna_cmp
NETLISTS := $(LEAVES:%=build/sch/%.spice)

.PHONY: all netlist clean

all: netlist

netlist: $(NETLISTS)

# xschem needs its own folder under HOME, and memory undo, when runs start together
build/sch/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p build/sch $(HOME)/.xschem
	$(XSCHEM) -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory' -o build/sch $<
	@test -s $@ || { echo "xschem wrote no netlist for $*" >&2; exit 1; }

clean:
	rm -rf build
