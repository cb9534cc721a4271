# Comparator

kite_comparator is a resistor-loaded NMOS preamplifier (kite_preamp) in front of a StrongARM latch (kite_latch). CLK and PD enter through inverters, the one for CLK gated by PD, and a NAND of the two inverted signals followed by an inverter gives the latch clock CLKL = NOR(CLK, PD). The latch evaluates while CLKL is high, so a decision is made in the low half of CLK, and COMP holds it through the reset half.

The preamp and the latch each take their supply from VDD through a PMOS switch (12/0.3 um and 16/0.3 um) that opens in power-down. The preamp switch drops 14 to 19 mV at SPEED high with the bench's tail current and 26 mV at fast_hot with the bias generator's. The latch switch slows the decision by 3 to 6 %.

## Preamplifier

The input pair is 40/0.5 um, sized for matching (20 um² a device) and run close to weak inversion for gm/Id. The tail is a 1:6 NMOS mirror of ITAIL, 30 uA at SPEED high and 3.75 uA at SPEED low. Each load is an rhigh resistor R (20 squares) in series with 7R, which a PMOS shorts at SPEED high, so the resistor drop is the same in both modes. A PMOS source on each output, mirrored from ITAIL through a 1:1 NMOS copy and a PMOS diode, carries 40 % of the branch current. The resistors can then be larger for the same drop, which raises the gain without pushing the pair into triode.

Two anti-parallel diode-connected NMOS (8/0.5 um) between the outputs hold the output difference near 0.3 V. They carry no current near balance. Their purpose is to keep the channel of the on input device high when the top plates are far apart (see the hold failure below). They also lengthen the time constant by about 40 %, which leaves it well inside 4 ns.

| pin | use |
|---|---|
| ITAIL | into the preamp's NMOS diode (2/4 um), 5 uA at SPEED high, 0.625 uA low |
| SPEED | high: 7R shorted, tail 30 uA |
| INP, INN | top plates, near 0.79 V |
| OUTP, OUTN | to the latch inputs; OUTP rises when INP > INN |

## Latch

The StrongARM has a 4/0.5 um input pair, cross-coupled NMOS of the same size and 2/0.3 um PMOS loads, all sized for matching, since their offset is divided only by the preamp gain. A threshold step on a cross-coupled NMOS moves the flip point about as much as one on an input device. Static inverters buffer both StrongARM outputs into a NOR SR latch, and COMP is an inverter on the latch's QB node, with a dummy inverter on Q for balance.

| pin | use |
|---|---|
| CLKL | high: evaluate, low: reset |
| INP, INN | preamp outputs |
| COMP | high when INP > INN, held through reset |

## Power-down

With PD high the comparator draws only leakage:

- ITAIL is pulled to VSS, so leakage of the bias source is not multiplied by the tail mirror.
- The preamp switch opens, because the long tail, mirror and input devices leak even with ITAIL at VSS.
- The latch switch opens and COMP is held low by an NMOS. The SR latch makes no decision while PD is high, so after power-up it has no defined state without this.
- The CLK input inverter is cut from VDD by a series PMOS and its output is held low, so a running clock switches nothing inside the comparator.

## Results

The noise, offset and model timing decks take ITAIL from kite_bias at the same corner since 23 December 2026 (commit c8ca178), as the metastable deck did before. The runs in this section up to the offset were made on the schematic with the estimated wire loads and the first latch sizes (3/0.3 um input pair, 1/0.13 um cross-coupled NMOS and PMOS loads). The wire loads have since been removed because the block is being drawn, and the figures under Offset and Margins after the latch resize are without them. Unless noted, ITAIL comes from a bench current source (5 uA or 0.625 uA) and each input is driven through 1 kOhm with 2.2 pF for the top plate.

