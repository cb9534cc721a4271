# Bias generator

kite_bias is an NMOS beta multiplier. The diode M1 (2/2 um) and M2 (eight units of M1) share a gate, and a 51 kOhm rhigh resistor under M2 sets the current, 1.875 uA a branch at typical. A PMOS mirror of three units of 1.07/2 um on each side closes the loop, and its gate node also drives the preamp tail and the start-up sense device, each built from the same unit. The preamp tail (ITAIL) is one unit, 0.625 uA, with seven more units (4.375 uA) switched in series by SPEED, so ITAIL is 5 uA at SPEED high. Because the current is set by an rhigh resistor, it rises with the resistor's negative temperature coefficient and with the fast process, and spans 2.9 to 11.3 uA of ITAIL over the corners. The preamp loads are rhigh too, so its gain tracks.

VCMT comes from five equal 207 kOhm rhigh units between VREFP and VREFN, tapped one unit below VREFP (0.79 V). It draws 0.7 uA from the references and is decoupled by 2 pF of cap_cmim. While WAKE is high and PD low, a second divider of 5 kOhm units is switched in. Its 4 kOhm source charges VCMT with both arrays' top plates (4.6 pF) from 0 V in well under 0.4 us.

## Start-up and power-down

Node X is grounded in power-down and charged by a 0.625 uA copy of the core current (one mirror unit) once the core runs. While X is low and PD is low, a NOR gate turns on a long NMOS that pulls the PMOS gate node down and forces current into the core. When X rises, the kick device turns off. In the running state the copy device is in triode with no voltage across it and the NOR output is at ground, so the start-up path draws no static current.

In power-down the PMOS gates are pulled to VDD, the NMOS gate to ground, the core's return path is opened by a footer device, both dividers are disconnected from the references and VCMT is grounded.

| pin | use |
|---|---|
| PD | high: every current off, VCMT at 0 V |
| SPEED | high: ITAIL 5 uA, low: 0.625 uA |
| WAKE | high with PD low: stiff VCMT divider on |
| ITAIL | PMOS current output into the preamp's NMOS diode |
| VCMT | top-plate level, 0.79 V |

## Results

The start-up testbench ramps VDD from 0 over 1 us through 10 Ohm with PD low, holds PD high from 5 to 10 us and then releases it with WAKE high for 0.6 us. The core current is read as ITAIL into an NMOS diode of the preamp's input size, at SPEED high. The design current comes from a second generator started from an operating point with its core nodes held near the running state. Both final currents must lie within 0.7 to 1.3 times the design current, and the design current must exceed 1 uA, or the bench prints a message and no settling figure.

The table is from `signoff sim signoff/kite_adc.toml startup` on the schematic with the mirrors split into units.

| corner | design ITAIL (uA) | power_up_us | release_us | VCMT within 5 mV (us) |
|---|---|---|---|---|
| typical | 5.01 | 0 | 0.093 | 0.133 |
| slow_cold | 2.95 | 0 | 0.115 | 0.189 |
| slow_hot | 5.23 | 0 | 0.103 | 0.161 |
| fast_hot | 11.28 | 0 | 0.072 | 0.084 |

With the 1 us ramp the core is within 5% of its final current before the ramp ends.

When WAKE falls, 0.6 us after release, its edge couples into ITAIL for a fraction of a nanosecond through the extracted wiring, by +12 % at typical and up to +21 % at the crossings. The settling figures therefore hold ITAIL averaged over 4 ns to the 5 % band, which follows the core and leaves such a kick out, and the kick is printed on its own as wake_kick_pct with the time spent outside the band, wake_out_ns. An excursion of some nanoseconds still counts, as a stand-in test of 30 ns shows. On the extracted netlist the release figure is 0.148 us at typical and 0.184 us at slow_cold (`signoff sim signoff/kite_adc.toml startup --corner C`, commit c8ca178), where the instant of the WAKE edge gave 0.600 us before. With the start-up device removed (the planted fault, in a scratch copy of that commit) the release reads 1.312 us at typical, a miss, and 0.364 us at fast_hot.

