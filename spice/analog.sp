.subckt kite_analog VDD VSS VREFP VREFN VINP VINN CLK PD SPEED WAKE SAMPLE SAMPLE_T DECIDE
+ DP9 DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0 DN9 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0 COMP

* BIAS
XBIAS VDD VSS VREFP VREFN PD SPEED WAKE ITAIL VCMT kite_bias

* P SIDE
XSAMPP VDD VSS VINP VCMT SAMPLE SAMPLE_T TOPP BOOTP kite_sampler
XDACP VDD VSS VINP BOOTP SAMPLE TOPP VREFP VREFN VREFN DP9 DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0 kite_cdac

* N SIDE
XSAMPN VDD VSS VINN VCMT SAMPLE SAMPLE_T TOPN BOOTN kite_sampler
XDACN VDD VSS VINN BOOTN SAMPLE TOPN VREFP VREFN VREFP DN9 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0 kite_cdac

* COMPARATOR
* TOPP falls below TOPN when the input is above the trial threshold, so the N plate goes to INP
* and COMP is high for x >= D.
XCOMP VDD VSS ITAIL SPEED PD CLK DECIDE TOPN TOPP COMP kite_comparator

* WIRES BETWEEN BLOCKS
* The bias generator and the comparator are drawn and extracted on their own, so the wires
* that join them to each other and to the arrays keep their estimates here.
CwITAIL ITAIL VSS 20f
CwVCMT VCMT VSS 50f
CwTOPP TOPP VSS 10f ; array edge to the comparator input
CwTOPN TOPN VSS 10f
.ends kite_analog
