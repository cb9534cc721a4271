# Layout

Every analog block is drawn by one short Magic Tcl script, run by `make layout` into build/layout: layout/bias.tcl, layout/comparator.tcl, layout/sampler.tcl and layout/cdac.tcl. A script places the kit's own device generators (the sg13g2 MOS and cap_cmim generators of the kit's Magic setup, and the kit's KLayout cap_cmim PCell for the array's unit) and draws every wire itself from the rectangle and via procedures in layout/wires.tcl, which the scripts share. The comparator, sampler and array have notes of their own (comparator_layout.md, sampler.md, cdac.md). Only the wires between blocks are not drawn, and kite_analog keeps their estimates. Magic's own bent rhigh extracts with both ends on one node and lacks EXTBlock and nSD, so every rhigh is instead the kit's KLayout PCell, written by `layout/kit_pcells.py rhigh SCHEMATIC OUT.gds OUT.tcl` for each rhigh of a schematic and read into Magic after `gds readonly true`. There is no router and no generator of our own. The placement lists and the wire tables are written out in each script.

## Bias generator

### Floorplan

The cell is 162.0 by 81.0 um. From the bottom it holds:

- the resistor row: Rcore, the five 207 kOhm VCMT units and the five stiff-divider units, with channel R above it;
- the substrate tap rail, then the NMOS row (logic, the core pair, kick, footer, VCMT clamp and divider switches), with channel N above it;
- the NWell tap rail, then the PMOS row in one NWell (logic, the mirror devices on gate p, the SPEED switch), with channel P above it.

Every drain and source rises on Metal2 from the generator's Metal2 column to a Metal3 track of its net in the channel above its row, and every gate reaches Metal2 through a Metal1 jog into the gap on its left. Nets that leave a channel, the ports and x run on Metal4 spines right of the rows. The logic spines stand left of the rows, beside the logic gates. The two MIM capacitors (csu, 4 x 4 um, and cdec, 36 x 36 um) sit right of the spines, with their bottom plates tied to the vss spine on Metal5 and their top plates to the x and vcmt spines by TopMetal1 and TopVia1.

![kite_bias](../kite_bias_layout.png)

### Matching

We build the mirrors from equal units of the kit generator, placed in one orientation with one finger each. The schematic lists one instance a unit, so that it simulates the same ratios as the layout.

| group | unit (W/L, um) | order in the row | pitch (um) |
|---|---|---|---|
| NMOS core | 2/2 | D M2 M2 M2 M2 M1 M2 M2 M2 M2 D | 3.68 |
| PMOS on gate p | 1.07/2 | D T a T b T s a t b T T b T a T D | 4.3 |

In the PMOS row a is M3, b is M4, T is a unit of the 4.375 uA tail output it7, t is the 0.625 uA output it1 and s is the start-up copy sus. With it1 in the middle, the centroids of M3 and M4 lie 0.33 pitch either side of it and that of it7 0.29 pitch to the right, so M3 to M4 and it1 to it7 are matched to a fraction of a pitch. The start-up copy needs no matching and fills the last odd place. M1 is in the middle of M2's eight units, so the core pair shares one centroid.

The dummies at each end have drain, gate and source on their row's rail net (vss or vdd). LVS drops such shorted devices, so the schematic has no dummies. LVS also merges parallel units, and the schematic's units add up to the same widths.

### Tap rails

A p+ tap rail runs under the whole NMOS row and an n+ tap rail under the PMOS row, inside the NWell. Each rail's Metal1 runs right to its supply spine (vss or vdd) and meets it by a via stack up to Metal4. The planted layout fault removes the vdd stack.

### Wire tables

The top of the script holds the tables. Each channel has a Tcl list of its nets in track order from the row upwards, with "-" for an empty pitch. The analog nets lie nearest the row, then the supplies and references, then the logic with WAKE last, so that no logic edge runs beside p, n, x, kick or ITAIL. Among the analog nets, the VCMT divider nets keep two empty pitches from the core's nets in every channel and among the spines, because VCMT and the divider nodes step when WAKE falls. A second pair of lists gives the spines right of the rows, left to right, and the logic spines left of the rows, right to left. The script stops with an error if a terminal's net has no track in its channel, if a track has no terminal, or if a port or a net in two channels has no spine. A spine runs only between its outermost connections, because a logic track that crossed a longer ITAIL spine once put its edges into the start-up bench's current.

## Results

We ran the whole configuration on 23 December 2026, after `make layout`:

    signoff run signoff/kite_bias.toml -j 2 --out build/ha/run

It passed as a whole in 47.0 s of user and 2.0 s of system CPU time (31 s on two cores).

| check | result |
|---|---|
| drc | no violation in the kit's KLayout deck |
| lvs | 66 devices and 9 ports match |
| pex | 711.9 fF of wiring capacitance |
| area | 13132 um^2 |
| bias_release, extracted netlist | 0.6002 us at typical, slow_cold and fast_hot (at most 1 us) |
| planted fault (NWell rail without its vdd via stack) | caught by lvs: the 18 PMOS bodies form a net apart from vdd |

