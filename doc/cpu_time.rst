CPU time of the benches
=======================

The converter transients set the length of a CI run. Each figure below is the user plus system
time of one ``signoff sim signoff/kite_adc.toml BENCH --corner C -j 1`` run, read with
``/usr/bin/time``, with five such runs side by side on the 8-core machine of this project. Each
run is one ngspice process on one thread. They were made on 23 December 2026 with the comparator
and the bias generator extracted from their layouts (capacitance only) and the samplers and
arrays on the schematic. A bench with a speed sweep (supply, hold, noise) is timed over both
modes, and offset over its 20 samples.

.. list-table::
   :header-rows: 1

   * - bench
     - simulated
     - slow_cold (s)
     - fast_hot (s)
     - rows and corners in CI
   * - convert
     - 15.25 µs
     - 491
     - 492
     - codes at four corners, codes_typical
   * - wake
     - 6.35 µs
     - 214
     - 215
     - wake at four corners
   * - convert_slow
     - 57 µs at 2 MHz
     - 503
     - 487
     - codes_slow_mode at slow_cold and fast_hot
   * - supply, both modes
     - 3.25 µs and 17.5 µs
     - 262
     - 240
     - supply_1msps and supply_125ksps at typical
   * - powerdown
     - 3.8 µs
     - 85
     - 84
     - powerdown at fast_hot
   * - offset, 20 samples
     - 20 × 14 decisions of 62 ns
     - 348
     - 336
     - offset_sigma (stretch) at typical
   * - hold, both modes, both rows
     - 0.9 µs and 5.5 µs
     - 182
     - 135
     - hold_drift and hold_drift_low_supply at fast_hot
   * - metastable
     - one comparator, 15 steps and three timed decisions
     - 83
     - 94
     - metastable_decision and latch_idle at slow_cold
   * - stress
     - a few track phases
     - 29
     - 27
     - sampler_stress at fast_hot
   * - startup
     - 14 µs, bias alone
     - 11
     - 11
     - two rows at four corners, and the planted fault
   * - cdac
     - ten small-signal points
     - 6
     - 5
     - cdac_ratio at four corners, cdac_ratio_low_supply
   * - noise, both modes
     - .noise and .ac
     - 3
     - 3
     - noise at slow_hot

The extracted blocks cost time. On the schematic, convert took 297 s at slow_cold and
convert_slow 309 s at fast_hot, so the wiring capacitance of the two drawn blocks adds about
65 % to a converter transient.

From the table, one sign-off run of kite_adc costs roughly 85 CPU-minutes, of which the five
convert runs take 41 and the four wake runs 14. The two drawn blocks' own configurations, the
planted faults and the pytest suite add about 3 minutes.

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

- The 125 kS/s supply averages over one conversion period, from the warm-up conversion's DONE
  to the next, and the 1 MS/s supply over two.
- The wake bench bisects its offset in four steps from a 16 LSB bracket, and convert_slow in two
  from a 4 LSB bracket, which ends 1 LSB wide. When every step falls on one side, the far end of
  the bracket is converted too, so a transition outside the bracket fails the row.
- convert322 is gone. The metastability bench, a comparator alone, takes its place.
- The power-down bench converts once, asserts PD 600 ns after DONE and averages 1 µs from 1 µs
  after the assertion.

Clean-clone CI run
------------------

``bash .ci/run`` ran on a fresh clone of main (commit 0ce3ee7) with ../shared beside it and an
empty HOME, under ``/usr/bin/time -v``, on 23 December 2026, with nothing else running. It took
20 minutes 57 seconds on the 8-core machine and 5465 s of user and 35 s of system time, 92
CPU-minutes in all. The spec check of kite_adc took 1196 s of it. convert_slow is the last bench
of the configuration and starts about 7 minutes in, so its two runs set the end of the run.

An earlier run of the same design on commit b029d45, which differed only in keeping the block
and bench list inside kite_adc.toml, took 20 minutes 44 seconds and 82 CPU-minutes while one
other ngspice process shared the machine. Every figure of the two runs agreed.

On a 2-core machine the same work needs about 46 minutes of CPU per core, inside CI's
120-minute limit.
