# Sampler

kite_sampler holds one side's two bootstrap circuits. The first drives BOOT, the gate line of the array's bottom-plate switches, to about VIN + 0.85 VDD while SAMPLE is high and to 0 V while it is low. The second is the same circuit on VCMT, timed by SAMPLE_T, and drives the gate of the NMOS top-plate switch between TOP and VCMT to about VCMT + 0.85 VDD. Both sides are separate instances.

Each bootstrap circuit has a cap_cmim capacitor (0.49 pF for BOOT against about 50 fF of gates and wire, 0.1 pF for the top-plate switch) charged to VDD in hold by a PMOS whose n-well sits on the capacitor's top plate. In track the top plate is connected to the gate by a PMOS, and the bottom plate follows the input through an NMOS gated by the boosted node. The boosted node is pulled down through an NMOS gated at VDD, so the pull-down device itself never sees more than VDD.

Two timing details keep every gate, drain and source pair within 1.65 V:
- The capacitor's bottom plate stays grounded for about 1 ns after track starts, from a NAND of the buffered clock and a delayed copy. The gate is then charged from VDD first and only afterwards lifted by the input.
- At the end of track the bottom plate falls at once, and the gate pull-down is enabled about 1 ns later by a NOR of the same pair. The series device therefore starts from about VDD rather than VIN + VDD.

The delay comes from a long-channel inverter loaded with 24 fF of cap_cmim. BOOT falls 1.6 to 3 ns after SAMPLE on the schematic and 3.0 to 5.9 ns in the drawn block, so the array's reference drivers should not reach the bottom plates before then.

| pin | use |
|---|---|
| VIN | input after the 1 kOhm source, to the bootstrap only |
| VCMT | top-plate level from kite_bias |
| SAMPLE | high: track, BOOT boosted |
| SAMPLE_T | high: top-plate switch on |
| TOP | this side's top plate |
| BOOT | boosted gate line to the array's 11 switches |

## Results

The figures in this section come from the schematic. The drawn block's figures are under Layout.

The stress testbench runs two sides at once, with VIN of 0.95 V and 1.0 V through 1 kOhm, over three conversions at 16 MHz timing. VCMT comes from kite_bias. BOOT drives 11 NMOS switches (25 um in all, against 9.6 um in the array as now drawn) onto 2.2 pF of bottom plates, which a bench device grounds in hold. The top-plate array's far side is swung by +/-0.57 V in hold, which takes TOP to 0.22 V and 1.36 V. Figures are from the last track phase.

| figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| stress_v, gate, drain, source and n-well pairs (V) | 1.355 | 1.355 | 1.480 |
| stress_substrate_v, NMOS pairs against the grounded body (V) | 2.044 | 1.951 | 2.124 |
| BOOT minus VIN (V) | 1.038 | 0.948 | 1.116 |
| top-plate gate minus VCMT (V) | 1.041 | 0.952 | 1.113 |
| TOP minus VCMT before sampling (mV) | -0.02 | -0.03 | -0.02 |
| tracking, 0 to 1.0 V within 0.78 mV (ns) | 17.0 | 19.1 | 15.3 |
| tracking error at the sampling instant (mV) | 0.001 | 0.000 | 0.041 |
| BOOT below 0.2 V after SAMPLE falls (ns) | 2.0 | 3.0 | 1.6 |
| VCMT during the run (V) | 0.779 | 0.776 | 0.780 |

The deck takes about 50 s of CPU time at each corner.

In a diagnostic copy of the deck at fast_hot the largest pair was on the bottom-plate hold device, whose drain undershoots to -0.14 V while its gate is at VDD. The top-plate switch sees 1.36 V from gate to drain in hold, by design of the swing.

Leakage of the top-plate switch in hold, from a scratch transient at fast_hot with the gate at 0 V and VCMT at 0.79 V, is 3 pA with TOP at 0.22 V and 12 pA with TOP at 1.36 V. Over a 750 ns trial 12 pA moves 2.2 pF by 4 uV.

