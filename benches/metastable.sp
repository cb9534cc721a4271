kite comparator decision time near its flip point, at 1 MS/s
.param vdiff=0
.param idle=0

* SUPPLY, REFERENCES AND BIAS
* ITAIL comes from the bias generator, whose current is lowest at the slow corner.
Vdd vdd 0 {vdd}
Vrefp refps 0 {vrefp}
Rrefp refps refp 50
Vrefn refns 0 {vrefn}
Rrefn refns refn 50
Vspeed speeds 0 {vdd}
Rspeed speeds spd 300
Cspeed spd 0 20f
Vpd pds 0 0
Rpd pds pd 300
Vwake wakes 0 0
Rwake wakes wake 300
Xbias vdd 0 refp refn pd spd wake itail vcmt kite_bias
Cwit itail 0 20f
Cwvc vcmt 0 50f

* CLOCK AND DECIDE
* 16 MHz, high first. Decision 1 at 31.25 ns sets COMP low, decision 2 at 93.75 ns is the one
* timed, and decision 3 at 156.25 ns shows the latch alive. With idle=1, DECIDE is low over the
* second falling edge, as the control holds it between conversions, and COMP must not move.
Vclk clks 0 PULSE({vdd} 0 31.25n 100p 100p 31.15n 62.5n)
Rclk clks clk 300
Vdecide decides 0 PWL(0 {vdd} 64.5n {vdd} 64.6n {vdd*(1-idle)} 127n {vdd*(1-idle)} 127.1n {vdd})
Rdecide decides decide 300

* INPUTS
* -20 mV for decision 1, then vdiff from 65 ns, settled to 1e-12 of the step by decision 2
Vinp inps 0 PWL(0 0.78 65n 0.78 65.2n {0.79 + vdiff/2})
Vinn inns 0 PWL(0 0.80 65n 0.80 65.2n {0.79 - vdiff/2})
Rinp inps inp 1k
Rinn inns inn 1k
Ctopp inp 0 2.2p
Ctopn inn 0 2.2p

Xdut vdd 0 itail spd pd clk decide inp inn comp kite_comparator
XMn compb comp 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMp compb comp vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Cwire comp 0 5f

.save v(comp) v(clk) v(vdd)

.control
* FLIP POINT
* Bisection on decision 2 from +-10 mV down to a bracket of 0.6 uV, well inside 0.01 LSB
* (15.6 uV). Vectors go with each destroyed plot, so the bracket is kept in shell variables.
set lo = -0.01
set hi = 0.01
set ends_ok = 1
foreach edge -0.01 0.01
  alterparam vdiff = $edge
  reset
  tran 0.1n 124n 0 0.1n
  let n = length(v(comp)) - 1
  let flipped = v(comp)[n] gt 0.5*v(vdd)[n]
  let wrong = flipped eq ($edge lt 0)
  if wrong
    set ends_ok = 0
  end
  destroy all
end
repeat 15
  let mid = ($lo + $hi)/2
  set mid = "$&mid"
  alterparam vdiff = $mid
  reset
  tran 0.1n 124n 0 0.1n
  let n = length(v(comp)) - 1
  let flipped = v(comp)[n] gt 0.5*v(vdd)[n]
  if flipped
    set hi = "$mid"
  else
    set lo = "$mid"
  end
  destroy all
end

* DECISION TIMES
* From the falling CLK of decision 2 to COMP crossing half the supply
if $ends_ok
  let flip_mv = 1000*($lo + $hi)/2
  let bracket_uv = 1e6*($hi - $lo)
  echo "flip_mv = $&flip_mv"
  echo "bracket_uv = $&bracket_uv"
  foreach overdrive_uv 1000 100 16
    let drive = ($lo + $hi)/2 + $overdrive_uv*1e-6
    set drive = "$&drive"
    alterparam vdiff = $drive
    reset
    tran 0.1n 124n 0 0.05n
    meas tran delay trig v(clk) val=0.6 fall=2 targ v(comp) val=0.6 rise=1 td=90n
    let delay_ns = delay*1e9
    echo "delay_ns_$overdrive_uv = $&delay_ns"
    destroy all
  end
else
  echo "metastable: the flip point lies outside the +-10 mV bracket"
end

* LATCH HELD BY DECIDE
* +20 mV over the second falling edge with DECIDE low, then a decision with DECIDE high
alterparam idle = 1
alterparam vdiff = 0.02
reset
tran 0.1n 186n 0 0.1n
meas tran comp_held find v(comp) at=124n
meas tran comp_after find v(comp) at=186n
let idle_decisions = comp_held gt 0.6
let alive = comp_after gt 0.6
if alive
  echo "idle_decisions = $&idle_decisions"
else
  echo "metastable: the latch made no decision once DECIDE rose"
end
.endc
.end
