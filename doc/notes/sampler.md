# Sampler

kite_sampler holds one side's two bootstrap circuits. The first drives BOOT, the gate line of the array's bottom-plate switches, to about VIN + 0.85 VDD while SAMPLE is high and to 0 V while it is low. The second is the same circuit on VCMT, timed by SAMPLE_T, and drives the gate of the NMOS top-plate switch between TOP and VCMT to about VCMT + 0.85 VDD. Both sides are separate instances.

Each bootstrap circuit has a cap_cmim capacitor (0.49 pF for BOOT against about 50 fF of gates and wire, 0.1 pF for the top-plate switch) charged to VDD in hold by a PMOS whose n-well sits on the capacitor's top plate. In track the top plate is connected to the gate by a PMOS, and the bottom plate follows the input through an NMOS gated by the boosted node. The boosted node is pulled down through an NMOS gated at VDD, so the pull-down device itself never sees more than VDD.

Two timing details keep every gate, drain and source pair within 1.65 V:
- The capacitor's bottom plate stays grounded for about 1 ns after track starts, from a NAND of the buffered clock and a delayed copy. The gate is then charged from VDD first and only afterwards lifted by the input.
- At the end of track the bottom plate falls at once, and the gate pull-down is enabled about 1 ns later by a NOR of the same pair. The series device therefore starts from about VDD rather than VIN + VDD.

The delay comes from a long-channel inverter loaded with 24 fF of cap_cmim. BOOT falls 1.6 to 3 ns after SAMPLE, so the array's reference drivers should not reach the bottom plates before then.

| pin | use |
|---|---|
| VIN | input after the 1 kOhm source, to the bootstrap only |
| VCMT | top-plate level from kite_bias |
| SAMPLE | high: track, BOOT boosted |
| SAMPLE_T | high: top-plate switch on |
| TOP | this side's top plate |
| BOOT | boosted gate line to the array's 11 switches |

## Results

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

## Gate to substrate

A boosted gate is 2.1 V from the grounded p-substrate at fast_hot (stress_substrate_v), and the same holds for the array's switches. The substrate is common to every sg13_lv NMOS, so these pairs are printed apart and are not part of stress_v.

The SG13G2 Process Specification (section 2.1, NMOS) rates the thin-oxide NMOS by VGS of at most 1.65 V at 125 C, a drain breakdown BVDSSN013 of at least 2.0 V and a well junction breakdown BVNPW of 12 V. It gives no separate gate-to-bulk rating. A gate is boosted to about VIN + VDD only while its source and drain follow VIN, so its VGS is near VDD and the channel below it is inverted whenever the gate is high. The oxide then carries the gate-to-channel voltage, which lies between VGS and VGD and so within stress_v (1.48 V at fast_hot against 1.65 V). The channel's depletion layer takes the remaining 0.6 to 1.0 V to the substrate, far below the 12 V junction rating. We therefore keep the circuit as it is.

## Open points

- In the stress testbench VCMT settles 8 to 13 mV below its idle value of 0.788 V, because both top-plate bootstrap circuits draw charge from it every conversion. The shift is common to both sides.
- The supply current of the bootstrap circuits has not been measured apart from the bias generator.

## Problems met

- In the first version the capacitor's bottom plate was released as soon as track began. Charging BOOT from the floating capacitor carried the bottom plate to -0.52 V and the gate of the top PMOS with it, and stress_v was 1.71 V at typical. Holding the bottom plate for about 1 ns, as described above, removed the undershoot in the next typical run.
- The BOOT pull-down was first enabled together with the bottom-plate discharge. The series device then held BOOT at 2.0 V against a grounded source, 1.68 V at typical. Delaying the pull-down brought stress_v to 1.35 V at typical.
- The first delay inverter (0.5/2 um) had only a small gate as load. Its gate-to-drain capacitance carried the output to 1.9 V and -0.6 V when the clock switched, which showed as 1.92 V on the next inverter. A 24 fF cap_cmim on the node and a 1 um channel fixed it.
- With a 0.5 um input device in the top-plate bootstrap, VCMT sank 25 mV in the stress testbench at typical. That device conducts from VCMT to ground while the bottom plate is held. At 0.3/1 um the shift is 10 mV.
