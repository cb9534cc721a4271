# Bias generator

kite_bias is an NMOS beta multiplier. The diode M1 (2/2 um) and M2 (eight times wider) share a gate, and a 67 kOhm rhigh resistor under M2 sets the current, about 2 uA a branch and 4 uA in the core at typical. A PMOS mirror closes the loop, and its gate node also drives the preamp tail source and the start-up sense device. The preamp tail (ITAIL) is a PMOS mirror output of 0.625 uA, with a second output of 4.375 uA switched in series by SPEED, so ITAIL is 5 uA at SPEED high. Because the current is set by an rhigh resistor, it rises with the resistor's negative temperature coefficient and with the fast process, and spans 3.3 to 9.9 uA of ITAIL over the corners. The preamp loads are rhigh too, so its gain tracks.

VCMT comes from five equal 207 kOhm rhigh units between VREFP and VREFN, tapped one unit below VREFP (0.79 V). It draws 0.7 uA from the references and is decoupled by 2 pF of cap_cmim. While WAKE is high and PD low, a second divider of 5 kOhm units is switched in. Its 4 kOhm source charges VCMT with both arrays' top plates (4.6 pF) from 0 V in well under 0.4 us.

## Start-up and power-down

Node X is grounded in power-down and charged by a 0.6 uA copy of the core current once the core runs. While X is low and PD is low, a NOR gate turns on a long NMOS that pulls the PMOS gate node down and forces current into the core. When X rises, the kick device turns off. In the running state the copy device is in triode with no voltage across it and the NOR output is at ground, so the start-up path draws no static current.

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

| corner | design ITAIL (uA) | power_up_us | release_us | VCMT within 5 mV (us) |
|---|---|---|---|---|
| typical | 5.00 | 0 | 0.084 | 0.134 |
| slow_cold | 3.28 | 0 | 0.095 | 0.189 |
| slow_hot | 5.17 | 0 | 0.092 | 0.160 |
| fast_hot | 9.92 | 0 | 0.069 | 0.085 |

With the 1 us ramp the core is within 5% of its final current before the ramp ends. A scratch run with a 50 ns ramp gave 0.079 us at slow_cold and 0.036 us at fast_hot.

Other scratch runs, transients of the block alone:

| figure | typical | fast_hot | slow_cold |
|---|---|---|---|
| supply current, SPEED high (uA) | 9.0 | 17.8 | 5.9 |
| ITAIL at SPEED low (uA) | 0.629 | | |
| supply current in power-down (nA) | 0.7 | 22 | 0.3 |
| reference current in power-down (nA) | 0.05 | 3.6 | 0.0 |
| VCMT, WAKE low (V) | 0.788 | 0.788 | 0.789 |

The start-up deck takes about 7 s of CPU time at each corner.

## Problems met

- In power-down the first version drew 266 nA at fast_hot, against 0.2 uA for all analog blocks. The long M2 (16/2 um) leaks about 12 nA per um of width with its gate at 0 V and its drain pulled to VDD, because long sg13_lv NMOS devices have a low threshold. A footer NMOS under the resistor, off in power-down, cut the supply current to 22 nA in the same transient at fast_hot.
- With the kick device disabled, the core still started from leakage, but took 3.7 us after release at typical. The kick brings this to 0.08 us.
- The first tail outputs gave 7:1 rather than 8:1 (0.691 against 4.84 uA at typical), because the narrow 1 um device carries more current per micron. The outputs were resized to 0.9 and 7.4 um, which gives 0.629 and 5.01 uA.
- The guard in the start-up testbench was checked by clamping the first generator's NMOS gate node to ground from a scratch copy of the deck. It printed the message and no figure. A second scratch run that clamped the node inside the cell, so that the forced copy could not run either, printed figures with a design current of 0.03 uA, so the guard now also requires a design current above 1 uA.