Preamp gain and time constant, from the pre scratch bench (kite_comparator in place, latch in reset, .ac at the 0.79 V common mode, referred to the comparator's own input pins):

| corner | gain, SPEED high | tau (ns), SPEED high | gain, SPEED low | tau (ns), SPEED low |
|---|---|---|---|---|
| typical | 7.6 | 1.64 | 8.8 | 12.8 |
| slow_hot | 6.4 | 1.66 | 7.0 | 12.2 |
| slow_cold | 9.0 | 1.83 | 10.1 | 14.1 |
| fast_hot | 5.0 | 1.33 | 6.2 | 10.0 |

The gain still misses 6 at fast_hot, SPEED high. With a fixed tail current the resistor drop follows the rhigh corner (1020 to 1700 Ohm/sq), and the drop at slow_hot sets how far R can go before the pair leaves saturation. The same bench with the tail currents that the bias generator gives at SPEED high (3.28 uA of ITAIL at slow_cold, 9.92 uA at fast_hot) reads a gain of 7.8 and 7.0, and a time constant of 2.23 and 1.02 ns.

Noise (noise bench, .noise estimate, `signoff sim signoff/kite_adc.toml noise --corner CORNER --at speed=0,1`) and decision time (comparator_decision bench at SPEED high from a scratch configuration, 1 mV at the latch input timed from CLKL, and 1 mV at the comparator input after a 1 V overdrive timed from CLK):

| corner | noise_mv SPEED low | noise_mv SPEED high | latch_ns | recover_ns |
|---|---|---|---|---|
| typical | 0.20 | 0.23 | 0.62 | 0.65 |
| slow_hot | 0.27 | 0.29 | | |
| slow_cold | 0.17 | 0.19 | 1.23 | 1.11 |
| fast_hot | 0.30 | 0.36 | 0.41 | 0.47 |

The noise row (0.8 mV) is met at slow_hot in both modes. The recovery case makes its decision 31 ns after the input step, so the preamp has recovered from the 1 V overdrive within half a clock at every corner run.

The latch's own share in the noise figure is a hand estimate, 4 kT / ((gm/Id) C dV) with gm/Id = 5, C = 5 fF and dV = 0.3 V, divided by the preamp gain. It is the larger part of every figure and is pessimistic by design.

Offset with the first latch sizes (offset bench, 20 fixed-seed mismatch samples, `signoff sim signoff/kite_adc.toml offset --corner CORNER --samples 20`, with `--seed 2` for the second fast_hot set):

| netlist | corner | seed | sigma (mV) | range (mV) |
|---|---|---|---|---|
| first latch | typical | 1 | 3.56 | -6.10 to 8.42 |
| first latch | fast_hot | 1 | 6.15 | -9.91 to 12.05 |
| first latch | fast_hot | 2 | 4.70 | -9.44 to 9.64 |
| first latch, devices in the order before power-down | typical | 1 | 1.46 | -3.78 to 3.44 |
| before the power-down and clamp changes | typical | 1 | 1.48 | -3.88 to 3.48 |

The mismatch draws are taken in netlist order, so the devices added ahead of the two stages shifted the draw of every device after them. A copy with the new devices placed after the stages read 1.46 mV against the previous 1.48 mV, and a 20 mV source in series with the latch input referred to 2.62 mV at the comparator input against 2.59 mV. The power-down and clamp changes therefore left the offset where it was, but 20 samples did not pin the sigma down. The offset is now judged over 200 samples, below.

Top-plate drift (hold bench with kite_bias, kite_sampler and kite_cdac, `signoff sim signoff/kite_adc.toml hold --corner fast_hot --at speed=S`):

| SPEED | drift_lsb | limit |
|---|---|---|
| 0 | 0.157 | 0.25 |
| 1 | 0.046 | 0.25 |

Power-down current from VDD, pd scratch benches (PD high, ITAIL open with 10 to 20 fF, transient of 1 us, current averaged over the second half):

| case | typical | fast_hot |
|---|---|---|
| transient from the operating point, CLK high, inputs at 0 V, COMP unloaded | 0.4 nA | 22.5 nA |
| the same from zero initial conditions (uic) | 2.2 nA | 22.7 nA |
| CLK running at 16 MHz, inputs at 0.55 V, COMP loaded | 0.7 nA | 26.4 nA |
| CLK high, inputs at 0.55 V, COMP loaded by an inverter | 0.4 nA | 23.4 nA |

At fast_hot the two supply switches leak 5 nA each, and the rest is spread over the minimum-size logic devices at about 1 to 4 nA each.

## Offset

The offset row is judged over 20 samples in CI, too few to rank devices, so two make targets outside CI run the offset bench at typical over more draws. `make offset-200` runs 200 fixed-seed samples (seeds 1 to 200, the CI row's 20 among them), about 12 s of CPU a sample. `make offset-groups` splits the sigma by device group. For each group it writes copies of the three comparator netlists in which every device outside the group gets the kit's mm_ok=0, which switches off that instance's mismatch draw, and lists the copies as kite_comparator in a configuration beside them.

| netlist | sigma (mV) | mean (mV) | range (mV) | samples | CPU | date |
|---|---|---|---|---|---|---|
| first latch sizes, SR latch started at Q low | 2.50 | 0.04 | -5.97 to 7.37 | 197 of 200 | 36.1 min | 2026-12-23 |
| resized latch, SR latch started at its operating point | 1.605 | -0.01 | -3.92 to 4.89 | 199 of 200 | 39.1 min | 2026-12-23 |
| resized latch, SR latch started at Q low | 1.606 | -0.02 | -3.92 to 4.89 | 200 | 40.8 min | 2026-12-23 |

The last two rows are `make offset-200` on the current netlists before and after the bench fix described under Failures met. The first row is the same run on a copy with the first latch netlist (without its wire estimates) listed as kite_comparator in a scratch configuration. Three of its samples stopped with "timestep too small" at the decision edge itself (31.8 ns), not in the reset. The resized latch finished all 200 samples, and all 480 of the group split. The first 20 samples give 2.66 mV with the first latch and 1.49 mV with the resized one, the figure CI prints.

Group split, `make offset-groups OFFSET_GROUP_SAMPLES=60` on the current netlists (60 samples a group, 89 CPU-minutes, 2026-12-23):

| group | devices | sigma (mV) | share of variance |
|---|---|---|---|
| preamp input pair | XMinp, XMinn, 40/0.5 um | 1.41 | 68 % |
| latch cross-coupled pair and loads | XMcrossn, XMcrossp, 4/0.5 um, XMloadn, XMloadp, 2/0.3 um | 0.62 | 13 % |
| latch input pair | XMinp, XMinn, 4/0.5 um | 0.61 | 13 % |
| preamp rhigh loads | Xrloadp, Xrloadn, Xrslowp, Xrslown | 0.40 | 5.5 % |
| all other devices | logic, supply switches, SPEED switches, latch tail, reset, SR latch | 0.15 | 0.8 % |
| bleed sources | XMref, XMpdiode, XMbleedp, XMbleedn | 0.10 | 0.3 % |
| output clamp | XMclamp1, XMclamp2 | 0.005 | below 0.1 % |
| tail mirror | XMdiode, XMtail1 to XMtail6 | below 0.01 | 0 |

Every tail mirror sample gave the nominal -0.015 mV, so its effect lies below the 9.8 uV step of the search, and signoff printed no sigma for it. The group variances add up to (1.71 mV)², against 1.61 mV with every device drawn, which is within the 9 % spread of a 60-sample sigma.

The latch resize that the split judges was made before these runs. The input pair went from 3/0.3 to 4/0.5 um, the cross-coupled NMOS from 1/0.13 to 4/0.5 um and the PMOS loads from 1/0.13 to 2/0.3 um, so that the latch devices, whose offset is divided only by the preamp gain of about 7.6, no longer dominate. Over the same 200 draws this took the sigma from 2.50 to 1.61 mV, and both latch groups now read about 0.6 mV. No device was resized in this round. At 1.61 mV the row is met with 1.4 mV to spare and the plan of 2 mV is met too. The preamp pair is the next device to grow if more margin is wanted. Twice its area would bring the total to about 1.26 mV, at twice its gate capacitance on the top plates.

## Margins after the latch resize

| figure | SPEED low | SPEED high | limit | command | date |
|---|---|---|---|---|---|
| noise_mv at slow_hot | 0.269 | 0.291 | 0.8 | `signoff sim signoff/kite_adc.toml noise --corner slow_hot` | 2026-12-23 |
| preamp gain at slow_hot (ac1.gain in the log) | 7.00 | 6.40 | | the same run | 2026-12-23 |
| load_share_pct at slow_hot | 6.90 | 7.59 | | the same run | 2026-12-23 |
| load_share_pct at typical | 6.48 | 7.31 | | `signoff sim signoff/kite_adc.toml noise --corner typical` | 2026-12-23 |
| decision_ns at slow_cold | | 1.45 | 29.25 | `signoff sim signoff/kite_adc.toml metastable --corner slow_cold` | 2026-12-23 |
| idle_decisions at slow_cold | | 0 | 0 | the same run | 2026-12-23 |
| comparator current at typical (uA) | 5.4 | 38.4 | | scratch transient, below | 2026-12-23 |

The noise figures and the gain are those of the table under Results to within 0.01, and the metastability bench fits a regeneration time constant of 30.6 ps.

The rhigh loads carry about 7 % of the preamp output noise power. On the first extracted netlist (`signoff sim signoff/kite_adc.toml noise --corner typical` once the layout key was set, 2026-12-23), where the loads are flat instances such as xdut.x0, the same post read 7.19 and 7.56 %. The noise bench writes every contribution of its integrated noise plot to noise_parts.txt in the run folder, and kite.noise_post sums the parts of every device named NR1 inside the kit's rhigh subcircuit, whatever the instance path above it, so the figure holds on the flat extracted netlist. The post fails when the file is missing or holds an unreadable line, or when no load part or no total is present.

The comparator current was read from a scratch transient at typical, 20 clock periods at 16 MHz (SPEED high) and at 2 MHz (SPEED low), with the input stepped between +5 and -5 mV every period so that the latch toggles at every decision. ITAIL and the next-stage inverter were fed from a separate supply, and the VDD current was averaged over the last 16 periods. The static part is the 1:6 tail and the bleed reference branch (35 uA and 4.4 uA). Against the supply rows this is 19 % of 200 uA at 1 MS/s and 14 % of 40 uA at 125 kS/s, to which ITAIL adds 5 and 0.625 uA in the bias generator. Every conversion has fewer than 16 decisions, so this is an upper bound. No size that sets a current was changed, and the converter supply benches were not run.

## Open

- The gain at fast_hot, SPEED high, with the bench's fixed 5 uA reference is 5.0. With the bias generator's current it is 7.0.
- The offset over 200 samples and its group split were run at typical only. The fast_hot figures above are from the first latch sizes over 20 samples.
- The offset bench starts the SR latch through `.ic v(xdut.xlatch.q)=0`. ngspice ignores an `.ic` on a missing node with only a warning, and the bench would then fall back to the metastable start. On the first extracted netlist signoff carried the name to xdut.xlatch_q, and the initial solution of a two-sample run there shows Q at 0 and QB at 1.2 V. A redrawn latch must keep this net.

## Failures met

- **Latch with a memory.** The first latch drove a NAND SR latch straight from the StrongARM outputs. In the decision bench it repeated its previous decision for inputs of 1 and 7 mV at the latch input and followed only a 1 V overdrive. The NAND gate capacitance seen by each StrongARM output depends on the stored state, which gave an offset that followed the last decision. Static inverters now isolate the outputs, and the SR latch is a NOR pair. The same bench then gave 0.59 ns at typical.
- **Tail mirror ratio at SPEED low.** With 12/3 um mirror units in weak inversion, the 0.625 uA reference gave a 5.2 uA tail in place of 3.75 uA, because the diode sits at 0.16 V and the tail at 0.56 V and these devices have a large output conductance there. A self-cascode did not help, as its bottom device fell into triode. Narrow 2/4 um units run the diode near 0.45 V, and a scratch 1:1 mirror then read 12 % high at 0.625 uA and 2 % at 5 uA.
- **Preamp in triode at the slow corners.** With 28 kOhm loads and no bleed, slow_hot and slow_cold (1.08 V, high-sheet rhigh) put the outputs within 50 mV of the tail node. The noise bench gave 5.2 mV at slow_hot, SPEED low, from a gain of 0.3. Shorter resistors alone left the gain at 3.6 at fast_hot, so the PMOS bleed sources were added.
- **Offset search stopped near the flip point.** One of 20 samples at typical and one at fast_hot stopped with "timestep too small" on the last bisection step, with the input within a few microvolts of the offset. Capping the transient step at 0.1 ns let the failing fast_hot sample finish. After the power-down and clamp changes another typical sample stopped the same way, with SPEED named as the troubled node. SPEED is driven through 300 Ohm into about 2 fF of gate, and the bench now gives it 20 fF for the driver's own capacitance.
- **Bench control traps.** In a .control `let`, a `>` is taken as output redirection and writes a file, so the comparison is written `gt`. `destroy all` removes every vector, loop counters included, so the bisection keeps its bracket in `set` variables and loops with `repeat`.
- **Power-down current.** A power-down transient started from the operating point read 38.7 uA at typical and 126 uA at fast_hot. Printing the current of every device showed the SR latch resting at its metastable point (Q = QB = 0.61 V at typical), with about 30 uA in each NOR gate and 34 uA in each of the COMP buffer and its dummy at fast_hot. The operating point had found the symmetric solution, and with PD high the latch never decides. A latch that had resolved still drew 115 nA at fast_hot, 25 nA a side through the loads, input pair and tail mirror and 10 nA in the bleed reference branch, although ITAIL was at VSS. A running clock added 73 nA of switching current in the CLK inverter. Making one NOR feedback device twice as wide did not keep the operating point off the metastable solution at typical. The supply switches, the COMP pull-down and the gated CLK inverter described under Power-down remove all three paths, and the table above gives the result. A 16/0.13 um preamp switch alone leaked 37 nA at fast_hot, and L = 0.3 um gave the least leakage for a given on-resistance.
- **Top plates discharged through the preamp gates.** The hold bench gave 1.98 LSB at fast_hot, SPEED low, and 0.28 LSB at SPEED high, against 0.25. At trial 1 one top plate sits near 1.23 V and the other near 0.27 V. The bias generator gives about twice the nominal tail current at fast_hot, so the on side's load drop put that output, and with it the tail, at 0.39 V. The on device was deep in triode with 0.84 V across its gate oxide, and a probe in series with the top plate read 7.3 nA flowing into the comparator. A scratch operating point with these inputs and the bias generator's ITAIL read 8.0 nA of gate current at SPEED low and 7.2 nA at SPEED high. The output clamp holds the low output, and so the tail, near 0.80 V, which cuts the gate current to 0.32 and 0.43 nA. The hold bench then gave 0.157 and 0.046 LSB. Clamps of 2/1 um PMOS and NMOS and of 16/0.5 um NMOS were also run. The narrow ones clamped too loosely (0.5 to 2 nA left), and the wide one cost 9 % of the SPEED low gain at fast_hot for little more. Smaller input devices were not tried, since the offset already misses its plan at fast_hot.
- **Offset search stopped in the first reset.** In the first 200-sample run, sample 62 stopped with "timestep too small", SPEED named as the troubled node, 0.87 ns into its last bisection step, in the reset half before any decision. The operating point of every step left the SR latch at its metastable point (Q = 0.61 V, QB = 0.60 V), and the latch resolved from there during the first reset. The bench now starts Q at 0 V with `.ic`, and the sample then finished. On sample 1 the start state moved the flip point by 39 uV, four steps of the search, and the 200-sample sigma stayed at 1.61 mV. The first latch netlist, run over the same draws with this start, still stopped three times, at the decision edge, so the earlier stops near the flip point had another cause. The resized latch has not stopped in 680 runs.
- **An .ic expression on a missing node.** `.ic v(xdut.xlatch.qb)={vdd}` failed the bench tests with ".ic syntax error", because their stand-in comparator has no such node and ngspice rejects the expression once it drops the node. A plain number on a missing node is dropped with a warning. The bench sets Q alone, to 0, and the NOR pair then puts QB at VDD itself.

## Hold drift at the low supply

The hold_drift_low_supply row runs the hold bench at fast_hot with VDD at 1.08 V. With the diode clamp of the current netlist the schematic reads (`signoff sim signoff/kite_adc.toml hold --corner fast_hot --at vdd=1.08,1.32 --at speed=0,1 --schematic`, 133 CPU-s):

| VDD | drift_lsb, SPEED low | drift_lsb, SPEED high | limit |
|---|---|---|---|
| 1.08 V | 0.707 | 0.161 | 0.25 |
| 1.32 V | 0.211 | 0.069 | 0.25 |

At trial 1 TOPN sits at 1.26 V and TOPP at 0.28 V. The converter wires TOPN to the comparator's INP, so the on device is XMinp, with its drain on OUTN. We ran scratch operating points of kite_bias and kite_comparator with the plates held at these voltages, at fast_hot, and with the pair, bleed and clamp devices split into their drawn units. At 1.08 V and SPEED low they put the outputs at 0.81 and 0.57 V. The diode clamp holds the difference near 0.24 V about the balanced common mode of 0.68 V, so the on device is in triode with its channel at 0.57 V, 0.69 V below its gate, and it draws 2.8 nA through its oxide. At 1.32 V the low output sits at 0.76 V and the device draws 0.60 nA. The gate current falls by about 4.5 times for each 0.19 V that the channel rises, and a straight line through the bench's figures at the two supplies places the limit near 0.8 nA, with the low output near 0.73 V.

The drain current flows from the load through the device to the tail, so the channel can never sit above the low output. A cascode or series device in the drain can only put the drain lower, and was not tried. The other ways to raise the low output were weighed first on the scratch operating points (fast_hot, 1.08 V, TOPN at 1.26 V and TOPP at 0.28 V):

| change | low output (V), SPEED low | on device gate current (nA), SPEED low | SPEED high | cost |
|---|---|---|---|---|
| none | 0.571 | 2.77 | 4.48 | |
| diode clamp twice as wide, 4 × 4/0.5 um | 0.582 | 2.55 | 3.94 | |
| bleed of 4 units of 4/2 um a side, 53 % of the branch | 0.647 | 1.56 | 2.97 | |
| bleed of 5 units a side, 67 % | 0.715 | 0.89 | 2.15 | |
| bleed of 6 units a side, 80 % | 0.757 | 0.61 | 1.66 | gain at typical from 8.6 to 6.7 (SPEED low) and from 7.5 to 5.1 (high), outputs 80 to 140 mV below the supply, where the bleed devices leave saturation |
| clamp devices as followers from VDD, 2 × 4/0.5 um | 0.799 | 0.41 | 1.30 | none found, attempt 1 |
| the same followers, 2 × 8/0.5 um | 0.839 | 0.27 | 0.83 | gain at fast_hot, SPEED low, 3 % lower |

A larger bleed share lowers the drop at every corner, so the bleed devices leave saturation at typical and slow_cold before the low output at fast_hot is high enough. A smaller input pair was not run either. The gate current scales with gate area, and the 3.5 times smaller area that it would need brings the pair's sigma from 1.41 to about 2.6 mV and the total to about 2.75 mV, against 3 mV.

### Attempt 1: clamp devices as followers from VDD

XMclamp1 and XMclamp2 keep their size (8/0.5 um, drawn as two 4 um units each), their gate and their source. Their drains move from the other output to the preamp supply. When one output rises a threshold above the other, the device then feeds the low output from VDD instead of from the high output. The high output is free to rise to VDD, the common mode rises with it, and so does the on device's channel. Near balance the devices have no gate to source voltage, so the gain and noise stay those of the diode clamp. The total current is that of the tail and the bleed reference branch in both cases.

```
--- a/spice/preamp.sp
+++ b/spice/preamp.sp
@@ -39,10 +39,11 @@
 XMfastn midn speedb VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
 
 * OUTPUT CLAMP
-* Anti-parallel diodes hold the output difference near 0.3 V. At trial 1 the top plates sit up to
-* 1 V apart, and without the clamp the on input device falls into triode with its channel at the
-* low output, so its gate oxide draws nanoamps from a floating top plate at fast_hot.
-XMclamp1 OUTP OUTP OUTN VSS sg13_lv_nmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
-XMclamp2 OUTN OUTN OUTP VSS sg13_lv_nmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
+* Cross-gated followers feed the low output from VDD once the other output is a threshold above it,
+* so the common mode rises at trial 1, when the top plates sit up to 1 V apart. The on input device is
+* then in triode with its channel at the low output, and below about 0.7 V its gate oxide draws
+* nanoamps from a floating top plate at fast_hot.
+XMclamp1 VDD OUTP OUTN VSS sg13_lv_nmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
+XMclamp2 VDD OUTN OUTP VSS sg13_lv_nmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
 
 .ends kite_preamp
```

The copy was run as kite_comparator from a copy of the configuration, on the schematic. The operating point at trial 1 (1.08 V, SPEED low) puts the high output at the preamp supply, 1.08 V, and the low one at 0.81 V, and the gate currents at 0.40 nA into the on device and 0.08 nA out of the off one.

| figure | as drawn | attempt 1 | limit | run |
|---|---|---|---|---|
| drift_lsb, fast_hot, 1.08 V, SPEED low | 0.707 | 0.149 | 0.25 | hold, `--at vdd=1.08,1.32 --at speed=0,1`, 118 CPU-s |
| drift_lsb, fast_hot, 1.08 V, SPEED high | 0.161 | 0.050 | 0.25 | the same run |
| drift_lsb, fast_hot, 1.32 V, SPEED low | 0.211 | 0.071 | 0.25 | the same run |
| drift_lsb, fast_hot, 1.32 V, SPEED high | 0.069 | 0.018 | 0.25 | the same run |
| noise_mv at slow_hot, SPEED low | 0.269 | 0.268 | 0.8 | noise `--corner slow_hot`, 2 CPU-s |
| noise_mv at slow_hot, SPEED high | 0.291 | 0.290 | 0.8 | the same run |
| preamp gain at slow_hot, SPEED low and high | 7.00, 6.40 | 7.01, 6.40 | | the same run (ac1.gain) |
| load_share_pct at slow_hot, SPEED low and high | 6.90, 7.59 | 6.89, 7.60 | | the same run |
| decision_ns at slow_cold | 1.45 | 1.45 | 29.25 | metastable `--corner slow_cold`, 64 CPU-s |
| idle_decisions at slow_cold | 0 | 0 | 0 | the same run |
| offset sigma at typical, 20 samples (mV) | 1.49 | 1.49 | 3 | offset `--corner typical --samples 20`, 244 CPU-s |
| comparator current at typical, SPEED low and high (uA) | 5.35, 38.33 | 5.35, 38.33 | | scratch transient as under Margins after the latch resize |
| code_error at typical, slow_cold and fast_hot | 0, 0, 0 | 0, 0, 0 | 1 | convert `--corner typical,slow_cold,fast_hot`, 18.4 CPU-min |
| offset_lsb of the same run | 0.125 | 0.125 | | the same run |
| code_error at SPEED low, fast_hot and slow_cold | 0, 0 | 0, 0 | 1 | convert_slow `--corner fast_hot,slow_cold`, 13.3 CPU-min |
| offset_lsb of the same run | 0.5 | 0.5 | | the same run |
| supply_ua in power-down at fast_hot | 0.2257 | 0.2263 | 1.0 | powerdown `--corner fast_hot`, 57 CPU-s |

The comparator current is 19 % of the 200 uA supply row at 1 MS/s and 13 % of 40 uA at 125 kS/s, as before. The offset range of the 20 samples is -2.55 to 2.20 mV. A scratch recovery transient (the comparator from a 0.625 or 5 uA source, 1 V of overdrive for two clock periods, then 1 mV the other way) decided correctly at every point run, with 1.105 ns from the CLK fall at slow_cold, SPEED high (1.105 ns as drawn), 1.099 ns at slow_cold, SPEED low (1.095 ns), 0.602 ns at fast_hot, 1.08 V, SPEED high (0.602 ns) and 0.604 ns at typical, SPEED high (0.603 ns).

Every row above is met, and apart from the drift no figure moved by more than 0.01 in the units of the table. The change was then taken into spice/preamp.sp and layout/comparator.tcl as below.

### Layout for attempt 1

Only connections change, so the rhigh cells are unaffected, and `make layout` does not pick the change up by itself. In the layout script the four clamp units of row PN (c1a, c1b, c2a, c2b) take vddpre as their drain, and channel PN gets a vddpre track at its top, one empty track above pren, which reaches the vddpre spine:

```
--- a/layout/comparator.tcl
+++ b/layout/comparator.tcl
@@ -30,7 +30,7 @@
 # moved the offset by 1 to 2 mV.
 array set tracks {
     R  {vddpre - midp - prep - - pren - midn}
-    PN {SPEED speedb ITAIL pref - prep - ptail - pren}
+    PN {SPEED speedb ITAIL pref - prep - ptail - pren - vddpre}
     Q1 {INP - pren - ptail - prep - INN}
     Q2 {INP - pren - ptail - prep - INN}
     PP {midp - prep - pref - pren - midn - SPEED speedb}
@@ -165,8 +165,8 @@
     t1 2 4 ptail ITAIL VSS       t2 2 4 ptail ITAIL VSS       t3 2 4 ptail ITAIL VSS
     diode 2 4 ITAIL ITAIL VSS    ref 2 4 pref ITAIL VSS
     t4 2 4 ptail ITAIL VSS       t5 2 4 ptail ITAIL VSS       t6 2 4 ptail ITAIL VSS
-    c1a 4 0.5 prep prep pren     c2a 4 0.5 pren pren prep
-    c2b 4 0.5 pren pren prep     c1b 4 0.5 prep prep pren
+    c1a 4 0.5 vddpre prep pren   c2a 4 0.5 vddpre pren prep
+    c2b 4 0.5 vddpre pren prep   c1b 4 0.5 vddpre prep pren
 }]
 
 # PREAMP INPUT QUAD
```

Both changes were run in a copy of the tree at commit e8b9dfb (`make layout`, then `signoff run signoff/kite_comparator.toml --only drc,lvs,pex,spec` from the copy), and the same diff applies to commit 89bdb12, which left these files as they were. DRC, LVS, extraction and the extracted noise row pass. The added track takes the area from 13892 to 13987 um² and the extracted wiring from 613 to 620 fF, and the extracted noise_mv at slow_hot reads 0.285 against 0.284. The hold bench on the extracted comparator and bias generator (`signoff sim signoff/kite_adc.toml hold --corner fast_hot --at vdd=1.08,1.32 --at speed=0,1` from the copy with the change and from one of commit 89bdb12 without it) reads:

| VDD | as drawn, SPEED low | as drawn, SPEED high | attempt 1, SPEED low | attempt 1, SPEED high |
|---|---|---|---|---|
| 1.08 V | 0.684 | 0.173 | 0.141 | 0.051 |
| 1.32 V | 0.203 | 0.083 | 0.050 | 0.017 |

### Wide single-finger devices in the schematic

The schematic gives the input pair as one 40/0.5 um device a side and the bleed sources as one 12/2 um device, while the layout draws four 10 um and three 4 um units. The kit's model does not scale to such wide single fingers. At a fixed bias the drain current of a single 2 um long PMOS finger peaks near 18 um of width and falls beyond it, so that a 40 um finger carries less than a 4 um one (0.56 against 0.62 uA at fast_hot). With its gate 0.32 V above its source, a single 40/0.5 um NMOS carries 1.6 times the current of four 10/0.5 um units at fast_hot and 2.2 times at typical. In the preamp this moves the tail node by 33 mV, and the units netlist reads a gain 2 to 3 % lower at SPEED high (7.46 against 7.64 at typical in the scratch operating point). Our first bleed sweep, with single 18 and 24 um devices, gave falling bleed currents for this reason, and the table above uses units. The gate current at trial 1 differs by 5 % between the two forms, and the extracted netlist has the drawn units. spice/preamp.sp now lists the drawn units of the input pair (four 10/0.5 um a side), the bleed sources (three 4/2 um a side), the bleed diode (two 5/2 um) and the clamps (two 4/0.5 um each), as kite_bias does, so the schematic simulates what is drawn. LVS merges the units and still matches.

On the work tree with both changes (23 December 2026, comparator and bias generator extracted), `signoff sim signoff/kite_adc.toml hold` read 0.141 and 0.051 LSB at 1.08 V and 0.050 and 0.017 LSB at 1.32 V (fast_hot, SPEED low and high), and `signoff sim signoff/kite_comparator.toml noise` read 0.258 and 0.285 mV at slow_hot with load shares of 7.85 and 7.88 %.
