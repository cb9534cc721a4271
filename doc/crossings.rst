Crossings
=========

The sign-off corners pair slow transistors with the low supply and slow passives, and fast
transistors with the high supply and fast passives. We ran each block's shortest bench once more
at the crossings that the specification's ranges allow, on the schematic, with
``make crossings`` (signoff/crossings/kite_crossings.toml, outside CI):

.. list-table::
   :header-rows: 1

   * - crossing
     - process, supply, temperature
     - resistors and capacitors
   * - slow_fast_passives
     - ss, 1.08 V, 0 and 85 C
     - bcs (fast)
   * - fast_slow_passives
     - ff, 1.32 V, 0 and 85 C
     - wcs (slow)
   * - slow_cold at high supply
     - ss, 1.32 V, 0 C
     - wcs
   * - fast_hot at low supply
     - ff, 1.08 V, 85 C
     - bcs

The bias generator was also started from supply ramps of 50 ns and 100 us at slow_cold and
fast_hot. The benches are those of the sign-off rows: startup (bias generator), stress
(sampler), cdac (array), noise and metastable (comparator) and hold (sampler, arrays and the
comparator input).

Bias generator
--------------

Runs of 23 December 2026, schematic. ITAIL is read at SPEED high. The design current comes from
the bench's forced-running copy, and every run's final current lay within 0.01 % of it.

.. list-table::
   :header-rows: 1

   * - crossing
     - ITAIL (uA)
     - power_up_us
     - release_us
     - VCMT within 5 mV (us)
   * - slow_fast_passives, 0 C
     - 5.96
     - 0
     - 0.071
     - 0.105
   * - slow_fast_passives, 85 C
     - 9.58
     - 0
     - 0.067
     - 0.093
   * - fast_slow_passives, 0 C
     - 3.34
     - 0
     - 0.094
     - 0.182
   * - fast_slow_passives, 85 C
     - 5.33
     - 0
     - 0.090
     - 0.152
   * - slow_cold, 1.32 V
     - 3.48
     - 0
     - 0.090
     - 0.194
   * - fast_hot, 1.08 V
     - 9.39
     - 0
     - 0.069
     - 0.081
   * - slow_cold, 50 ns ramp
     - 3.28
     - 0.077
     - 0.094
     - 0.188
   * - slow_cold, 100 us ramp
     - 3.28
     - 0
     - 0.094
     - 0.188
   * - fast_hot, 50 ns ramp
     - 9.92
     - 0.035
     - 0.069
     - 0.085
   * - fast_hot, 100 us ramp
     - 9.92
     - 0
     - 0.069
     - 0.085

Both start-up rows (1 us) hold everywhere. A power_up_us of 0 means the core follows the ramp and
is within 5 % when it ends. The tail current spans 3.3 to 9.9 uA, the same span as at the
sign-off corners, because the rhigh corner and the temperature set it.

Sampler
-------

.. list-table::
   :header-rows: 1

   * - crossing
     - stress_v (V)
     - stress_substrate_v (V)
     - BOOT drive (V)
     - settle_ns
   * - slow_fast_passives, 0 C
     - 1.355
     - 1.927
     - 0.923
     - 14.4
   * - slow_fast_passives, 85 C
     - 1.355
     - 1.924
     - 0.923
     - 14.2
   * - fast_slow_passives, 0 C
     - 1.475
     - 2.159
     - 1.152
     - 16.6
   * - fast_slow_passives, 85 C
     - 1.484
     - 2.155
     - 1.148
     - 16.5
   * - slow_cold, 1.32 V
     - 1.496
     - 2.169
     - 1.162
     - 16.8
   * - fast_hot, 1.08 V
     - 1.355
     - 1.915
     - 0.909
     - 13.5

The largest terminal difference, 1.496 V at slow_cold with 1.32 V, stays inside the 1.65 V of
the sampler_stress row. The stress follows the supply, not the process.

Array
-----

The first run at fast_hot with 1.08 V read a ratio error of 1.48 % on bit 0, because the off
PMOS drivers leak the bench's small signal into the low bits' plates. The bench now takes that
common current off (the cdac note has the analysis), and the case is kept as the row
cdac_ratio_low_supply. The figures below were rerun with the bench as it is now
(``CROSSING_BENCHES=cdac make crossings``, 23 December 2026, schematic).

