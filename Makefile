SHELL := /bin/bash

# gnuplot 6.0 crashes at start when HOME is set but empty
ifeq ($(strip $(HOME)),)
export HOME := $(CURDIR)/build/home
$(shell mkdir -p $(HOME))
endif

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM_HOME := $(CURDIR)/build/xschem-home
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(CELLS)))
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3
LAYOUTS := $(addprefix build/layout/,$(addsuffix .mag,$(basename $(notdir $(wildcard layout/ldd_*.tcl)))))

PLOTS := eyes modulation delay overshoot replica power

.PHONY: all tools netlists layout extract layout-png test check signoff pending eye cosim-png sweep crossed stimulus treg flow model-eyes plots $(addprefix plot-,$(PLOTS)) clean

all: netlists layout

# debian packages of the tcl scripts and the eye plot, installed where missing
tools:
	@missing=""; \
	command -v tclsh > /dev/null || missing="$$missing tcl8.6"; \
	command -v gnuplot > /dev/null || missing="$$missing gnuplot-nox"; \
	if [ -n "$$missing" ]; then \
	  echo "installing$$missing"; \
	  apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $$missing > /dev/null; \
	fi

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# magic writes each cell and the kit's device cells it places into build/layout
layout: $(LAYOUTS)

build/layout/%.mag: layout/%.tcl layout/shapes.tcl
	@mkdir -p build/layout
	@rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl < /dev/null > $*.log 2>&1; \
	  if grep -qi 'error' $*.log || [ ! -f $*.mag ]; then cat $*.log; rm -f $*.mag; exit 1; fi

build/layout/ldd_core.mag: build/layout/ldd_switch.mag build/layout/ldd_pulse.mag

# the core as signoff extracts it, each transistor's fingers merged so that
# the whole-circuit benches run at the schematic's speed
extract: build/extracted/ldd_core_merged.spice

build/extracted/ldd_core_merged.spice: build/layout/ldd_core.mag $(NETLISTS) spice/ldd_core.sp tools/merge_fingers.tcl
	signoff extract signoff/ldd_core.toml ldd_core
	tclsh tools/merge_fingers.tcl build/extracted/ldd_core.spice $@

# committed picture of the drawn core, from the GDS that the extraction writes
layout-png: extract
	$(PYTHON_EXE) tools/layout_png.py build/extracted/ldd_core.gds ldd_core doc/ldd_core.png 600

# committed, regenerated only on purpose
stimulus:
	tclsh benches/stimulus/generate.tcl

test: tools
	tclsh tests/all.tcl

signoff: netlists layout extract
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending"; cat signoff/pending

