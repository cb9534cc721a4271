* kite_preamp
.subckt kite_preamp VDD VSS ITAIL SPEED INP INN OUTP OUTN

* SPEED INPUT INVERTER
XMspn speedb SPEED VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMspp speedb SPEED VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the NMOS for a symmetric edge

* TAIL MIRROR
* Narrow long units run the diode near 0.45 V so its Vds is close to the tail's, because the
* devices have a large output conductance in weak inversion that skews the 1:6 ratio at SPEED low
XMdiode ITAIL ITAIL VSS VSS sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; one unit of the 1:6 mirror
XMtail1 tail ITAIL VSS VSS sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; six units, 30 uA at SPEED high
XMtail2 tail ITAIL VSS VSS sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMtail3 tail ITAIL VSS VSS sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMtail4 tail ITAIL VSS VSS sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMtail5 tail ITAIL VSS VSS sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMtail6 tail ITAIL VSS VSS sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* LOAD BLEED
* PMOS sources carry 40 % of each side's current, so the resistors can be larger for gain while their
* drop leaves the pair saturated at slow_hot with high-sheet rhigh
XMref pref ITAIL VSS VSS sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; tail unit, so the bleed tracks ITAIL
XMpdiode1 pref pref VDD VDD sg13_lv_pmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u ; 10 um against 12 um a side, so each bleed is 1.2 ITAIL
XMpdiode2 pref pref VDD VDD sg13_lv_pmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMbleedp1 OUTP pref VDD VDD sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; three units a side carry 40 % of the branch, long for output resistance
XMbleedp2 OUTP pref VDD VDD sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMbleedp3 OUTP pref VDD VDD sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMbleedn1 OUTN pref VDD VDD sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMbleedn2 OUTN pref VDD VDD sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMbleedn3 OUTN pref VDD VDD sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* INPUT PAIR
* 20 um2 a device for 1.4 mV offset sigma, two thirds of the variance, wide for gm/Id near weak inversion.
* Wide devices are listed in their drawn units. The kit model gives one 40 um device 1.6 to 2.2 times
* the current of four 10 um units at the same bias, so a single instance would not simulate the layout.
XMinp1 OUTN INP tail VSS sg13_lv_nmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; 10 um unit of the common-centroid quad
XMinp2 OUTN INP tail VSS sg13_lv_nmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMinp3 OUTN INP tail VSS sg13_lv_nmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMinp4 OUTN INP tail VSS sg13_lv_nmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMinn1 OUTP INN tail VSS sg13_lv_nmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMinn2 OUTP INN tail VSS sg13_lv_nmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMinn3 OUTP INN tail VSS sg13_lv_nmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMinn4 OUTP INN tail VSS sg13_lv_nmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* LOADS
* R for 1 MS/s, plus 7R shorted by a PMOS at SPEED high so the drop holds at one eighth of the tail
Xrloadp OUTP midp VSS rhigh w=1u l=20u ; 20 squares, the drop leaves the pair saturated at slow_hot
Xrloadn OUTN midn VSS rhigh w=1u l=20u
Xrslowp midp VDD VSS rhigh w=1u l=18.8u b=6 ; 7R, folded with six bends
Xrslown midn VDD VSS rhigh w=1u l=18.8u b=6
XMfastp midp speedb VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; minimum length, small on-resistance against 7R
XMfastn midn speedb VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* OUTPUT CLAMP
* Cross-gated followers feed the low output from VDD once the other output is a threshold above it,
* so the common mode rises at trial 1, when the top plates sit up to 1 V apart. The on input device is
* then in triode with its channel at the low output, and below about 0.7 V its gate oxide draws
* nanoamps from a floating top plate at fast_hot.
XMclamp1a VDD OUTP OUTN VSS sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; two units a side, since 2/1 um clamped too loosely and 16 um cost 9 % of the gain
XMclamp1b VDD OUTP OUTN VSS sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMclamp2a VDD OUTN OUTP VSS sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMclamp2b VDD OUTN OUTP VSS sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

.ends kite_preamp
