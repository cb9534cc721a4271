# Conversion control flow

kite_sar goes through the stock OpenROAD-flow-scripts flow at $FLOW_HOME on the ihp-sg13g2 platform, with our own configuration (flow/config.mk) and constraints (flow/kite_sar.sdc). `python3 -B -m kite.flow FOLDER` runs it from the RTL in FOLDER/orfs, or in $SIGNOFF_DIR when signoff runs it as the command bench `flow`. Nothing is written under $FLOW_HOME. The script then simulates the routed netlist in Icarus for its switching activity and runs flow/figures.tcl in OpenROAD once for each Liberty corner. It prints:

| figure | meaning |
|---|---|
| violations | detailed-route violations left after the last iteration, plus nets that fail the final antenna check |
| setup_slack_slow_ns, hold_slack_slow_ns | worst setup and hold slack at the slow Liberty corner (1.08 V, 125 °C) |
| setup_slack_fast_ns, hold_slack_fast_ns | the same at the fast Liberty corner (1.32 V, −40 °C) |
| logic_ua_16mhz, logic_ua_2mhz | supply current of the routed logic with a 16 MHz and a 2 MHz clock |

The script exits non-zero when make, Icarus or OpenROAD fails, when a report is missing, or when kite.flow_report cannot read a figure. tests/test_flow_report.py holds the reader to typed-in report excerpts.

## Flow settings

Yosys reads the RTL with read_slang (SYNTH_HDL_FRONTEND = slang). The eight clock gates are instances of the kit's sg13g2_lgcp_1, which synthesis keeps as Liberty cells; rtl/sg13g2_lgcp_1.sv, the behavioural model for Icarus, is not in the flow's file list.

| setting | value | reason |
|---|---|---|
| ABC_AREA | 1 | the speed script's duplicated logic toggled about a third more in a synthesis-only power run |
| CORNERS | slow fast | the stock flow otherwise repairs only one corner |
| SETUP_SLACK_MARGIN, HOLD_SLACK_MARGIN | 0.1 ns | margin for the 5 % derate that the figures carry and the flow does not |
| CTS_ARGS | see below | small clock buffers, no latency balancing, gated nets of eight flops left unbuffered |
| MAKE_TRACKS | flow/make_tracks.tcl | tracks on the cell grid, 0.48 µm in x and 0.42 µm in y on Metal1 to Metal5 |
| FASTROUTE_TCL | flow/fastroute.tcl | global routing layer adjustment of 0.3 |
| CORE_UTILIZATION, PLACE_DENSITY | 40 %, 0.55 | short wires for DP's 2 ns budget; 50 % gave the same figures for a fifth more CPU time |
| CELL_PAD_IN_SITES_GLOBAL_PLACEMENT, _DETAIL_PLACEMENT | 2 sites | pin access room on Metal2 |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | no decap cells after detailed routing |

CTS_ARGS replaces the stock clock-tree arguments with `-sink_clustering_enable -repair_clock_nets -distance_between_buffers 100 -sink_clustering_size 16 -no_insertion_delay -clk_nets {CLK table_clock} -buf_list {sg13g2_buf_2 sg13g2_buf_4} -root_buf sg13g2_buf_4`. With the stock arguments CTS chose sg13g2_buf_16 for every clock buffer (2.3 µW each at 16 MHz) and balanced the free-running branch (the cycle counter and the comparator flop) against the gated ones with 16 delay buffers, which put 1.37 ns of clock latency in front of the comparator flop and left DP 0.76 ns late at the slow corner. `-delay_buffer_derate 0` did not stop the balancing (18 delay buffers); `-no_insertion_delay` did. `-clk_nets` names the free clock and the table's gated clock, which has 465 sinks; every other gate drives at most eight flops directly, where CTS had added two levels of buffers for 0.3 ns.

Without the padding (25 % utilisation, density 0.45, one thread) the detailed router of the old control spent 205 s of CPU on Metal2 shorts and spacing errors before it reached zero violations; the padding stays.

The flow's `make lvs` fails as installed and is not run.

## Constraints

CLK is 62.5 ns (16 MHz). The co-simulated control (rtl/kite_sar_cosim.sv) delays every output by 2 ns, so every output that drives the analog blocks must settle within 2 ns of the CLK pin edge that launches it, at the slow corner, into its real load. The clock tree latency (0.54 ns at slow, derated) is inside that 2 ns.

| port | constraint |
|---|---|
| DP[9:0], DN[9:0], SAMPLE_T, DECIDE, WAKE | output delay of 60.5 ns from the rising edge, so 2 ns from it |
| SAMPLE | 60.5 ns from the rising edge and 60.5 ns from the falling edge, with the cross pairings false, because SAMPLE = SAMPLE_T OR a falling-edge flop |
| COMP | input delay of 29.25 ns after the falling edge (half a clock less 2 ns), which leaves 2 ns to the next rising edge |
| PD | false path, because it is an asynchronous reset and WAKE = !PD && !woken is asynchronous from it |
| CODE[7:0], DONE | output delay of 10 ns for the column bus, which leaves most of a clock |
| TSEL, TLOAD | input delay of 10 ns from the rising edge, from the chip's control |
| TDI | input delay of 10 ns from the falling edge, because the previous column's TDO leaves on its falling edge; hold then has half a clock |
| TDO | output delay of 10 ns, for the next column's TDI; launched on the falling edge, so setup has half a clock less 10 ns and hold half a clock |

