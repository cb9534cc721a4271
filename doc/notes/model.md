# Converter model

kite/model.py places the transition of every code from the charge balance of the two arrays. The transition of code c is the input x at which the decision at the trial code D(c) flips, with x = 1024 (VINP − VINN + 0.8 V) / 1.6 V. The P array takes D and holds its dummy at VREFN, the N array takes 1023 − D and holds its dummy at VREFP, and the comparator sees TOPN on INP.

## Equations

Each side has its capacitors C_i (ten bits and the dummy), their sum C_arr and C_tot = C_arr + Cp, where Cp is the wire estimate on that top plate. After sampling at VCMT and switching the bottom plates to the trial:

    V_top − VCMT = Σ C_i (V_bottom,i − VIN) / C_tot

V_bottom,i is VREFP or VREFN from the bit's code, and the dummy's as above. We solve V_topN − V_topP = v_offset exactly for the differential input, with VINP = VCM + vd/2 and VINN = VCM − vd/2. The difference is linear in vd with slope (C_arrP/C_totP + C_arrN/C_totN)/2, so a top-plate voltage v becomes v / slope / 1.5625 mV in x. With equal sides the common-mode terms cancel and the transition is x = D + v_offset / slope / LSB. Under mismatch they leave a shift that is common to every code, as does the offset.

Code widths are x(c+1) − x(c) for c = 1 to 254. Any shift common to every code drops out of them, which is how the yield figure removes the common offset. A draw passes when every width is within 1 LSB of the table's D(c+1) − D(c) and above zero.

Comparator noise widens each transition into an error function of its rms value, but it does not move the 50 % point, which is what a measured transition is. The yield draws therefore take capacitor mismatch only, and the noise is printed beside them as noise_mv and as noise_transition_lsb. The decision time is fitted as t = t0 + τ ln(1 mV / v) from two timed decisions, and the band in which a decision is later than half a clock less the 2 ns logic budget is printed as its base-10 logarithm in LSB, because it lies far below what a float can hold.

## Parameters

| parameter | value | source |
|---|---|---|
| bit units and dummy | 512 to 1, and 1 | the cap_cmim units on TOP in the extracted kite_cdac of $SIGNOFF_NETLIST, each put to its bit through its bottom plate's driver and data inverter |
| unit size | 1.15 × 1.15 µm | w and l of those units |
| unit capacitance | 2.168 fF | 1.5 fF/µm² and 40 aF/µm, the kit's cmim_core at cap_typ |
| bit wiring | 0.235 fF a unit | the extracted capacitance from each bit's bottom-plate net to TOP, added to that bit |
| top-plate wires | 64.5 fF in kite_cdac, 10 fF in kite_analog, each side | the extracted capacitance from TOP to every other net of the array, and CwTOPP and CwTOPN |
| matching coefficient | 1 % for 1 µm², 0.87 % for one unit | agauss(1, 0.01, 1) of cap_carea_mm in the kit's cap_cmim mismatch model, read at run time |
| comparator noise | mV rms at the comparator input | the noise bench's deck, run by the yield bench at its corner |
| comparator offset, t0 and τ | flip point and two decisions | benches/model/comparator_timing.sp, run by the model bench at its corner |
| bias settling after release | ITAIL within 5 %, VCMT within 10 mV | benches/model/bias_wake.sp, run by the model bench at its corner |

kite/netlist.py holds the readers. It reads the schematic (one kite_cdac_bit a bit) and the flat extracted array alike. Mismatch is drawn on the units only, unit by unit, so a bit of n units has an absolute sigma of √n units, and its wiring is left as extracted. Note that the converter decks' one instance a bit with m= would share one draw in ngspice, which the drawn array's separate units do not. The reader fails on a missing array, a missing or repeated bit, a missing units parameter and any parameter that is not a plain number. It also checks that the dummies sit on VREFN and VREFP and that INP is on TOPN, because the threshold and the offset sign rest on that wiring.

The timing deck takes ITAIL from kite_bias at its corner, as the noise and offset decks do. The deck clocks the latch at 16 MHz in both modes. Its inputs are steady from the operating point, so the preamp has settled by the falling edge, and the mode's own half clock enters only the band. It bisects the flip point in 14 decisions from ±20 mV to a bracket of 2.4 µV and then times decisions at 1 mV and 0.1 mV above it, from CLK falling through half the supply to COMP rising through it.