## Layout

kite_sampler is drawn by layout/sampler.tcl, which `make layout` runs with Magic into build/layout/kite_sampler.gds. As in the bias generator, the script places the kit's own sg13_lv_nmos, sg13_lv_pmos and cap_cmim generators at the schematic's sizes, one finger a device, and draws every wire from written tables with the procedures of layout/wires.tcl. The cell is 111.4 by 55.7 um.

![kite_sampler](../kite_sampler_layout.png)

### Floorplan

- The NMOS row lies at the bottom over a p+ tap rail on vss, with channel N above it. From the left it holds the input bootstrap, the logic of the input side, the logic of the top-plate side, and after a 7.6 um gap the top-plate bootstrap with Xsw at the right end. The gap puts the top-plate bootstrap under its own NWell.
- The PMOS row lies above channel N in three NWells, with channel P above it.
- Xcb (18 x 18 um) stands left of the rows and Xct (8 x 8 um) right of them, each placed so that its TopMetal1 and Metal5 straps meet the tracks of its plates. The delay capacitors Xcd1 and Xcd2 (4 x 4 um) stand above channel P over their own spines, with their bottom plates joined to the vss spine on Metal5.
- Every terminal rises on Metal2 to a Metal3 track of its net, except those on the row's rail net, which drop to the rail on Metal1. Nets in both channels, ports and capacitor plates run on Metal4 spines. The ports and the plates have spines at the left and right edges, and the logic nets have spines over their own devices, so that their tracks stay short.
- The track next to the NMOS row is TOP, and the boosted gate gt keeps an empty pitch on either side.

TOP leaves the drain of Xsw on that track, crosses the right spines and rises through a via stack to a 2 x 2 um TopMetal1 pad at the cell's right edge. The array's TopMetal1 sheet meets the cell at this edge. No other TopMetal1 lies within 2.5 um of it (TM1.b asks for 1.64 um), so the sheet may overlap the edge.

| port | layer and place |
|---|---|
| top | TopMetal1 pad on the right edge |
| boot, vin, sample | Metal4 spines left of the rows, labelled at their top ends |
| sample_t, vcmt, vdd, vss | Metal4 spines right of the rows, labelled at their top ends |

### Wells of the boosted devices

The charge and top PMOS of each bootstrap sit in an NWell of their own on the capacitor's top plate, as their bulks are in the schematic. The rest of the PMOS share one well on vdd.

| well | devices | net |
|---|---|---|
| input bootstrap | Xbch, Xbtop | bcbp, top plate of Xcb |
| logic | the 16 logic PMOS, Xbzu and Xtzu | vdd |
| top-plate bootstrap | Xtch, Xttop | tcbp, top plate of Xct |

Each well has an n+ tap rail under its devices. The drains and sources on the well's own net drop to that rail, and the rail rises to its net's track in channel P left of the well. Device edges in neighbouring wells are 4 um apart, which leaves 2.4 um of PWell between the NWells (NW.b1 asks for 1.8 um between wells on different nets).

### Results

We ran the whole configuration on 23 December 2026 on commit 9798386, after `make layout`:

    signoff run signoff/kite_sampler.toml -j 2 --out build/sampler_run2

It ended SIGNOFF PASS in 43 s, with 51.5 s of user and 2.7 s of system CPU time. The configuration lists kite_bias with its layout as well, because the stress testbench takes VCMT from it. Its DRC and LVS passed in the same run.

| check | result |
|---|---|
| drc | no violation in the kit's KLayout deck (density and antenna rules not run) |
| lvs | 55 devices and 8 ports match |
| pex | 263.9 fF of wiring capacitance |
| area | 6208 um^2 |
| sampler_stress, fast_hot, extracted netlist | 1.494 V (at most 1.65 V; 1.480 V on the schematic) |
| planted fault (one NWell over the whole PMOS row) | caught by lvs: bcbp and tcbp join vdd |

Wiring capacitance of the boosted and sensitive nets in the extracted netlist, coupling included:

