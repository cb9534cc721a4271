# kite-column

kite-column is a companding SAR analog-to-digital converter for image-sensor column readout on IHP SG13G2 with 1.2 V sg13_lv devices. It converts a differential pixel voltage at 1 MS/s into an 8-bit code on an offset square-root curve over a 10-bit input range. Code c has its threshold at (c/9.2 + 4.6)² − 21.16 LSB of the 10-bit scale, so dark codes are one LSB wide and the curve follows a square root above.

The control does not search the DAC bit by bit. It searches the output code, and for every trial code it sets the 10-bit DAC to that code's threshold, taken from a 16-segment piecewise-linear table. A Python fitter writes the product table into the SystemVerilog control, and writes the load image of any other curve it accepts, which a chip shifts into each column through TDI while the converter is powered down. TSEL chooses between the two tables.

```
 VINP ─┬─ kite_sampler P (bootstrap, top switch) ─┐
       └─ per-bit NMOS ── kite_cdac P ────────────┴─ TOPP ─┐   ┌──────────────────┐
 VINN ─┬─ kite_sampler N (bootstrap, top switch) ─┐        ├───┤ kite_comparator  ├── COMP
       └─ per-bit NMOS ── kite_cdac N ────────────┴─ TOPN ─┘   │ preamp, latch    │     │
 VREFP, VREFN ──► array drivers    kite_bias ──► ITAIL, VCMT   └──────────────────┘ ┌───▼─────┐
 DP[9:0], DN[9:0], SAMPLE, SAMPLE_T, WAKE, DECIDE ◄─────────────────────────────────┤kite_sar ├─► CODE[7:0], DONE
 CLK, PD, SPEED, TSEL, TLOAD, TDI ─────────────────────────────────────────────────►└─────────┘─► TDO
```

| block | file | contents |
|---|---|---|
| kite_bias | spice/bias.sp, layout/bias.tcl | beta multiplier with start-up, preamp tail current scaled 8:1 by SPEED, top-plate level VCMT with a stiff path while WAKE is high |
| kite_sampler | spice/sampler.sp, layout/sampler.tcl | bootstrapped gate for the bottom-plate switches, boosted top-plate switch to VCMT (one side) |
| kite_cdac | spice/cdac.sp, layout/cdac.tcl | 1024 units of 1.15 µm cap_cmim under one TopMetal1 sheet with a dummy ring, sampling switches, gated reference rails and drivers (one side) |
| kite_comparator | spice/comparator.sp, preamp.sp, latch.sp, layout/comparator.tcl | resistor-loaded NMOS preamp, StrongARM latch with SR latch, latch clock NOR(CLK, PD) while DECIDE is high |
| kite_analog | spice/analog.sp | wires the blocks above |
| kite_sar | rtl/kite_sar.sv, rtl/kite_table_pkg.sv, rtl/sg13g2_lgcp_1.sv | conversion control behind eight kit clock gates, the fitted product table, the 464-bit loaded table, and a behavioural model of the clock gate for Icarus |

## Results

The figures come from the clean-clone CI run of 24 December 2026 (`bash .ci/run` on commit 91bd334, `signoff run` on each configuration in signoff/). Every row passed. kite_bias, kite_cdac, kite_comparator and kite_sampler ended SIGNOFF PASS; kite_adc ended SIGNOFF OPEN, because the four goals of the frugal control, which three recorded attempts left unmet, stand in signoff/pending with their best figures (below). Every analog block is drawn, and every converter row simulates all four from their extracted layouts (capacitance only), the arrays with each bit's units joined into one kit instance and every extracted wire kept. Only the wires between blocks are estimates. A figure marked extracted comes from such a netlist, and model means the Python model. The corners are typical (tt, 1.2 V, 27 °C), slow_cold (ss, 1.08 V, 0 °C), slow_hot (ss, 1.08 V, 85 °C) and fast_hot (ff, 1.32 V, 85 °C). doc/datasheet.rst gives every row with its margin, and the plots.

