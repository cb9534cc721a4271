# Capacitor array

Each side of the converter has one kite_cdac: 1024 units of 1.15 × 1.15 µm cap_cmim (2.17 fF each, 2.22 pF in all) with their top plates on the comparator input. Bit i is one kit instance of 2^i units, so the cdac bench can read each bit's capacitance as one value. Bit 0 and a dummy unit make up the last two units.

While SAMPLE is high every bottom plate, the dummy's too, follows VIN through an NMOS switch whose gate is the sampler's bootstrapped BOOT. While SAMPLE is low the bottom plate of bit i sits at VREFP when D[i] is high and at VREFN when it is low, and the dummy sits at VDUM. The P array takes D and VDUM = VREFN, the N array 1023 − D and VDUM = VREFP. The differential top-plate voltage then crosses zero at x = D exactly.

## Drivers

Every bit driver is a plain inverter between two gated rails, RAILP and RAILN, driven from the inverted data bit. The rails connect to VREFP and VREFN through one 20 µm PMOS and one 6 µm NMOS for the whole side, and are cut off while tracking. The bottom plates then follow VIN with the rails floating at VIN, and no driver needs a gate of its own for the sample phase.

The rails reconnect about 3 ns after SAMPLE falls, through a slow two-inverter delay and a NAND, because BOOT takes 1.6 to 3 ns to fall. They disconnect as soon as SAMPLE rises.

| bit | units | switch W (µm) | PMOS / NMOS driver W (µm) |
|---|---|---|---|
| 9 | 512 | 4 | 6 / 2 |
| 8 | 256 | 2 | 3 / 1 |
| 7 | 128 | 1 | 1.5 / 0.5 |
| 6 | 64 | 0.5 | 0.8 / 0.3 |
| 5 to 0 | 32 to 1 | 0.3 | 0.5 / 0.3 |

## Results

The cdac bench sets one bit at a time to VREFP and reads its capacitance from the top-plate current for a small signal on VREFP, through the drivers and the 50 Ω reference source (`signoff sim signoff/kite_adc.toml cdac --corner typical`): 1109.9 fF for bit 9 down to 2.168 fF for bit 0, a unit of 2.1677 fF, and a worst ratio error of 0.001 %.

## Layout

layout/cdac.tcl draws one side in a few seconds (`make layout-cdac`, part of `make layout`) into build/layout/kite_cdac.gds. The cell is 104.7 by 135.9 um (14228 um^2 in the LVS figure), with the array above and the driver row along its lower edge.

![kite_cdac](../kite_cdac_layout.png)

### Array

The 1024 units stand on a grid of 2.65 um (2.35 um Metal5 plates, 0.3 um gaps) in 32 rows of 32, inside a ring of 132 dummy units. The unit is the kit's KLayout cap_cmim PCell, read into Magic as a read-only cell, because Magic's own cap_cmim places its TopVia1 cuts on a fixed grid that leaves a 1.15 um plate without a cut. Every top plate is under one TopMetal1 sheet (TOP), which ends half a gap beyond the edge units. The dummies have both plates on VSS and their own TopMetal1 strip, so they add nothing to TOP and LVS drops them as shorted devices. To leave 1.64 um of TopMetal1 space between the sheet and that strip, the ring stands 3.8 um from the edge units rather than one pitch.

Rows, bottom to top, mirror about the centre line:

| rows | bits |
|---|---|
| 0 to 14 | 9 8 9 7 9 8 9 6 9 8 9 7 9 8 9 |
| 15 | shared row |
| 16 | 5 |
| 17 to 31 | mirror of rows 0 to 14 |

The shared row holds, left to right, 4 3 4 2 4 3 4 1 4 3 4 2 4 3 4 X 0 4 3 4 2 4 3 4 1 4 3 4 2 4 3 4, with X the dummy unit XCD. Bits 1 to 4 are symmetric about the row's centre, and so are bits 6 to 9 about the array's centre line.

### Shielding

- Every unit is the same cell with its tap (Via4) in the lower margin of its own plate. A Metal4 island climbs from the tap to its net's Metal3 track under the row.
- A VSS Metal4 plane covers the whole array and the bit lines' exit, with one opening a unit around its island, inside its plate. The gaps between plates therefore see only the plane.
- Each row has one Metal3 track a net. In the shared row bits 4 to 1 take one track each, and bit 0 and XCD share the fifth, which they leave in opposite directions.
- The collectors (Metal2) stand beside the sheet under the plane, bit 0 on the right and the other nets on the left, and rise from each net's PMOS driver after a Metal3 jog of their own below the ring.

