# kite-column

kite-column is a companding SAR analog-to-digital converter for image-sensor column readout on IHP SG13G2 with 1.2 V sg13_lv devices. It converts a differential pixel voltage at 1 MS/s into an 8-bit code on an offset square-root curve over a 10-bit input range. Code c has its threshold at (c/9.2 + 4.6)² − 21.16 LSB of the 10-bit scale, so dark codes are one LSB wide and the curve follows a square root above.

The control does not search the DAC bit by bit. It searches the output code, and for every trial code it sets the 10-bit DAC to that code's threshold, taken from a 16-segment piecewise-linear table. A Python fitter writes the table into the SystemVerilog control.

```
 VINP ─┬─ kite_sampler P (bootstrap, top switch) ─┐
       └─ per-bit NMOS ── kite_cdac P ────────────┴─ TOPP ─┐   ┌──────────────────┐
 VINN ─┬─ kite_sampler N (bootstrap, top switch) ─┐        ├───┤ kite_comparator  ├── COMP
       └─ per-bit NMOS ── kite_cdac N ────────────┴─ TOPN ─┘   │ preamp, latch    │     │
 VREFP, VREFN ──► array drivers    kite_bias ──► ITAIL, VCMT   └──────────────────┘ ┌───▼─────┐
 DP[9:0], DN[9:0], SAMPLE, SAMPLE_T, WAKE, DECIDE ◄─────────────────────────────────┤kite_sar ├─► CODE[7:0], DONE
 CLK, PD, SPEED ───────────────────────────────────────────────────────────────────►└─────────┘
```

| block | file | contents |
|---|---|---|
| kite_bias | spice/bias.sp | beta multiplier with start-up, preamp tail current scaled 8:1 by SPEED, top-plate level VCMT with a stiff path while WAKE is high |
| kite_sampler | spice/sampler.sp | bootstrapped gate for the bottom-plate switches, boosted top-plate switch to VCMT (one side) |
| kite_cdac | spice/cdac.sp | 1024 units of 1.15 µm cap_cmim (one kit instance a bit), sampling switches, gated reference rails and drivers (one side) |
| kite_comparator | spice/comparator.sp, preamp.sp, latch.sp | resistor-loaded NMOS preamp, StrongARM latch with SR latch, latch clock NOR(CLK, PD) while DECIDE is high |
| kite_analog | spice/analog.sp | wires the blocks above |
| kite_sar | rtl/kite_sar.sv, rtl/kite_table_pkg.sv | conversion control and the fitted table |

## Results

The figures come from `signoff run signoff/kite_adc.toml`, run by .ci/run on a clean clone on 22 December 2026, on the schematic with estimated wire loads, at the corners typical (tt, 1.2 V, 27 °C), slow_cold (ss, 1.08 V, 0 °C), slow_hot (ss, 1.08 V, 85 °C) and fast_hot (ff, 1.32 V, 85 °C). The model, the logic bench, the flow and the drawn blocks are not built yet, so their rows are open.

| row | limit | result | where |
|---|---|---|---|
| codes: eight mid-code levels through 1 kΩ at 1 MS/s, offset removed | ≤ 1 code | 0 | every corner |
| wake: power-down released to the first valid code | ≤ 2 µs (stretch 1.5 µs) | 1.053 µs | every corner |
| noise: comparator, input-referred, estimate from .noise | ≤ 0.8 mV rms | 0.267 (SPEED low), 0.289 (SPEED high) | slow_hot |
| offset sigma, 20 mismatch samples (stretch) | ≤ 3 mV | 3.56 mV, missed | typical |
| supply and reference current at 1 MS/s | ≤ 200 µA | 58.6 µA | typical |
| supply and reference current at 125 kS/s | ≤ 40 µA | 12.6 µA | typical |
| powered-down current, analog blocks and references | ≤ 1 µA | 0.227 µA | fast_hot |
| bias within 5 % after the supply ramp | ≤ 1 µs | 0 µs | every corner |
| bias within 5 % after power-down release | ≤ 1 µs | 0.069 to 0.095 µs | every corner |
| width yield over 200 draws (model) | ≥ 99 % | not built | |
| model against transistors | ≤ 1 LSB | not built | |
| logic bench, reset test, route and slack | | not built | |

Rows of the project's own, from the same run:

| row | limit | result | where |
|---|---|---|---|
| cdac_ratio: bit capacitance against its binary share | ≤ 0.1 % | 0.023 % | every corner |
| hold_drift: top-plate drift over trial 1, D = 322 against x = 1019.8 | ≤ 0.25 LSB | 0.158 (SPEED low), 0.046 (SPEED high) | fast_hot |
| first_trial_edge: 1e-5 LSB either side of x = 322 | code 127 or 128 | 128 and 128 | slow_cold |
| codes_slow_mode: codes 2, 9 and 40 at 125 kS/s | ≤ 1 code | 0 | fast_hot, slow_cold |
| sampler_stress: largest gate, drain, source or n-well difference | ≤ 1.65 V | 1.48 V | fast_hot |

That run took 26 minutes on eight cores and 150 CPU-minutes (doc/cpu_time.rst).

## Use

The project needs ngspice with XSPICE and d_cosim, Icarus Verilog, Python 3 with numpy and pytest, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off tool that runs the benches at the corners and holds each figure to its limit. Only `SIGNOFF PASS`, the last line of `signoff run`, means signed off. Open items are listed in signoff/pending.

Convert the eight test levels at typical and print the codes:

    make all && signoff sim signoff/kite_adc.toml convert --corner typical

Run the tests (the pytest suite, then `signoff run` on every configuration in signoff/):

    make all test

`make table` regenerates the table package from the fitter. The benches are in benches/, and doc/ holds the design notes and the design review.