| row | limit | result | where | netlist |
|---|---|---|---|---|
| codes: eight mid-code levels through 1 kΩ at 1 MS/s, offset removed | ≤ 1 code | 0 | every corner | extracted |
| wake: power-down released to the first valid code | ≤ 2 µs (stretch 1.5 µs) | 1.053 µs | every corner | extracted |
| noise: comparator, input-referred, estimate from .noise | ≤ 0.8 mV rms | 0.254 (SPEED low), 0.280 (SPEED high) | slow_hot | extracted |
| offset sigma, SPEED high (stretch) | ≤ 3 mV | 1.52 mV (typical), 1.59 mV (fast_hot), 200 samples, commit d4f9912; CI's 20 samples: 1.19 mV (typical) | typical and fast_hot | extracted |
| supply and reference current at 1 MS/s | ≤ 200 µA | 76.6 µA | typical | extracted |
| supply and reference current at 125 kS/s | ≤ 40 µA | 14.7 µA | typical | extracted |
| powered-down current, analog blocks and references | ≤ 1 µA | 0.282 µA | fast_hot | extracted |
| bias within 5 % after a 1 µs supply ramp | ≤ 1 µs | 0 to 0.046 µs | every corner | extracted |
| bias within 5 % after power-down release, ITAIL averaged over 4 ns | ≤ 1 µs | 0.116 to 0.184 µs | every corner | extracted |
| width yield over 200 capacitor mismatch draws | ≥ 99 % | 100 %, worst width error 0.66 LSB | every corner | model, arrays read from the extraction |
| model against transistors, sixteen transitions | ≤ 1 LSB | 0.125 | every corner | model against extracted |
| logic bench, every code of the product table and two loaded curves in both modes | 0 failures | 0 | Icarus | RTL |
| reset test, unknown output bits | 0 | 0 | Icarus | RTL |
| routing violations | 0 | 0 | stock OpenROAD flow | routed |
| setup slack, 5 % derate, clock gates in place | ≥ 0 | 0.21 ns (slow), 1.26 ns (fast) | Liberty corners | routed |
| hold slack, 5 % derate | ≥ 0 | 0.19 ns (slow), 0.08 ns (fast) | Liberty corners | routed |

The supply rows rose from 59.8 and 12.6 µA on the schematic arrays. The likely cause is the Metal4 shield under the bottom plates: the extracted bottom plates carry about 1.3 pF a side to VSS, against about 65 fF of estimates on the schematic, and the references charge it at every trial (array note). The rise was not split by a run. The conversion control draws 80.3 µA at 16 MHz and 10.6 µA at 2 MHz in the flow's power report (106.7 and 13.5 µA before its clock gates), so the specification's goals read 156.9 µA against 200 µA and 25.3 µA against 40 µA.

Goals of the frugal control, not met after three recorded attempts (flow note, section Control power) and listed in signoff/pending:

| goal | bound | result |
|---|---|---|
| the routed control at 16 MHz | ≤ 40 µA | 80.3 µA |
| the routed control at 2 MHz | ≤ 5 µA | 10.6 µA |
| the converter at 1 MS/s | ≤ 100 µA | 156.9 µA |
| the converter at 125 kS/s | ≤ 18 µA | 25.3 µA |

