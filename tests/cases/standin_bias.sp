* Stand-ins for kite_bias in the start-up bench: ITAIL settles with a first-order time constant
* after the supply ramp (tau_up) and after power-down release (tau_release) towards i_final, and
* the forced copy gives i_design from the start. When WAKE falls, 0.6 us after the release, a
* pulse of kick times i_final lasting kick_width is added. Parameters come from the test.
.subckt standin_bias vdd vss vrefp vrefn pd speed wake itail vcmt
Ikick vdd itail pwl(0 0 {trel + 0.6u} 0 {trel + 0.6u + 10p} {kick * i_final}
+ {trel + 0.6u + kick_width} {kick * i_final} {trel + 0.6u + kick_width + 10p} 0)
Bitail vdd itail I = {i_final} * (v(pd) < 0.6 ? 1 : 0) * (time > {ton} ? 1 - exp(-(time - (time > {trel} ? {trel} : {ton})) / (time > {trel} ? {tau_release} : {tau_up})) : 0)
Rtop vrefp vcmt 1meg
Rbottom vcmt vss 4meg
.ends
.subckt standin_bias_forced vdd vss vrefp vrefn pd speed wake itail vcmt
Iitail vdd itail {i_design}
Rtop vrefp vcmt 1meg
Rbottom vcmt vss 4meg
Rn n vss 1meg
Rp p vdd 1meg
.ends
.subckt standin_bias_steady vdd vss vrefp vrefn pd speed wake itail vcmt
Iitail vdd itail 5u
Rtop vrefp vcmt 1meg
Rbottom vcmt vss 4meg
.ends
