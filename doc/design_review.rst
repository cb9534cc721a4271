Design review
=============

The findings come from four readings. Findings 1 to 8 come from the review of the plan, made
before any circuit was drawn, by reading and hand calculation. Findings 9 to 11 come from a second
reading of the plan while the first circuits were built. Findings 12 to 21 come from the review of
the first landing, and findings 22 to 37 from the review of the second landing (its design,
benches, documents and the comparator's layout); findings 31 and 34 to 36 came from its reading
of the plan's sections on the control's power and the loadable table. Each was fixed in the plan and the design, and
each points at the run or test that covers it, saying what that run covers. Severity is serious
where a binding row would fail, moderate where a corner case or a later row would.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - With the top-plate bias near 0.45 V, trial 1 (D = 322) against x = 1019.8 pulls the P top
       plate below 0 V, and the off top-plate switches leak several LSB at fast_hot, eight times
       more at 125 kS/s. Code 254 is 7 LSB wide and fails.
     - serious
     - VCMT = VREFN + 0.8 (VREFP − VREFN) = 0.79 V, top plates within 0.22 to 1.36 V, only NMOS
       on the top plates, boosted top-plate switches, no plain shorting switch.
     - ``hold`` bench at fast_hot in both speed modes (row hold_drift, 0.25 LSB); ``convert``
       keeps a level in code 254. The hold bench found a second leak, gate current of the
       comparator's input pair, fixed by a clamp on the preamp outputs.
   * - 2
     - After a long power-down VCMT and both top plates (4.6 pF) start at 0 V. A 2 µA source
       reaches 0.24 V by the first sampling instant, so the first code is wrong and the wake
       row fails.
     - serious
     - WAKE from the control switches in a divider about 40 times stiffer until cycle 4 of the
       first conversion.
     - ``wake`` bench from a long power-down, printing V(VCMT) at the first sampling instant.
   * - 3
     - The bootstrapped gate reaches VIN + VDD (2.3 V at fast_hot). Its pull-down device sees
       more than the 1.65 V oxide limit between gate and drain.
     - serious
     - Every device on a boosted node has a series device gated at VDD, and the charge PMOS
       n-well sits on the boosted plate.
     - ``stress`` bench at fast_hot with VIN of 0.95 and 1.0 V (row sampler_stress, 1.65 V).
   * - 4
     - A staircase search, a separate wake staircase and 64 µs of 125 kS/s supply simulation
       bring CI to about 42 minutes on eight cores.
     - serious
     - Bisection for the first transition, faults aimed at short rows, the 125 kS/s supply
       averaged over two conversions, one cap_cmim instance a bit.
     - The CPU time of each bench as the clean-clone CI runs time it, and of the whole run, in
       :doc:`cpu_time`. It is a record of those runs, not a bound that CI checks.
   * - 5
     - A 1.14 µm unit capacitor is below the 1.30 µm² minimum MIM area.
     - moderate
     - Unit of 1.15 × 1.15 µm (2.17 fF, unit sigma 0.87 %).
     - ``make mim-unit-drc`` ran the kit's DRC on one unit once: every MIM rule passes, and
       TM1.a fails on the PCell's 1.26 µm of TopMetal1. The drawn array joins every top plate on
       one TopMetal1 sheet, and the kit's DRC runs on every unit of it in CI
       (signoff/kite_cdac.toml). The ``cdac`` bench reads each bit's capacitance (row
       cdac_ratio) and does not check the unit's area.
   * - 6
     - A COMP edge near the clock can make each DAC flop take a different decision, so trial 2
       becomes a mixture of 628 and 112.
     - moderate
     - One flop samples COMP and a multiplexer of two registered candidates drives the DAC.
     - The RTL bench drives COMP to X at the sampling edge and checks that the DAC code is one of
       the two candidates. ``metastable`` times only the comparator's decision for an input
       1e-5 LSB from its flip point at slow_cold (row metastable_decision, finding 13). The
       transistor conversion 1e-5 LSB from x = 322 was not run (finding 13 gives the reason).
   * - 7
     - The fitter accepts T(c) = 0.5c, whose rounded thresholds repeat, and a curve with 9.19 for
       9.2 wraps the 10-bit DAC.
     - moderate
     - The fitter refuses thresholds less than 1 LSB apart or outside 1 to 1023, and the DAC
       adder saturates at 1023.
     - fitter cases for 0.5c and 9.19; the RTL bench drives the last segment to its end.
   * - 8
     - The supply rows count the analog supply and references but not the conversion logic.
     - moderate
     - The flow prints the logic's power, and a goal bounds the sum.
     - ``flow`` bench (rows logic_supply_1msps and logic_supply_125ksps) and the two goals
       supply_with_logic_1msps_ua and supply_with_logic_125ksps_ua in every CI run. The logic
       draws about 106 µA at 16 MHz, four times the plan's 25 µA (flow note).

