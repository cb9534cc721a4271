kite comparator decision time
.param speed=1
.param vlatch=0
.param vstep=1m
.param vbig=1.0

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Vspeed speeds 0 {speed*vdd}
Rspeed speeds spd 300
Vpd pds 0 0
Rpd pds pd 300
Vdecide decides 0 {vdd}
Rdecide decides decide 300
Itail vdd itail {0.625u + speed*4.375u}
Rtail vdd itail 100meg

* CLOCK
* 16 MHz, high (latch reset) for the first half of each period, starting high so the op is taken in reset
Vclk clks 0 PULSE({vdd} 0 31.25n 100p 100p 31.15n 62.5n)
Rclk clks clk 300

* INPUTS
* The differential input changes at each rising clock edge. Cycles 0 to 3 alternate about 1 mV at the
* latch input (vlatch, referred to the comparator input by the preamp gain). Cycle 4 drives -vbig,
* cycle 5 +vstep, cycle 6 +vbig and cycle 7 -vstep, the full-scale recovery case.
Vinp inps 0 PWL(0n {0.79+(vlatch)/2} 62.5n {0.79+(vlatch)/2} 63.5n {0.79+(-vlatch)/2} 125n {0.79+(-vlatch)/2} 126n {0.79+(vlatch)/2}
+ 187.5n {0.79+(vlatch)/2} 188.5n {0.79+(-vlatch)/2} 250n {0.79+(-vlatch)/2} 251n {0.79+(-vbig)/2} 312.5n {0.79+(-vbig)/2}
+ 313.5n {0.79+(vstep)/2} 375n {0.79+(vstep)/2} 376n {0.79+(vbig)/2} 437.5n {0.79+(vbig)/2} 438.5n {0.79+(-vstep)/2})
Vinn inns 0 PWL(0n {0.79-(vlatch)/2} 62.5n {0.79-(vlatch)/2} 63.5n {0.79-(-vlatch)/2} 125n {0.79-(-vlatch)/2} 126n {0.79-(vlatch)/2}
+ 187.5n {0.79-(vlatch)/2} 188.5n {0.79-(-vlatch)/2} 250n {0.79-(-vlatch)/2} 251n {0.79-(-vbig)/2} 312.5n {0.79-(-vbig)/2}
+ 313.5n {0.79-(vstep)/2} 375n {0.79-(vstep)/2} 376n {0.79-(vbig)/2} 437.5n {0.79-(vbig)/2} 438.5n {0.79-(-vstep)/2})
Rinp inps inp 1k
Rinn inns inn 1k
Ctopp inp 0 2.2p
Ctopn inn 0 2.2p

Xdut vdd 0 itail spd pd clk decide inp inn comp kite_comparator
XMn compb comp 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMp compb comp vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Cwire comp 0 5f

.control
* PREAMP GAIN
* DC gain from two operating points in reset, used to put 1 mV at the latch input
op
let gain0 = v(xdut.prep) - v(xdut.pren)
alterparam vlatch=10m
reset
op
let gain = (v(xdut.prep) - v(xdut.pren) - op1.gain0)/10m
print gain
let vin = 1m/gain
alterparam vlatch = $&vin
reset

tran 20p 500n
let half = 0.5*v(vdd)[0]
meas tran latch_rise trig v(xdut.clkl) val=$&half rise=3 targ v(comp) val=$&half rise=1 td=150n
meas tran latch_fall trig v(xdut.clkl) val=$&half rise=4 targ v(comp) val=$&half fall=1 td=210n
meas tran recover_rise trig v(clk) val=$&half fall=6 targ v(comp) val=$&half rise=1 td=340n
meas tran recover_fall trig v(clk) val=$&half fall=8 targ v(comp) val=$&half fall=1 td=460n
let latch_ns = 1e9*max(latch_rise, latch_fall)
let recover_ns = 1e9*max(recover_rise, recover_fall)
print latch_ns recover_ns
.endc
.end
