* Stand-in for kite_comparator in the offset bench: COMP is high once INP - INN exceeds offset,
* with a 10 uV wide edge; polarity -1 swaps the inputs.
.subckt standin_comparator VDD VSS ITAIL SPEED PD CLK DECIDE INP INN COMP
Bcomp out VSS V = v(VDD) * 0.5 * (1 + tanh(({polarity} * (v(INP) - v(INN)) - {offset}) / 10u))
Rout out COMP 1k
Rtail ITAIL VSS 100k
.ends