Second review
-------------

A second reading of the plan found three more cases. They were checked with the shortest
simulation that shows each, where the part exists.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 9
     - Nothing bounds the delay from CLK to the DAC lines, and the co-simulated logic has none. A
       15 ns clock-to-output delay passes setup timing but leaves the early trials unsettled.
     - moderate
     - The co-simulated control delays every output by 2 ns, the clock-to-output budget. The
       flow's constraints must hold DP, DN, SAMPLE and SAMPLE_T to 2 ns at the slow corner with
       real loads.
     - ``convert`` and every converter bench run with the delay. The flow's constraints hold DP,
       DN, SAMPLE, SAMPLE_T, DECIDE and WAKE to 2 ns from the CLK pin with the estimated loads
       (rows setup_slow and setup_fast).
   * - 10
     - The start-up figures are times to within 5 % of the final current. A core stuck at zero
       current reaches its own final value at once and passes.
     - serious
     - The startup bench prints its figures only when the final current lies within a stated
       window of the design current taken from a run forced into the running state.
     - ``startup`` bench, and the planted fault that removes the start-up device.
   * - 11
     - No bench converts at 125 kS/s, where a top-plate leak lasts 750 ns and the preamp runs on
       its slow-mode loads.
     - moderate
     - A project row converts dark and mid levels at SPEED = 0 with a 2 MHz clock.
     - ``convert_slow`` at fast_hot and slow_cold (row codes_slow_mode).

Review of the first landing
---------------------------

