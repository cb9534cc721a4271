# Conversion control

kite_sar searches the 8-bit output code rather than the DAC word. Every trial code c is turned into its threshold round(offset + m · step) from a 16-segment table, and that threshold goes to the DAC as DP = D and DN = 1023 − D. The first four decisions find the segment (the code's upper nibble), the last four find m. Two tables can serve: the product table, which the fitter writes into the package kite_table_pkg (`make table`) as constant functions, and a loaded table, which the chip shifts into a storage chain through TDI while the converter is powered down. TSEL picks one. The RTL refuses at elaboration a product table that is not 16 segments of 16 codes or has a step of 128 LSB or more. With the fitter's defaults no other shape can pass, because 16 segments of at most 16 codes must cover all 256 codes.

## Ports

| port | direction | use |
|---|---|---|
| CLK | in | conversion clock, 16 clocks a conversion; also the load clock |
| PD | in | asynchronous reset, high in power-down |
| COMP | in | comparator output, high for x >= D |
| TSEL | in | 0: product table, 1: loaded table |
| TLOAD | in | with PD high, each rising CLK edge shifts TDI into the loaded table |
| TDI | in | serial table data, from the chip or the previous column's TDO |
| TDO | out | TLOAD AND the last stage of the table, leaving on the falling edge |
| CODE[7:0] | out | code of the last conversion |
| DONE | out | high for one cycle when CODE loads |
| SAMPLE | out | bottom-plate tracking |
| SAMPLE_T | out | top-plate switch |
| WAKE | out | stiff VCMT divider after a release |
| DECIDE | out | latch enable, high from rising edge 7 to rising edge 15 |
| DP[9:0], DN[9:0] | out | trial threshold D to the P array and 1023 − D to the N array |

## Sequence

Cycle n starts at rising edge n. A conversion is 16 cycles, back to back.

| edge | event |
|---|---|
| rising 0 | SAMPLE and SAMPLE_T rise (track) |
| rising 1 | only if TSEL has moved: the table select is taken and trial 1 of the new table is loaded |
| rising 6 | SAMPLE_T falls |
| falling 6 | SAMPLE falls, DAC already at trial 1 |
| rising 7 | DECIDE rises |
| falling 7 to 14 | the latch makes decisions 1 to 8 |
| rising 8 to 14 | comparator flop takes decisions 1 to 7, DP moves to trials 2 to 8 |
| rising 15 | CODE loads, DONE high for one cycle, DP parks at trial 1 of the table in use, DECIDE falls |

DP holds trial 1 from rising edge 15 through the next track phase, so it is steady while SAMPLE is high and does not move when SAMPLE falls. Trial 1 is the table's threshold of code 128: 322 for the product table, 512 for the slope-4 line.

The comparator gates its latch clock with DECIDE, so the latch stays in reset from the end of one conversion until falling edge 7 of the next. DECIDE is low in power-down.

After PD falls, a two-flop synchroniser releases the sequencer at the second rising edge, which starts cycle 0 of the first conversion. SAMPLE_T rises on the first rising edge after release, falls at the eighth and the first DONE rises at the seventeenth. WAKE is high from PD release until rising edge 4 of the first conversion.

## Search

The candidates for the next trial are formed during the cycle in which the previous decision sits in the comparator flop, so the table read and the adders have a whole clock. Both are kept in 1/64 LSB with the rounding half (32) added, so DP is the upper ten bits of the selected candidate.

| trial | candidate if the decision is 1 | candidate if it is 0 |
|---|---|---|
| 2 to 4 | offset of the segment on the DAC plus half the remaining span | offset of the segment minus half the span |
| 5 | offset + 8 steps of the segment on the DAC | offset + 8 steps of the segment below it |
| 6 to 8 | trial on the DAC + step · 2^k | trial on the DAC − step · 2^k |

with k = 2, 1, 0. The segment on the DAC after trial 4 is the final one, so trials 6 to 8 need only its step. Two read ports, each a 16-way choice of a 29-bit word (16-bit offset, 13-bit step), serve the two candidates, and each candidate has one adder: the offset plus 32 plus a shifted step, or the trial plus or minus a shifted step. A carry out of bit 15 saturates the candidate, so DP saturates at 1023 (the specification's last code rounds to 1023 from 1023.42 and never reaches the clamp; only the over-range test table does). The exact arithmetic holds for every table the fitter accepts, because each candidate is offset + m · step of its own code, with no rounding until DP.

Three groups of nets are held still with Yosys's keep attribute: the read index of the table not in use, the trial outside trials 6 to 8, and the step outside trials 5 to 8. This is operand isolation. Without the keep, synthesis removed the gating as redundant logic and the idle read multiplexers toggled on every index change.

## Clock gates

Each register but the cycle counter and the comparator flop takes its clock through the kit's integrated clock gate sg13g2_lgcp_1, instantiated in the RTL. rtl/sg13g2_lgcp_1.sv is a behavioural model of it for Icarus (a latch transparent while CLK is low, ANDed with CLK); the flow takes the kit's cell.

| gate | flops | open on the edges that end cycles | edges a conversion |
|---|---|---|---|
| free clock | cycle[3:0], decision | every | 16 |
| phase_gate | sync[1:0], SAMPLE_T, DECIDE, DONE, woken, loaded, sample_hold (falling) | 3 (first conversion only), 5, 6, 14, 15, and every edge before the first conversion | 4 |
| trial_gate_0 to _2 | upper ten bits of both candidates, 7 + 7 + 6 | 7 to 14, rising edge 1 after a TSEL change, and before the first conversion | 8 |
| fraction_gate | lower six bits of both candidates | 10 to 13 | 4 |
| prefix_gate | prefix[7:1] | 8 to 14 | 7 |
| code_gate | CODE[7:0] | 14 | 1 |
| table_gate | the 464 table stages and tdo_stage (falling) | every edge while PD and TLOAD are high | 0 |

The gates in the launch paths of DP, DN, SAMPLE, SAMPLE_T, DECIDE and WAKE drive at most eight flops each. The comparator flop stays on the free clock, because a gate would add its delay to DP's launch path, which sets the 2 ns clock-to-output budget. sample_hold is a falling-edge flop on the phase gate: the gate opens on every rising edge where SAMPLE_T moves, so the falling edge of the same pulse takes the new SAMPLE_T.

## Loaded table

The storage is a 464-stage shift register with no reset, because it is loaded while PD is high and PD cannot clear it. Its clock gate opens only while PD and TLOAD are both high, so it sees no clock while converting and costs leakage only. After power-up its contents are unknown, so TSEL = 1 needs a load first. TDO is TLOAD AND tdo_stage, a falling-edge copy of the last stage, so it is low whenever no load runs and the reset test sees every output known with TSEL low, and with TSEL high after a load. Because TDO leaves on the falling edge, the next column's TDI is taken half a clock after it changes, which gives the chain half a clock of hold margin between columns. TDI and TDO are constrained in flow/kite_sar.sdc.

The image is 16 words of 29 bits, segment 0 first, each word the offset[15:0] followed by the step[12:0], both in 1/64 LSB, most significant bit first. The first bit shifted ends in the last stage. `python3 -m kite.fitter --curve FILE --load IMAGE` writes it as 16 lines of binary digits (an underscore between offset and step, comment lines starting with //) in the order they are shifted, and refuses a curve whose table is not 16 segments of 16 codes over 256 codes or has a step of 128 LSB or more. The start codes of the product package are not loaded, because the search takes the upper nibble as the segment and every accepted table has segments at 16 s. The control does not check a loaded table.

| table | TSEL | trial 1 | first threshold | case |
|---|---|---|---|---|
| product | 0 | 322 | 1 | the specification's curve, (c/9.2 + 4.6)² − 21.16 |
| slope-4 line | 1 | 512 | 4 | tests/cases/line_256.csv, a linear 8-bit converter over the 10-bit range |
| read noise 2 LSB | 1 | 384 | 2 | tests/cases/sqrt_read_noise_2lsb.csv, (c/11.3 + 11.3)² − 11.3², for a sensor with twice the product's read noise |

A TSEL change is taken at rising edge 1 of the next conversion, and trial 1 of the new table is loaded on that edge. The conversion in progress finishes on the table it started with, so every conversion uses one table.

## Registers

| register | width | clock | use |
|---|---|---|---|
| cycle | 4 | free | conversion cycle |
| decision | 1 | free | the comparator flop, D = COMP |
| sync | 2 | phase | PD release synchroniser |
| SAMPLE_T, DECIDE, DONE, woken | 1 each | phase | outputs and WAKE state |
| loaded | 1 | phase | TSEL of the conversion in progress |
| sample_hold | 1 | phase, falling | SAMPLE_T delayed half a clock |
| trial_high, trial_low | 16 each | trial and fraction | next trial for a decision of 1 and of 0 |
| prefix | 7 | prefix | code bits decided before the one in the comparator flop |
| CODE | 8 | code | the last code |
| table_bits | 464 | table, no reset | loaded table |
| tdo_stage | 1 | table, falling, no reset | TDO stage |

Every register but the table's is reset asynchronously by PD. The candidates reset to the product table's trial 1, so DP is 322 in power-down whatever TSEL is. DP is `decision ? trial_high : trial_low`, so a late COMP can only pick one of two registered words.

Points that differ from a plain reading of the plan:
- The code LSB register takes COMP at rising edge 15, because CODE must load on that edge and the comparator flop holds decision 8 only from that edge on.
- WAKE is `!PD && !woken`, a gate on the PD input, so that it rises with the release rather than one clock later. The flow's constraints treat PD as asynchronous.
- SAMPLE is the OR of SAMPLE_T and sample_hold. The two never switch on the same edge.
- Trial 1 is reloaded from the selected table at rising edge 1 only after a TSEL change; in every other conversion the park at rising edge 15 already holds it.

## Testbench

benches/logic/tb_kite_sar.sv drives kite_sar with a comparator that answers `x >= DP` on every falling edge. `python3 -m kite.logic_bench` writes the levels and expected codes of each table from the fitter (kite.logic_bench.expected_code), the load images, and compiles the RTL with the bench and the clock gate model under Icarus. It runs the bench six times: the product table with TSEL low and the two loaded curves with TSEL high, each with a 62.5 ns clock (SPEED high, 1 MS/s) and a 500 ns clock (SPEED low, 125 kS/s). The levels are 0, every threshold exactly and a quarter LSB either side of it, and 1023.5. A monitor checks on every edge that the outputs are known, DN = 1023 − DP, SAMPLE_T and SAMPLE follow the table above, DONE is high only in cycle 15, DECIDE only in cycles 7 to 14, CODE moves only at DONE, DP is steady from cycle 0 to 7 (1 to 7 in a conversion after a TSEL change) and equals the table's trial 1 at falling edge 6. Each run also covers:
- reset with COMP and the storage unknown and TSEL low (every output known, reset values),
- a load of the image in power-down, and a second load that reads every bit of the first back on TDO,
- reset with the run's TSEL after the load,
- PD release between edges (WAKE at release, start within three clocks, WAKE falling at cycle 4, the first code),
- full scale (trials never decrease, the last trial is the table's threshold of code 255, code 255),
- COMP driven to X for decision 1 at the first trial (only the comparator flop holds X, DP bits shared by both candidates are known, each resolution gives exactly one candidate and then code 128 or 127),
- TLOAD pulsed for 40 clocks while converting, then the level 500.25 LSB, which must convert on the unchanged table,
- TSEL moved between conversions (the next conversion starts at the other table's trial 1 and gives that table's code), and moved back in the middle of a conversion (that conversion finishes on its table, the next starts at the run's trial 1),
- PD asserted in cycle 10 with COMP unknown, and a second release.

The product run loads the slope-4 image, which serves its TSEL change. The command prints `failures` and `reset_unknowns`, each summed over the six runs, for the logic rows of kite_adc. reset_unknowns counts the unknown output bits (TDO included) in the three power-down checks. The bench ends itself after a count of clocks, and a compile error, a crash, a time-out, a missing score line, or a missing or garbled levels file or image fails the command.

tests/test_rtl.py runs the bench through the command, once more with an over-range table (segment 15 step of 470/64, which ends at 1031 before the clamp), and against mutated copies of the RTL, each of which must fail: no saturation, rounding constant 31, COMP straight into the DAC multiplexer, DONE two cycles long, DECIDE a cycle early, candidates reset to X, DONE left out of reset, the table clocked on TLOAD alone, TDO without TLOAD, TSEL changes never taken, and trial 5 read from the wrong segment. The planted faults sar_late_lsb (the code LSB from the comparator flop) and table_load_while_converting (the table's gate opened by TLOAD alone) are caught by the logic row.

## Co-simulation

rtl/kite_sar_cosim.sv wraps kite_sar with one 6-bit input vector (TDI, TLOAD, TSEL, COMP, PD, CLK) and one 32-bit output vector for d_cosim. DECIDE and TDO leave through 1-bit ports of their own. The wrapper delays every output by 2 ns as a transport delay, standing for the clock-to-output time of the placed logic at the slow corner. The converter benches run the wrapper in one Icarus top with their sequencer (benches/stim/kite_bench_top.v), behind bridges with 100 ps edges; the sequencer drives TSEL, TLOAD and TDI inside Icarus. Every bench but convert_linear holds TSEL and TLOAD low. `make rtl` builds build/rtl/kite_sar_cosim.vvp on its own as a compile check.

## Problems met

- Icarus 13 rejects unpacked and packed array parameters ("sorry: ... array parameters are not supported yet"). The package holds the table as functions with case statements, which Icarus and Yosys both accept.
- Icarus accepts only a single string in an elaboration-time `$error`, so the table checks use plain strings.
- Icarus 13 returned a wrong value for `!$isunknown({a, b})` on a known concatenation. The bench tests for unknowns with an XOR reduction (`^value !== 1'bx`).
- With the registers behind clock gates, every output but WAKE stayed unknown after power-on in the logic bench (32 bits a run). PD was high from time zero, so Icarus gave the asynchronous resets no edge, and the gated clocks were off; the old control had been reset by the free clock's edges with PD high. The bench and the co-simulation wrapper now raise PD one picosecond into the run. The RTL is unchanged: in silicon the reset is a level.
- Operand isolation written as plain logic was removed by synthesis, since it is redundant; the kept nets above hold it.
