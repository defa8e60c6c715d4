SHELL := /bin/bash
XSCHEM ?= xschem
PYTHON ?= python3
LEAVES := ikalna_pair ikalna_bias ikalna_att ikalna_det ikalna_cmp
NETLISTS := $(LEAVES:%=build/sch/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(basename $(notdir $(wildcard layout/*.tcl)))
GDS := $(LAYOUTS:%=build/gds/%.gds)

.PHONY: all netlist layout rtl test unit logic signoff check demo sweep extra-decks pd-abort stress det-mismatch sequence-mismatch crossings plots datasheet flow clean

all: netlist rtl layout

netlist: $(NETLISTS)

# xschem needs its own folder under HOME, and memory undo when several runs start together
build/sch/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p build/sch $(HOME)/.xschem
	$(XSCHEM) -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory' -o build/sch $<
	@test -s $@ || { echo "xschem wrote no netlist for $*" >&2; exit 1; }

# each script draws its cell in build/gds, where magic also leaves the kit devices' cells
layout: $(GDS)

build/gds/%.gds: layout/%.tcl
	@mkdir -p build/gds
	cd build/gds && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl > $*.log 2>&1 < /dev/null \
	  || { tail -20 $*.log >&2; exit 1; }
	@test -s $@ || { echo "magic wrote no $@ (see build/gds/$*.log)" >&2; exit 1; }

# the curves and tables come from the files of a sign-off run, by default the last one here
SPEC ?= build/signoff/ikalna/spec
RUN ?= the last signoff run here

# top views of the drawn cells with the klayout module, then the curves
plots: layout
	$(or $(PYTHON_EXE),/opt/eda/bin/python) tools/plot_layout.py $(LAYOUTS)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) tools/plot_curves.py $(SPEC)

datasheet:
	$(PYTHON) tools/datasheet_tables.py $(SPEC) "$(RUN)" > doc/datasheet_tables.rst

# the co-simulation image holds the rtl alone, since the icarus shim binds the first top module
rtl: build/seq/ikalna_seq.vvp

build/seq/ikalna_seq.vvp: rtl/ikalna_seq.sv
	@mkdir -p build/seq
	iverilog -g2012 -Wall -o $@ $<

# tb/logic.sh exits 0 on failed checks, since sign-off judges its figures, so make reads them here
logic:
	@mkdir -p build/logic
	@set -o pipefail; bash tb/logic.sh | tee build/logic/stdout.txt
	@grep -qx 'failures = 0' build/logic/stdout.txt && grep -qx 'unknown_outputs = 0' build/logic/stdout.txt \
	  || { echo "logic: failed checks or unknown outputs (build/logic)" >&2; exit 1; }
	TMPDIR=/tmp yosys -q -p 'read_slang rtl/ikalna_seq.sv; synth -top ikalna_seq; check -assert'

unit:
	$(PYTHON) -m pytest -q tests

test: all unit logic

# sign-off on every configuration; OPEN exits 0, FAIL and ERROR stop the run. The drawn cells'
# configurations are short and run beside the whole circuit's, each into its own log
signoff: all
	@mkdir -p build/logs
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  { signoff run $$config > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.rc; } & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; cat build/logs/$$name.log; \
	  [ "$$(cat build/logs/$$name.rc)" = 0 ] || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	$(PYTHON) tools/bench_times.py $(CONFIGS) || status=1; \
	exit $$status

# the unit tests take one core for about two minutes, so they run beside the sign-off
check: all logic
	@mkdir -p build/logs
	@{ $(MAKE) --no-print-directory unit > build/logs/unit.log 2>&1; echo $$? > build/logs/unit.rc; } & \
	status=0; $(MAKE) --no-print-directory signoff || status=$$?; wait; \
	echo "== unit tests"; cat build/logs/unit.log; \
	[ "$$(cat build/logs/unit.rc)" = 0 ] && [ $$status = 0 ]

# sizing sweep around the chosen point, not in CI
sweep:
	$(PYTHON) sweep/lna_sweep.py --corners tt,ss_hot \
	  --grid w1=120,150,180 --grid cex=350e-15,450e-15,550e-15 --grid lg=5e-9,6e-9,7e-9 \
	  --grid ls=0.6e-9,0.8e-9,1.0e-9 > sweep/results.txt
	@echo "wrote sweep/results.txt"

# runs outside ci, recorded in doc/runs with the command that made them; their decks are
# derived from the benches by runs/derive.py
extra-decks: all
	$(PYTHON) runs/derive.py

pd-abort: extra-decks
	@mkdir -p doc/runs
	@set -o pipefail; { echo "# made by: make pd-abort (signoff sim runs/extra.toml pd_abort --corner tt)"; \
	  signoff sim runs/extra.toml pd_abort --corner tt -j 1 --out build/extra/pd_abort; } | tee doc/runs/pd_abort.txt

# the largest voltage across the pair's terminals against input power, extracted core at tt
stress: all
	@mkdir -p doc/runs
	@set -o pipefail; { echo "# made by: make stress (signoff sim runs/extra.toml stress --corner tt)"; \
	  signoff sim runs/extra.toml stress --corner tt -j 1 --out build/extra/stress; \
	  echo; echo "## worst terminal pair at each level (build/extra/stress/spec/stress/tt/command.log)"; \
	  grep '^#' build/extra/stress/spec/stress/tt/command.log; } | tee doc/runs/stress.txt

det-mismatch: extra-decks
	@mkdir -p doc/runs
	@set -o pipefail; { echo "# made by: make det-mismatch (signoff sim runs/extra.toml det_zero --corner tt --samples 30)"; \
	  signoff sim runs/extra.toml det_zero --corner tt --samples 30 -j 3 --out build/extra/det_zero; } | tee doc/runs/det_mismatch.txt

sequence-mismatch: all
	@mkdir -p doc/runs
	@set -o pipefail; { echo "# made by: make sequence-mismatch (signoff sim runs/extra.toml sequence --corner tt --samples 10)"; \
	  signoff sim runs/extra.toml sequence --corner tt --samples 10 -j 3 --out build/extra/sequence_mismatch; } \
	  | tee doc/runs/sequence_mismatch.txt

# every transistor bench once at each crossing of runs/crossings.toml, one sample, not in ci
CROSSINGS := ss_hot_lowrc,ff_cold_1v62_highrc,ff_hot_1v62,sf_cold,sf_hot,fs_cold,fs_hot
CROSSING_BENCHES := sparam noise power pdown att offset detector supply_ripple testgain sequence
crossings: all
	@mkdir -p doc/runs
	@set -o pipefail; { echo "# made by: make crossings (signoff sim runs/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) -j 5)"; \
	  signoff sim runs/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) -j 5 \
	    --out build/crossings || echo "signoff sim exited with status $$?"; \
	  echo; echo "## every row at every crossing (build/crossings/spec/values.csv)"; \
	  cat build/crossings/spec/values.csv; } | tee doc/runs/crossings.txt

# the main job: the whole circuit through its test sequence at typical, with S21 and NF
demo: all
	signoff sim signoff/ikalna.toml sequence sparam noise --corner tt -j 3 --out build/demo

# the sequencer through the stock OpenROAD flow in build/flow, and its routed top view
flow:
	bash flow/run.sh
	$(or $(PYTHON_EXE),/opt/eda/bin/python) tools/plot_flow.py build/flow/results/sky130hd/ikalna_seq/base/6_final.gds

clean:
	rm -rf build