The review of the first landing found the cases below. Each was fixed, and the shortest run
that shows the fix is named beside it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 12
     - A straight line over 256 codes (slope 4) is refused because its one segment holds 256
       codes, although 16-code pieces of it are exact.
     - serious
     - The fitter splits a segment that meets the tolerance but holds more than 16 codes into
       equal parts.
     - Fitter cases ``line_256`` (16 exact segments, and refused with a budget of 15 segments)
       and ``kinks_40`` with a 15-code limit. The garbled and half-slope cases still fail.
   * - 13
     - first_trial_edge placed its input 1e-5 LSB from x = 322 with an offset known only to
       0.25 LSB, so the first trial never came near metastability.
     - serious
     - convert322 is replaced by a comparator-only bench at slow_cold. It finds the flip point to
       0.6 uV, times decisions at 1 mV, 0.1 mV and 16 uV above it and extrapolates
       t = t0 + tau ln(1/v) to 1e-5 LSB, against half a clock less the 2 ns logic budget.
     - ``metastable`` (row metastable_decision, 29.25 ns), and tests of the extrapolation in
       ``tests/test_metastable_post.py``.
   * - 14
     - The power-down row was measured from power-on with PD high, so no bench entered
       power-down from a running state.
     - moderate
     - The bench converts once, asserts PD in the middle of the next conversion and averages
       the current from 1 us after the assertion.
     - ``powerdown`` at fast_hot (row powerdown).
   * - 15
     - CI took 147 CPU-minutes for half of the specification, with every converter deck at a
       0.1 ns largest step.
     - serious
     - Each converter deck sets its largest step from what it resolves. The 125 kS/s supply runs
       over one period, the bisections take four steps in convert and two in wake and
       convert_slow, the decks stop when their sequencer is done, and convert322 is gone.
     - The clean-clone CI run, timed in :doc:`cpu_time`.
   * - 16
     - Comparator noise drawn into the yield draws fails about 45 % of draws at fast_hot,
       although noise does not move a transition's 50 % point.
     - serious
     - The yield draws capacitor mismatch only and reports the noise beside the widths.
     - ``yield`` at four corners (row width_yield), which prints noise_mv and
       noise_transition_lsb beside the widths and draws no noise into them.
   * - 17
     - The latch evaluated in every clock, also while tracking, and such an idle decision
       stopped the supply bench with "timestep too small".
     - moderate
     - A DECIDE output of the control, high from rising edge 7 to rising edge 15, gates the
       latch clock, so the latch stays in reset outside the eight trials.
     - The RTL bench checks DECIDE in every cycle, ``metastable`` holds the latch over a
       falling edge with DECIDE low (row latch_idle), and every converter bench runs with it.
   * - 18
     - The comparator and bias netlists carried wire-load capacitors, which fail LVS once the
       blocks are drawn and count the wires twice after extraction.
     - moderate
     - Inner estimates are removed. ITAIL, VCMT and the top-plate wires between blocks keep
       theirs in kite_analog.
     - LVS of both drawn blocks (signoff/kite_bias.toml, signoff/kite_comparator.toml), and
       the converter rows, which simulate them extracted.
   * - 19
     - The offset stretch row missed (3.56 mV over 20 samples) and 20 samples did not pin the
       sigma down.
     - moderate
     - The latch input and cross pairs were grown to 4/0.5 um. Over 200 samples at typical the
       sigma fell from 2.50 to 1.61 mV, and a split by device group put 68 % of the variance
       in the preamp input pair.
     - ``make offset-200`` and ``make offset-groups`` (recorded in the comparator note) and
       the 20-sample row.
   * - 20
     - With the comparator extracted, its systematic offset can reach 1 to 2 mV, and
       convert_slow without a bisection would keep only 1.5 LSB of margin in code 9.
     - moderate
     - convert_slow keeps a two-step bisection from a 4 LSB bracket, which ends 1 LSB wide.
     - ``convert_slow`` at fast_hot and slow_cold (row codes_slow_mode).
   * - 21
     - The bisection inside the offset bench and the window inside the start-up bench had no
       tests of their own.
     - moderate
     - Both run in pytest against stand-in cells with known answers.
     - ``tests/test_bench_searches.py``: offsets of +3, -5 and +0.4 mV, one outside the
       bracket and one with swapped inputs; start-up settling of known time constants in both
       orders, a core stuck at zero, a wrong final current and a missing design current.


Review of the second landing
----------------------------

