PYTHON ?= python3
IVERILOG ?= iverilog

COSIM_SOURCES = rtl/kite_sar_cosim.sv rtl/kite_table_pkg.sv rtl/sg13g2_lgcp_1.sv rtl/kite_sar.sv

.PHONY: all table rtl benches test signoff build/rtl/kite_table_pkg.sv

all: rtl benches layout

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
BENCH_SOURCES = $(COSIM_SOURCES) benches/stim/kite_stim.v benches/stim/kite_bench_top.v build/rtl/kite_thresholds.vh \
	build/rtl/kite_linear.vh
BENCH_VVP = build/rtl/bench_convert.vvp build/rtl/bench_slow.vvp build/rtl/bench_wake.vvp \
	build/rtl/bench_supply.vvp build/rtl/bench_powerdown.vvp build/rtl/bench_linear.vvp build/rtl/bench_probe.vvp

benches: $(BENCH_VVP)

build/rtl/kite_thresholds.vh: kite/fitter.py kite/stimgen.py
	mkdir -p build/rtl
	$(PYTHON) -m kite.stimgen $@

# The loaded-table bench converts the slope-4 line. Its codes are 4 LSB wide, so two bisection
# steps (a 1 LSB bracket) place the first transition closely enough.
LINEAR_CURVE = tests/cases/line_256.csv
build/rtl/kite_linear.vh: kite/fitter.py kite/stimgen.py $(LINEAR_CURVE)
	mkdir -p build/rtl
	$(PYTHON) -m kite.stimgen --curve $(LINEAR_CURVE) $@

bench_flags_convert = -DKITE_RELEASE_NS=100 -DKITE_BISECT_STEPS=4 -DKITE_BRACKET_LSB=2.0
bench_flags_slow = -DKITE_RELEASE_NS=100 -DKITE_BISECT_STEPS=2 -DKITE_BRACKET_LSB=2.0 -DKITE_SLOW
bench_flags_wake = -DKITE_RELEASE_NS=200 -DKITE_BISECT_STEPS=2 -DKITE_BRACKET_LSB=2.0 -DKITE_WAKE
bench_flags_supply = -DKITE_RELEASE_NS=100 -DKITE_SUPPLY
bench_flags_powerdown = -DKITE_RELEASE_NS=100 -DKITE_POWERDOWN -DKITE_PD_AFTER_DONE_NS=600
bench_flags_linear = -DKITE_RELEASE_NS=100 -DKITE_BISECT_STEPS=2 -DKITE_BRACKET_LSB=2.0 -DKITE_LINEAR

build/rtl/bench_%.vvp: $(BENCH_SOURCES) Makefile
	$(IVERILOG) -g2012 $(bench_flags_$*) -I build/rtl -s kite_bench_top -o $@ $(filter-out %.vh,$(BENCH_SOURCES))

# The model bench holds the DAC itself and runs without the control.
build/rtl/bench_probe.vvp: benches/stim/kite_probe.v
	mkdir -p build/rtl
	$(IVERILOG) -g2012 -DKITE_RELEASE_NS=100 -s kite_probe -o $@ $<

# TESTS
# The suite, then every sign-off configuration whole; only SIGNOFF PASS is signed off.
test:
	$(PYTHON) -m pytest -q tests
	$(MAKE) signoff

signoff:
	for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
		signoff run $$config || exit 1; \
	done

# OFFSET, 200 SAMPLES
# Not run in CI. The 20-sample row is too coarse to split the offset by device group.
.PHONY: offset-200
OFFSET_OUT ?= build/offset200
offset-200:
	signoff sim signoff/kite_adc.toml offset --corner typical --samples 200 --out $(OFFSET_OUT) -j 3

# OFFSET BY DEVICE GROUP
# Not run in CI. Each group keeps its own mismatch draw while every other device of the comparator
# gets mm_ok=0, and the copies are listed as kite_comparator in a copy of the block list beside them. The
# copies are schematics, so the runs take --schematic in place of the drawn comparator.
OFFSET_GROUP_OUT ?= build/offset_groups
OFFSET_GROUP_SAMPLES ?= 100
OFFSET_GROUPS = pair bleed loads tail clamp latch_pair latch_cross other
group_pair = $(foreach i,1 2 3 4,preamp:XMinp$(i) preamp:XMinn$(i))
group_bleed = preamp:XMref preamp:XMpdiode1 preamp:XMpdiode2 $(foreach i,1 2 3,preamp:XMbleedp$(i) preamp:XMbleedn$(i))
group_loads = preamp:Xrloadp preamp:Xrloadn preamp:Xrslowp preamp:Xrslown
group_tail = preamp:XMdiode preamp:XMtail1 preamp:XMtail2 preamp:XMtail3 preamp:XMtail4 preamp:XMtail5 preamp:XMtail6
group_clamp = preamp:XMclamp1a preamp:XMclamp1b preamp:XMclamp2a preamp:XMclamp2b
group_latch_pair = latch:XMinp latch:XMinn
group_latch_cross = latch:XMcrossn latch:XMcrossp latch:XMloadn latch:XMloadp
# every device outside the named groups
group_other = $(foreach group,$(filter-out other,$(OFFSET_GROUPS)),$(group_$(group)))
group_none =

