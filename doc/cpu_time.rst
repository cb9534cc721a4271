CPU time of the benches
=======================

The converter transients set the length of a CI run. Each figure below is the user plus system
time of one ``signoff sim signoff/kite_adc.toml BENCH --corner C -j 1`` run, read with
``/usr/bin/time`` on the 8-core machine of this project, with five such runs side by side. Each
run is one ngspice process on one thread. They were made on 22 December 2026 on the schematic,
before the comparator gained its power-down switches and output clamp, which add 8 transistors
to about 500 and do not change the figures by more than a few percent.

.. list-table::
   :header-rows: 1

   * - bench
     - simulated
     - slow_cold (s)
     - fast_hot (s)
     - rows and corners in CI
   * - convert
     - 15.4 µs
     - 846
     - 793
     - codes at four corners, codes_typical
   * - wake
     - 9.6 µs
     - 569
     - 544
     - wake at four corners
   * - convert_slow
     - 74 µs at 2 MHz
     - 842
     - 691
     - codes_slow_mode at slow_cold and fast_hot
   * - convert322
     - 9.4 µs
     - 569
     - 535
     - first_trial_edge at slow_cold
   * - supply, SPEED high
     - 3.6 µs
     - 195
     - 210
     - supply_1msps at typical
   * - supply, SPEED low
     - 27.6 µs at 2 MHz
     - 1114
     - 1105
     - supply_125ksps at typical
   * - powerdown
     - 3 µs
     - 148
     - 121
     - powerdown at fast_hot
   * - offset, 20 samples
     - 20 × 12 decisions
     - 216
     - 226
     - offset_sigma (stretch)
   * - hold, SPEED high / low
     - 0.9 / 5.5 µs
     - 55 / 236
     - 39 / 208
     - hold_drift at fast_hot, both modes
   * - stress
     - a few track phases
     - 59
     - 65
     - sampler_stress at fast_hot
   * - startup
     - 14 µs, bias alone
     - 11
     - 9
     - two rows at four corners, and the planted fault
   * - cdac
     - ten small-signal points
     - 5
     - 4
     - cdac_ratio at four corners
   * - noise, SPEED high / low
     - .noise and .ac
     - 2 / 1
     - 2 / 2
     - noise at slow_hot, both modes

A converter transient costs 50 to 55 s of CPU for each simulated microsecond at 1 MS/s, and about
40 s at 2 MHz, where the long clock phases let the time step grow. This is above the 20 to 40 s
that the plan assumed, although the design review's bisection and the single cap_cmim instance a
bit are in place.

The first wake and convert_slow runs at slow_cold stopped on a time step that was too small (379 s
and 472 s into the runs). With the 1 TΩ node shunt now in the configuration they finish, and the
figures above are those runs.

Whole run
---------

The whole ``signoff run signoff/kite_adc.toml`` on the same machine, with the planted fault, took
1579 s of wall time and 9049 s (151 minutes) of CPU on 22 December 2026. The whole of .ci/run on
a clean clone, with the build and the pytest suite, took 1581 s of wall time and 8974 s of CPU the
same day, inside the 30 minutes that CI aims at. The longest single runs are the convert bench at a corner (about 14 minutes) and
the supply bench at 125 kS/s (about 18 minutes), so a run cannot finish in much under 20 minutes
however many cores it has. On a machine with two cores the same work would take about 76 minutes,
inside the 120-minute limit but over the aim; the convert bench at four corners and the wake bench
at four corners are then the bulk of it, and the plan's budget of 20 to 40 s of CPU a simulated
microsecond is the figure to revisit.
