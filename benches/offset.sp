kite comparator offset by bisection
* The offset is the differential input INP - INN at which COMP flips. It is positive when INP must
* exceed INN for COMP to go high.
.param speed=1
.param vdiff=0

* SUPPLY, REFERENCES AND BIAS
* ITAIL comes from the bias generator at the same corner.
Vdd vdd 0 {vdd}
Vspeed speeds 0 {speed*vdd}
Rspeed speeds spd 300
* Without the driver's own capacitance, SPEED was the node that stopped a near-balance step with
* "timestep too small"
Cspeed spd 0 20f
Vpd pds 0 0
Rpd pds pd 300
Vdecide decides 0 {vdd}
Rdecide decides decide 300
Vrefp refps 0 {vrefp}
Rrefp refps refp 50
Vrefn refns 0 {vrefn}
Rrefn refns refn 50
Vwake wakes 0 0
Rwake wakes wake 300
Xbias vdd 0 refp refn pd spd wake itail vcmt kite_bias
Cwit itail 0 20f
Cwvc vcmt 0 50f

* CLOCK
* 16 MHz, starting high so that every run opens with a reset
Vclk clks 0 PULSE({vdd} 0 31.25n 100p 100p 31.15n 62.5n)
Rclk clks clk 300

* INPUTS
Vinp inps 0 {0.79 + vdiff/2}
Vinn inns 0 {0.79 - vdiff/2}
Rinp inps inp 1k
Rinn inns inn 1k
Ctopp inp 0 2.2p
Ctopn inn 0 2.2p

Xdut vdd 0 itail spd pd clk decide inp inn comp kite_comparator
XMn compb comp 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMp compb comp vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Cwire comp 0 5f

* The SR latch is started with Q low, and so COMP low. From its metastable operating point one sample
* in 200 stopped with "timestep too small" while it resolved in the first reset. The value is a plain
* number because ngspice rejects an expression on a node that the stand-in of the tests lacks.
.ic v(xdut.xlatch.q)=0

.save v(comp) v(vdd)

.control
* BRACKET
* One reset and one decision a step, COMP read at the end of the evaluation. The step is capped
* at 0.1 ns because a decision near the metastable point otherwise stopped with "timestep too
* small". Search state is kept in shell variables because vectors go with the plots destroyed
* after each step.
alterparam vdiff = -20m
reset
tran 0.2n 62n 0 0.1n
let n = length(v(comp)) - 1
let flipped = v(comp)[n] gt 0.5*v(vdd)[n]
set low_ok = 1
if flipped
  set low_ok = 0
end
destroy all
alterparam vdiff = 20m
reset
tran 0.2n 62n 0 0.1n
let n = length(v(comp)) - 1
let flipped = v(comp)[n] gt 0.5*v(vdd)[n]
set high_ok = 0
if flipped
  set high_ok = 1
end
destroy all

* BISECTION
set lo = -0.02
set hi = 0.02
repeat 12
  let mid = ($lo + $hi)/2
  set mid = "$&mid"
  alterparam vdiff = $mid
  reset
  tran 0.2n 62n 0 0.1n
  let n = length(v(comp)) - 1
  let flipped = v(comp)[n] gt 0.5*v(vdd)[n]
  if flipped
    set hi = "$mid"
  else
    set lo = "$mid"
  end
  destroy all
end

* A flip outside the bracket leaves no figure
let bracketed = $low_ok * $high_ok
if bracketed
  let offset_mv = 1000*($lo + $hi)/2
  print offset_mv
else
  echo offset outside the +-20 mV bracket
end
.endc
.end
