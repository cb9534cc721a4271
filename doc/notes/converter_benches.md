# Converter benches

The converter benches (convert, convert_linear, convert_slow, wake, supply, powerdown) share one harness, benches/include/kite_bench.inc. It holds kite_analog, the supplies, the references through 50 Ω, the clock through 100 Ω with 100 ps edges, and a level source that drives VINP and VINN through 1 kΩ each. One Icarus run through d_cosim holds both the conversion control (rtl/kite_sar.sv behind its co-simulation wrapper) and the bench sequencer (benches/stim/kite_stim.v). The control's outputs reach the analog blocks through bridges with 100 ps edges and drive transistor inverters inside the blocks.

The sequencer sets PD and a 31-bit level word, which the level source turns into x + 64 LSB in steps of 2^-20 LSB. It writes every conversion to kite_conversions.txt in the run folder, and kite/convert_post.py reads that log against the fitter's table:

- The first transition is found by bisection around the threshold of code 1. The offset is the middle of the last bracket less that threshold. When every step falls on one side, the far end of the start bracket is converted as well, and a log that stays one-sided fails as never bracketed.
- Each test level is converted once with the offset added, and code_error is the worst distance from the table's code. A code is judged against the table's codes within the level's stated width, so a level on a threshold accepts either neighbour.
- wake_us runs from PD release to the DONE of the first wake conversion within one code of the table.

| bench | sequence | figures |
|---|---|---|
| convert | release at 100 ns, four bisection steps from ±2 LSB starting with the first conversion, codes 3, 17, 47, 64, 97, 128, 191 and 254 at mid-code | code_error, offset_lsb |
| convert_linear | TSEL high with the slope-4 line as the loaded table, release at 100 ns, two bisection steps from ±2 LSB around its code 1 (4 LSB), codes 3, 17, 47, 64, 97, 128, 191 and 254 at mid-code of that table | code_error, offset_lsb |
| convert_slow | SPEED low, 2 MHz, two bisection steps from ±2 LSB starting with the first conversion, codes 2, 9 and 40 | code_error |
| wake | long power-down from 0 V, release at 200 ns, one wake conversion of code 20, then two bisection steps from ±2 LSB | wake_us, vcmt_first_sample |
| supply | release, back-to-back conversions, average from the warm-up DONE over two periods at 1 MS/s and one at 125 kS/s | supply_ua |
| powerdown | one conversion, PD 600 ns after its DONE in the middle of the next, average over 1 µs from 1 µs after PD | supply_ua, pd_us |

Every deck sets its largest step with `.param tmax` (1 ns), which the `.tran` line takes as TSTEP and TMAX. Each deck leaves room for a conversion at the far end of its bracket, and convert, convert_slow and wake stop once the sequencer parks the converter in power-down after its last record (`stop when time > 1u when v(pd) > 0.6`), so that unused room costs nothing. The first conversion after release is the first bisection step, because the wake row shows that its code is already valid. The brackets of ±2 LSB hold the systematic offsets met at the corners (0.375 to 0.5 LSB), and a transition outside a bracket fails the row, because the log then stays one-sided. The metastability of the first trial is judged by benches/metastable.sp, a comparator alone, and no longer by a converter deck.

The control delays every output by 2 ns in co-simulation, the clock-to-output budget of the placed logic.

convert_linear puts the load image of the slope-4 line (tests/cases/line_256.csv, written into build/rtl/kite_linear.vh by `python3 -m kite.stimgen --curve`) straight into the control's storage at the start of power-down, through a force and release in Icarus, and raises TSEL. Shifting the 464 bits in through TDI would take 29 µs of power-down at 16 MHz, and at a 1 ns largest step those cost more than the deck's conversions. The serial load, TDO and the load timing are checked by the logic bench. kite/convert_post.py takes `--curve` to judge the codes against that table.

## Problems met

- **Only one Icarus run a deck.** A second d_cosim instance of Icarus in the same ngspice run stopped with "This VVP simulation has already run and can not be reused". The control and the sequencer now share one Icarus top, benches/stim/kite_bench_top.v.
- **Ports over 32 bits read as zero.** With one 64-bit output port every bridged output stayed at 0 V for the whole run, with no error. The SAMPLE line never rose and every conversion gave 255. A 40-bit test port did the same, and two ports of 8 and 32 bits worked, so the top now has two 32-bit output ports.
- **No operating point with the bridges.** The bridges give no logic levels to the operating point, and with SAMPLE low the bootstrap plates have no DC path, so ngspice failed gmin and source stepping and then its transient operating point. The converter transients now start from zero with uic, as at power-on, with PD high from the start.
- **Slow transients with XSPICE.** ngspice cuts trtol to 1 whenever XSPICE devices are present. The configuration sets xtrtol back to the usual 7.
- **Timestep too small at slow_cold.** The wake bench stopped 7.7 µs in with "trouble with node refp", and convert_slow 49.8 µs in, both at slow_cold. A 1 TΩ shunt on every node (rshunt) and a 10 pF capacitor on each reference pin each let the wake run finish with the same codes and wake time. We kept the shunt, which changes no part of the design or the bench: on a top plate it leaks about 1 pA.
- **Timestep too small at an idle latch decision.** The supply bench at typical and 1 MS/s stopped at 3.28 µs, 0.6 ns after a CLK falling edge in the track phase of the fourth conversion, after its figures had been measured. In the track phase both top plates are held at VCMT, so the latch evaluates with no input and its regeneration has nothing to start from. Raising itl4 to 40 did not move the stop, and with trtol left at 1 (xtrtol unset) the same bench ran to its end, so the restored trtol makes this point harder for ngspice. The bench now ends 70 ns after the third DONE. The lasting fix came with DECIDE, which holds the latch in reset from the end of a conversion to falling edge 7, so it no longer evaluates without an input.
- **Bench image not rebuilt after a flag change.** After the bisection flags in the Makefile changed, `make benches` left build/rtl/bench_wake.vvp as it was, because the images depended only on their sources. The wake deck, already shortened for the new bisection, ran the old six-conversion sequence and stopped before its last record, and convert_post failed with "the log has no end record". The images now depend on the Makefile too.
- **Stop condition on an unsaved node.** The first `stop when v(done) > 0.6` in the model bench printed "v(done): no such node" at every step and never stopped, because the deck saved only v(comp). Every deck with a stop condition now saves the node it watches.