### Driver row

Each bit's switch, driver and data inverter sit in one x range, NMOS below and PMOS above two channels of Metal3 tracks, in the order XCD's devices, bits 9 to 0, then the sample buffer, the rail-enable delay and NAND, the EN inverter and the rail switches. Fingers over 4 um are split into equal parallel fingers (the rail PMOS into five of 4 um), which LVS merges. The two 3 x 3 um cap_cmim of the delay stand right of the rows. A net that has terminals in both rows has a track in each channel, joined by a Metal4 strap.

### Results

We ran the configuration on 23 December 2026 (commit a6a0e26), after `make layout-cdac`:

    signoff run signoff/kite_cdac.toml -j 1 --out build/kite_cdac_run

It ended SIGNOFF PASS in 35.2 s of user CPU time.

| check | result |
|---|---|
| drc | no violation in the kit's KLayout deck |
| lvs | match; 1158 cap_cmim, of which 132 dummies dropped |
| pex | 2503 fF of wiring capacitance |
| area | 14228 um^2 |
| cdac_ratio, extracted | 0.042 % typical, 0.084 % slow_cold, 0.038 % fast_hot (at most 0.1 %) |
| planted fault (a bit 2 entry of the shared row typed as bit 3) | caught by lvs |

Each unit gains 0.235 fF to TOP from its Metal5 plate under the sheet, so the extracted unit is 2.403 fF at typical against 2.168 fF for the device alone. This scales every bit alike. The top plate's extracted capacitance to VSS is 64.5 fF, 2.6 % of the extracted array (2.46 pF).

| bit | units | extracted wiring to TOP (fF) | per unit (fF) | cdac bench, typical (fF) | against its binary share |
|---|---|---|---|---|---|
| 9 | 512 | 120.5 | 0.2354 | 1230.36 | -0.018 % |
| 8 | 256 | 60.50 | 0.2363 | 615.428 | +0.022 % |
| 7 | 128 | 30.25 | 0.2363 | 307.718 | +0.023 % |
| 6 | 64 | 15.12 | 0.2363 | 153.861 | +0.024 % |
| 5 | 32 | 7.536 | 0.2355 | 76.9045 | -0.009 % |
| 4 | 16 | 3.757 | 0.2348 | 38.4438 | -0.031 % |
| 3 | 8 | 1.879 | 0.2348 | 19.2243 | -0.019 % |
| 2 | 4 | 0.9393 | 0.2348 | 9.61431 | +0.004 % |
| 1 | 2 | 0.4705 | 0.2353 | 4.8087 | +0.036 % |
| 0 | 1 | 0.2362 | 0.2362 | 2.4045 | +0.042 % |
| XCD | 1 | 0.2350 | 0.2350 | | |

With the layout key in the block list, the converter bench ran once on the extracted arrays of both sides (1158 cap_cmim each, dummies included) with the comparator and bias generator extracted and the samplers on the schematic (`signoff sim signoff/kite_adc.toml convert --corner typical --out build/convert_typ`, 23 December 2026, commit a6a0e26). It converted all eight levels to the table's codes (code_error 0, offset 0.125 LSB) in 469 s of wall time on one core, against 284 to 304 s of CPU time on the schematic arrays in CI. The extracted array was not reduced to one instance a bit in that run, and no other corner was run.

### Merged units in the converter decks

Every cap_cmim of the kit is a subcircuit with a 55 mOhm series resistor and an inner node, so the extracted array brings 1158 extra nodes a side into a converter deck. The converter configuration therefore takes Magic's extraction with each bit's units joined into one instance of the unit's own w and l and m = 2^i, with every extracted wire capacitor kept (`make cdac-merged`, which runs `signoff extract signoff/kite_cdac.toml kite_cdac` and then `python3 -m kite.array_merge`). One instance of the same total area would lose the unit's perimeter term, which is 0.18 of its capacitance. The array's own configuration signs off the unmerged extraction. On the merged array the cdac bench gave the same capacitances as the helper's run above (1230.4 fF for bit 9 down to 2.4048 fF for bit 0, 0.042 % at typical), and the convert bench at typical took 440 s of CPU time against 469 s unmerged, with every block drawn (commit 8fb0c28).

