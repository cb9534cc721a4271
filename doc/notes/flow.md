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

CLK is 62.5 ns (16 MHz). The co-simulated control (rtl/kite_sar_cosim.sv) delays every output by 2 ns, so every output that drives the analog blocks must settle within 2 ns of the CLK pin edge that launches it, at the slow corner, into its real load. The clock tree latency (0.40 ns to the comparator flop at slow, derated) is inside that 2 ns.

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

Slack is timed in one OpenROAD session for each Liberty corner, on 6_final.odb with the SPEF that the flow's OpenRCX wrote from the routed design (the platform's single, nominal rule set), with propagated clocks and a derate of 0.95 early and 1.05 late on cell and net delays. Each figure is the least slack over the endpoint tables of `report_checks -format end`, and the worst paths are kept beside them in reports/. Every path through a clock gate is timed with the gate in place, so the 2 ns clock-to-output budget of DP, DN, SAMPLE and the other analog outputs is checked at the slow corner with the gates' delay.

The violation count comes from the detailed router's log, 5_2_route.log.

The power is OpenSTA's report_power at the typical Liberty corner (1.2 V, 25 °C), with the same SPEF and the port loads of the constraints, divided by the library's nominal 1.2 V. The activity comes from a zero-delay Icarus simulation of the routed netlist (6_final.v with the platform's cell models, flow/kite_sar_activity.sv). The bench first loads a table image in power-down, before its dump starts, then runs 64 conversions after a PD release, with pseudo-random comparator decisions after each falling edge while DECIDE is high, which spreads the codes as a varied image would. Every pin takes its activity from the VCD. The converter's figures run the product table with TSEL low; a third run at 16 MHz loads the slope-4 line and converts on it with TSEL high. The 2 MHz figure uses its own simulation with a 500 ns clock. The script also prints the report's split into flip-flops, clock network and other cells at 16 MHz, and the cell area and utilisation that report_design_area gives.

Glitch power is not in these figures, because the simulation has no delays. `make glitch-power` (kite/glitch_power.py, not run in CI) estimates it: it writes the routed design's SDF at the typical corner with the SPEF, simulates the same bench at 16 MHz with those delays in Icarus, and puts both the timed and a zero-delay VCD through the same power report. Icarus takes each arc's unconditional delay (it does not apply SDF conditions or timing checks, and swallows pulses narrower than a cell's delay), so every glitch that survives counts as a full transition. Run on a scratch flow run of commit 91bd334's RTL and flow settings, whose figures equal the CI run's, it printed the figures below, and the same again on the routed design of the CI run on 91bd334 itself:

| figure | zero delay | timed |
|---|---|---|
| control at 16 MHz | 80.33 µA | 116.7 µA |
| flip-flops | 28.0 µW | 31.4 µW |
| clock tree and gates | 10.4 µW | 11.3 µW |
| other cells | 58.0 µW | 97.2 µW |

Glitches thus add about 36 µA, 45 %, almost all in the combinational cells (the candidate adders and the table's read path). Both runs gave the same 64 codes, and SAMPLE_T trailed the CLK pin by 0.82 ns in the timed run. The slow and fast corners and other stimuli were not run.

## Results

From the clean-clone CI run of 24 December 2026 on commit 91bd334 (the flow bench inside `signoff run signoff/kite_adc.toml`):

| figure | result | limit |
|---|---|---|
| violations | 0 | 0 |
| setup_slack_slow_ns | 0.21 | ≥ 0 |
| hold_slack_slow_ns | 0.19 | ≥ 0 |
| setup_slack_fast_ns | 1.26 | ≥ 0 |
| hold_slack_fast_ns | 0.08 | ≥ 0 |
| logic_ua_16mhz | 80.33 µA | goal 40 µA |
| logic_ua_2mhz | 10.58 µA | goal 5 µA |
| logic_ua_16mhz_loaded | 81.83 µA | reported |
| power_16mhz_sequential_uw, _clock_uw, _combinational_uw | 28.0, 10.4, 58.0 µW | reported |
| cell_area_um2, utilisation_pct | 56950 µm², 45 % | reported |

The worst setup path at slow runs from the comparator flop (0.40 ns of clock latency) through two fanout buffers and the DP multiplexer to DP[6], 1.79 ns against 2 ns. The paths from the candidate registers, whose clocks pass a gate, are shorter. The worst hold paths at fast are stages of the table's shift chain, 0.08 ns.

## Control power

The control without clock gates drew 105.8 µA at 16 MHz. Three attempts at the goal of 40 µA were run as scratch flow runs (`python3 -m kite.flow` on the working tree, 23 December 2026):

| attempt | change | 16 MHz | 2 MHz | slack at slow |
|---|---|---|---|---|
| 1 | eight clock gates, the incremental trial with two adders a candidate, stock clock-tree settings | 207 µA | 26.6 µA | −0.76 ns |
| 2 | the table not in use held still by plain logic, clock buffers of sg13g2_buf_2 and _4, `-delay_buffer_derate 0` | 140 µA | 18.1 µA | −0.96 ns |
| 3 | one adder a candidate with isolated operands held by keep, 16-bit saturating candidates, the area script, `-no_insertion_delay` and `-clk_nets`, 40 % utilisation | 80.3 µA | 10.6 µA | +0.21 ns |

In attempt 1 CTS chose sg13g2_buf_16 for every clock buffer and added 16 delay buffers to balance the free branch against the gated ones; the clock network alone took 92.6 µW and the read multiplexers of the table storage, toggling with every index change while TSEL was low, 38.6 µW. Attempt 2 still had 18 delay buffers, and synthesis had removed the isolation as redundant logic. Synthesis-only power runs of attempt 3 (no wires) put the candidate adders and their shifters at about 21 µW of 40 µW of combinational power and the product table's logic at about 6 µW.

The goal is not met. Before any gate switches, the flops that still clock take 28.0 µW (23 µA): the cycle counter and the comparator flop on the free clock, the 32 candidate flops loaded eight (upper ten bits) or four (fraction) times a conversion, and the prefix, code and phase registers. The plan counted 0.85 µW for each flop clocked every cycle, while the flops here take 60 to 80 fJ a clock edge with their data. The clock tree and gates add 10.4 µW (8.7 µA), which leaves less than a tenth of the goal for the 58 µW of other cells. Reaching 40 µA needs a control with far fewer flop edges a conversion and less arithmetic in each decision, for example a precomputed trial tree for the product table; that was not tried. The four goals stand in signoff/pending with the figures above.

## CPU time

The flow bench took 308 s of wall time on two threads in the CI run on 91bd334, and 405 s of CPU (user) in a direct run of the same design. Detailed routing takes 292 s of CPU of it, against 94 s before the table storage tripled the cell count. The three OpenROAD sessions for the figures take about 1 s each, and the three Icarus runs about 2 s each, the table load included.
