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

The figures come from the clean-clone CI run of 23 December 2026 (`bash .ci/run` on commit 0ce3ee7, `signoff run` on each configuration in signoff/). The comparator and the bias generator are simulated from their extracted layouts (capacitance only), the samplers and arrays from the schematic. A figure marked extracted comes from a netlist in which every block is drawn; mixed means the drawn blocks extracted with the samplers and arrays on the schematic. The corners are typical (tt, 1.2 V, 27 °C), slow_cold (ss, 1.08 V, 0 °C), slow_hot (ss, 1.08 V, 85 °C) and fast_hot (ff, 1.32 V, 85 °C). kite_adc ended SIGNOFF OPEN, with only the rows of the model, the logic bench and the flow open, and kite_bias and kite_comparator ended SIGNOFF PASS.

| row | limit | result | where | netlist |
|---|---|---|---|---|
| codes: eight mid-code levels through 1 kΩ at 1 MS/s, offset removed | ≤ 1 code | 0 | every corner | mixed |
| wake: power-down released to the first valid code | ≤ 2 µs (stretch 1.5 µs) | 1.053 µs | every corner | mixed |
| noise: comparator, input-referred, estimate from .noise | ≤ 0.8 mV rms | 0.258 (SPEED low), 0.285 (SPEED high) | slow_hot | extracted |
| offset sigma, 20 mismatch samples (stretch) | ≤ 3 mV | 1.53 mV | typical | extracted |
| supply and reference current at 1 MS/s | ≤ 200 µA | 59.8 µA | typical | mixed |
| supply and reference current at 125 kS/s | ≤ 40 µA | 12.6 µA | typical | mixed |
| powered-down current, analog blocks and references | ≤ 1 µA | 0.229 µA | fast_hot | mixed |
| bias within 5 % after the supply ramp | ≤ 1 µs | 0 to 0.043 µs | every corner | extracted |
| bias within 5 % after power-down release | ≤ 1 µs | 0.600 µs | every corner | extracted |
| width yield over 200 draws (model) | ≥ 99 % | not built | | |
| model against transistors | ≤ 1 LSB | not built | | |
| logic bench, reset test, route and slack | | not built | | |

The release figure on the extracted bias generator is the instant WAKE falls, 0.6 µs after release, when its edge couples into ITAIL for a fraction of a nanosecond. The core itself settles in 0.11 to 0.18 µs (layout note).

Rows of the project's own, from the same run:

| row | limit | result | where | netlist |
|---|---|---|---|---|
| cdac_ratio: bit capacitance against its binary share | ≤ 0.1 % | 0.0020 % | every corner | schematic |
| cdac_ratio_low_supply: the same at 1.08 V | ≤ 0.1 % | 0.038 % | fast_hot | schematic |
| hold_drift: top-plate drift over trial 1, D = 322 against x = 1019.8 | ≤ 0.25 LSB | 0.050 (SPEED low), 0.017 (SPEED high) | fast_hot | mixed |
| hold_drift_low_supply: the same at 1.08 V | ≤ 0.25 LSB | 0.141 (SPEED low), 0.051 (SPEED high) | fast_hot | mixed |
| metastable_decision: decision 1e-5 LSB from the flip point, extrapolated | ≤ 29.25 ns | 5.43 ns | slow_cold | extracted |
| latch_idle: latch decisions while DECIDE is low | 0 | 0 | slow_cold | extracted |
| codes_slow_mode: codes 2, 9 and 40 at 125 kS/s | ≤ 1 code | 0 | fast_hot, slow_cold | mixed |
| sampler_stress: largest gate, drain, source or n-well difference | ≤ 1.65 V | 1.48 V | fast_hot | schematic |

The drawn blocks in their own configurations:

| block | DRC (kit KLayout deck) | LVS | area | row |
|---|---|---|---|---|
| kite_bias | 0 errors | match | 13132 µm² | bias_release, 0.600 µs at three corners |
| kite_comparator | 0 errors | match | 13987 µm² | comparator_noise, 0.285 mV at slow_hot |

![kite_bias layout](doc/kite_bias_layout.png)
![kite_comparator layout](doc/kite_comparator_layout.png)

That run took 21.0 minutes on eight cores and 92 CPU-minutes (doc/cpu_time.rst). doc/crossings.rst has each block's bench at the crossings of the corners.

## Use

The project needs ngspice with XSPICE and d_cosim, Icarus Verilog, Magic, KLayout with its Python module (`$PYTHON_EXE`), Python 3 with numpy and pytest, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off tool that runs the benches at the corners and holds each figure to its limit. Only `SIGNOFF PASS`, the last line of `signoff run`, means signed off. Open items are listed in signoff/pending.

Convert the eight test levels at typical and print the codes:

    make all && signoff sim signoff/kite_adc.toml convert --corner typical

Run the tests (the pytest suite, then `signoff run` on every configuration in signoff/):

    make all test

`make layout` draws the comparator and the bias generator into build/layout, and `make table` regenerates the table package from the fitter. The benches are in benches/, and doc/ holds the design notes and the design review.
