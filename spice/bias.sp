.subckt kite_bias vdd vss vrefp vrefn pd speed wake itail vcmt

* LOGIC INPUTS
* minimum-size inverters and gates
Xpdn pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xpdp pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xpdin pdi pdb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xpdip pdi pdb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xspn spb speed vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xspp spb speed vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xwkn wakeb wake vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xwkp wakeb wake vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* stiff divider enable, WAKE and not PD
Xsta stiff wakeb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xstb stiff pdi vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xstc stm wakeb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xstd stiff pdi stm vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsbn stiffb stiff vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xsbp stiffb stiff vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* BETA MULTIPLIER CORE
* The core pair and the PMOS devices on gate p are drawn as interleaved equal
* units. Each unit is its own instance here, so that the schematic simulates
* the drawn ratios. A single 16 um M2 carries more current per micron than
* M1, and split into eight units of M1 it gave 3.4 uA of ITAIL rather than 5,
* so Rcore was shortened from 23 to 17.5 um to restore the current.
Xm1 n n vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; long for low VDD sensitivity, the NMOS unit
Xm2_1 p n src vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; K = 8 exactly, in eight units of M1
Xm2_2 p n src vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xm2_3 p n src vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xm2_4 p n src vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xm2_5 p n src vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xm2_6 p n src vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xm2_7 p n src vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xm2_8 p n src vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xrcore src foot vss rhigh w=1u l=17.5u b=1 ; about 51 kOhm, trimmed in simulation for 5 uA of ITAIL
Xm3_1 p p vdd vdd sg13_lv_pmos w=1.07u l=2u as=0.3638p ad=0.3638p ps=2.82u pd=2.82u ; three units of 1.07 um carry 1.875 uA, one unit is the tail unit
Xm3_2 p p vdd vdd sg13_lv_pmos w=1.07u l=2u as=0.3638p ad=0.3638p ps=2.82u pd=2.82u
Xm3_3 p p vdd vdd sg13_lv_pmos w=1.07u l=2u as=0.3638p ad=0.3638p ps=2.82u pd=2.82u
Xm4_1 n p vdd vdd sg13_lv_pmos w=1.07u l=2u as=0.3638p ad=0.3638p ps=2.82u pd=2.82u
Xm4_2 n p vdd vdd sg13_lv_pmos w=1.07u l=2u as=0.3638p ad=0.3638p ps=2.82u pd=2.82u
Xm4_3 n p vdd vdd sg13_lv_pmos w=1.07u l=2u as=0.3638p ad=0.3638p ps=2.82u pd=2.82u

* power-down clamps
* The long M2 leaks about 0.2 uA at fast_hot with its drain at VDD, so its
* branch and the kick device return through a footer that opens in power-down.
Xfoot foot pdb vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; under 1 mV drop
Xoffp p pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xoffn n pdi vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* START-UP
* X is cleared in power-down and charged by a copy of the core current, so the
* kick device only conducts until the core runs and then draws no current.
Xsus x p vdd vdd sg13_lv_pmos w=1.07u l=2u as=0.3638p ad=0.3638p ps=2.82u pd=2.82u ; one unit, 0.625 uA copy, X rises within about 50 ns
Xsur x pdi vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xcsu x vss cap_cmim w=4u l=4u ; holds X low through the supply ramp
Xnra kick x vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xnrb kick pdi vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xnrc nrm x vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xnrd kick pdi nrm vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xkick p kick foot vss sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; long, limits the start-up surge

* PREAMP TAIL
* 0.625 uA at SPEED low, 5 uA at SPEED high, from the core's 1.875 uA branch
Xit1 itail p vdd vdd sg13_lv_pmos w=1.07u l=2u as=0.3638p ad=0.3638p ps=2.82u pd=2.82u ; one unit
Xit7_1 itf p vdd vdd sg13_lv_pmos w=1.07u l=2u as=0.3638p ad=0.3638p ps=2.82u pd=2.82u ; seven units, 4.375 uA
Xit7_2 itf p vdd vdd sg13_lv_pmos w=1.07u l=2u as=0.3638p ad=0.3638p ps=2.82u pd=2.82u
Xit7_3 itf p vdd vdd sg13_lv_pmos w=1.07u l=2u as=0.3638p ad=0.3638p ps=2.82u pd=2.82u
Xit7_4 itf p vdd vdd sg13_lv_pmos w=1.07u l=2u as=0.3638p ad=0.3638p ps=2.82u pd=2.82u
Xit7_5 itf p vdd vdd sg13_lv_pmos w=1.07u l=2u as=0.3638p ad=0.3638p ps=2.82u pd=2.82u
Xit7_6 itf p vdd vdd sg13_lv_pmos w=1.07u l=2u as=0.3638p ad=0.3638p ps=2.82u pd=2.82u
Xit7_7 itf p vdd vdd sg13_lv_pmos w=1.07u l=2u as=0.3638p ad=0.3638p ps=2.82u pd=2.82u
Xitsw itail spb itf vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; a few mV drop

* VCMT DIVIDER
* Five equal units put VCMT one fifth of the reference span below VREFP.
* The divider draws 0.7 uA from the references and is open in power-down.
Xdvp dv0 pdi vrefp vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; a few kOhm against 1 MOhm
Xrd0 dv0 vcmt vss rhigh w=0.5u l=17u b=3 ; 207 kOhm unit
Xrd1 vcmt dv1 vss rhigh w=0.5u l=17u b=3
Xrd2 dv1 dv2 vss rhigh w=0.5u l=17u b=3
Xrd3 dv2 dv3 vss rhigh w=0.5u l=17u b=3
Xrd4 dv3 dv4 vss rhigh w=0.5u l=17u b=3
Xdvn dv4 pdb vrefn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* stiff divider while waking
* Units of 5 kOhm give a 4 kOhm source, so VCMT with both arrays and the
* decoupling cap (7 pF) settles in about 0.2 us. Rs0 is shortened to offset
* the PMOS switch, so that VCMT moves little when WAKE falls.
Xdsp ds0 stiffb vrefp vdd sg13_lv_pmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u ; about 200 Ohm at 0.95 V
Xrs0 ds0 vcmt vss rhigh w=1u l=3.25u
Xrs1 vcmt ds1 vss rhigh w=1u l=3.4u
Xrs2 ds1 ds2 vss rhigh w=1u l=3.4u
Xrs3 ds2 ds3 vss rhigh w=1u l=3.4u
Xrs4 ds3 ds4 vss rhigh w=1u l=3.4u
Xdsn ds4 stiff vrefn vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; about 200 Ohm at 0.15 V

* VCMT is grounded in power-down
Xvclr vcmt pdi vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xcdec vcmt vss cap_cmim w=36u l=36u ; 2 pF takes the top plates' kickback

.ends kite_bias