.. list-table::
   :header-rows: 1

   * - crossing
     - unit (fF)
     - ratio_error_pct
   * - slow_fast_passives, 0 and 85 C
     - 1.969, 1.970
     - 0.0013, 0.0014
   * - fast_slow_passives, 0 and 85 C
     - 2.366, 2.367
     - 0.0012, 0.0012
   * - slow_cold, 1.32 V
     - 2.366
     - 0.0025
   * - fast_hot, 1.08 V
     - 1.970
     - 0.038 (1.48 before the bench took off the common current)

Comparator
----------

Runs of 23 December 2026 on the schematic, with the latch pair and cross pair at 4/0.5 um and
the preamp's diode clamp (``CROSSING_BENCHES="noise metastable" make crossings``). The clamp
change below is off near balance, where these figures are made. The noise bench ran at both speed
modes and the metastability bench at 1 MS/s.

.. list-table::
   :header-rows: 1

   * - crossing
     - noise_mv, SPEED low / high
     - decision_ns
     - tau_ps
     - idle_decisions
   * - slow_fast_passives, 0 C
     - 0.201 / 0.230
     - 1.47
     - 32.4
     - 0
   * - slow_fast_passives, 85 C
     - 0.325 / 0.381
     - 1.22
     - 10.8
     - 0
   * - fast_slow_passives, 0 C
     - 0.153 / 0.170
     - 0.40
     - 0.79
     - 0
   * - fast_slow_passives, 85 C
     - 0.246 / 0.268
     - 0.43
     - 0.58
     - 0
   * - slow_cold, 1.32 V
     - 0.146 / 0.165
     - 0.63
     - 3.55
     - 0
   * - fast_hot, 1.08 V
     - 0.343 / 0.389
     - 0.66
     - 0.74
     - 0

Noise stays below half of the 0.8 mV limit and every decision takes under 1.5 ns against
29.25 ns. On the fast crossings the three decision times differ by only 3 ps, so the fitted tau
below 1 ps says little beyond that the decision time hardly grows as the input falls. The latch
made no idle decision at any crossing.

Sampler, arrays and comparator input
------------------------------------

The hold bench ran at both speed modes (``CROSSING_BENCHES=hold make crossings``, same date,
schematic), first with the preamp's diode clamp.

.. list-table::
   :header-rows: 1

   * - crossing
     - drift_lsb, SPEED low
     - drift_lsb, SPEED high
   * - slow_fast_passives, 0 and 85 C
     - 0.005, 0.055
     - 0.032, 0.034
   * - fast_slow_passives, 0 and 85 C
     - 0.197, 0.208
     - 0.176, 0.136
   * - slow_cold, 1.32 V
     - 0.082
     - 0.093
   * - fast_hot, 1.08 V
     - **0.707**
     - 0.161

The fast corner at 1.08 V missed the project's 0.25 LSB at SPEED low. We put 0 V ammeters in a
copy of that run's deck, in series with each top plate's connection to the sampler and to the
comparator. Over the window of the figure, 2.4 nA flowed into the comparator input on TOPN and
0.14 nA out of the one on TOPP, against 9 pA into the N sampler. TOPN sat at 1.26 V, above the
1.08 V supply, and TOPP at 0.28 V. The diode clamp held the preamp outputs about 0.24 V either
side of their balanced level, so the low output sat at 0.57 V. The on preamp input device, with
its gate at 1.26 V and its channel pulled down to the low output, drew the current through its
gate oxide. At 1.32 V the outputs sit higher and the same device draws less.

The clamp devices now take their drains from the preamp supply in place of the other output, so
they feed the low output from the supply once the other output is a threshold above it, and the
common mode rises (the comparator note has the analysis and the other rows). Near balance they
are off, so gain, noise and offset did not move. The case is kept as the row
hold_drift_low_supply. The hold crossings were run again after the change (same date,
schematic):

.. list-table::
   :header-rows: 1

   * - crossing
     - drift_lsb, SPEED low
     - drift_lsb, SPEED high
   * - slow_fast_passives, 0 and 85 C
     - 0.007, 0.017
     - 0.003, 0.009
   * - fast_slow_passives, 0 and 85 C
     - 0.027, 0.056
     - 0.016, 0.018
   * - slow_cold, 1.32 V
     - 0.003
     - 0.010
   * - fast_hot, 1.08 V
     - 0.152
     - 0.051
