# Comparator layout

kite_comparator is drawn by layout/comparator.tcl, which Magic runs from `make layout`. The script places the kit's own sg13_lv_nmos and sg13_lv_pmos generators, one finger a device, and the four rhigh loads as the kit's KLayout PCells from layout/kit_pcells.py. Every wire is drawn by the script from written tables. The top cell holds the device cells and is 82.6 by 184.5 um (15,244 um² in the run under Results).

We split wide schematic devices into equal parallel units, which LVS merges again: the input pair into four 10/0.5 um units a side, the bleed PMOS into three 4/2 um units, the reference diode into two 5/2 um units, the clamps into two 4/0.5 um units, the supply switches into 4/0.3 um units and the StrongARM pairs into two 2/0.5 um units.

## Floorplan

The rows are stacked from the bottom, each with a wiring channel above it. Each row has a tap rail under it for its bulk net, and any terminal on that net drops straight to the rail on Metal1. Every other terminal rises on Metal2 to a Metal3 track of its net in the channel. A net in more than one channel runs on a vertical Metal4 spine.

| row | contents | bulk |
|---|---|---|
| R | rslowp, rloadp, rloadn, rslown (rhigh) | substrate |
| PN | SPEED inverter NMOS, tail mirror, bleed reference, output clamps | VSS |
| Q1, Q2 | preamp input quad | VSS |
| PP | SPEED inverter PMOS, 7R shorting PMOS, bleed PMOS and their diode | vddpre |
| LN | StrongARM NMOS, latch clock inverters, output inverters, SR latch | VSS |
| LP | StrongARM PMOS, latch clock inverters, output inverters, SR latch | vddlat |
| TN | input inverters, latch clock gate, ITAIL clamp, COMP clamp | VSS |
| TP | input inverters, latch clock gate, supply switches | VDD |

The script gives the track order of every channel as a table, bottom to top, with "-" for an empty track and "a|b" for two nets that share a track in separate spans. It stops with an error if a terminal has no track, a track reaches nothing or two spans on a shared track meet. The spine order is a second table. Most spines stand right of the rows. The StrongARM nodes, the latch clock nets, the SR latch nets, COMP and the logic nets have local spines over their own devices, so that their tracks stay short.

A VSS entry in a channel is a shield track. It spans the paired tracks within two places of it and ties to the shield spines that it crosses. A VSS entry in the spine table other than the last is a shield spine, tied to every VSS rail and reaching from the lowest to the highest spine end.

The ports are labelled as ports on their Metal4 spines in the top cell.

| port | spine |
|---|---|
| VDD, VSS, ITAIL, SPEED, INP, INN | right of the rows |
| COMP | over the SR latch |
| PD, CLK, DECIDE | over the logic rows TN and TP |

## Matching

The preamp input pair is a common-centroid quad of 10/0.5 um units, with a dummy at each row end. A is XMinp (drain pren), B is XMinn (drain prep), and the dummies have gate, source and drain at VSS.

```
Q2:  D  B  A  A  B  D
Q1:  D  A  B  B  A  D
```

Both StrongARM pairs are drawn in 2/0.5 um units between dummies. The input pair is interdigitated, with A as XMinp (drain xn) and B as XMinn (drain xp), and each unit has 1 um of extra space on its left so that it couples only to its own terminals. In the cross-coupled pair A is XMcrossn and B is XMcrossp. Its right half is the mirror image of the left with the two sides exchanged, so it reads A B again with both units turned (A~, B~), and the right dummy is turned too. Each output is then the exact mirror of the other, terminal for terminal. The pair gives up its common centroid for this, with the centroids one unit pitch (2.2 um) apart. The kit's mismatch model has no gradient term, so no bench sees that cost.

```
input pair:      D  A  B  B  A  D
cross-coupled:   D  A  B  A~ B~ D~
```