The review of the second landing ran the landed design again on a clean clone, read its
documents against that run, converted eight more levels at slow_cold, compared the model with
the transistors at two more transitions, drew the yield 1000 times, ran the noise deck once with
the bias generator in place of its ideal tail source, and read the comparator's extracted layout
(finding 37) and the plan's section on the drawn arrays and samplers (findings 32 and 33). The
runs that show each fix are named beside it, each on the commit given.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 22
     - The start-up release figure read 0.600 µs at every corner, the instant WAKE falls, when a
       0.16 ns kick on ITAIL left the 5 % band. With the start-up device removed, fast_hot still
       read 0.600 µs.
     - serious
     - The settling figure holds ITAIL averaged over 4 ns to the band, and the WAKE-edge kick
       is printed on its own (wake_kick_pct, wake_out_ns). The model's bias deck does the same.
     - ``startup`` (rows startup_power_up, startup_release): 0.148 µs at typical and 0.184 µs
       at slow_cold on the extracted bias generator, kick 11.8 % at typical (c8ca178). With the
       start-up device removed the release reads 1.312 µs at typical, a miss, and 0.364 µs at
       fast_hot. Stand-in tests in ``tests/test_bench_searches.py`` hold a short kick on a fast
       and a slow settle, and a 30 ns disturbance that must count.
   * - 23
     - The noise, offset and model-timing decks fed the comparator tail from an ideal 5 µA
       source.
     - moderate
     - All three take ITAIL from kite_bias at the same corner. The noise deck reads ITAIL at its
       operating point and gives no figure below 0.1 µA, and its load share counts only the
       comparator's rhigh loads.
     - ``noise`` at slow_hot: 0.255 and 0.281 mV (SPEED low and high, c8ca178). ``offset``
       without mismatch: +0.249 mV at typical and +0.571 mV at slow_cold, where ITAIL is
       2.95 µA. Over 200 samples on the mended comparator (d4f9912) the offset sigma is 1.52 mV at typical and 1.59 mV at fast_hot.
   * - 24
     - The crossings ran on the schematic and on a bias generator since retrimmed.
     - moderate
     - The crossings run the drawn blocks from their extracted layouts.
     - ``make crossings``, recorded in :doc:`crossings` with its commit.
   * - 25
     - At slow_cold every transistor transition lay 0.375 LSB above the model, which held only
       +0.08 LSB of comparator offset.
     - moderate
     - A block run of the samplers, arrays and comparator load (scratch deck, input at x = 322
       against trial 322) left −0.009 LSB at slow_cold and −0.018 LSB at typical on the top
       plates, so the switches and drivers do not make the shift. The comparator's flip point
       at the bias generator's 2.95 µA is +0.571 mV (0.41 LSB) against +0.126 mV at the timing
       deck's old 5 µA. The timing deck now takes ITAIL from kite_bias, so the model holds the
       term. The top-plate residual is not modelled.
     - ``model`` at four corners (row model_agreement): 0.125 LSB at every corner on the drawn
       core (CI run on 93bd37a), every transition within its bracket.
   * - 26
     - Documents gave figures of runs other than the one they named.
     - moderate
     - Every figure names its run. Figures of older runs were renewed or dated.
     - Reading.
   * - 27
     - This record opened by saying every finding came from the review of the plan, and
       findings 4, 5 and 6 claimed more than their runs cover.
     - moderate
     - The opening says where each group came from, and findings 4, 5, 6 and 16 say what their
       runs cover.
     - Reading.
   * - 28
     - The comparator's netlists had no reasons beside their devices, the model opened with its
       netlist reader, and two noise helpers served only a test.
     - moderate
     - Reasons beside the comparator's devices. The readers moved to kite/netlist.py, and the
       noise helpers and their test were removed.
     - Reading, and ``tests/test_netlist.py``.
   * - 29
     - The README did not say what was not run.
     - moderate
     - A "Not run" list in the README, each item with its reason.
     - Reading.
   * - 30
     - The hold row said "over trial 1" while its bench read 3 to 4.5 clocks after the trial
       started. The bench also began in track with both bootstrap capacitors uncharged, so the
       top-plate switch passed VCMT only partly (top plates near 0.48 V in a scratch run at
       slow_cold).
     - moderate
     - The row says what the bench reads. The bench opens with 100 ns of hold, as after a
       conversion.
     - ``hold`` at fast_hot (rows hold_drift, hold_drift_low_supply): 0.054 and 0.017 LSB at
       1.32 V, 0.139 and 0.051 LSB at 1.08 V (5c17244 with the drawn sampler).
   * - 32
     - With bits of the shared row joined in the gaps under the TopMetal1 sheet, the low bits
       would gain up to 1 fF each and every 32-code carry a DNL near −0.8 LSB.
     - serious
     - Every unit is the kit's PCell with its tap under its own plate, bits run on Metal3 under
       a grounded Metal4 plane that opens only inside plates, and the bit lines leave beside the
       sheet under the plane.
     - ``cdac_ratio`` on the extracted array in signoff/kite_cdac.toml (0.042 % at typical,
       0.084 % at slow_cold, 0.038 % at fast_hot), and the yield and model rows, which read the
       bit weights with their wiring from the extracted array (kite/netlist.py).
   * - 33
     - Merging a bit into one instance of the same total area would drop most of the unit's
       perimeter term.
     - serious
     - The converter decks take Magic's extraction with each bit's units joined into one
       cap_cmim of the unit's w and l with m = 2^i, and every extracted wire capacitor kept
       (kite.array_merge). The array's own configuration signs off the unmerged extraction.
     - ``cdac`` on the merged array: every bit within 0.06 % of its binary share, a unit of
       2.4035 fF (wiring included); the CPU note gives the saving.
   * - 37
     - The drawn comparator's mirrored nodes carried unequal capacitance (INP to the preamp
       supply 4.06 fF against 0.36 fF, among others).
     - moderate
     - Every channel and the spine bundle are written as mirror sequences between grounded
       shields, and the SR latch is drawn as its own mirror. The first mirrored layout moved the
       offset to +2.06 mV, because a few tenths of a fF of unequal coupling on the StrongARM
       outputs are worth 1.5 to 4.5 mV a fF. The cross-coupled pair now has a mirrored right
       half and rail stripes stand outside the output inverters, which gives +0.15 mV at
       typical and no hysteresis (comparator layout note).
     - The pair table in the comparator layout note (``python3 -m kite.mirror_caps``), every
       pair within 0.5 fF. The offset at the first transition in the convert bench is
       0.125 LSB at typical, slow_cold and slow_hot and 0.375 LSB at fast_hot (CI run on
       93bd37a).

