* Stand-in for kite_comparator in the model's timing deck. While CLK is low the node grow starts
* from zero and follows d(grow)/dt = (grow + INP - INN - offset) / tau, and COMP rises once grow
* passes 0.1 V, so a decision at an overdrive v takes tau ln(1 + 0.1 V / v).
.subckt kite_comparator VDD VSS ITAIL SPEED PD CLK DECIDE INP INN COMP
Beval eval VSS V = 0.5 * (1 - tanh((v(CLK) - 0.5 * v(VDD)) / 0.01))
Cgrow grow VSS 1p
Bgrow VSS grow I = v(eval) * (1p / {tau}) * (tanh(v(grow)) + v(INP) - v(INN) - {offset}) - (1 - v(eval)) * v(grow) * 1m
Bcomp out VSS V = v(VDD) * 0.5 * (1 + tanh((v(grow) - 0.1) / 2m))
Rout out COMP 100
Rtail ITAIL VSS 100k
.ends
* Steady stand-in for the bias generator that feeds the tail
.subckt kite_bias vdd vss vrefp vrefn pd speed wake itail vcmt
Iitail vdd itail 5u
Rtop vrefp vcmt 1meg
Rbottom vcmt vss 4meg
.ends