The design ITAIL of the start-up bench on the extracted netlist is 5.01 uA at typical, 2.95 uA at slow_cold and 11.28 uA at fast_hot, the same as on the schematic to 0.1 %.

Before the start-up bench averaged ITAIL over 4 ns (commit c8ca178, bias note), the bias_release figure on the extracted netlist was the moment WAKE falls, 0.6 us after the release, and not the core's settling. The paragraph below records that state. Read from the same runs with a wider window, ITAIL is within 5 % of its final value 0.146 us (typical), 0.182 us (slow_cold) and 0.114 us (fast_hot) after the release. When WAKE falls, ITAIL into the bench's diode leaves the 5 % band for 0.16 ns, by +12 % and -4 % at typical and +17 % and -7 % at slow_cold. In scratch copies of the extracted netlist at typical, keeping only the capacitors to vss gave 0.092 us, and deleting every coupling between the core and tail nets (p, n, x, kick, src, foot, itail, itf, nrm) and any net other than the supplies gave 0.104 us. Deleting any one of the twelve largest of those couplings left the figure at 0.600 us. The edge reaches ITAIL through many small couplings, and we did not find a layout change that removes it. The single-finger layout read 0.600 us in the same way, and the schematic does not show it (0.093 us).

## MIM unit

One cap_cmim of 1.15 x 1.15 um from the kit's KLayout PCell, alone in a cell, was run through the kit's KLayout decks on one thread by `make mim-unit-drc`: the main deck (ihp-sg13g2.drc, flat, recommended rules on) and the maximal rule deck.

| rule | what | result |
|---|---|---|
| MIM.a, MIM.f | MIM width at least 1.14 um, area at least 1.30 um^2 | pass |
| MIM.b, MIM.e, MIM.g, MIM.h | MIM space, TopMetal1 space to MIM, largest area, TopVia1 over MIM | pass |
| MIM.c, MIM.d | Metal5 enclosure of MIM, MIM enclosure of TopVia1 | pass |
| TV1.a to TV1.d, TM1.b | TopVia1 width, space and enclosures, TopMetal1 space | pass |
| TM1.a | TopMetal1 width at least 1.64 um | 2 violations |

Every other rule of the two decks (590 and 272 rules) found nothing either.

The unit fails on TM1.a only. The PCell draws the top plate's TopMetal1 as a 1.26 um square, narrower than the rule allows. The MIM rules themselves pass at 1.15 um, so the unit is legal for the MIM layer and fails only on its TopMetal1. In a scratch run the same unit with a 1.64 um square of TopMetal1 drawn over it passed both decks with no violation, so an array of such units must give each top plate at least 1.64 um of TopMetal1 or join the plates by wider TopMetal1.

The drawn array closes TM1.a. Its 1024 units are this PCell, and their top plates are joined under one TopMetal1 sheet, while the dummy ring's plates sit under a TopMetal1 strip of 1.64 um. `signoff run signoff/kite_cdac.toml -j 1 --out build/kite_cdac_run` (23 December 2026, commit a6a0e26) found no violation in the kit's KLayout deck on the whole cell. The capacitor array note gives the layout.

## Picture

doc/kite_bias_layout.png was drawn from build/layout/kite_bias.gds by the bias line of `make layout-png`:

    $PYTHON_EXE layout/png.py build/layout/kite_bias.gds doc/kite_bias_layout.png kite_bias 1200

## Problems met

- The first drawing placed every device as one finger in a plain row, so the mirrors were not matched. The PMOS devices on gate p and the core pair are now equal interleaved units with end dummies.
- The schematic's M3 (3.2 um) is no whole number of a unit that also gives it1 its 0.625 uA. M3 and M4 became three units of 1.07 um and the core branch 1.875 uA, which keeps ITAIL at 5 uA. Splitting M2 into units of M1 lowered ITAIL to 3.4 uA, and Rcore was shortened to restore it (the bias generator note gives the sweep).
- Track and spine positions were first chosen by procedures that ranked the nets, which amounted to a router. They were replaced by the written tables, and the result is the same set of tracks.
- The first tables put src beside vcmt and foot beside dv4, in channel R and among the spines, and dv0 beside itail in channel P. The extracted netlist had 24.5 fF between src and vcmt, 20.2 fF between foot and dv4 and 6.2 fF between dv0 and itail. Two empty pitches between the divider nets and the core's nets removed these couplings and added 677 um^2, but the WAKE-fall excursion in the start-up bench stayed (from +14 % to +12 % at typical).
- Reordering channel P to put p beside the vdd track left the excursion unchanged as well (0.6002 us at typical), and that order was not kept.
- A clean-clone CI run on 4fa8c87 failed the planted fault cdac_shared_row_slip as "the fault's build failed". The fault's `make layout` stopped in layout/kit_pcells.py with FileNotFoundError on via_stack_code_pre.py in the temporary folder. The kit's PyCell library writes each preprocessed module under that fixed name in the temporary folder and removes it after loading, and the builds of two faults ran the script at the same moment. layout/kit_pcells.py now gives each run a temporary folder of its own; four runs started together then all finished.
