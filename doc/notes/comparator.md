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

The StrongARM has a 3/0.3 um input pair for matching, since its offset is divided only by the preamp gain. Static inverters buffer both StrongARM outputs into a NOR SR latch, and COMP is an inverter on the latch's QB node, with a dummy inverter on Q for balance.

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

All runs are on the schematic with the estimated wire loads. Unless noted, ITAIL comes from a bench current source (5 uA or 0.625 uA) and each input is driven through 1 kOhm with 2.2 pF for the top plate.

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

Offset (offset bench, 20 fixed-seed mismatch samples, `signoff sim signoff/kite_adc.toml offset --corner CORNER --samples 20`, with `--seed 2` for the second fast_hot set):

| netlist | corner | seed | sigma (mV) | range (mV) |
|---|---|---|---|---|
| this version | typical | 1 | 3.56 | -6.10 to 8.42 |
| this version | fast_hot | 1 | 6.15 | -9.91 to 12.05 |
| this version | fast_hot | 2 | 4.70 | -9.44 to 9.64 |
| this version, devices in the previous order | typical | 1 | 1.46 | -3.78 to 3.44 |
| previous version | typical | 1 | 1.48 | -3.88 to 3.48 |

The stretch row (3 mV) is missed at typical and fast_hot on this version. The mismatch draws are taken in netlist order, so the devices added ahead of the two stages shift the draw of every device after them, and the two netlists see different samples. A scratch copy of this version with the new devices placed after the stages keeps the draws of every previous device, and it reads 1.46 mV against the previous 1.48 mV. A 20 mV source in series with the latch input refers to 2.62 mV at the comparator input against 2.59 mV in the previous version (3.77 against 3.58 mV at fast_hot). The power-down and clamp changes therefore leave the offset where it was, but 20 samples do not pin the sigma down, since one circuit gave 1.46 and 3.56 mV for two sets of draws.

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

## Open

- The gain at fast_hot, SPEED high, with the bench's fixed 5 uA reference is 5.0. With the bias generator's current it is 7.0.
- The offset sigma over 20 samples depends strongly on the draw, and its spread at fast_hot (3.00 mV in the previous version, 4.70 and 6.15 mV here) is wider than the preamp gain explains. The devices behind the spread have not been separated.

## Failures met

- **Latch with a memory.** The first latch drove a NAND SR latch straight from the StrongARM outputs. In the decision bench it repeated its previous decision for inputs of 1 and 7 mV at the latch input and followed only a 1 V overdrive. The NAND gate capacitance seen by each StrongARM output depends on the stored state, which gave an offset that followed the last decision. Static inverters now isolate the outputs, and the SR latch is a NOR pair. The same bench then gave 0.59 ns at typical.
- **Tail mirror ratio at SPEED low.** With 12/3 um mirror units in weak inversion, the 0.625 uA reference gave a 5.2 uA tail in place of 3.75 uA, because the diode sits at 0.16 V and the tail at 0.56 V and these devices have a large output conductance there. A self-cascode did not help, as its bottom device fell into triode. Narrow 2/4 um units run the diode near 0.45 V, and a scratch 1:1 mirror then read 12 % high at 0.625 uA and 2 % at 5 uA.
- **Preamp in triode at the slow corners.** With 28 kOhm loads and no bleed, slow_hot and slow_cold (1.08 V, high-sheet rhigh) put the outputs within 50 mV of the tail node. The noise bench gave 5.2 mV at slow_hot, SPEED low, from a gain of 0.3. Shorter resistors alone left the gain at 3.6 at fast_hot, so the PMOS bleed sources were added.
- **Offset search stopped near the flip point.** One of 20 samples at typical and one at fast_hot stopped with "timestep too small" on the last bisection step, with the input within a few microvolts of the offset. Capping the transient step at 0.1 ns let the failing fast_hot sample finish. After the power-down and clamp changes another typical sample stopped the same way, with SPEED named as the troubled node. SPEED is driven through 300 Ohm into about 2 fF of gate, and the bench now gives it 20 fF for the driver's own capacitance.
- **Bench control traps.** In a .control `let`, a `>` is taken as output redirection and writes a file, so the comparison is written `gt`. `destroy all` removes every vector, loop counters included, so the bisection keeps its bracket in `set` variables and loops with `repeat`.
- **Power-down current.** A power-down transient started from the operating point read 38.7 uA at typical and 126 uA at fast_hot. Printing the current of every device showed the SR latch resting at its metastable point (Q = QB = 0.61 V at typical), with about 30 uA in each NOR gate and 34 uA in each of the COMP buffer and its dummy at fast_hot. The operating point had found the symmetric solution, and with PD high the latch never decides. A latch that had resolved still drew 115 nA at fast_hot, 25 nA a side through the loads, input pair and tail mirror and 10 nA in the bleed reference branch, although ITAIL was at VSS. A running clock added 73 nA of switching current in the CLK inverter. Making one NOR feedback device twice as wide did not keep the operating point off the metastable solution at typical. The supply switches, the COMP pull-down and the gated CLK inverter described under Power-down remove all three paths, and the table above gives the result. A 16/0.13 um preamp switch alone leaked 37 nA at fast_hot, and L = 0.3 um gave the least leakage for a given on-resistance.
- **Top plates discharged through the preamp gates.** The hold bench gave 1.98 LSB at fast_hot, SPEED low, and 0.28 LSB at SPEED high, against 0.25. At trial 1 one top plate sits near 1.23 V and the other near 0.27 V. The bias generator gives about twice the nominal tail current at fast_hot, so the on side's load drop put that output, and with it the tail, at 0.39 V. The on device was deep in triode with 0.84 V across its gate oxide, and a probe in series with the top plate read 7.3 nA flowing into the comparator. A scratch operating point with these inputs and the bias generator's ITAIL read 8.0 nA of gate current at SPEED low and 7.2 nA at SPEED high. The output clamp holds the low output, and so the tail, near 0.80 V, which cuts the gate current to 0.32 and 0.43 nA. The hold bench then gave 0.157 and 0.046 LSB. Clamps of 2/1 um PMOS and NMOS and of 16/0.5 um NMOS were also run. The narrow ones clamped too loosely (0.5 to 2 nA left), and the wide one cost 9 % of the SPEED low gain at fast_hot for little more. Smaller input devices were not tried, since the offset already misses its plan at fast_hot.
