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

# each block's shortest bench once at every crossing of benches/crossings.toml (outside
# CI), a run folder and a figures file for each; -k so that one failed run stops no other
CROSSINGS := fast_hot_low slow_fast_passives cold_fast_passives fast_slow_passives
# the longest first
CROSSING_BENCHES := ring delay_line deser detector clock_rate latch vi_stage h1_dac ctle input \
	detector_headroom
CROSSING_RUNS := $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSINGS),build/work/crossings/$(corner)/$(bench).txt))
.PHONY: crossings
crossings: setup cells
	$(MAKE) -k -j $(JOBS) $(CROSSING_RUNS)

build/work/crossings/%/h1_dac.txt:
	@mkdir -p $(@D)
	$(PYTHON) -m rxlane.dacsweep --corner $* --dir $(@D)/h1_dac >$@.part 2>&1 && mv $@.part $@

build/work/crossings/%.txt:
	@mkdir -p $(@D)
	$(PYTHON) -m rxlane.sim benches/$(*F).sp --corner $(*D) --dir $(@D)/$(*F) >$@.part 2>&1 && mv $@.part $@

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

# training logic: lint, Icarus build and the reset test with only ref_clk running
RTL_SOURCES := $(wildcard rtl/*.sv)
.PHONY: rtl-lint reset-test reset-test-planted rtl-tests rtl-synth
RTL_TESTS := offset_cal_test band_count_test band_search_test
SMOKE_CASES := normal mid_band steep_bands offset_swap offset_a offset_b fast_band0 slow_ring \
	dead_ring ring_stops idle_in_band idle_every_step prbs31 negative_h1 weak_pump strong_pump
rtl-lint:
	verilator --lint-only -Wall $(RTL_SOURCES) --top-module rx_logic
	iverilog -g2012 -o /dev/null $(RTL_SOURCES)

reset-test:
	@mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/reset_test.vvp $(RTL_SOURCES) tests/rtl/reset_test.sv
	vvp -n build/rtl/reset_test.vvp

# the reset test must catch a register left without its reset: a copy of rtl/ with
# the planted bug of tests/rtl/planted_reset.patch has to fail it
reset-test-planted:
	@rm -rf build/rtl/planted && mkdir -p build/rtl/planted
	cp -r rtl build/rtl/planted/
	patch -s -d build/rtl/planted -p1 < tests/rtl/planted_reset.patch
	iverilog -g2012 -o build/rtl/planted/reset_test.vvp build/rtl/planted/rtl/*.sv \
		tests/rtl/reset_test.sv
	! vvp -n build/rtl/planted/reset_test.vvp > build/rtl/planted/reset_test.log 2>&1
	grep -E '^reset_unknown_outputs = [1-9]' build/rtl/planted/reset_test.log

# directed Icarus benches of single blocks, clocks and inputs driven by hand
rtl-tests:
	@mkdir -p build/rtl
	@for test in $(RTL_TESTS); do \
		iverilog -g2012 -s $$test -o build/rtl/$$test.vvp $(RTL_SOURCES) tests/rtl/$$test.sv && \
		vvp -n build/rtl/$$test.vvp || exit 1; \
	done
	iverilog -g2012 -s logic_smoke_test -o build/rtl/logic_smoke_test.vvp $(RTL_SOURCES) tests/rtl/logic_smoke_test.sv
	@for case in $(SMOKE_CASES); do vvp -n build/rtl/logic_smoke_test.vvp +case=$$case || exit 1; done

rtl-synth:
	@mkdir -p build/rtl
	yosys -q -l build/rtl/synth.log -p 'read_slang rtl/*.sv --top rx_logic; synth -top rx_logic; stat'
	grep -E '^ +[0-9]+ cells$$' build/rtl/synth.log | tail -1

# closed-loop logic bench around the model, every case in tests/cases/logic, and the reset test
.PHONY: logic
logic:
	python3 benches/logic.py

# checks of the real-number lane model in Icarus: fixed codes, pumps, the threshold
# convention and refused parameter files
.PHONY: model-test
model-test:
	bash tests/model/run.sh