CLK, PD, TSEL, TLOAD and TDI are driven by sg13g2_buf_2. COMP is driven by sg13g2_inv_1, the nearest cell to the comparator's 1 µm/0.5 µm output inverter.

The loads are the gates that each pin drives in spice/*.sp, plus a wire from the control to the arrays. We use 11.9 fF per µm² of drawn gate at L = 0.13 µm, which is the typical Liberty input capacitance of sg13g2_inv_1 (2.87 fF) over its gate area in the kit's CDL (0.74 µm plus 1.12 µm, by 0.13 µm). For comparison, the gate oxide of the SG13G2 Process Specification (Layer Thickness Values, 2.45 nm for NMOS) gives 14.1 fF/µm² before overlap. The wire is at 0.173 fF/µm, the platform's signal wire capacitance.

| pin | gates driven | gate load | wire | load |
|---|---|---|---|---|
| SAMPLE | two sample buffers 2u/1u (kite_cdac), two inverters 1u/0.5u (kite_sampler) | 14 fF | 210 µm, 36 fF | 50 fF |
| SAMPLE_T | two inverters 1u/0.5u (kite_sampler) | 5 fF | 145 µm, 25 fF | 30 fF |
| DP, DN bit | one data inverter 0.6u/0.3u (kite_cdac_bit) | 1.4 fF | 135 µm, 23.6 fF | 25 fF |
| DECIDE | one input 0.5u/0.5u of the latch clock NAND (kite_comparator) | 1.5 fF | 105 µm, 18.5 fF | 20 fF |
| WAKE | one inverter 1u/0.5u (kite_bias) | 2.3 fF | 100 µm, 17.7 fF | 20 fF |
| CODE, DONE | column bus | | | 10 fF |
| TDO | the next column's TDI | | | 10 fF |

## Slack, violations and power

Slack is timed in one OpenROAD session for each Liberty corner, on 6_final.odb with the SPEF that the flow's OpenRCX wrote from the routed design (the platform's single, nominal rule set), with propagated clocks and a derate of 0.95 early and 1.05 late on cell and net delays. Each figure is the least slack over the endpoint tables of `report_checks -format end`, and the worst paths are kept beside them in reports/.

The violation count comes from the detailed router's log, 5_2_route.log.

The power is OpenSTA's report_power at the typical Liberty corner (1.2 V, 25 °C), with the same SPEF and the port loads of the constraints, divided by the library's nominal 1.2 V. The activity comes from a zero-delay Icarus simulation of the routed netlist (6_final.v with the platform's cell models, flow/kite_sar_activity.sv). It runs 64 conversions after a PD release, with pseudo-random comparator decisions after each falling edge while DECIDE is high, which spreads the codes as a varied image would. Every pin takes its activity from the VCD. The 2 MHz figure uses its own simulation with a 500 ns clock. Glitch power is not counted, because the simulation has no delays.

## Results

From `signoff sim` on a trial configuration with the five flow rows, and from `python3 -m kite.flow` run directly, with the same figures:

| figure | result | limit |
|---|---|---|
| violations | 0 | 0 |
| setup_slack_slow_ns | 0.27 | ≥ 0 |
| hold_slack_slow_ns | 0.26 | ≥ 0 |
| setup_slack_fast_ns | 1.27 | ≥ 0 |
| hold_slack_fast_ns | 0.11 | ≥ 0 |
| logic_ua_16mhz | 105.8 µA | with the supply row, 200 µA |
| logic_ua_2mhz | 13.42 µA | with the supply row, 40 µA |

The worst setup path at slow runs from the comparator flop through its fanout buffer and the DP multiplexer to DP[6], 1.73 ns against 2 ns. The worst hold path at fast is the synchroniser, 0.11 ns.

The logic draws four times the plan's estimate of 25 µA. At 16 MHz the flops take 56.7 µW, because every flop is clocked every cycle and the library gives each about 0.85 µW of clock-pin power even when its data holds. The clock tree takes 31.2 µW and the gates 39.5 µW. With the schematic supply rows of 59.8 and 12.6 µA the sums are 166 µA against 200 µA and 26 µA against 40 µA. A clock tree built of sg13g2_buf_4 alone (CTS_BUF_LIST) drew 95.8 µA, but it lowered the slow setup slack to 0.16 ns, so the stock buffer choice is kept. Clock gating of the trial, prefix and code registers would save more, and is an RTL change.

## CPU time

The whole script, from the RTL to the figures, took 169 to 187 s of CPU (user plus system, read with /usr/bin/time) and 113 to 125 s of wall time on two cores, over two direct runs and three runs under `signoff sim`. Detailed routing takes 94 s of it and global routing with its repairs 18 s. The three OpenROAD sessions for the figures take about 1 s each, and the two Icarus runs less than 1 s.

The clean-clone CI run of 23 December 2026 (commit f69d870) gave the same figures, with the flow bench taking 144 s of wall time on two threads. The goals of kite_adc read 165.6 µA (limit 200) and 26.0 µA (limit 40) for the supply rows plus the logic.

The logic current is four times the plan's 25 µA. The 56 flip-flops take about 57 µW of the 127 µW at 16 MHz, mostly clock power while their data holds, the clock tree 31 µW and the gates 40 µW. A clock tree of sg13g2_buf_4 only gave 95.8 µA but cut the slow setup slack to 0.16 ns, so the default buffers stay. Clock gating the trial, prefix and code registers would save more and has not been tried.
