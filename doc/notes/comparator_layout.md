# Comparator layout

kite_comparator is drawn by layout/comparator.tcl, which Magic runs from `make layout`. The script places the kit's own sg13_lv_nmos and sg13_lv_pmos generators, one finger a device, and the four rhigh loads as the kit's KLayout PCells from layout/kit_pcells.py. Every wire is drawn by the script from written tables. The top cell holds the device cells and is 78.6 by 176.7 um (13,890 um²).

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

The script gives the track order of every channel as a table, bottom to top, with "-" for an empty track and "a|b" for two nets that share a track in separate spans. It stops with an error if a terminal has no track, a track reaches nothing or two spans on a shared track meet. The spine order is a second table. Most spines stand right of the rows. The StrongARM nodes, the latch clock nets, the SR latch nets and the logic nets have local spines over their own devices, so that their tracks stay short.

The ports are labelled as ports on their Metal4 spines in the top cell.

| port | spine |
|---|---|
| VDD, VSS, ITAIL, SPEED, INP, INN, COMP | right of the rows |
| PD, CLK, DECIDE | over the logic rows TN and TP |

## Matching

The preamp input pair is a common-centroid quad of 10/0.5 um units, with a dummy at each row end. A is XMinp (drain pren), B is XMinn (drain prep), and the dummies have gate, source and drain at VSS.

```
Q2:  D  B  A  A  B  D
Q1:  D  A  B  B  A  D
```

Both StrongARM pairs are interdigitated in 2/0.5 um units between dummies. For the input pair A is XMinp (drain xn) and B is XMinn (drain xp), and each unit has 1 um of extra space on its left so that it couples only to its own terminals. For the cross-coupled pair A is XMcrossn and B is XMcrossp. The last A unit has its source on the left (A'), which gives each output the same count of neighbours on the other side's node.

```
input pair:      D  A  B  B  A  D
cross-coupled:   D  A  B  B  A' D
```

The rest of the latch is mirror-symmetric about the axis of the cross-coupled pair. The output inverters stand either side of that pair, the resets and loads in LP either side of the same axis, and the p side's devices (invn2, loadp, rstoutp, rstxp, invp2) are mirrored. The latch clock lclk has its spine on the axis.

The tail mirror and the bleed devices stand in plain rows in one orientation:

```
PN:  spn  t t t  diode  ref  t t t   c1 c2 c2 c1
PP:  spp  fastp  bp bp bp  pd pd  bn bn bn  fastn
R:   rslowp  rloadp | rloadn  rslown     (n side mirrored)
```

The two sides of each pair of nets (prep/pren, xn/xp, outn/outp, setp/setn, midp/midn, INP/INN) get equal wire. Their tracks span both nets' terminals, every rise climbs to the higher of the two tracks and both spines span the same height.

## Results

Run on 2026-12-23:

    make layout
    signoff run signoff/kite_comparator.toml --only drc,lvs,pex --out build/hb/run
    signoff run signoff/kite_comparator.toml --out build/hb/run

The whole configuration ends SIGNOFF PASS in 7.4 s (17.3 s of CPU time).

| check | result |
|---|---|
| drc | no violation in the kit's KLayout deck (density and antenna rules not run) |
| lvs | 74 devices and 10 ports match |
| pex | 613.3 fF of wiring capacitance |
| comparator_noise, slow_hot | 0.257 mV at SPEED low, 0.284 mV at SPEED high (limit 0.8 mV) |

The clamp units then took their drains from vddpre, with a vddpre track at the top of channel PN (comparator note, hold drift at the low supply). In the clean-clone CI run of 23 December 2026 the configuration again ended SIGNOFF PASS, with 620.1 fF of wiring, 13987 um² and comparator_noise at 0.258 and 0.285 mV. The converter rows of that run simulate this extracted netlist, and the README has their figures.

Wiring capacitance of the sensitive nets in the extracted netlist, coupling included:

| net | fF | net | fF |
|---|---|---|---|
| prep | 53.2 | pren | 52.5 |
| xlatch_xn | 16.7 | xlatch_xp | 16.9 |
| xlatch_outn | 28.3 | xlatch_outp | 29.0 |
| xlatch_q | 12.5 | xlatch_qb | 14.4 |
| xlatch_clk | 25.4 | clkl | 19.6 |
| ITAIL | 76.6 | COMP | 12.6 |

Scratch runs on the extracted netlist, without mismatch, from build/hb/scratch copies of the configuration with extra benches (none of them a sign-off):

| figure | corner | extracted | schematic |
|---|---|---|---|
| offset (offset bench), SPEED low / high | typical | 0.19 / 0.23 mV | -0.01 / -0.00 mV |
| | slow_hot | 0.24 / 0.27 mV | |
| | fast_hot | -0.16 / -0.18 mV | -0.05 mV (SPEED high) |
| decision_ns (metastable bench) | slow_cold | 5.45 ns | 1.45 ns |
| | slow_hot | 4.35 ns | 1.17 ns |
| preamp -3 dB with the bench's 1 kOhm, 2.2 pF source, SPEED low / high | typical | 7.4 / 40.1 MHz | 12.4 / 49.5 MHz |

The decision time stays well inside the metastable row's 29.25 ns, but it is 3.7 times the schematic's. The preamp's bandwidth falls by 40 % at SPEED low and 19 % at SPEED high, and at SPEED high the output time constant with the bench's source grows from 3.2 to 4.0 ns. The largest parts of prep's wiring are its coupling to pren (12 fF, partly inside the clamp units), to VSS (11 fF) and to the preamp tail (11 fF), the last mostly along the quad's drain and source columns, which lie side by side over the full 10 um finger. We have not yet tried two-finger units with a shared drain.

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
