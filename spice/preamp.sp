* kite_preamp
.subckt kite_preamp VDD VSS ITAIL SPEED INP INN OUTP OUTN

* SPEED INPUT INVERTER
XMspn speedb SPEED VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMspp speedb SPEED VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* TAIL MIRROR
* Narrow long units run the diode near 0.45 V so its Vds is close to the tail's, because the
* devices have a large output conductance in weak inversion that skews the 1:6 ratio at SPEED low
XMdiode ITAIL ITAIL VSS VSS sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMtail1 tail ITAIL VSS VSS sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMtail2 tail ITAIL VSS VSS sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMtail3 tail ITAIL VSS VSS sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMtail4 tail ITAIL VSS VSS sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMtail5 tail ITAIL VSS VSS sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMtail6 tail ITAIL VSS VSS sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* LOAD BLEED
* PMOS sources carry 40 % of each side's current, so the resistors can be larger for gain while their
* drop leaves the pair saturated at slow_hot with high-sheet rhigh
XMref pref ITAIL VSS VSS sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMpdiode pref pref VDD VDD sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMbleedp OUTP pref VDD VDD sg13_lv_pmos w=12u l=2u as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMbleedn OUTN pref VDD VDD sg13_lv_pmos w=12u l=2u as=4.08p ad=4.08p ps=24.68u pd=24.68u

* INPUT PAIR
* 20 um2 a device for 1.4 mV offset sigma, two thirds of the variance, wide for gm/Id near weak inversion
XMinp OUTN INP tail VSS sg13_lv_nmos w=40u l=0.5u as=13.6p ad=13.6p ps=80.68u pd=80.68u
XMinn OUTP INN tail VSS sg13_lv_nmos w=40u l=0.5u as=13.6p ad=13.6p ps=80.68u pd=80.68u

* LOADS
* R for 1 MS/s, plus 7R shorted by a PMOS at SPEED high so the drop holds at one eighth of the tail
Xrloadp OUTP midp VSS rhigh w=1u l=20u
Xrloadn OUTN midn VSS rhigh w=1u l=20u
Xrslowp midp VDD VSS rhigh w=1u l=18.8u b=6
Xrslown midn VDD VSS rhigh w=1u l=18.8u b=6
XMfastp midp speedb VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMfastn midn speedb VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* OUTPUT CLAMP
* Anti-parallel diodes hold the output difference near 0.3 V. At trial 1 the top plates sit up to
* 1 V apart, and without the clamp the on input device falls into triode with its channel at the
* low output, so its gate oxide draws nanoamps from a floating top plate at fast_hot.
XMclamp1 OUTP OUTP OUTN VSS sg13_lv_nmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMclamp2 OUTN OUTN OUTP VSS sg13_lv_nmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u

.ends kite_preamp
