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

The runs in this section up to the offset were made on the schematic with the estimated wire loads and the first latch sizes (3/0.3 um input pair, 1/0.13 um cross-coupled NMOS and PMOS loads). The wire loads have since been removed because the block is being drawn, and the figures under Offset and Margins after the latch resize are without them. Unless noted, ITAIL comes from a bench current source (5 uA or 0.625 uA) and each input is driven through 1 kOhm with 2.2 pF for the top plate.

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
