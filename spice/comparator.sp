* kite_comparator
.subckt kite_comparator VDD VSS ITAIL SPEED PD CLK INP INN COMP

* LOGIC INPUT INVERTERS
XMclkn clkb CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMclkp clkb CLK VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMpdn pdb PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpdp pdb PD VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* LATCH CLOCK GATE
* NAND of the inverted inputs and an inverter give CLKL = NOR(CLK, PD)
XMgaten1 clklb clkb gs VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMgaten2 gs pdb VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMgatep1 clklb clkb VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMgatep2 clklb pdb VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMclkln clkl clklb VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMclklp clkl clklb VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* TAIL BIAS CLAMP
* ITAIL is pulled to VSS in power-down so that leakage of the bias source cannot reach the 6x tail mirror
XMpd2n pdi pdb VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpd2p pdi pdb VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMclamp ITAIL pdi VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* STAGES
Xpre VDD VSS ITAIL SPEED INP INN prep pren kite_preamp
Xlatch VDD VSS clkl prep pren COMP kite_latch

* WIRE ESTIMATES
Cwprep prep VSS 3f
Cwpren pren VSS 3f
Cwclkl clkl VSS 2f
.ends kite_comparator