The rest of the latch is mirror-symmetric about the axis of the cross-coupled pair, and the SR latch about its own axis. The q side (setn1, setn2, dumn) stands left of that axis and the qb side (bufn, rstn2, rstn1) right of it, and each qb side device is turned the other way from its q side partner (setn1, setp1, bufn, bufp, rstn2 and rstp2 are turned). setn1 and setp1 stand 3 um clear of the output inverters, as invn1 and invp1 do of the clock inverters, so that setp at invn1 and setn at invn2 face the same kind of neighbour. The output inverters stand either side of that pair, the resets and loads in LP either side of the same axis, and the p side's devices (invn2, loadp, rstoutp, rstxp, invp2) are mirrored. The latch clock lclk has its spine on the axis.

The output inverters do not have mirrored neighbours. Left of invn1 and invp1 stand the latch clock inverters, and right of invn2 and invp2 the SR latch. A Metal2 stripe on the row's rail (VSS in LN, vddlat in LP) therefore stands 1.2 um outside the gate jog of each output inverter, from the rail to above the outn and outp tracks, so that both outputs face the same grounded wire.

The tail mirror and the bleed devices stand in plain rows in one orientation:

```
PN:  spn  t t t  diode  ref  t t t   c1 c2 c2 c1
PP:  spp  fastp  bp bp bp  pd pd  bn bn bn  fastn
R:   rslowp  rloadp | rloadn  rslown     (n side mirrored)
```

The two sides of each pair of nets (prep/pren, xn/xp, outn/outp, setp/setn, sq/sqb, midp/midn, INP/INN) get equal wire. Their tracks span both nets' terminals, every rise climbs to the higher of the two tracks and both spines span the same height.

Equal wire alone does not give equal neighbours. Magic couples a wire to the nearest facing edge within 8 um, at about 148 aF/um across a 0.3 um space on Metal3 and still 44 aF/um across 0.9 um, so an empty track does not isolate a pair from a net beside only one of its sides. Every channel and the spine bundle are therefore written as mirror sequences:

- Each pair's two nets sit at mirror places about one shared net (ptail, vddpre or pref) or about each other, and a VSS shield closes the group at both ends, so that both sides have the same nets beside them at the same distances. The other shared nets lie outside the shields.
- A pair that runs in two channels takes opposite orders in them (INP low in Q1 and high in Q2, midp low in R and high in PP), which evens out the row below and the rail above.
- The preamp spines stand between two VSS shield spines as VSS, midn, pren, INP, ptail, INN, prep, midp, VSS, each with an empty pitch between. The supplies and the other spines are right of the second shield.
- In the latch channels q and qb lie between qd and COMP, and sq and sqb outside them, which is the mirror of the SR latch's devices.

## Results

Run on 2026-12-23 on the layout of commit 00b2e41, after `make layout`:

    signoff run signoff/kite_comparator.toml -j 2 --out build/cmp

The configuration ends SIGNOFF PASS. It lists the drawn bias generator as well, because the noise bench takes ITAIL from it, so DRC, LVS and extraction run on both cells.

| check | kite_comparator | kite_bias |
|---|---|---|
| drc | no violation in the kit's KLayout deck (density and antenna rules not run) | no violation |
| lvs | 87 devices and 10 ports match | 66 devices and 9 ports match |
| pex | 737.8 fF of wiring capacitance | 711.9 fF |
| area | 15,244 um² | 13,132 um² |
| comparator_noise, slow_hot | 0.254 mV at SPEED low, 0.280 mV at SPEED high (limit 0.8 mV) | |

The offset and the decision time on the same layout, with ITAIL from the bias generator:

    signoff sim signoff/kite_adc.toml offset --corner typical --at speed=0,1 --samples 0 --out build/off_nom -j 2
    signoff sim signoff/kite_adc.toml offset --corner fast_hot,slow_cold --at speed=0,1 --samples 0 --out build/off_corners -j 2
    signoff sim signoff/kite_adc.toml offset --corner typical --samples 20 --out build/off20 -j 2
    signoff sim signoff/kite_adc.toml metastable --corner slow_cold --out build/meta