Left out of the model:
- The comparator's input capacitance and the sampler switches on the top plates. They are common to every code and cancel in the widths, but they scale the offset and noise conversion. A scratch block run of both samplers and arrays with the comparator as load (input at x = 322 and 330 against trial 322, typical, schematic arrays) read 1.364 mV a LSB across the top plates, a slope of 0.873, where the model's capacitors give 0.97, so the model's offset and noise in LSB are about 10 % low.
- What the samplers and drivers leave on the top plates at a transition. The same run read −0.018 LSB at typical and −0.009 LSB at slow_cold.
- The ±10 % cap_cmim density of the cap corners, which moves C_arr/C_tot by 0.2 %.

## Wake-up

The model's wake-up time (model_wake_us) counts the control's clocks from PD release: two or three for the synchroniser, the sampling instant six clocks later and DONE on the sixteenth, plus the 2 ns output delay. The first conversion is valid when its sampling instant, at the earliest release phase, comes after the bias generator and VCMT have settled in benches/model/bias_wake.sp (a long power-down, then WAKE for the control's first six clocks). Each later sampling instant adds a conversion. With a settled bias this gives 1.127 µs at 1 MS/s.

## Results

The first yield runs, made before the timing deck moved to the model bench, ran once a corner through a trial configuration under /tmp that included signoff/blocks/kite_blocks.toml, added the yield bench and a copy of the width_yield row, and took the four corners of the locked limits (`signoff sim CONFIG yield --corner C`). The comparator was extracted from its layout and the arrays were on the schematic. SPEED was 1.

| corner | width_yield_pct | worst width error (LSB) | noise_mv | noise (LSB rms) | offset_mv | t0 (ns) | τ (ps) | band, log10 LSB | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| typical | 100 | 0.702 | 0.220 | 0.144 | 0.245 | 1.934 | 27.2 | −437 | 22.3 |
| slow_cold | 100 | 0.702 | 0.182 | 0.119 | 0.126 | 3.405 | 227.6 | −49.5 | 21.5 |
| slow_hot | 100 | 0.702 | 0.285 | 0.186 | 0.284 | 3.407 | 113.4 | −99.2 | 21.3 |
| fast_hot | 100 | 0.702 | 0.353 | 0.231 | −0.145 | 1.288 | 2.7 | −4460 | 21.6 |

The worst width error of the 200 draws is in draw 25 at code 169, whose width spans the 512 carry (D = 507 to 512). The mismatch draws do not depend on the corner, so the width figures are the same at every corner. Over 4000 draws the width error at the 512 carry has a sigma of 0.197 LSB, as planned.

The CPU times are user plus system time of the whole `signoff sim` run under /usr/bin/time, two runs side by side. The timing deck alone took 19.8 s at slow_cold and 20.0 s at fast_hot, the noise deck 0.6 s.

The fitted τ spans two orders of magnitude across the corners. At fast_hot the delay grows by only 6 ps from 1 mV to 0.1 mV, so the two-point τ there is not the StrongARM's regeneration time constant, and the band is the extrapolation's figure rather than a bound. The metastable row, with the bias generator and a third decision at 16 µV, is the figure that gates the decision time.

## Model against transistors

kite/model_bench.py takes the transitions of the codes on either side of the convert bench's eight test levels (codes 3, 17, 47, 64, 97, 128, 191 and 254, sixteen transitions) and places each from the model at the corner, with the comparator offset of the timing deck. It then finds the same transitions on transistors, with kite_analog whole, the comparator and bias generator extracted. The sequencer benches/stim/kite_probe.v holds the DAC at the trial code D(c) and makes single decisions with the control's own edges and its 2 ns output delay: SAMPLE_T falls on a rising edge, SAMPLE on the next falling edge, DECIDE rises a clock later and the latch decides on the falling edge after that. The decision is registered on the following rising edge, where one clock of tracking starts, so a decision takes three clocks. Each transition is bisected in three steps inside ±1 LSB of the model's value, and when every step falls on one side the far end of the bracket is decided too, so a transition outside the bracket reads as more than 1 LSB off. The transient stops when the sequencer raises DONE after its last decision. The figure transition_error_lsb is the worst distance between the transistors' bracket centre and the model, and it has a resolution of 0.125 LSB.

In the clean-clone CI run of 23 December 2026 on commit 93bd37a, with every block drawn and extracted:

| corner | transition_error_lsb | transistors against model | comparator flip point | bias settles | model_wake_us | run (s) |
|---|---|---|---|---|---|---|
| typical | 0.125 | +0.125 (14 transitions), −0.125 (2) | +0.148 mV | 0.150 µs | 1.127 | 430 |
| slow_cold | 0.125 | +0.125 (14), −0.125 (2) | +0.087 mV | 0.185 µs | 1.127 | 413 |
| slow_hot | 0.125 | +0.125 (15), −0.125 (1) | +0.099 mV | 0.170 µs | 1.127 | 406 |
| fast_hot | 0.125 | +0.125 (14), −0.125 (2) | +0.194 mV | 0.117 µs | 1.127 | 422 |

Every transition lies within its 0.25 LSB bracket next to the model. The 0.375 LSB shift of every transition at slow_cold in the second landing's run came from the comparator's flip point at the bias generator's tail current (+0.571 mV at 2.95 uA on the comparator of that time, against +0.126 mV at the timing deck's old 5 uA source). The timing deck now takes ITAIL from kite_bias, and the mended comparator's flip point is small at every corner. In the same run the yield bench printed 100 % at every corner, a worst width error of 0.66 LSB at code 169, and noise_transition_lsb of 0.144 (typical), 0.141 (slow_cold), 0.184 (slow_hot) and 0.165 (fast_hot), and the planted fault cdac_shared_row_slip was caught by the width yield.

