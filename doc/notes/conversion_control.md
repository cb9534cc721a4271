# Conversion control

kite_sar searches the 8-bit output code rather than the DAC word. Every trial code c is turned into its threshold round(offset + m · step) from the table package, and that threshold goes to the DAC as DP = D and DN = 1023 − D. The first four decisions find the segment (the code's upper nibble), the last four find m. The package kite_table_pkg is written by the fitter (`make table`) and holds the segment start codes, offsets and steps in 1/64 LSB as constant functions. The RTL refuses at elaboration any table that is not 16 segments of 16 codes. With the fitter's defaults no other shape can pass, because 16 segments of at most 16 codes must cover all 256 codes.

## Ports

| port | direction | use |
|---|---|---|
| CLK | in | conversion clock, 16 clocks a conversion |
| PD | in | asynchronous reset, high in power-down |
| COMP | in | comparator output, high for x >= D |
| CODE[7:0] | out | code of the last conversion |
| DONE | out | high for one cycle when CODE loads |
| SAMPLE | out | bottom-plate tracking |
| SAMPLE_T | out | top-plate switch |
| WAKE | out | stiff VCMT divider after a release |
| DECIDE | out | latch enable, high from rising edge 7 to rising edge 15 |
| DP[9:0], DN[9:0] | out | trial threshold D to the P array and 1023 - D to the N array |

## Sequence

Cycle n starts at rising edge n. A conversion is 16 cycles, back to back.

| edge | event |
|---|---|
| rising 0 | SAMPLE and SAMPLE_T rise (track) |
| rising 6 | SAMPLE_T falls |
| falling 6 | SAMPLE falls, DAC already at trial 1 (code 128, D = 322) |
| rising 7 | DECIDE rises |
| falling 7 to 14 | the latch makes decisions 1 to 8 |
| rising 8 to 14 | comparator flop takes decisions 1 to 7, DP moves to trials 2 to 8 |
| rising 15 | CODE loads, DONE high for one cycle, DP parks at trial 1, DECIDE falls |

DP holds trial 1 from rising edge 15 through the next track phase, so it is steady while SAMPLE is high and does not move when SAMPLE falls.

The comparator gates its latch clock with DECIDE, so the latch stays in reset from the end of one conversion until falling edge 7 of the next. It never decides while the plates track, or between two plates that hold the same sample at falling edge 6. DECIDE is low in power-down.

After PD falls, a two-flop synchroniser releases the sequencer at the second rising edge, which starts cycle 0 of the first conversion. SAMPLE_T then falls at the eighth rising edge after release and the first DONE rises at the seventeenth. WAKE is high from PD release until rising edge 4 of the first conversion.

## Registers

| register | width | edge | use |
|---|---|---|---|
| sync | 2 | rising | PD release synchroniser |
| decision | 1 | rising | the comparator flop, D = COMP |
| cycle | 4 | rising | conversion cycle |
| prefix | 8 | rising | code bits already decided |
| pending | 8 | rising | code bit of the decision held in `decision` |
| trial_high, trial_low | 10 each | rising | next trial for a decision of 1 and of 0 |
| CODE, DONE, SAMPLE_T, DECIDE, woken | 8, 1, 1, 1, 1 | rising | outputs and WAKE state |
| sample_hold | 1 | falling | SAMPLE_T delayed half a clock |

Every register is reset asynchronously by PD. SAMPLE and SAMPLE_T reset low, so the samplers sit in hold through power-down, where their bootstrap capacitors stay charged from VDD. SAMPLE_T rises on the first rising edge after release, one edge before the sequencer starts, so the first track phase opens with charged bootstraps as every later one does. With the samplers tracking through power-down, the first code after a long power-down at slow_cold and slow_hot came out 0 in place of 19, because the bottom-plate switches' gates had no charge to boost them (model note). DP is `decision ? trial_high : trial_low`, so a late COMP can only pick one of two registered words. The candidates for the next trial are computed from `prefix` and the previous decision, which gives the adder and table look-up a full clock.

Points that differ from a plain reading of the plan:
- The code LSB register also takes COMP at rising edge 15, because CODE must load on that edge and the comparator flop holds decision 8 only from that edge on. COMP therefore drives two flop inputs. A late decision there changes only the LSB.
- WAKE is `!PD && !woken`, a gate on the PD input, so that it rises with the release rather than one clock later. The flow's constraints must treat PD to WAKE as an asynchronous path.
- SAMPLE is the OR of SAMPLE_T and sample_hold. The two never switch on the same edge.
- The threshold adder saturates at 1023. The specification's last code rounds to 1023 without it (1023.42 before rounding), so only the over-range test table reaches the clamp.

## Testbench

benches/logic/tb_kite_sar.sv drives kite_sar with a comparator that answers `x >= DP` on every falling edge. `python3 -m kite.logic_bench` writes the levels and their expected codes from the fitter's table (kite.logic_bench.expected_code), compiles the RTL with the bench under Icarus and runs it twice, with a 62.5 ns clock (SPEED high, 1 MS/s) and a 500 ns clock (SPEED low, 125 kS/s). The levels are 0, every threshold exactly and a quarter LSB either side of it, and 1023.5. A monitor checks on every edge that the outputs are known, DN = 1023 − DP, SAMPLE_T and SAMPLE follow the table above, DONE is high only in cycle 15, DECIDE only in cycles 7 to 14, CODE moves only at DONE, and DP is steady from cycle 0 to 7. The bench also covers:
- reset with COMP unknown (every output known, reset values),
- PD release between edges (WAKE at release, start within three clocks, WAKE falling at cycle 4),
- full scale (trials never decrease, last trial 1023, code 255),
- COMP driven to X for decision 1 at the first trial (only the comparator flop holds X, DP bits shared by both candidates are known, each resolution gives exactly one candidate and then code 128 or 127),
- PD asserted in cycle 10 with COMP unknown, and a second release.

The command prints `failures` and `reset_unknowns`, each summed over both modes, for the logic rows of kite_adc. reset_unknowns counts the unknown output bits after the power-on reset and after the power-down in the middle of a conversion. The bench ends itself after a count of clocks, and a compile error, a crash, a time-out or a missing score line fails the command.

tests/test_rtl.py runs the bench through the command, once more with an over-range table (segment 15 step of 470/64, which ends at 1031 before the clamp), and against mutated copies of the RTL (no clamp, rounding constant 31, COMP straight into the DAC multiplexer, DONE two cycles long, DECIDE a cycle early, unreset DAC candidates, DONE left out of reset), each of which must fail. The planted fault sar_late_lsb takes the code LSB from the comparator flop in place of COMP, and the logic row catches it with 770 failures.

Results of the last run (`python3 -m kite.logic_bench`, on 23 December 2026): 132422 checks passed in each mode, `failures = 0`, `reset_unknowns = 0`, in 2.2 s of CPU.

## Co-simulation

rtl/kite_sar_cosim.sv wraps kite_sar with one 3-bit input and one 32-bit output vector for d_cosim. The vector is full, so DECIDE leaves through a second, 1-bit output port, and the bench top passes it on as a port of its own. The wrapper delays every output by 2 ns as a transport delay, standing for the clock-to-output time of the placed logic at the slow corner. The converter benches run the wrapper in one Icarus top with their sequencer (benches/stim/kite_bench_top.v), behind bridges with 100 ps edges. `make rtl` builds build/rtl/kite_sar_cosim.vvp on its own as a compile check.

A plain ngspice run of build/dev_logic/logic.sp (16 MHz clock, PD released at 100 ns, COMP tied high, the include's $ROOT replaced by the checkout path) printed:

| figure | value |
|---|---|
| DP in reset | 322 |
| WAKE at 50, 300, 500 ns | 0, 1.2, 0 V |
| SAMPLE_T fall | 565.7 ns |
| SAMPLE fall | 597.0 ns |
| DP at 650, 720, 780, 845 ns | 322, 628, 817, 921 |
| DP and DN at 1100 ns | 1023, 0 |
| DONE rise | 1128.2 ns |
| CODE at 1200 ns | 255 |

DECIDE was checked in the supply testbench at typical, both modes, with v(decide) and the latch clock inside the comparator saved for that run. In the first conversion at 1 MS/s DECIDE rose at 628.1 ns and fell at 1128.1 ns, with DONE, which is rising edge 7 and rising edge 15 plus the 2 ns delay. While DECIDE was low the latch clock stayed below 2.4 mV, and while it was high it swung to 1.26 V, in both modes.

The RTL was also read and synthesised by Yosys (`read_slang`, then generic `synth`) with no errors or warnings from the reader, giving 770 generic cells of which 55 are flops. No timing or flow run was made.

## Problems met

- Icarus 13 rejects unpacked and packed array parameters ("sorry: ... array parameters are not supported yet"), seen on the first compile of the package. The package now holds the table as functions with case statements, which Icarus and Yosys both accept.
- Icarus accepts only a single string in an elaboration-time `$error`. The table check in kite_sar used a formatted message and failed with "sorry: Elaboration tasks currently only support a single string argument". The messages are now plain strings. A package with segment 1 starting at code 17 then stopped both Icarus and Yosys with the message.
- Icarus 13 returned a wrong value for `!$isunknown({a, b})` on a known concatenation, so the X test failed on fully known state. A small module with two known vectors showed it. The bench now tests for unknowns with an XOR reduction (`^value !== 1'bx`).