| figure | SPEED low | SPEED high | limit |
|---|---|---|---|
| offset without mismatch, typical | +0.12 mV | +0.15 mV | |
| offset without mismatch, fast_hot | +0.17 mV | +0.19 mV | |
| offset without mismatch, slow_cold | +0.07 mV | +0.08 mV | |
| offset sigma at typical, 20 samples | | 1.19 mV | 3 mV |
| mean and range of the 20 samples | | -0.00 mV, -1.91 to +2.22 mV | |
| metastable_decision at slow_cold | | 5.94 ns | 29.25 ns |
| latch_idle at slow_cold | | 0 | 0 |

The metastable bench fits a regeneration time constant of 210 ps. The layout of commit 3f4d410, run through the same bench with the same ITAIL, gave 5.89 ns and 208 ps, so the stripes and the mirrored pair cost 0.04 ns. The 20 samples on that layout gave 2.05 mV sigma and a mean of +1.63 mV, but that run was made before the offset bench took ITAIL from the bias generator, so the two sigmas are not from the same bench.

Over 200 fixed-seed mismatch samples at SPEED high (`signoff sim signoff/kite_adc.toml offset --corner C --samples 200 -j 3`, 23 December 2026, commit d4f9912, about 98 CPU-minutes each) the offset sigma is 1.52 mV at typical and 1.59 mV at fast_hot, with means of -0.03 and -0.02 mV and ranges of -4.62 to +3.83 and -4.43 to +3.91 mV. Both are about half of the 3 mV stretch row. slow_cold and slow_hot were not run over 200 samples.

The bench starts the SR latch with Q low. Scratch copies of its deck with Q started high (and QB low) gave the same flip point to within one step of the search (9.8 uV) on this layout and on the layout of commit d3e3e66, so the comparator shows no hysteresis. The figures are under Problems met.

### Mirrored pairs

The capacitance of every mirrored pair in the extracted netlist, printed by

    signoff extract signoff/kite_comparator.toml kite_comparator
    python3 -m kite.mirror_caps build/extracted/kite_comparator.spice

on the layout of commit 00b2e41. A row compares the n side's coupling to a net with the p side's coupling to that net's mirror (xn against xp, setp against setn, COMP against qd), so a row named pren on the INP line sets INP to pren against INN to prep. Couplings below 0.05 fF on both sides are left out, and "floating" gathers the unlabelled pieces inside the rhigh cells.