| net | fF | net | fF |
|---|---|---|---|
| BOOT | 12.2 | gt (gate of Xsw) | 10.2 |
| bcbp | 9.4 | tcbp | 6.8 |
| bcbn | 17.6 | tcbn | 12.8 |
| TOP | 3.3 | sdb, tdb (delay nodes) | 13.8, 14.8 |

The stress testbench on the extracted netlist gave the figures below. The fast_hot column is from the run above, and the others from `signoff sim signoff/kite_sampler.toml stress --corner C` on the same layout, about 30 s of CPU time each.

| figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| stress_v (V) | 1.391 | 1.350 | 1.494 |
| stress_substrate_v (V) | 2.004 | 1.919 | 2.075 |
| BOOT minus VIN (V) | 1.000 | 0.916 | 1.069 |
| top-plate gate minus VCMT (V) | 0.910 | 0.837 | 0.965 |
| TOP minus VCMT before sampling (mV) | -0.06 | -0.11 | -0.05 |
| tracking, 0 to 1.0 V within 0.78 mV (ns) | 17.7 | 20.0 | 15.6 |
| tracking error at the sampling instant (mV) | 0.001 | 0.000 | 0.041 |
| BOOT below 0.2 V after SAMPLE falls (ns) | 3.9 | 5.9 | 3.0 |

The top-plate switch gets 0.73 to 0.78 VDD of gate drive, against 0.85 VDD on the schematic, because gt and tcbp carry 17 fF of wire beside the 0.1 pF capacitor where the schematic had a 2 fF estimate. TOP still settles to within 0.11 mV of VCMT before sampling at slow_cold. BOOT falls later than on the schematic because of the wire on the delay nodes and the logic nets between SAMPLE and the pull-down.

With the sampler's layout key in the block list, the hold testbench simulates the extracted sampler, bias generator and comparator with the arrays on the schematic. We ran it once on the same layout:

    signoff sim signoff/kite_adc.toml hold --corner fast_hot --at speed=0,1 -j 2 --out build/hold_fh

The command ran both hold rows, four points in all, in 70 s on two cores and 134.7 s of user CPU time. The drift is the same as in the clean-clone CI run of 23 December 2026 on commit f69d870, which had the schematic sampler.

| row | SPEED low (LSB) | SPEED high (LSB) | CI run, schematic sampler (LSB) |
|---|---|---|---|
| hold_drift, 1.32 V | 0.050 | 0.017 | 0.050, 0.017 |
| hold_drift_low_supply, 1.08 V | 0.141 | 0.051 | 0.141, 0.051 |

The hold testbench used to start in track, with both bootstrap capacitors uncharged, so the top-plate switch passed VCMT only partly. It now opens with 100 ns of hold, as after a conversion (commit 5c17244). The same command on the drawn sampler after that change (merge commit d61ac3d) gave 0.054 and 0.017 LSB at 1.32 V and 0.139 and 0.051 LSB at 1.08 V. The converter rows on the drawn sampler are in the README, from the clean-clone CI run.

### Picture

doc/kite_sampler_layout.png was drawn from build/layout/kite_sampler.gds by the sampler line of `make layout-png`:

    $PYTHON_EXE layout/png.py build/layout/kite_sampler.gds doc/kite_sampler_layout.png kite_sampler 1200

## Gate to substrate

A boosted gate is 2.1 V from the grounded p-substrate at fast_hot (stress_substrate_v), and the same holds for the array's switches. The substrate is common to every sg13_lv NMOS, so these pairs are printed apart and are not part of stress_v.

The SG13G2 Process Specification (section 2.1, NMOS) rates the thin-oxide NMOS by VGS of at most 1.65 V at 125 C, a drain breakdown BVDSSN013 of at least 2.0 V and a well junction breakdown BVNPW of 12 V. It gives no separate gate-to-bulk rating. A gate is boosted to about VIN + VDD only while its source and drain follow VIN, so its VGS is near VDD and the channel below it is inverted whenever the gate is high. The oxide then carries the gate-to-channel voltage, which lies between VGS and VGD and so within stress_v (1.48 V at fast_hot against 1.65 V). The channel's depletion layer takes the remaining 0.6 to 1.0 V to the substrate, far below the 12 V junction rating. We therefore keep the circuit as it is.