MISMATCH_OFF = BEGIN { n = split(keep, names, " "); for (i = 1; i <= n; i++) kept[names[i]] = 1 } \
	/^X/ && / (sg13_lv_nmos|sg13_lv_pmos|rhigh) / { if (((cell ":" $$1) in kept) == invert) $$0 = $$0 " mm_ok=0" } { print }

.PHONY: offset-groups
offset-groups: $(addprefix offset-group-,$(OFFSET_GROUPS))
	@for group in $(OFFSET_GROUPS); do printf '%-12s ' $$group; head -1 $(OFFSET_GROUP_OUT)/$$group/sim.log; done

offset-group-%:
	mkdir -p $(OFFSET_GROUP_OUT)/$*
	for cell in comparator preamp latch; do \
		awk -v cell=$$cell -v keep="$(group_$*)" -v invert=$(if $(filter other,$*),1,0) '$(MISMATCH_OFF)' \
			spice/$$cell.sp > $(OFFSET_GROUP_OUT)/$*/$$cell.sp || exit 1; \
	done
	sed 's,"spice/\(comparator\|preamp\|latch\).sp","$(OFFSET_GROUP_OUT)/$*/\1.sp",g' signoff/blocks/kite_blocks.toml > $(OFFSET_GROUP_OUT)/$*/kite_blocks.toml
	sed 's,"signoff/blocks/kite_blocks.toml","$(OFFSET_GROUP_OUT)/$*/kite_blocks.toml",' signoff/kite_adc.toml > $(OFFSET_GROUP_OUT)/$*/kite_adc.toml
	grep -q '"$(OFFSET_GROUP_OUT)/$*/preamp.sp"' $(OFFSET_GROUP_OUT)/$*/kite_blocks.toml
	grep -q '"$(OFFSET_GROUP_OUT)/$*/kite_blocks.toml"' $(OFFSET_GROUP_OUT)/$*/kite_adc.toml
	signoff sim $(OFFSET_GROUP_OUT)/$*/kite_adc.toml offset --schematic --corner typical --samples $(OFFSET_GROUP_SAMPLES) \
		--out $(OFFSET_GROUP_OUT)/$*/run -j 3 > $(OFFSET_GROUP_OUT)/$*/sim.log 2>&1

# CROSSINGS
# Not run in CI: each block's shortest bench at the crossings of the sign-off corners.
.PHONY: crossings
crossings:
	bash signoff/crossings/run.sh

# LAYOUT
# Magic draws the bias generator and the comparator from the kit's generators; their rhigh
# cells are the kit's KLayout PCells. A Tcl error does not change Magic's exit code, so the log is read.
PYTHON_EXE ?= python3
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
.PHONY: layout layout-png mim-unit-drc

layout:
	mkdir -p build/layout
	rm -f build/layout/kite_bias.gds
	$(PYTHON_EXE) layout/kit_pcells.py rhigh spice/bias.sp build/layout/kite_bias_rhigh.gds build/layout/kite_bias_rhigh.tcl
	$(MAGIC) layout/bias.tcl < /dev/null > build/layout/kite_bias.log 2>&1
	@if grep -q "^Error" build/layout/kite_bias.log || [ ! -s build/layout/kite_bias.gds ]; then \
		grep -A5 "^Error" build/layout/kite_bias.log; echo "layout: Magic failed, see build/layout/kite_bias.log"; exit 1; fi
	rm -f build/layout/kite_comparator.gds
	$(PYTHON_EXE) layout/kit_pcells.py rhigh spice/preamp.sp build/layout/kite_comparator_rhigh.gds build/layout/kite_comparator_rhigh.tcl
	$(MAGIC) layout/comparator.tcl < /dev/null > build/layout/kite_comparator.log 2>&1
	@if grep -q "^Error" build/layout/kite_comparator.log || [ ! -s build/layout/kite_comparator.gds ]; then \
		grep -A5 "^Error" build/layout/kite_comparator.log; echo "layout: Magic failed, see build/layout/kite_comparator.log"; exit 1; fi

# The capacitor array, one side, with its drivers. Magic writes it in a few seconds.
.PHONY: layout-cdac
layout: layout-cdac
layout-cdac:
	mkdir -p build/layout
	rm -f build/layout/kite_cdac.gds
	$(PYTHON_EXE) layout/kit_pcells.py mim build/layout/kite_cdac_unit.gds
	$(MAGIC) layout/cdac.tcl < /dev/null > build/layout/kite_cdac.log 2>&1
	@if grep -q "^Error" build/layout/kite_cdac.log || [ ! -s build/layout/kite_cdac.gds ]; then \
		grep -A5 "^Error" build/layout/kite_cdac.log; echo "layout: Magic failed, see build/layout/kite_cdac.log"; exit 1; fi