| n side | p side | to | n side fF | p side fF | difference fF |
|---|---|---|---|---|---|
| INP | INN | VSS | 11.93 | 11.96 | -0.03 |
| INP | INN | pren | 7.47 | 7.41 | +0.06 |
| INP | INN | prep | 0.27 | 0.34 | -0.07 |
| INP | INN | xpre_midn | 0.06 | 0.00 | +0.06 |
| INP | INN | xpre_midp | 0.00 | 0.06 | -0.06 |
| INP | INN | xpre_tail | 3.93 | 3.89 | +0.04 |
| INP | INN | INN | 0.49 | 0.49 | +0.00 |
| INP | INN | total | 24.19 | 24.16 | +0.03 |
| pren | prep | INN | 0.34 | 0.27 | +0.07 |
| pren | prep | INP | 7.47 | 7.41 | +0.06 |
| pren | prep | ITAIL | 0.11 | 0.11 | -0.00 |
| pren | prep | SPEED | 0.30 | 0.30 | +0.00 |
| pren | prep | VSS | 15.28 | 14.92 | +0.35 |
| pren | prep | floating | 0.05 | 0.05 | -0.00 |
| pren | prep | vddpre | 6.03 | 6.31 | -0.29 |
| pren | prep | xlatch_clkb | 0.05 | 0.05 | -0.00 |
| pren | prep | xlatch_outn | 0.13 | 0.13 | -0.00 |
| pren | prep | xlatch_outp | 0.13 | 0.13 | -0.00 |
| pren | prep | xlatch_q | 0.10 | 0.11 | -0.00 |
| pren | prep | xlatch_qb | 0.11 | 0.10 | +0.00 |
| pren | prep | xlatch_setn | 0.05 | 0.05 | -0.00 |
| pren | prep | xlatch_setp | 0.05 | 0.05 | -0.00 |
| pren | prep | xlatch_tail | 0.45 | 0.37 | +0.08 |
| pren | prep | xlatch_xn | 0.10 | 0.10 | +0.00 |
| pren | prep | xlatch_xp | 1.13 | 1.10 | +0.03 |
| pren | prep | xpre_midn | 8.45 | 8.09 | +0.36 |
| pren | prep | xpre_midp | 0.08 | 0.41 | -0.33 |
| pren | prep | xpre_pref | 5.03 | 4.85 | +0.19 |
| pren | prep | xpre_speedb | 0.26 | 0.22 | +0.04 |
| pren | prep | xpre_tail | 12.08 | 12.02 | +0.06 |
| pren | prep | prep | 6.52 | 6.52 | +0.00 |
| pren | prep | total | 64.43 | 63.81 | +0.62 |
| xpre_midn | xpre_midp | INN | 0.06 | 0.00 | +0.06 |
| xpre_midn | xpre_midp | INP | 0.06 | 0.00 | +0.06 |
| xpre_midn | xpre_midp | SPEED | 0.10 | 0.10 | -0.00 |
| xpre_midn | xpre_midp | VSS | 29.39 | 29.16 | +0.24 |
| xpre_midn | xpre_midp | floating | 0.81 | 0.81 | -0.00 |
| xpre_midn | xpre_midp | pren | 8.45 | 8.09 | +0.36 |
| xpre_midn | xpre_midp | prep | 0.41 | 0.08 | +0.33 |
| xpre_midn | xpre_midp | vddpre | 1.86 | 1.81 | +0.05 |
| xpre_midn | xpre_midp | xpre_pref | 0.42 | 0.33 | +0.09 |
| xpre_midn | xpre_midp | xpre_speedb | 0.36 | 0.41 | -0.05 |
| xpre_midn | xpre_midp | xpre_tail | 0.09 | 0.00 | +0.09 |
| xpre_midn | xpre_midp | xpre_midp | 0.47 | 0.47 | +0.00 |
| xpre_midn | xpre_midp | total | 42.49 | 41.28 | +1.22 |
| xlatch_xn | xlatch_xp | VSS | 3.60 | 3.38 | +0.21 |
| xlatch_xn | xlatch_xp | pren | 0.10 | 0.10 | +0.00 |
| xlatch_xn | xlatch_xp | prep | 1.10 | 1.13 | -0.03 |
| xlatch_xn | xlatch_xp | vddlat | 0.34 | 0.49 | -0.16 |
| xlatch_xn | xlatch_xp | xlatch_clk | 0.65 | 0.63 | +0.02 |
| xlatch_xn | xlatch_xp | xlatch_clkb | 0.06 | 0.06 | -0.00 |
| xlatch_xn | xlatch_xp | xlatch_outn | 6.16 | 6.18 | -0.02 |
| xlatch_xn | xlatch_xp | xlatch_outp | 0.64 | 0.68 | -0.04 |
| xlatch_xn | xlatch_xp | xlatch_setn | 0.04 | 0.07 | -0.03 |
| xlatch_xn | xlatch_xp | xlatch_setp | 0.07 | 0.04 | +0.03 |
| xlatch_xn | xlatch_xp | xlatch_tail | 1.90 | 2.05 | -0.15 |
| xlatch_xn | xlatch_xp | xlatch_xp | 2.94 | 2.94 | +0.00 |
| xlatch_xn | xlatch_xp | total | 17.63 | 17.79 | -0.17 |
| xlatch_outn | xlatch_outp | VSS | 5.82 | 6.01 | -0.19 |
| xlatch_outn | xlatch_outp | pren | 0.13 | 0.13 | -0.00 |
| xlatch_outn | xlatch_outp | prep | 0.13 | 0.13 | +0.00 |
| xlatch_outn | xlatch_outp | vddlat | 1.74 | 1.73 | +0.01 |
| xlatch_outn | xlatch_outp | xlatch_clk | 1.86 | 1.81 | +0.05 |
| xlatch_outn | xlatch_outp | xlatch_setn | 0.57 | 0.40 | +0.17 |
| xlatch_outn | xlatch_outp | xlatch_setp | 2.51 | 2.53 | -0.02 |
| xlatch_outn | xlatch_outp | xlatch_xn | 6.16 | 6.18 | -0.02 |
| xlatch_outn | xlatch_outp | xlatch_xp | 0.68 | 0.64 | +0.04 |
| xlatch_outn | xlatch_outp | xlatch_outp | 11.20 | 11.20 | +0.00 |
| xlatch_outn | xlatch_outp | total | 30.81 | 30.77 | +0.04 |
| xlatch_setp | xlatch_setn | COMP | 0.33 | 0.16 | +0.17 |
| xlatch_setp | xlatch_setn | VSS | 5.74 | 5.37 | +0.36 |
| xlatch_setp | xlatch_setn | pren | 0.05 | 0.05 | -0.00 |
| xlatch_setp | xlatch_setn | prep | 0.05 | 0.05 | +0.00 |
| xlatch_setp | xlatch_setn | vddlat | 0.68 | 0.81 | -0.13 |
| xlatch_setp | xlatch_setn | xlatch_clk | 0.85 | 0.77 | +0.08 |
| xlatch_setp | xlatch_setn | xlatch_outn | 2.51 | 2.53 | -0.02 |
| xlatch_setp | xlatch_setn | xlatch_outp | 0.40 | 0.57 | -0.17 |
| xlatch_setp | xlatch_setn | xlatch_q | 0.94 | 1.06 | -0.13 |
| xlatch_setp | xlatch_setn | xlatch_qb | 2.21 | 1.99 | +0.21 |
| xlatch_setp | xlatch_setn | xlatch_qd | 0.08 | 0.10 | -0.02 |
| xlatch_setp | xlatch_setn | xlatch_sq | 0.10 | 0.18 | -0.07 |
| xlatch_setp | xlatch_setn | xlatch_sqb | 0.68 | 0.70 | -0.01 |
| xlatch_setp | xlatch_setn | xlatch_xn | 0.07 | 0.04 | +0.03 |
| xlatch_setp | xlatch_setn | xlatch_xp | 0.07 | 0.04 | +0.03 |
| xlatch_setp | xlatch_setn | xlatch_setn | 13.84 | 13.84 | +0.00 |
| xlatch_setp | xlatch_setn | total | 28.63 | 28.27 | +0.36 |
| xlatch_qb | xlatch_q | COMP | 3.40 | 3.10 | +0.30 |
| xlatch_qb | xlatch_q | VSS | 3.25 | 3.03 | +0.22 |
| xlatch_qb | xlatch_q | pren | 0.11 | 0.10 | +0.00 |
| xlatch_qb | xlatch_q | prep | 0.11 | 0.10 | +0.00 |
| xlatch_qb | xlatch_q | vddlat | 0.54 | 0.53 | +0.00 |
| xlatch_qb | xlatch_q | xlatch_qd | 0.13 | 0.15 | -0.02 |
| xlatch_qb | xlatch_q | xlatch_setn | 1.06 | 0.94 | +0.13 |
| xlatch_qb | xlatch_q | xlatch_setp | 2.21 | 1.99 | +0.21 |
| xlatch_qb | xlatch_q | xlatch_sq | 0.23 | 0.06 | +0.18 |
| xlatch_qb | xlatch_q | xlatch_sqb | 1.75 | 1.64 | +0.10 |
| xlatch_qb | xlatch_q | xlatch_q | 4.21 | 4.21 | +0.00 |
| xlatch_qb | xlatch_q | total | 16.99 | 15.87 | +1.12 |
| xlatch_sqb | xlatch_sq | COMP | 0.24 | 0.38 | -0.14 |
| xlatch_sqb | xlatch_sq | VSS | 1.02 | 0.81 | +0.21 |
| xlatch_sqb | xlatch_sq | vddlat | 0.46 | 0.75 | -0.29 |
| xlatch_sqb | xlatch_sq | xlatch_q | 0.06 | 0.23 | -0.18 |
| xlatch_sqb | xlatch_sq | xlatch_qb | 1.75 | 1.64 | +0.10 |
| xlatch_sqb | xlatch_sq | xlatch_qd | 0.01 | 0.11 | -0.10 |
| xlatch_sqb | xlatch_sq | xlatch_setn | 0.18 | 0.10 | +0.07 |
| xlatch_sqb | xlatch_sq | xlatch_setp | 0.68 | 0.70 | -0.01 |
| xlatch_sqb | xlatch_sq | xlatch_sq | 0.12 | 0.12 | +0.00 |
| xlatch_sqb | xlatch_sq | total | 4.50 | 4.84 | -0.33 |