## Open points

- In the stress testbench VCMT settles 8 to 13 mV below its idle value of 0.788 V, because both top-plate bootstrap circuits draw charge from it every conversion. The shift is common to both sides.
- The supply current of the bootstrap circuits has not been measured apart from the bias generator.
- In the drawn block BOOT falls up to 5.9 ns after SAMPLE (slow_cold, stress testbench load), while the array's reference rails reconnect about 3 ns after SAMPLE falls. The top plates float by then, so the sampled charge does not change, but for up to 3 ns the drivers meet VIN through switches that are still on. Either the rail delay grows or the sampler's delay node gets less wire.
- The stress testbench loads BOOT with 25 um of stand-in switches. The drawn array's own switch row and the place where BOOT meets it are not drawn yet.

## Problems met

- In the first version the capacitor's bottom plate was released as soon as track began. Charging BOOT from the floating capacitor carried the bottom plate to -0.52 V and the gate of the top PMOS with it, and stress_v was 1.71 V at typical. Holding the bottom plate for about 1 ns, as described above, removed the undershoot in the next typical run.
- The BOOT pull-down was first enabled together with the bottom-plate discharge. The series device then held BOOT at 2.0 V against a grounded source, 1.68 V at typical. Delaying the pull-down brought stress_v to 1.35 V at typical.
- The first delay inverter (0.5/2 um) had only a small gate as load. Its gate-to-drain capacitance carried the output to 1.9 V and -0.6 V when the clock switched, which showed as 1.92 V on the next inverter. A 24 fF cap_cmim on the node and a 1 um channel fixed it.
- With a 0.5 um input device in the top-plate bootstrap, VCMT sank 25 mV in the stress testbench at typical. That device conducts from VCMT to ground while the bottom plate is held. At 0.3/1 um the shift is 10 mV.
- The first layout put every spine at the cell's edges. The two delay nodes sdb and tdb then ran on neighbouring tracks and spines across the whole cell, with 15.6 fF between them, and the top-plate switch's gate drive fell from 1.113 V to 0.858 V at fast_hot, because gt and tcbp carried 17 and 11 fF of wire. Empty pitches beside gt, Xct placed so that its straps meet its tracks, the top-plate bootstrap moved under its own well, and the logic nets on spines over their own devices with the delay capacitors above them brought the wiring from 338 to 264 fF and the drive to 0.965 V. BOOT's fall after SAMPLE at typical went from 5.4 ns, after the first of these steps, to 3.9 ns.
- Xtin is 0.3 um wide, and the generator's Metal1 on its terminals is below the 0.09 um^2 of M1.d. The script extends that Metal1 to the device's lower edge for devices narrower than 0.5 um.
- A Metal5 strap to a spine beyond its capacitor stopped short of the spine's via, which gave M5.c1 and M5.d errors and left both delay capacitors' bottom plates apart from vss in LVS. The strap now spans the via on both sides.
- The stress testbench first stopped on an unknown kite_bias, because the sampler's configuration listed only the sampler. kite_bias is listed with its layout, as in the converter.
- The hold testbench held SAMPLE high from its first instant, so neither bootstrap capacitor had been charged. A scratch copy at slow_cold showed the top plates tracking at 0.48 V in place of VCMT and BOOT at 0.72 V. The testbench now opens with 100 ns of hold.
- With the drawn sampler BOOT falls 3.0 to 5.9 ns after SAMPLE over the corners, later than the about 3 ns after which the array's rails reconnect. The drivers then meet VIN through switches that are still on for up to about 3 ns. The top plates already float, so the sampled charge and the trial are unchanged, and only the reference and input currents see the overlap. It is not mended.