In the clean-clone CI run on commit 93bd37a the cdac_ratio row of the converter, on the merged array, read 0.042 % at typical, 0.084 % at slow_cold, 0.097 % at slow_hot and 0.038 % at fast_hot (0.036 % at fast_hot with 1.08 V). slow_hot, which the array's own configuration does not run, leaves 0.003 % of margin. The merged netlist keeps one mismatch draw a bit in ngspice, which matters only to a run with mismatch. The converter rows run without it, and the model draws every unit on its own.

The wiring columns come from `signoff extract signoff/kite_cdac.toml kite_cdac` on the same layout (build/extracted/kite_cdac.spice), and the last two from the cdac bench at typical in the run above. At slow_cold the worst bit is bit 1 at +0.084 %, which is the margin the row has left.

### Bottom-plate capacitance and supply current

The Metal4 shield plane lies under every Metal5 bottom plate, so the extracted bottom-plate nets carry much more capacitance to VSS than the schematic's estimates did. In the extraction the bottom plates carry 1.27 pF a side to VSS (587 fF on bit 9 alone), against about 65 fF of estimates on the schematic. The drivers charge it from the references at every trial, and in the clean-clone CI run on commit 93bd37a the 1 MS/s supply row read 76.6 uA against 59.8 uA with the schematic array (12.6 to 14.7 uA at 125 kS/s), still well inside 200 and 40 uA. The rise was not split between this and the other drawn blocks by a run. Only the gaps between plates need the plane, since each plate shields its own area from the sheet, so openings under the plates would take most of this back. That layout change was not made.

## Problems met

- **Dummy held at a reference while sampling.** With the dummy tied to VDUM in both phases, the sampled charge covers 1023 units and the threshold lands at x = 1024 D / 1023, one LSB off at full scale. The dummy now samples VIN with the bits.
- **Per-bit sample gating was slow to simulate.** The first array gave each driver a NAND and a NOR with SAMPLE, 16 transistors a bit, about 320 of the converter's transistors for both arrays. Converter transients are set by device evaluations, so gating the two rails instead, which takes 10 transistors out of every bit, was the largest single saving in CPU time.
- **Drivers met VIN through the switches.** The rails came back one gate delay after SAMPLE fell, while BOOT was still high, so VIN and the references were joined for 1.6 to 3 ns. The sampled charge was safe because the top plate already floated, but it cost a reference current spike and an input glitch. The delayed rail enable above removes the overlap.
- **Reference signal leaking into the low bits.** At the crossing of the fast corner with the low supply (ff, 85 C, 1.08 V, `make crossings`, 23 December 2026) the cdac bench read a worst ratio error of 1.48 %, on bit 0. Every bit read about 0.03 fF high. With one bit at VREFP the other nine bits' PMOS drivers are off, but at ff and 85 C they leak the small signal on VREFP into bottom plates that the weakest NMOS drivers (gate at 1.08 V) hold at VREFN. The term is about 1e-5 of the array, common to every code, and shifts no threshold measurably. The bench now takes off the top-plate current with every bit at VREFN before it reads each bit, which gives 0.038 % at that crossing and 0.0007 % at fast_hot (1.32 V). The crossing is kept as the row cdac_ratio_low_supply.
- **Top plates without a via.** Magic's cap_cmim generator drew the 1.15 um unit with no TopVia1 cut, so every top plate floated and the extraction ran for over ten minutes on 1156 loose plates. The unit is now the kit's KLayout PCell.
- **Taps lost to the shield openings.** The first script drew each tap before cutting the Metal4 opening around it, and erasing Metal4 also removes a via4, so every bottom plate was open. The vias are now drawn after the opening.
- **Rises of the two rows crossed.** With one channel between the NMOS and PMOS rows, NMOS rises and PMOS gate rises at the same x shorted. Each row now has its own channel, and Metal4 straps join a net's two tracks.
- **Bit 0 high by 0.13 %.** In the first extraction bits 0 and 1 read 3 and 2 aF more to TOP than their units explain, and cdac_ratio was 0.129 % at typical. Moving their collectors from under the gaps to under the plates changed nothing; moving every collector beside the sheet brought the row to 0.084 %.
- **Bit lines coupled into the dummy unit.** With the collectors' Metal3 jogs 0.45 um apart, bit 1 coupled 44 fF to XCD's bottom plate, which only a 0.3 um switch holds at VDUM. At slow_cold the bench then read bit 1 0.158 % high. Jogs 0.6 um apart cut the coupling to 9 fF and the figure to 0.084 %. XCD's line is the one to keep apart from the others if the margin must grow.
