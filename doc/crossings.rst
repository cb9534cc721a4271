Crossings
=========

The sign-off corners pair slow transistors with the low supply and slow passives, and fast
transistors with the high supply and fast passives. We ran each block's shortest bench once more
at the crossings that the specification's ranges allow, with ``make crossings``
(signoff/crossings/kite_crossings.toml, outside CI). Every block is simulated from its extracted
layout (capacitance only), as in the converter's configuration.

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
(sampler), cdac (array), noise and metastable (comparator) and hold (samplers, arrays and the
comparator input).

The runs of 23 December 2026 were made in two parts. The startup, stress and cdac benches ran on
commit e5b56c3 (``CROSSING_BENCHES="startup stress cdac hold" CROSSING_JOBS=3 make crossings``,
373 s on three cores, 1091 s of user CPU time). The noise, metastable and hold benches ran again
on commit d4f9912, after the comparator's wiring was mended, with
``CROSSING_BENCHES="noise metastable hold" CROSSING_JOBS=2`` (529 s, 1031 s of user CPU time).
Neither part reported a failed run. The figures below are read from the run logs in
build/crossings.

Bias generator
--------------

ITAIL is read at SPEED high. The design current comes from the bench's forced-running copy, and
every run's final current lay within 0.01 % of it. The release figure holds ITAIL averaged over
4 ns to the 5 % band, and the WAKE-edge kick is given apart.

.. list-table::
   :header-rows: 1

   * - crossing
     - ITAIL (uA)
     - power_up_us
     - release_us
     - VCMT within 5 mV (us)
     - WAKE kick (%)
   * - slow_fast_passives, 0 C
     - 5.55
     - 0.016
     - 0.142
     - 0.109
     - 9.7
   * - slow_fast_passives, 85 C
     - 10.07
     - 0
     - 0.130
     - 0.098
     - 4.9
   * - fast_slow_passives, 0 C
     - 3.35
     - 0.044
     - 0.164
     - 0.183
     - 17.3
   * - fast_slow_passives, 85 C
     - 5.86
     - 0.022
     - 0.152
     - 0.153
     - 11.1
   * - slow_cold, 1.32 V
     - 3.21
     - 0.048
     - 0.170
     - 0.196
     - 21.2
   * - fast_hot, 1.08 V
     - 10.53
     - 0
     - 0.122
     - 0.082
     - 4.7
   * - slow_cold, 50 ns ramp
     - 2.95
     - 0.170
     - 0.184
     - 0.192
     - 17.1
   * - slow_cold, 100 us ramp
     - 2.95
     - 0
     - 0.184
     - 0.192
     - 17.1
   * - fast_hot, 50 ns ramp
     - 11.28
     - 0.086
     - 0.116
     - 0.086
     - 5.5
   * - fast_hot, 100 us ramp
     - 11.28
     - 0
     - 0.116
     - 0.086
     - 5.5

Both start-up rows (1 us) hold everywhere. A power_up_us of 0 means the core follows the ramp and
is within 5 % when it ends. The tail current spans 2.95 to 11.28 uA, the same span as at the
sign-off corners, because the rhigh corner and the temperature set it.

Sampler
-------

VIN of 1.0 V through 1 kOhm, extracted sampler.

.. list-table::
   :header-rows: 1

   * - crossing
     - stress_v (V)
     - BOOT (V)
     - BOOT off after SAMPLE (ns)
     - TOP minus VCMT (mV)
   * - slow_fast_passives, 0 C
     - 1.350
     - 1.886
     - 5.5
     - -0.129
   * - slow_fast_passives, 85 C
     - 1.350
     - 1.884
     - 6.0
     - -0.116
   * - fast_slow_passives, 0 C
     - 1.506
     - 2.114
     - 2.8
     - -0.043
   * - fast_slow_passives, 85 C
     - 1.482
     - 2.107
     - 3.3
     - -0.049
   * - slow_cold, 1.32 V
     - 1.544
     - 2.125
     - 3.7
     - -0.050
   * - fast_hot, 1.08 V
     - 1.350
     - 1.869
     - 4.1
     - -0.076

The largest terminal difference, 1.544 V at slow_cold with 1.32 V, stays inside the 1.65 V of
the sampler_stress row. The stress follows the supply, not the process.

Array
-----

The cdac bench on the extracted array (merged units) reads each bit's capacitance through the
drivers.

.. list-table::
   :header-rows: 1

   * - crossing
     - unit (fF, wiring included)
     - ratio_error_pct
   * - slow_fast_passives, 0 and 85 C
     - 2.205, 2.206
     - 0.076, 0.087
   * - fast_slow_passives, 0 and 85 C
     - 2.602, 2.602
     - 0.033, 0.037
   * - slow_cold, 1.32 V
     - 2.602
     - 0.040
   * - fast_hot, 1.08 V
     - 2.206
     - 0.036

Every crossing holds the 0.1 % of cdac_ratio. The slow transistors with fast passives come
closest (0.087 %), as slow_cold does among the sign-off corners, where the weak 0.3 um switch of
the dummy unit holds a plate that the bit lines couple into (array note).

Comparator
----------

Extracted comparator with ITAIL from the extracted bias generator.

.. list-table::
   :header-rows: 1

   * - crossing
     - noise_mv, SPEED low
     - noise_mv, SPEED high
     - flip point (mV)
     - decision at 16 uV (ns)
     - idle decisions
   * - slow_fast_passives, 0 C
     - 0.184
     - 0.214
     - 0.053
     - 4.49
     - 0
   * - slow_fast_passives, 85 C
     - 0.249
     - 0.281
     - 0.047
     - 4.13
     - 0
   * - fast_slow_passives, 0 C
     - 0.162
     - 0.185
     - 0.248
     - 1.31
     - 0
   * - fast_slow_passives, 85 C
     - 0.222
     - 0.246
     - 0.241
     - 1.39
     - 0
   * - slow_cold, 1.32 V
     - 0.161
     - 0.184
     - 0.186
     - 2.20
     - 0
   * - fast_hot, 1.08 V
     - 0.497
     - 0.326
     - 0.145
     - 2.14
     - 0

Noise stays below the 0.8 mV limit everywhere, highest at the fast corner with 1.08 V at SPEED
low (0.497 mV), where the latch's share dominates. Every decision takes under 4.5 ns against
29.25 ns, and the latch made no idle decision at any crossing.

Samplers, arrays and comparator input
-------------------------------------

The hold bench at both speed modes, with its hold phase before tracking.

.. list-table::
   :header-rows: 1

   * - crossing
     - drift_lsb, SPEED low
     - drift_lsb, SPEED high
   * - slow_fast_passives, 0 and 85 C
     - 0.012, 0.015
     - 0.013, 0.010
   * - fast_slow_passives, 0 and 85 C
     - 0.018, 0.037
     - 0.016, 0.018
   * - slow_cold, 1.32 V
     - 0.003
     - 0.011
   * - fast_hot, 1.08 V
     - 0.126
     - 0.046

The fast corner at 1.08 V is the worst case, as before, and it is kept as the row
hold_drift_low_supply.

Earlier records
---------------

The first crossings ran on the schematic. There the fast corner at 1.08 V missed 0.25 LSB of
hold drift at SPEED low, because the on preamp input device drew 2.4 nA through its gate oxide
from TOPN, which sat at 1.26 V above the supply. The preamp clamps now feed the low output from
the preamp supply, which keeps that device's channel up (comparator note), and the case became
the row hold_drift_low_supply. The cdac bench at the same crossing read 1.48 % before it took off
the common leakage current of the off drivers (array note), and that case became the row
cdac_ratio_low_supply.
