PYTHON ?= python3
IVERILOG ?= iverilog

COSIM_SOURCES = rtl/kite_sar_cosim.sv rtl/kite_table_pkg.sv rtl/kite_sar.sv

.PHONY: all table rtl benches test signoff build/rtl/kite_table_pkg.sv

all: rtl benches

# TABLE
# The fitter writes to stdout so that the package records the same command wherever it lands.
table:
	$(PYTHON) -m kite.fitter --sv - > rtl/kite_table_pkg.sv.tmp
	mv rtl/kite_table_pkg.sv.tmp rtl/kite_table_pkg.sv

build/rtl/kite_table_pkg.sv:
	mkdir -p build/rtl
	$(PYTHON) -m kite.fitter --sv - > $@.tmp
	mv $@.tmp $@

# CO-SIMULATION
rtl: build/rtl/kite_sar_cosim.vvp build/rtl/kite_table_pkg.sv

build/rtl/kite_sar_cosim.vvp: $(COSIM_SOURCES)
	mkdir -p build/rtl
	$(IVERILOG) -g2012 -o $@ $(COSIM_SOURCES)

# CONVERTER BENCHES
# Each deck runs one Icarus simulation holding the control and the bench sequencer.
BENCH_SOURCES = $(COSIM_SOURCES) benches/stim/kite_stim.v benches/stim/kite_bench_top.v build/rtl/kite_thresholds.vh
BENCH_VVP = build/rtl/bench_convert.vvp build/rtl/bench_edge322.vvp build/rtl/bench_slow.vvp \
	build/rtl/bench_wake.vvp build/rtl/bench_supply.vvp build/rtl/bench_powerdown.vvp

benches: $(BENCH_VVP)

build/rtl/kite_thresholds.vh: kite/fitter.py kite/stimgen.py
	mkdir -p build/rtl
	$(PYTHON) -m kite.stimgen $@

bench_flags_convert = -DKITE_RELEASE_NS=100 -DKITE_BISECT_STEPS=6
bench_flags_edge322 = -DKITE_RELEASE_NS=100 -DKITE_BISECT_STEPS=6 -DKITE_EDGE322
bench_flags_slow = -DKITE_RELEASE_NS=100 -DKITE_BISECT_STEPS=5 -DKITE_SLOW
bench_flags_wake = -DKITE_RELEASE_NS=200 -DKITE_WAKE
bench_flags_supply = -DKITE_RELEASE_NS=100 -DKITE_SUPPLY
bench_flags_powerdown = -DKITE_RELEASE_NS=100 -DKITE_POWERDOWN

build/rtl/bench_%.vvp: $(BENCH_SOURCES)
	$(IVERILOG) -g2012 $(bench_flags_$*) -I build/rtl -s kite_bench_top -o $@ $(filter-out %.vh,$(BENCH_SOURCES))

# TESTS
# The suite, then every sign-off configuration whole; only SIGNOFF PASS is signed off.
test:
	$(PYTHON) -m pytest -q tests
	$(MAKE) signoff

signoff:
	for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
		signoff run $$config || exit 1; \
	done