The second landing's run (commit f69d870, schematic samplers and arrays) gave 0.125 LSB at typical, slow_hot and fast_hot and 0.375 LSB at slow_cold.

## Planted fault

tests/faults/cdac_shared_row_slip.patch types the first entry of the array's shared row as bit 3 in place of bit 4, in the layout script, and enters the schematic's unit counts from the drawing, so LVS matches. The row is mirrored, so bit 4 keeps 14 units and bit 3 takes 10, and every width at a carry of bit 4 moves by about two LSB. On a patched copy of the project (`make layout`, then `signoff sim signoff/kite_adc.toml yield --corner typical`) the yield bench read 0 %, with a worst width error of -4.10 LSB at code 202. The earlier fault of this slot gave bit 8 255 units in the schematic alone. With the converter and the model reading the drawn array, which keeps 256 units, it no longer reached the product, and LVS takes 255 against 256 within its 1 % size tolerance, so it was moved into the drawing.

## Tests

tests/test_model.py checks the model against known answers: the table's widths with no mismatch, the carry widths with bit 8 a unit short, the offset sign and size, the balance of the top plates at a solved transition, a common-mode shift common to every code, the per-unit sigma, the 0.2 LSB carry sigma and the top-plate parasitic share. tests/test_netlist.py checks the readers: the schematic array and wires, the kit's 1 % coefficient, a small flat extracted array with known units and wiring, units split over instances and a unit on the wrong bit, and failures of garbled or missing netlists and kit files. tests/test_array_merge.py checks the merged extraction. tests/test_blocksim.py checks the figure reader, the log check and the timing fit, and runs the timing deck with ngspice on a behavioural stand-in of known offset (+3 and −5 mV) and time constant (0.5 ns).

## Problems met

- The first model bench ran its reserve of edge decisions in power-down after the last decision, 4 µs of transient that cost about 90 s a corner. It now stops when the sequencer raises DONE.
- With a 2 ns largest step ngspice printed "Error: time reversal" from the Icarus interface about a dozen times a run, as it rejected steps after the logic had advanced. The decisions were unchanged, but the bench keeps 1 ns, where the message never appeared.
- With the comparator timing deck on kite_bias and the samplers and arrays still on the schematic, the model bench at slow_cold stopped with "timestep too small" at 3.756 us, one clock after a decision. Copies of the deck with `.option gmin=1e-12` or `maxord=2` stopped at the same instant. The same bench on the drawn samplers and arrays ran through at slow_cold, and the cause was not found.
- On the drawn core the first transition at slow_cold read 0.5 LSB further from the model than the other fifteen, and the wake row missed at slow_cold and slow_hot (2.053 us, first code 0 in place of 19). The samplers tracked through power-down, so their bootstrap capacitors had no hold phase to charge in before the first track after release, and the bottom-plate switches did not pass the input. The control now holds the samplers in hold through power-down and starts tracking on the first edge after release, and the model bench's sequencer does the same. At slow_cold the wake row then read 1.053 us and the model bench 0.125 LSB, every transition within its bracket.
- A CI trial run in a clone whose folder name had a capital letter hung in the model bench: ngspice lowercased the absolute path of the sequencer image in d_cosim's sim_args, Icarus could not open it, and the transient waited with no logic. The model bench now copies the image into its run folder and the deck names it by a relative path, as signoff does for the converter decks.
- Once the noise deck took ITAIL from kite_bias, the yield bench stopped on an unknown kite_bias in a patched-copy run, because its cell list named only the array and the comparator. kite_bias is listed now. The noise deck's load share would also have counted the bias generator's rhigh resistors as loads, so it now counts only the parts under the comparator instance.
- The reader tests compared capacitances with pytest's default absolute tolerance of 1e-12, which passes any two values in femtofarads. They compare relatively now, and one of them then showed that the schematic array no longer carries a top-plate wire estimate.
