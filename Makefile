PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

# Debian refuses pip installs into its own python, so the packages live in a virtual
# environment. It goes first on PATH, because signoff's command benches call python3.
SYSTEM_PYTHON := $(shell command -v python3)
VENV := build/venv
PYTHON := $(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix build/cells/,$(addsuffix .spice,$(CELLS)))

.PHONY: all setup cells test check plots lane clean
JOBS ?= 8
CORNER ?= tt
# bench channel, or short: a case that the fixed ctle over-equalises
CHANNEL ?= bench

all: cells

# python packages, once for each change of requirements.txt
setup: $(VENV)/requirements.stamp

$(VENV)/bin/pip:
	$(SYSTEM_PYTHON) -m venv $(VENV)

$(VENV)/requirements.stamp: requirements.txt $(VENV)/bin/pip
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

cells: $(NETLISTS)

# xschem wants its user folder even with an empty HOME
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(CURDIR)/build/cells $< >build/cells/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; cat build/cells/$*.log; rm -f $@; exit 1; }

test: setup cells
	$(PYTHON) -m pytest -q tests

check: test
	signoff run signoff/lane.toml -j $(JOBS)

# the lane bench of signoff by hand at one corner, its block runs on JOBS cores
lane: setup cells
	LANE_CHANNEL=$(CHANNEL) SIGNOFF_CORNER=$(CORNER) OMP_NUM_THREADS=$(JOBS) $(PYTHON) benches/lane.py

# static sweep of the h1 dac at both signs (outside CI)
.PHONY: h1sweep
h1sweep: setup cells
	$(PYTHON) -m rxlane.dacsweep $(addprefix --corner ,$(CORNER)) --jobs $(JOBS)

# loop-open runs of lane_core with the data 0.5 % either side of the ring: the detector's
# S-curve in each direction, its lag and its zero (outside CI)
.PHONY: slip
slip: setup cells
	$(PYTHON) -m rxlane.slip --corner $(CORNER)

# the eye at the latch inputs comes from the whole lane of make lane at tt, folded from
# EYE_AFTER_NS: the lane at tt settles 0.04 ns after its closing at 3 ns (run CI-11)
EYE_AFTER_NS ?= 3.1
EYE_TITLE ?= whole lane of make lane at tt, folded from $(EYE_AFTER_NS) ns to its end
plots: setup cells
	mkdir -p doc/plots
	$(PYTHON) -m rxlane.plots channel doc/plots/channel_loss.png --dir build/work/plots
	$(PYTHON) -m rxlane.plots eye doc/plots/eye_tt.png --after-ns $(EYE_AFTER_NS) --raw build/work/lane_tt/lane/lane.raw \
		--title "$(EYE_TITLE)"

clean:
	rm -rf build
