PYTHON ?= python3
IVERILOG ?= iverilog

COSIM_SOURCES = rtl/kite_sar_cosim.sv rtl/kite_table_pkg.sv rtl/kite_sar.sv

.PHONY: all table rtl test build/rtl/kite_table_pkg.sv

all: rtl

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

# TESTS
test:
	$(PYTHON) -m pytest -q tests
