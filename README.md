# kite-column

kite-column is a companding SAR analog-to-digital converter for image-sensor column readout on IHP SG13G2 with 1.2 V sg13_lv devices. It converts a differential pixel voltage at 1 MS/s into an 8-bit code on an offset square-root curve over a 10-bit input range. Code c has its threshold at (c/9.2 + 4.6)² − 21.16 LSB of the 10-bit scale, so dark codes are one LSB wide and the curve follows a square root above.

The control does not search the DAC bit by bit. It searches the output code, and for every trial code it sets the 10-bit DAC to that code's threshold, taken from a 16-segment piecewise-linear table. A Python fitter writes the table into the SystemVerilog control.

```
 VINP ─┬─ kite_sampler P (bootstrap, top switch) ─┐
       └─ per-bit NMOS ── kite_cdac P ────────────┴─ TOPP ─┐   ┌──────────────────┐
 VINN ─┬─ kite_sampler N (bootstrap, top switch) ─┐        ├───┤ kite_comparator  ├── COMP
       └─ per-bit NMOS ── kite_cdac N ────────────┴─ TOPN ─┘   │ preamp, latch    │     │
 VREFP, VREFN ──► array drivers    kite_bias ──► ITAIL, VCMT   └──────────────────┘ ┌───▼─────┐
 DP[9:0], DN[9:0], SAMPLE, SAMPLE_T, WAKE ◄─────────────────────────────────────────┤kite_sar ├─► CODE[7:0], DONE
 CLK, PD, SPEED ───────────────────────────────────────────────────────────────────►└─────────┘
```

| block | file | contents |
|---|---|---|
| kite_bias | spice/bias.sp | beta multiplier with start-up, preamp tail current scaled 8:1 by SPEED, top-plate level VCMT with a stiff path while WAKE is high |
| kite_sampler | spice/sampler.sp | bootstrapped gate for the bottom-plate switches, boosted top-plate switch to VCMT (one side) |
| kite_cdac | spice/cdac.sp | 1024 units of 1.15 µm cap_cmim (one kit instance a bit), sampling switches, gated reference rails and drivers (one side) |
| kite_comparator | spice/comparator.sp, preamp.sp, latch.sp | resistor-loaded NMOS preamp, StrongARM latch with SR latch, latch clock NOR(CLK, PD) |
| kite_analog | spice/analog.sp | wires the blocks above |
| kite_sar | rtl/kite_sar.sv, rtl/kite_table_pkg.sv | conversion control and the fitted table |

## Results

Every figure is from the schematic with estimated wire loads, simulated in ngspice with the kit's models. The run that made each figure is named beside it.

RESULTS_TABLE

## Use

The project needs ngspice with XSPICE and d_cosim, Icarus Verilog, Python 3 with numpy and pytest, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off tool that runs the benches at the corners and holds each figure to its limit. Only `SIGNOFF PASS`, the last line of `signoff run`, means signed off. Open items are listed in signoff/pending.

Convert the eight test levels at typical and print the codes:

    make all && signoff sim signoff/kite_adc.toml convert --corner typical

Run the tests (the pytest suite, then `signoff run` on every configuration in signoff/):

    make all test

`make table` regenerates the table package from the fitter. The benches are in benches/, and doc/ holds the design notes and the design review.