check: test
	@status=0; $(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; exit $$status

eye: tools netlists layout extract
	signoff sim signoff/ldd.toml prbs7 --corner tt
	tclsh tools/eye.tcl build/signoff/ldd.sim.prbs7/spec/prbs7/tt/die.txt build/eye_tt.png

# the test-register bench at tt and the committed picture of its run, drawn
# even when a row misses, though the target then fails
cosim-png: tools netlists layout extract
	@status=0; signoff sim signoff/ldd.toml cosim --corner tt || status=1; \
	tclsh tools/test_pins.tcl build/signoff/ldd.sim.cosim/spec/cosim/tt doc/test_pins.png "make cosim-png" || status=1; \
	exit $$status

# pulse codes of each process, chosen against all of its corners and
# crossings at once on a committed circuit: one edge each way at every code
# and corner, then prbs7 at each corner for the best candidates; rewrites
# the process's row of benches/pe_codes.csv and its record doc/sweeps/PROCESS.csv
SWEEP_CORNERS := tt ss_hot ss_cold ss_cold_1v98 ss_passives_low ff_cold ff_hot ff_hot_1v62 ff_passives_high
SWEEP_CANDIDATES := 3
sweep: tools netlists layout extract
	@git diff --quiet HEAD -- . ':!benches/pe_codes.csv' ':!doc/sweeps' \
	  || { echo "make sweep runs on a committed circuit; commit the changes first"; exit 1; }
	@set -e; rm -rf build/sweep; \
	for corner in $(SWEEP_CORNERS); do \
	  signoff sim benches/crossed.toml sweep_ring --corner $$corner -j 1; \
	done; \
	for process in tt ss ff; do \
	  tclsh tools/sweep_choose.tcl candidates $$process $(SWEEP_CANDIDATES) $$(printf '%s\n' $(SWEEP_CORNERS) | grep "^$$process"); \
	done; \
	signoff sim benches/crossed.toml sweep_prbs7 --corner $$(echo $(SWEEP_CORNERS) | tr ' ' ,) -j 2; \
	status=0; for process in tt ss ff; do \
	  tclsh tools/sweep_choose.tcl choose $$process $$(printf '%s\n' $(SWEEP_CORNERS) | grep "^$$process") || status=1; \
	done; exit $$status

# every bench with a row at every corner, at the four crossings of the
# specification's ranges and the process's codes, outside CI; the rows go to
# doc/crossed.txt, misses too. Mismatch samples are left out (--samples 0),
# since the mismatch rows are set at the typical corner.
CROSSED_CORNERS := ss_cold_1v98 ff_hot_1v62 ss_passives_low ff_passives_high
CROSSED_BENCHES := bias swing delay ring codestep prbs7 model
crossed: tools netlists layout extract
	@mkdir -p build/crossed; record=doc/crossed.txt; log=build/crossed/crossed.log; \
	signoff sim benches/crossed.toml $(CROSSED_BENCHES) --corner $$(echo $(CROSSED_CORNERS) | tr ' ' ,) \
	  --samples 0 -j 8 > $$log 2>&1; status=$$?; \
	{ echo "# rows of $(CROSSED_BENCHES) at $(CROSSED_CORNERS) (benches/crossed.toml), at each process's codes, on $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD || echo ' with uncommitted changes'); written by make crossed"; \
	  grep '^row ' $$log || echo "no rows printed"; \
	  [ $$status = 0 ] || echo "signoff sim exited with $$status (a missed row or a failed run), see $$log"; } > $$record; \
	cat $$record; exit $$status

# eyes of the real-number model: prbs7 at tt and prbs15 at its worst corner,
# into build/model; the model bench runs at every corner
MODEL_CORNERS := tt ss_hot ss_cold ff_cold ff_hot
model-eyes: tools netlists layout extract
	@rm -rf build/model; mkdir -p build/model; for corner in $(MODEL_CORNERS); do \
	  signoff sim signoff/ldd.toml model --corner $$corner > build/model/$$corner.log 2>&1 \
	    || echo "model at $$corner: signoff sim exited non-zero, see build/model/$$corner.log"; \
	  cp -r build/signoff/ldd.sim.model/spec/model/$$corner build/model/ || exit 1; \
	done; \
	tclsh tools/model_eyes.tcl build/model "make model-eyes on $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD || echo ' with uncommitted changes')"

# test register in Icarus, and through the stock OpenROAD flow into build/flow
treg: tools
	tclsh benches/treg.tcl

flow:
	bash flow/run.sh

# datasheet plots in doc/, each rerunning its own simulations through
# benches/datasheet.toml on three cores; make plots runs one plot at a time
# so that no more than three ngspice runs share the machine
plots: tools netlists layout extract
	@status=0; for plot in $(PLOTS); do \
	  echo "== make plot-$$plot"; \
	  TIMEFORMAT="plot-$$plot took %R s of wall time, %U s user and %S s system CPU"; \
	  time $(MAKE) --no-print-directory plot-$$plot || status=1; \
	done; exit $$status

$(addprefix plot-,$(PLOTS)): plot-%: tools netlists layout extract
	tclsh tools/datasheet.tcl $*

clean:
	rm -rf build