Every coupling matches within 0.36 fF (prep and pren to midn and midp, and setp and setn to VSS). The totals differ by up to 1.22 fF (midn against midp, 42.49 against 41.28 fF), the sum of several small differences of one sign. Note that the 0.5 fF rule is not tight enough for the StrongARM outputs, where a difference moves the offset by 1.5 to 4.5 mV per fF. On outn and outp every coupling now matches within 0.19 fF and the totals within 0.04 fF.

The shields and the longer tracks raised the total on the preamp outputs from 52.2 to 64.4 fF (pren) and from 52.6 to 63.8 fF (prep), both read by the same script on the layout of commit d3e3e66. The preamp bandwidth was not run again on this layout.

## Picture

doc/kite_comparator_layout.png was drawn from build/layout/kite_comparator.gds by the comparator line of `make layout-png`:

    $PYTHON_EXE layout/png.py build/layout/kite_comparator.gds doc/kite_comparator_layout.png

## Problems met

- **Metal2 area.** The first run failed M2.d 25 times. A terminal on its row's rail drops to the rail on Metal1 and leaves the generator's short Metal2 on a 0.5 um device under 0.144 um². A 0.8 um Metal2 patch on every such terminal cured it.
- **Metal3 area.** A track between a terminal and a spine almost over it failed M3.d. Every track is now at least 0.6 um long.
- **Long tracks.** The first cut had 939 fF of wiring and 136 fF on prep, because the narrow rows started at the left edge and their tracks ran across to the spines. Ending every row beside the spines brought this to 766 fF.
- **Layout offset.** The first extracted netlist gave -4.0 mV (SPEED low) and -4.6 mV (SPEED high) of offset at typical against 0.0 mV on the schematic. Scratch copies of the netlist with chosen coupling capacitors moved to ground placed the cause in the StrongARM: grounding the couplings of xn, xp, outn and outp left -1.3 mV, and a difference of 0.17 fF between xn-outn and xp-outp was worth 1.9 mV alone. The tracks of the two sides had different lengths, different neighbours and different rise heights, and the clock and output inverters sat on one side. The fixes were pair-interleaved tracks low in the latch channel with wide gaps between groups, equal spans, rises and spines for each pair, local spines over the cross-coupled pair with lclk on the axis, the mirrored p side, the A' unit, and the output inverters either side of the pair. The offset is now within 0.27 mV at all three corners. Many intermediate versions swung between -3.7 and +4.6 mV at fast_hot for changes of a few tenths of a femtofarad, so any later edit near the latch must be followed by the offset bench on the extracted netlist.
- **Slow decisions.** With all spines right of the rows, the decision took 7.99 ns at slow_hot against 1.17 ns on the schematic. The minimum-size clock inverters and NOR gates drove 20 to 50 fF each, and q and qb had 42 and 46 fF, mostly from 27 um rises through the tall latch channel. The SR latch moved to the right end of the latch rows, its nets share the low tracks of xn and xp, the logic nets got local spines, and the logic rows moved over the latch clock inverters. q and qb fell to 12.5 and 14.4 fF, and the decision time to 4.35 ns.
- **Preamp wire load.** After the latch fixes prep carried 68.8 fF and the preamp's bandwidth at typical was 7.1 and 37.9 MHz. prep and pren ran on neighbouring tracks with the tail, the mid nodes and the bleed gate, and the gate jogs of one side rose higher than the other's. Empty tracks between them in the resistor, mirror, quad and bleed channels, the tail's track midway between prep and pren, and INP and INN as a pair brought prep to 53.2 fF and the bandwidth to 7.4 and 40.1 MHz.
- **COMP beside ITAIL.** COMP's spine and TN track ran next to ITAIL, the tail mirror's gate, with 6.5 fF between them. They are now separated, with 0.1 fF left.
- **Noise bench on the extracted netlist.** The bench's rhigh load share named schematic instances and stopped on the extracted netlist. The bench has since been changed, and the row passes.
- **Unequal neighbours of mirrored nets.** The extracted netlist of commit d3e3e66 gave INP 4.06 fF to vddpre against INN 0.36 fF, INN 6.24 fF to the preamp tail against INP 2.95 fF, midn 2.73 fF to SPEED against midp 0.05 fF, and qb 2.26 fF to qd against q nothing to COMP. Equal track lengths had been given to each pair, but not equal neighbours. The spine bundle read vddpre, INP, INN, ptail on neighbouring pitches, each channel had its shared nets on one side of a pair, and the SR latch stood in one orientation with COMP's spine far from qd's. Empty tracks do not cure this, since Magic's coupling falls only as the inverse of the spacing. Mirror sequences closed by VSS shields in every channel and in the spine bundle, opposite orders in the two channels of a pair, a mirrored SR latch with COMP on a local spine, and setn1 and setp1 spaced and turned like invn1 and invp1 brought every coupling within 0.38 fF.
- **Systematic offset of the mirrored latch.** With every coupling matched within 0.38 fF (commit 3f4d410) the offset without mismatch at typical was +1.79 mV (SPEED low) and +2.06 mV (SPEED high), against +0.21 and +0.25 mV on the layout of commit d3e3e66. The preamp and input changes alone (commit 5533eb9) gave +0.28 and +0.33 mV, so the rise came with the mirrored SR latch. The SR latch holds the last decision through the next one, so we first ran the offset with the latch started in each held state. These were scratch copies of the bench's deck with `.ic` on Q at 0 or 1.2 V and on QB at the other level, run on the extracted netlist with ITAIL from the bias generator:

  | layout | SPEED | Q low (mV) | Q high (mV) |
  |---|---|---|---|
  | commit d3e3e66 | low | +0.210 | +0.210 |
  | commit d3e3e66 | high | +0.249 | +0.239 |
  | commit 3f4d410 | low | +1.792 | +1.802 |
  | commit 3f4d410 | high | +2.056 | +2.065 |
  | commit 00b2e41 | low | +0.122 | +0.122 |
  | commit 00b2e41 | high | +0.151 | +0.151 |

  The two states differ by at most one step of the search (9.8 uV), so the held state is not the path and there is no hysteresis. Scratch copies of the extracted netlist of commit 3f4d410 then found it. Replacing every coupling and its mirror by their mean gave -0.005 mV, and doing so only for the couplings of outn and outp gave -0.02 mV. One coupling at a time, the +2.06 mV split into +1.40 mV from lclk (2.13 fF on outn against 1.81 fF on outp), +0.53 mV from xn and xp, +0.33 mV from VSS and +0.24 mV from setn, less 0.45 mV from setp, q and sq. The StrongARM outputs therefore move the flip point by 1.5 to 4.5 mV per fF of difference, and the 0.5 fF rule leaves several millivolts possible there. The lclk difference was also present on the layout of commit d3e3e66 (2.11 against 1.81 fF), where outp had 1.4 fF more to setn than outn had to setp. The two differences cancelled by chance, and mirroring the SR latch removed the second. The lclk difference came from the output inverters' neighbours. The lclk rises of the clock inverters ran 4.2 um from the outn gate rises of invn1 and invp1, while the outp gate rises faced the SR latch. The xn, xp and VSS parts came from the interleaved cross-coupled pair, which put both ends of the row (beside the dummies) on outn. A rail stripe outside each output inverter's gate jog brought the lclk difference to 0.05 fF and the offset to +1.28 mV at SPEED high. The cross-coupled pair drawn as D A B A~ B~ D~ brought the outn and outp couplings within 0.19 fF and the offset to +0.12 and +0.15 mV.
