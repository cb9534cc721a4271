# Comparator

kite_comparator is a resistor-loaded NMOS preamplifier (kite_preamp) in front of a StrongARM latch (kite_latch). CLK and PD enter through inverters, and a NAND of the two inverted signals followed by an inverter gives the latch clock CLKL = NOR(CLK, PD). The latch evaluates while CLKL is high, so a decision is made in the low half of CLK, and COMP holds it through the reset half.

## Preamplifier

The input pair is 40/0.5 um, sized for matching (20 um² a device) and run close to weak inversion for gm/Id. The tail is a 1:6 NMOS mirror of ITAIL, 30 uA at SPEED high and 3.75 uA at SPEED low. Each load is an rhigh resistor R (20 squares) in series with 7R, which a PMOS shorts at SPEED high, so the resistor drop is the same in both modes. A PMOS source on each output, mirrored from ITAIL through a 1:1 NMOS copy and a PMOS diode, carries 40 % of the branch current. The resistors can then be larger for the same drop, which raises the gain without pushing the pair into triode.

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

In power-down CLKL is low, so the StrongARM sits in reset with its tail off, and ITAIL is pulled to VSS inside kite_comparator so that leakage of the bias source is not multiplied by the tail mirror.

## Results

All runs are on the schematic with the estimated wire loads, ITAIL from a bench current source (5 uA or 0.625 uA) and inputs through 1 kOhm with 2.2 pF on each input for the top plate.

Preamp from a scratch operating point and .ac at the 0.79 V common mode:

| corner | gain, SPEED high | tau (ns), SPEED high | gain, SPEED low | tau (ns), SPEED low |
|---|---|---|---|---|
| typical | 7.7 | 1.17 | 8.8 | 9.5 |
| slow_hot | 6.5 | 1.19 | 7.1 | 9.2 |
| slow_cold | 9.1 | 1.31 | 10.1 | 10.5 |
| fast_hot | 5.1 | 0.98 | 6.4 | 7.6 |

The gain misses 6 at fast_hot, SPEED high. With a fixed tail current the resistor drop follows the rhigh corner (1020 to 1700 Ohm/sq), and the drop at slow_hot sets how far R can go before the pair leaves saturation. The bias generator's ITAIL rises as rhigh falls, which should recover part of this, but that has not been run together.

Noise (noise bench, .noise estimate), decision time (comparator_decision bench, 1 mV at the latch input timed from CLKL, and 1 mV at the comparator input after a 1 V overdrive timed from CLK) and offset (offset bench, 20 mismatch samples):

| corner | noise_mv SPEED low | noise_mv SPEED high | latch_ns | recover_ns |
|---|---|---|---|---|
| typical | 0.21 | 0.24 | 0.59 | 0.62 |
| slow_hot | 0.28 | 0.30 | | |
| slow_cold | 0.18 | 0.20 | 1.20 | 1.07 |
| fast_hot | 0.31 | 0.37 | 0.39 | 0.44 |

Offset sigma over 20 fixed-seed samples is 1.48 mV at typical, 1.20 mV at slow_cold and 3.00 mV at fast_hot, where the preamp gain is lowest and one sample reads 7.4 mV. The cause of the fast_hot spread has not been separated yet.

A scratch preamp run with the tail currents that the bias generator notes give (3.28 uA of ITAIL at slow_cold, 9.92 uA at fast_hot) gave a gain of 7.9 and 7.1 at SPEED high.

The latch's own share in the noise figure is a hand estimate, 4 kT / ((gm/Id) C dV) with gm/Id = 5, C = 5 fF and dV = 0.3 V, divided by the preamp gain. It is the larger part of every figure and is pessimistic by design.

## Open

A scratch power-down transient (PD high, ITAIL open, CLK static) read 38.7 uA from VDD at typical and 126 uA at fast_hot, although every bias node sits where power-down puts it. The path has not been found yet, and the power-down row cannot pass until it is.

## Failures met

- **Latch with a memory.** The first latch drove a NAND SR latch straight from the StrongARM outputs. In the decision bench it repeated its previous decision for inputs of 1 and 7 mV at the latch input and followed only a 1 V overdrive. The NAND gate capacitance seen by each StrongARM output depends on the stored state, which gave an offset that followed the last decision. Static inverters now isolate the outputs, and the SR latch is a NOR pair. The same bench then gave 0.59 ns at typical.
- **Tail mirror ratio at SPEED low.** With 12/3 um mirror units in weak inversion, the 0.625 uA reference gave a 5.2 uA tail in place of 3.75 uA, because the diode sits at 0.16 V and the tail at 0.56 V and these devices have a large output conductance there. A self-cascode did not help, as its bottom device fell into triode. Narrow 2/4 um units run the diode near 0.45 V, and a scratch 1:1 mirror then read 12 % high at 0.625 uA and 2 % at 5 uA.
- **Preamp in triode at the slow corners.** With 28 kOhm loads and no bleed, slow_hot and slow_cold (1.08 V, high-sheet rhigh) put the outputs within 50 mV of the tail node. The noise bench gave 5.2 mV at slow_hot, SPEED low, from a gain of 0.3. Shorter resistors alone left the gain at 3.6 at fast_hot, so the PMOS bleed sources were added.
- **Offset search stopped near the flip point.** One of 20 samples at typical and one at fast_hot stopped with "timestep too small" on the last bisection step, with the input within a few microvolts of the offset. Capping the transient step at 0.1 ns let the failing fast_hot sample finish (7.38 mV), and the full runs above use the cap.
- **Bench control traps.** In a .control `let`, a `>` is taken as output redirection and writes a file, so the comparison is written `gt`. `destroy all` removes every vector, loop counters included, so the bisection keeps its bracket in `set` variables and loops with `repeat`.
