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

## Problems met

- **Dummy held at a reference while sampling.** With the dummy tied to VDUM in both phases, the sampled charge covers 1023 units and the threshold lands at x = 1024 D / 1023, one LSB off at full scale. The dummy now samples VIN with the bits.
- **Per-bit sample gating was slow to simulate.** The first array gave each driver a NAND and a NOR with SAMPLE, 16 transistors a bit, about 320 of the converter's transistors for both arrays. Converter transients are set by device evaluations, so gating the two rails instead, which takes 10 transistors out of every bit, was the largest single saving in CPU time.
- **Drivers met VIN through the switches.** The rails came back one gate delay after SAMPLE fell, while BOOT was still high, so VIN and the references were joined for 1.6 to 3 ns. The sampled charge was safe because the top plate already floated, but it cost a reference current spike and an input glitch. The delayed rail enable above removes the overlap.
- **Reference signal leaking into the low bits.** At the crossing of the fast corner with the low supply (ff, 85 C, 1.08 V, `make crossings`, 23 December 2026) the cdac bench read a worst ratio error of 1.48 %, on bit 0. Every bit read about 0.03 fF high. With one bit at VREFP the other nine bits' PMOS drivers are off, but at ff and 85 C they leak the small signal on VREFP into bottom plates that the weakest NMOS drivers (gate at 1.08 V) hold at VREFN. The term is about 1e-5 of the array, common to every code, and shifts no threshold measurably. The bench now takes off the top-plate current with every bit at VREFN before it reads each bit, which gives 0.038 % at that crossing and 0.0007 % at fast_hot (1.32 V). The crossing is kept as the row cdac_ratio_low_supply.
