.subckt kite_bias vdd vss vrefp vrefn pd speed wake itail vcmt

* LOGIC INPUTS
Xpdn pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xpdp pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xpdin pdi pdb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xpdip pdi pdb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xspn spb speed vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xspp spb speed vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xwkn wakeb wake vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xwkp wakeb wake vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* stiff path enable = WAKE and not PD
Xsta stiff wakeb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xstb stiff pdi vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xstc stm wakeb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xstd stiff pdi stm vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsbn stiffb stiff vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xsbp stiffb stiff vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* BETA MULTIPLIER CORE
Xm1 n n vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xm2 p n src vss sg13_lv_nmos w=16u l=2u as=5.44p ad=5.44p ps=32.68u pd=32.68u ; K = 8
Xrcore src foot vss rhigh w=1u l=23u b=1
Xm3 p p vdd vdd sg13_lv_pmos w=3.2u l=2u as=1.088p ad=1.088p ps=7.08u pd=7.08u
Xm4 n p vdd vdd sg13_lv_pmos w=3.2u l=2u as=1.088p ad=1.088p ps=7.08u pd=7.08u
Cwp p vss 5f ; wire estimate
Cwn n vss 3f ; wire estimate

* power-down clamps
* The long M2 leaks about 0.2 uA at fast_hot with its drain at VDD, so its
* branch and the kick device return through a footer that opens in power-down.
Xfoot foot pdb vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xoffp p pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xoffn n pdi vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* START-UP
* X is cleared in power-down and charged by a copy of the core current, so the
* kick device only conducts until the core runs and then draws no current.
Xsus x p vdd vdd sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsur x pdi vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xcsu x vss cap_cmim w=4u l=4u
Xnra kick x vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xnrb kick pdi vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xnrc nrm x vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xnrd kick pdi nrm vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xkick p kick foot vss sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* PREAMP TAIL
Xit1 itail p vdd vdd sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xit7 itf p vdd vdd sg13_lv_pmos w=7u l=2u as=2.38p ad=2.38p ps=14.68u pd=14.68u
Xitsw itail spb itf vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Cwit itail vss 20f ; wire estimate to the preamp

* VCMT DIVIDER
* Five equal units put VCMT at one fifth of the reference span below VREFP.
Xdvp dv0 pdi vrefp vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xrd0 dv0 vcmt vss rhigh w=0.5u l=17u b=3
Xrd1 vcmt dv1 vss rhigh w=0.5u l=17u b=3
Xrd2 dv1 dv2 vss rhigh w=0.5u l=17u b=3
Xrd3 dv2 dv3 vss rhigh w=0.5u l=17u b=3
Xrd4 dv3 dv4 vss rhigh w=0.5u l=17u b=3
Xdvn dv4 pdb vrefn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* stiff divider while waking
Xdsp ds0 stiffb vrefp vdd sg13_lv_pmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u
Xrs0 ds0 vcmt vss rhigh w=1u l=3.25u
Xrs1 vcmt ds1 vss rhigh w=1u l=3.4u
Xrs2 ds1 ds2 vss rhigh w=1u l=3.4u
Xrs3 ds2 ds3 vss rhigh w=1u l=3.4u
Xrs4 ds3 ds4 vss rhigh w=1u l=3.4u
Xdsn ds4 stiff vrefn vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

Xvclr vcmt pdi vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xcdec vcmt vss cap_cmim w=36u l=36u
Cwvc vcmt vss 50f ; wire estimate to both arrays

.ends kite_bias