A timed simulation of the routed control with its typical SDF delays (`make glitch-power`, run once on a scratch flow run whose figures equal the CI run's) read 116.7 µA at 16 MHz, so glitches add about 45 % to the flow's figure.

Rows of the project's own, from the same run:

| row | limit | result | where | netlist |
|---|---|---|---|---|
| cdac_ratio: bit capacitance against its binary share | ≤ 0.1 % | 0.097 % | slow_hot | extracted |
| cdac_ratio_low_supply: the same at 1.08 V | ≤ 0.1 % | 0.036 % | fast_hot | extracted |
| hold_drift: drift while trial 1 is held, D = 322 against x = 1019.8, 3 to 4.5 clocks after the trial starts | ≤ 0.25 LSB | 0.048 (SPEED low), 0.017 (SPEED high) | fast_hot | extracted |
| hold_drift_low_supply: the same at 1.08 V | ≤ 0.25 LSB | 0.126 (SPEED low), 0.046 (SPEED high) | fast_hot | extracted |
| metastable_decision: decision 1e-5 LSB from the flip point, extrapolated | ≤ 29.25 ns | 5.94 ns | slow_cold | extracted |
| latch_idle: latch decisions while DECIDE is low | 0 | 0 | slow_cold | extracted |
| codes_slow_mode: codes 2, 9 and 40 at 125 kS/s | ≤ 1 code | 0 | fast_hot, slow_cold | extracted |
| sampler_stress: largest gate, drain, source or n-well difference | ≤ 1.65 V | 1.494 V | fast_hot | extracted |
| codes_linear: the slope-4 line as the loaded table, eight mid-code levels through 1 kΩ at 1 MS/s, offset removed | ≤ 1 code | 0 | typical | extracted |
| logic_supply_1msps, logic_supply_125ksps: the routed control's current | ≤ 200 µA, ≤ 40 µA | 80.3 µA, 10.6 µA | typical Liberty | routed |

The planted faults were each caught in the same run: bias_no_startup, cdac_shared_row_slip (width yield), sar_late_lsb and table_load_while_converting (both by the logic bench) in kite_adc, bias_layout_slip in kite_bias, cdac_layout_tap_slip in kite_cdac and sampler_layout_joined_wells in kite_sampler, the last three by LVS.

The drawn blocks in their own configurations:

| block | DRC (kit KLayout deck) | LVS | area | row |
|---|---|---|---|---|
| kite_bias | 0 errors | match | 13132 µm² | bias_release, 0.184 µs at slow_cold |
| kite_comparator | 0 errors | match | 15244 µm² | comparator_noise, 0.280 mV at slow_hot |
| kite_sampler | 0 errors | match | 6208 µm² | sampler_stress, 1.494 V at fast_hot |
| kite_cdac | 0 errors | match | 14228 µm² | cdac_ratio, 0.084 % at slow_cold, unmerged extraction |

The array's top plate carries 3.0 % of the array's capacitance to still nets (64.5 fF in the array and the 10 fF wire to the comparator), equal on both sides, since both use one drawn array. With the comparator's input and the sampler's switch, a block run read a slope of 0.873 across the top plates (model note). The analog blocks take 0.069 mm², and 0.126 mm² with the control's cells (56950 µm², of which the 464 flops of the loaded table are 22731 µm²).

![kite_bias layout](doc/kite_bias_layout.png)
![kite_comparator layout](doc/kite_comparator_layout.png)
![kite_sampler layout](doc/kite_sampler_layout.png)
![kite_cdac layout](doc/kite_cdac_layout.png)

The run took 16.7 minutes on eight cores and 103 CPU-minutes. A second clean-clone run on commit 6d588eb, after a layout clean-up that left every extracted netlist unchanged, gave the same figures and verdicts in 18.2 minutes and 112 CPU-minutes (doc/cpu_time.rst). doc/crossings.rst has each block's bench at the crossings of the corners, on the drawn blocks.

## Not run

These checks are not run, in CI or elsewhere, for the reasons given:

- DRC density and antenna rules. signoff runs the kit's KLayout deck without its density rules, because no block is a finished tile, and it does not check antennas. Density fill and antenna diodes belong to the chip that places the column.
- The flow's `make lvs` on the conversion control, which fails as installed. The routed control is checked by the flow's own routing and timing only.
- A drawn kite_analog. The four blocks are drawn and extracted one by one, and the wires between them (ITAIL, VCMT, the top plates to the comparator) are estimates in spice/analog.sp.
- Resistance extraction. Every extracted netlist holds capacitance only.
- The offset stretch row at slow_cold and slow_hot. CI runs it at typical (20 samples), and it was run outside CI at typical and fast_hot over 200 samples, as the comparator layout note records.
- A loop-gain check of the beta multiplier's self-biased loop. Its start-up is shown by the startup rows at every corner and by the crossings, but its loop gain and phase were not simulated.
- Mismatch on transistors in the converter decks. The converter rows run without mismatch, the comparator's offset has its own mismatch row, and capacitor mismatch is drawn in the model.
- Transient noise. ngspice's devices are silent in a transient, so comparator noise is an estimate from .noise and enters the model as a transition width.
- A transistor conversion with the input 1e-5 LSB from a threshold. The metastable row times the comparator alone, and the RTL bench checks that an unknown COMP gives one of the two candidate codes.
- Glitch power of the control in CI. The flow's power report leaves it out; it was estimated once outside CI (above).

## Use

The project needs ngspice with XSPICE and d_cosim, Icarus Verilog, Magic, KLayout with its Python module (`$PYTHON_EXE`), Yosys with read_slang, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 with numpy and pytest (and matplotlib for the datasheet plots), the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off tool that runs the benches at the corners and holds each figure to its limit. Only `SIGNOFF PASS`, the last line of `signoff run`, means signed off. Open items are listed in signoff/pending.

Convert the eight test levels at typical and print the codes:

    make all && signoff sim signoff/kite_adc.toml convert --corner typical

Run the tests (the pytest suite, then `signoff run` on every configuration in signoff/):

    make all test

`make layout` draws the four analog blocks into build/layout and writes the array's merged extraction for the converter decks, `make table` regenerates the table package from the fitter, `python3 -m kite.fitter --curve FILE --load IMAGE` writes the load image of another curve (the datasheet gives its layout and the load timing), `make flow` runs the stock OpenROAD flow on the conversion control into build/flow, `make glitch-power` simulates that routed control with its SDF delays for the glitch estimate, and `make datasheet-plots` simulates at typical and redraws the plots of doc/datasheet.rst. The benches are in benches/, and doc/ holds the design notes and the design review.
