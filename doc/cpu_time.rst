CPU time of the benches
=======================

The converter transients and the model bench set the length of a CI run. The table below gives
the time of every run in the clean-clone CI run of 24 December 2026 (commit 91bd334), read from
the run folders as the time from the netlist's creation to the last file written. Each run is
one ngspice process on one thread, so this is close to its CPU time, with eight runs sharing the
8-core machine. Every analog block is simulated from its extracted layout (capacitance only), the
arrays with each bit's units joined into one kit instance.

.. list-table::
   :header-rows: 1

   * - bench
     - simulated
     - time of each run (s)
     - runs in CI
   * - model
     - 9.5 µs, 48 single decisions and two block decks
     - 378 to 404
     - four corners
   * - convert
     - 12.1 µs, stopped after its last level
     - 318 to 327
     - four corners
   * - convert_slow
     - 41 µs at 2 MHz
     - 349 and 370
     - two corners
   * - convert_linear
     - 11 µs, the loaded slope-4 line, two bisection steps and eight levels
     - 283
     - typical
   * - wake
     - 3.3 µs
     - 89 to 105
     - four corners
   * - supply
     - 3.25 µs at 1 MS/s, 17.5 µs at 125 kS/s
     - 88 and 153
     - typical, both modes
   * - offset
     - 14 decisions of 62 ns a sample, with the bias generator
     - 22 to 29 a sample
     - 20 samples at typical
   * - flow
     - the stock OpenROAD flow on kite_sar, two threads
     - 279 (wall)
     - once
   * - metastable
     - one comparator, 15 steps and three timed decisions
     - 87
     - slow_cold
   * - powerdown
     - 3.8 µs
     - 68
     - fast_hot
   * - hold
     - 0.9 µs and 5.5 µs
     - 23 to 49
     - fast_hot, four points
   * - stress, startup, cdac, noise, yield, logic
     - short decks, the model and Icarus
     - 1 to 33
     - every corner the rows name

The whole run took 15 minutes 51 seconds on the 8-core machine and 5876 s of user and 61 s of
system time, 99 CPU-minutes in all (``/usr/bin/time -v`` around ``bash .ci/run`` with an empty
HOME and nothing else running). The spec check of kite_adc took 786 s of it and its four planted
faults 29 s. The four block configurations took under a minute each. On a 2-core machine the
same work needs about 50 minutes of CPU per core, inside CI's 120-minute limit. A second clean-clone run on commit 216e4eb, after
document commits and one that shares the flow scripts' loading of the routed design (slack and
power reports unchanged byte for byte), gave the same figures in every configuration in
16 minutes 42 seconds and 6143 s of user and 64 s of system time, 103 CPU-minutes. The run before
91bd334, on 4fa8c87, took 101 CPU-minutes up to kite_adc, where it stopped on a race between two
fault builds (layout note), with every figure equal to this run's.

This landing added two costs and one saving against the 112 CPU-minutes of the run on 6d588eb:

- convert_linear, the loaded table on transistors at typical, 283 s. Its image goes straight into
  the control's storage in Icarus; shifting it in through TDI would add 29 µs of power-down at
  16 MHz, and a first run that did so had used 6.5 CPU-minutes before its load ended.
- The flow, whose control now holds 3457 cells in place of 1311: 405 s of CPU in a direct run on
  two threads, 292 s of it in detailed routing, against 169 to 187 s before. 50 % utilisation
  took 497 s, so 40 % is kept.
- The wake deck ends after its first conversion (4.3 to 3.3 µs), since a second conversion of
  the level would come after 2 µs and could not change the row: 89 to 105 s a corner against
  128 to 141 s.

The run also came in below the last one for the benches it shares with it (convert 318 to 327 s
against 383 to 405 s, the model 378 to 404 s against 442 to 462 s), which is the spread between
runs on this machine rather than a change of the decks. Runs have differed by up to 15 %, so
about 114 CPU-minutes is the figure to plan against, 6 under the limit.

Model bench
-----------

Whole conversions of the sixteen transitions would cost about 160 CPU-minutes, so the model
bench makes single decisions with the DAC held at the trial code, three bisection steps a
transition, in one transient a corner. We budgeted it before it was written: at the measured
cost of about 37 s of CPU per simulated microsecond, 48 decisions of four clocks (12 µs) came to
about 29 CPU-minutes over four corners. Two changes brought it to 24:

- A decision takes three clocks: the sampling edge, the DECIDE edge and the register edge, where
  one clock of tracking starts. The control itself tracks for six clocks. At slow_cold the same
  sixteen transitions with six clocks of tracking (a copy of the sequencer, 8 clocks a decision)
  gave exactly the same decisions and bracket centres.
- The transient stops when the sequencer raises DONE after its last decision
  (``stop when v(done) > 0.6``), so the room left for edge decisions costs nothing when it is
  not needed. The first version ran on in power-down for 4 µs and took 434 s at typical.

A profile of one short run at typical showed about 690 time points a decision. A quarter of them
come from the 1 ns largest step in quiet stretches, and the rest from the clock edges, the
sampling edge, the register edge with the start of tracking (the largest share) and the latch
decision. With a 2 ns largest step the decisions at typical were the same and the CPU time fell
from 345 to 287 s, but ngspice then printed "Error: time reversal" from the Icarus interface a
dozen times, as it rejected steps after the logic had advanced. The bench keeps 1 ns, where that
message never appeared.

Largest step
------------

Every converter deck sets its largest time step with ``.param tmax``, which the ``.tran`` line
takes as both TSTEP and TMAX. The truncation-error control still takes short steps at the clock
edges and the latch decisions. We set 1 ns, half the time constant of the DAC drivers, for
convert, convert_slow, wake, supply, powerdown and hold, and 0.25 ns for stress, whose settle_ns
is read from the last time point outside its band. Each was run once more with
``--at tmax=0.1n``:

.. list-table::
   :header-rows: 1

   * - bench and corner
     - figure at tmax
     - figure at 0.1 ns
     - CPU (s), tmax against 0.1 ns
   * - convert, slow_cold
     - all eight codes exact, offset 0.375 LSB
     - all eight codes exact, offset 0.375 LSB
     - 491 against 1243
   * - powerdown, fast_hot
     - 0.2257 µA
     - 0.2258 µA
     - 59 against 195, comparator and bias generator on the schematic
   * - hold, fast_hot, SPEED low and high
     - 0.2109 and 0.0688 LSB
     - 0.2164 and 0.0695 LSB
     - 62 against 257, with the first preamp clamp, all on the schematic
   * - supply at 1 MS/s, typical
     - 59.77 µA
     - 59.88 µA
     - 98 against 299
   * - stress, fast_hot
     - stress_v 1.4800 V, settle_ns 15.1
     - stress_v 1.4801 V, settle_ns 15.3
     - 27 against 103
   * - wake, slow_cold
     - wake_us 1.0531, VCMT at the first sample 0.7868 V
     - wake_us 1.0531, VCMT at the first sample 0.7868 V
     - 214 against 516
   * - convert_slow, fast_hot
     - all three codes exact, offset -0.5 LSB
     - all three codes exact, offset -0.5 LSB
     - 487 against 3137

The options stay at reltol 1e-4. Looser settings were not tried again at every corner, because
1e-4 was set against "timestep too small" at slow_cold.

Bench lengths
-------------

- convert, convert_slow and wake stop once their sequencer parks the converter in power-down
  after its last record (``stop when time > 1u when v(pd) > 0.6``). Each deck still has room for
  a conversion at the far end of its bisection bracket, which a one-sided bisection needs.
- The first conversion after release is the first bisection step. The wake row shows that its
  code is valid, and the offsets agree with the earlier runs (0.375 LSB at slow_cold, −0.5 LSB
  in slow mode at fast_hot).
- convert bisects the first transition in four steps from ±2 LSB (0.25 LSB, as the earlier six
  steps from ±8 LSB), wake in two steps from ±2 LSB (1 LSB, as before) and convert_slow in two
  from ±2 LSB. The systematic offsets at the corners lie between −0.5 and 0.5 LSB, and a
  transition outside a bracket leaves the log one-sided, which fails the row.
- convert at fast_hot took 279 s alone after these changes, against 492 s before. wake at
  slow_cold took 95 s against 214 s, with the same wake_us and offset.
- The 125 kS/s supply averages over one conversion period, from the first DONE to the next, and
  the 1 MS/s supply over two.
- The power-down bench converts once, asserts PD 600 ns after DONE and averages 1 µs from 1 µs
  after the assertion.
- The yield bench runs only the comparator's noise deck (about 1 s). The comparator timing deck
  (about 20 s) runs in the model bench, which needs its offset.