At SPEED low the forced copy gives 0.632 uA of ITAIL at typical on the schematic and on the extracted netlist, a ratio of 7.92 to the 5.01 uA at SPEED high.

Other scratch runs, transients of the block alone, were made before the mirrors were split into units and the core current fell from 2 to 1.875 uA a branch:

| figure | typical | fast_hot | slow_cold |
|---|---|---|---|
| supply current, SPEED high (uA) | 9.0 | 17.8 | 5.9 |
| supply current in power-down (nA) | 0.7 | 22 | 0.3 |
| reference current in power-down (nA) | 0.05 | 3.6 | 0.0 |
| VCMT, WAKE low (V) | 0.788 | 0.788 | 0.789 |

The start-up deck takes about 7 s of CPU time at each corner.

## Problems met

- In power-down the first version drew 266 nA at fast_hot, against 0.2 uA for all analog blocks. The long M2 (16/2 um) leaks about 12 nA per um of width with its gate at 0 V and its drain pulled to VDD, because long sg13_lv NMOS devices have a low threshold. A footer NMOS under the resistor, off in power-down, cut the supply current to 22 nA in the same transient at fast_hot.
- With the kick device disabled, the core of the first version still started from leakage, but took 3.7 us after release at typical. With the mirrors in units, the schematic without the kick device (the planted fault's patch, applied to a scratch copy) did not start within 4 us at typical and slow_cold, and took 3.8 us at slow_hot and 0.52 us at fast_hot. The kick brings the release to 0.07 to 0.12 us.
- The first tail outputs gave 7:1 rather than 8:1 (0.691 against 4.84 uA at typical), because the narrow 1 um device carries more current per micron. The outputs were resized to 0.9 and 7.4 um, which gave 0.629 and 5.01 uA. The layout then replaced every device on gate p by equal units of 1.07 um, so the ratio is now set by unit count.
- Split into eight units of M1 for the interdigitated layout, M2 gave 3.4 uA of ITAIL at typical in place of 5.0 uA (forced copy of the start-up bench, schematic). The single 16 um device had carried more current per micron than the 2 um M1, so its effective ratio to M1 had been above 8. With M3 and M4 at three units each, the tail needs 1.875 uA a branch for 5 uA. Rcore was shortened from 23 to 17.5 um, found by a sweep of its length in the same bench (17.4 um gave 5.04 uA and 17.6 um 4.97 uA), and gives 5.01 uA.
- With K now exactly 8, ITAIL spans 2.95 (slow_cold) to 11.28 uA (fast_hot), against 3.28 to 9.92 uA before. Several of the converter's rows that hold the bias generator were rerun on the schematic with the new bias (`signoff sim signoff/kite_adc.toml BENCH --corner CORNER -j 1`, with the other blocks as they stood in the working tree on 23 December 2026), and each was met:

  | bench | corner | figure | limit |
  |---|---|---|---|
  | convert | slow_cold, fast_hot | 0 codes of error at both | 1 code |
  | wake | slow_cold, fast_hot | 1.053 us at both | 2 us |
  | metastable | slow_cold | 1.45 ns decision time, no idle decision | 29.25 ns |
  | powerdown | fast_hot | 0.226 uA | 1 uA |
  | supply | typical | 58.1 uA at SPEED high, 12.4 uA at SPEED low | 200 uA, 40 uA |

  Typical was not rerun for convert and wake, nor were hold and stress.
- The guard in the start-up testbench was checked by clamping the first generator's NMOS gate node to ground from a scratch copy of the deck. It printed the message and no figure. A second scratch run that clamped the node inside the cell, so that the forced copy could not run either, printed figures with a design current of 0.03 uA, so the guard now also requires a design current above 1 uA.
- Once kite_adc.toml named the bias generator's layout, the start-up rows simulated the extracted netlist, which a patch of spice/bias.sp alone leaves as it is, so the planted start-up fault would no longer have reached the row. The patch now removes the kick device from the schematic and from layout/bias.tcl, and the fault rebuilds the layout (`build = "make layout"`). A scratch copy with the patch gave a final current of 0.3 nA at slow_cold on the extracted netlist, where the rows print no release time. The clean-clone CI run of 23 December 2026 passed the faults check.