# The converter decks take the extracted array with each bit's units joined into one kit
# instance (kite.array_merge). signoff extract runs the array's LVS match first and fails on a
# mismatch, so the array's own configuration builds with layout-cdac alone.
.PHONY: cdac-merged
layout: cdac-merged
cdac-merged: layout-cdac
	signoff extract signoff/kite_cdac.toml kite_cdac > build/layout/kite_cdac_extract.log 2>&1 || \
		{ tail -5 build/layout/kite_cdac_extract.log; exit 1; }
	$(PYTHON) -m kite.array_merge build/extracted/kite_cdac.spice build/layout/kite_cdac_merged.spice

layout-png: layout
	$(PYTHON_EXE) layout/png.py build/layout/kite_bias.gds doc/kite_bias_layout.png kite_bias 1200
	$(PYTHON_EXE) layout/png.py build/layout/kite_comparator.gds doc/kite_comparator_layout.png
	$(PYTHON_EXE) layout/png.py build/layout/kite_sampler.gds doc/kite_sampler_layout.png kite_sampler 1200
	$(PYTHON_EXE) layout/png.py build/layout/kite_cdac.gds doc/kite_cdac_layout.png kite_cdac 1200

# SAMPLER LAYOUT
# One side's bootstrap circuits and top-plate switch, all from the kit's Magic generators.
.PHONY: layout-sampler
layout: layout-sampler

layout-sampler:
	mkdir -p build/layout
	rm -f build/layout/kite_sampler.gds
	$(MAGIC) layout/sampler.tcl < /dev/null > build/layout/kite_sampler.log 2>&1
	@if grep -q "^Error" build/layout/kite_sampler.log || [ ! -s build/layout/kite_sampler.gds ]; then \
		grep -A5 "^Error" build/layout/kite_sampler.log; echo "layout: Magic failed, see build/layout/kite_sampler.log"; exit 1; fi

# One kit cap_cmim of 1.15 x 1.15 um through the kit's KLayout decks, one thread. Not in CI.
KIT_DRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc
mim-unit-drc:
	mkdir -p build/mim_unit
	rm -f build/mim_unit/*.lyrdb
	$(PYTHON_EXE) layout/kit_pcells.py mim build/mim_unit/mim_unit.gds
	klayout -b -r $(KIT_DRC)/ihp-sg13g2.drc -rd input=build/mim_unit/mim_unit.gds -rd topcell=mim_unit \
		-rd report=$(CURDIR)/build/mim_unit/main.lyrdb -rd run_mode=flat -rd thr=1 -rd no_recommended=false > build/mim_unit/main.log 2>&1
	klayout -b -r $(KIT_DRC)/rule_decks/sg13g2_maximal.drc -rd input=build/mim_unit/mim_unit.gds -rd topcell=mim_unit \
		-rd report=$(CURDIR)/build/mim_unit/maximal.lyrdb -rd run_mode=flat -rd thr=1 > build/mim_unit/maximal.log 2>&1
	$(PYTHON_EXE) layout/kit_pcells.py report build/mim_unit/main.lyrdb build/mim_unit/maximal.lyrdb

# DATASHEET PLOTS
# Not run in CI. Every plot is drawn from a fresh simulation at typical into doc/, and the plot
# script needs matplotlib, which the target installs.
.PHONY: datasheet-plots
DATASHEET_RUNS ?= build/datasheet
datasheet-plots: benches
	$(PYTHON) -m pip install -q matplotlib
	signoff sim signoff/kite_adc.toml model --corner typical --out $(DATASHEET_RUNS)/model
	signoff sim signoff/kite_adc.toml yield --corner typical --out $(DATASHEET_RUNS)/yield
	signoff sim signoff/kite_adc.toml wake --corner typical --out $(DATASHEET_RUNS)/wake
	signoff sim signoff/kite_adc.toml supply --corner typical --out $(DATASHEET_RUNS)/supply -j 2
	$(PYTHON) -m kite.plots $(DATASHEET_RUNS) transfer widths wake supply

# CONVERSION CONTROL FLOW
# The stock OpenROAD flow on kite_sar with its figures, outside signoff.
.PHONY: flow
FLOW_OUT ?= build/flow
flow:
	$(PYTHON) -B -m kite.flow $(FLOW_OUT)

# GLITCH POWER
# Not run in CI. The routed control of the flow run in FLOW_OUT, simulated with its typical SDF
# delays and at zero delay on the same bench, and both through the power report.
.PHONY: glitch-power
GLITCH_OUT ?= build/glitch
glitch-power:
	$(PYTHON) -B -m kite.glitch_power $(FLOW_OUT) $(GLITCH_OUT)
