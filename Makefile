PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix build/cells/,$(addsuffix .spice,$(CELLS)))

.PHONY: all cells test check plots lane-tt clean
JOBS ?= 8

all: cells

cells: $(NETLISTS)

# xschem wants its user folder even with an empty HOME
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(CURDIR)/build/cells $< >build/cells/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; cat build/cells/$*.log; rm -f $@; exit 1; }

test: cells
	$(PYTHON) -m pytest -q tests

check: test
	signoff run signoff/lane.toml -j $(JOBS)

# the whole transistor lane at tt, beyond what CI's time allows: more than three hours
lane-tt: cells
	SIGNOFF_CORNER=tt $(PYTHON) benches/lane.py --whole

# the eye at the latch inputs comes from the ring-and-detector run of lane_core in the
# typical lane bench run of make lane-tt
plots: cells
	mkdir -p doc/plots
	$(PYTHON) -m rxlane.plots channel doc/plots/channel_loss.png --dir build/work/plots
	$(PYTHON) -m rxlane.plots eye doc/plots/eye_tt.png --prefix xcore --after-ns 27 --raw build/work/lane_tt/acquire/acquire.raw

clean:
	rm -rf build