Control power and the loadable table
------------------------------------

Findings 31 and 34 to 36 came from the review of the plan's sections on the control's power and
the loadable table, by reading and hand calculation. They were built with the control of the
fourth landing, and each run below is named.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 31
     - The routed control drew 105.8 µA at 16 MHz, two thirds of the converter, because all
       56 flops saw every clock edge and the trial code went through a table multiplexer, a
       multiplier and two adders in every cycle.
     - serious for the product, not for a row
     - Eight kit clock gates, one adder per candidate with the trial built from the last one,
       operand isolation held by keep attributes, the area script, small clock buffers with no
       latency balancing, 40 % utilisation. Three recorded attempts (flow note, section Control
       power) took the control to 80.3 µA at 16 MHz and 10.6 µA at 2 MHz, against goals of 40
       and 5 µA, which stay in signoff/pending with these figures.
     - The flow bench and the goals logic_16mhz_ua and logic_2mhz_ua (80.3 and 10.6 µA in the CI run on 91bd334).
   * - 34
     - The table storage has no reset, so TDO and, with TSEL high, DP, DN and CODE would be
       unknown after power-up; with candidates reset to the product's 322, the first conversion
       on a loaded table would start at the wrong trial 1.
     - serious
     - TDO is TLOAD AND a falling-edge copy of the last stage; TSEL high needs a load first; the
       candidates reset to a constant, and trial 1 of the selected table is loaded on the edges
       before the first conversion and at rising edge 1 after a TSEL change.
     - The logic bench (reset with TSEL low, and with TSEL high after a load; the first
       conversion after a release and after a TSEL change in both modes, for three tables), and
       codes_linear, the slope-4 line on transistors at typical (0 codes of error in the CI run on 91bd334).
   * - 35
     - Gating only the registers that change a few times a conversion leaves at least 41 flops
       on the free clock, and gates in DP's launch path add 0.35 to 0.65 ns against 0.27 ns of
       slack.
     - moderate
     - Only the cycle counter and the comparator flop stay on the free clock; the gates in the
       launch paths of DP, DN, SAMPLE and the other analog outputs drive at most eight flops
       each; the comparator flop is not gated. CTS had balanced the free branch against the gated
       ones with delay buffers, which left DP 0.76 ns late at the slow corner in the first flow
       run; -no_insertion_delay removed them.
     - setup_slow with the gates in place: 0.21 ns, DP at 1.79 ns against 2 ns (CI run on 91bd334).
   * - 36
     - TDO from a rising-edge flop gives the link to the next column's TDI about 0.1 ns of hold
       margin, and nothing times TDI and TDO.
     - moderate
     - TDO leaves through a falling-edge stage; TDI is constrained from the falling edge and
       TDO to the next column's rising edge.
     - The flow's hold and setup rows with those constraints (hold 0.19 ns slow, 0.08 ns fast, in the CI run on 91bd334), and the logic bench's
       read-back of every image bit on TDO.

