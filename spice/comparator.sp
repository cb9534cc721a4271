* kite_comparator
.subckt kite_comparator VDD VSS ITAIL SPEED PD CLK DECIDE INP INN COMP

* LOGIC INPUT INVERTERS
XMpdn pdb PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpdp pdb PD VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the NMOS for a symmetric edge
XMpd2n pdi pdb VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpd2p pdi pdb VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* The CLK inverter is cut from VDD and its output held low in power-down, so that a running
* clock draws no switching current there
XMclkn clkb CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMclkh clkh pdi VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as wide as XMclkp, so the pair switches like one 1 um device
XMclkp clkb CLK clkh VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; twice the NMOS, in series with XMclkh
XMclkz clkb pdi VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* LATCH CLOCK GATE
* CLKL = NOR(CLK, PD) while DECIDE is high. DECIDE holds the latch in reset from the end of a
* conversion to rising edge 7, so it never decides while the plates track or hold one sample.
XMgaten1 clklb clkb gs VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum size, the gate drives one inverter
XMgaten2 gs pdb gd VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMgaten3 gd DECIDE VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMgatep1 clklb clkb VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum size, three in parallel
XMgatep2 clklb pdb VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMgatep3 clklb DECIDE VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMclkln clkl clklb VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMclklp clkl clklb VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the NMOS for a symmetric edge on clkl

* TAIL BIAS CLAMP
* ITAIL is pulled to VSS in power-down so that leakage of the bias source cannot reach the 6x tail mirror
XMclamp ITAIL pdi VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum size, pulls ITAIL down only in power-down

* SUPPLY SWITCHES
* The long tail and mirror devices of the preamp leak about 0.1 uA at fast_hot even with ITAIL at
* VSS, so the preamp is fed through a PMOS that opens in power-down. L = 0.3 um gives the least
* leakage for its resistance, about 20 mV drop at fast_hot.
XMheadpre vddpre pdi VDD VDD sg13_lv_pmos w=12u l=0.3u as=4.08p ad=4.08p ps=24.68u pd=24.68u
* The SR latch makes no decision while PD is high, so from power-up it can rest at its
* metastable point, where it and the inverters after it draw over 100 uA at fast_hot. Its supply
* opens in power-down and COMP is held low.
XMheadlat vddlat pdi VDD VDD sg13_lv_pmos w=16u l=0.3u as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMcomplow COMP pdi VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum size, holds COMP low in power-down

* STAGES
Xpre vddpre VSS ITAIL SPEED INP INN prep pren kite_preamp
Xlatch vddlat VSS clkl prep pren COMP kite_latch

.ends kite_comparator
