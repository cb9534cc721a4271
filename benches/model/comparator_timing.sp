kite comparator flip point and decision timing for the model
* The model's bench prepends the corner header and the cells and sets speed. The flip point is the
* input INP - INN at which COMP flips, positive when INP must exceed INN for COMP to go high.
.param speed=1
.param vdiff=0

* SUPPLY, REFERENCES AND BIAS
* ITAIL comes from the bias generator at the same corner.
Vdd vdd 0 {vdd}
Vspeed speeds 0 {speed*vdd}
Rspeed speeds spd 300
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
* 16 MHz in both modes, high first for one reset. The inputs are steady from the operating point
* on, so the preamp has settled by the falling edge whatever its speed, and the mode's own half
* clock enters only the model's decision band.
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

* The SR latch starts with COMP low so that a timed decision is a rising edge. The model's bench
* names the latch node of the netlist that it includes.
.ic v(xdut.xlatch.q)=0

.save v(comp) v(clk) v(vdd)

.control
set num_threads=1

* BRACKET ENDS
* Both ends must decide their own way, or the flip point lies outside +-20 mV.
set ends_ok = 1
foreach edge -0.02 0.02
  alterparam vdiff = $edge
  reset
  tran 0.1n 62n 0 0.1n
  let n = length(v(comp)) - 1
  let flipped = v(comp)[n] gt 0.5*v(vdd)[n]
  let wrong = flipped eq ($edge lt 0)
  if wrong
    set ends_ok = 0
  end
  destroy all
end

* BISECTION
* 14 decisions leave a bracket of 2.4 uV. Vectors go with each destroyed plot, so the bracket
* is kept in shell variables.
set lo = -0.02
set hi = 0.02
repeat 14
  let mid = ($lo + $hi)/2
  set mid = "$&mid"
  alterparam vdiff = $mid
  reset
  tran 0.1n 62n 0 0.1n
  let n = length(v(comp)) - 1
  let flipped = v(comp)[n] gt 0.5*v(vdd)[n]
  if flipped
    set hi = "$mid"
  else
    set lo = "$mid"
  end
  destroy all
end

* TIMED DECISIONS
* From CLK falling through half the supply to COMP rising through it
if $ends_ok
  let flip_mv = 1000*($lo + $hi)/2
  let bracket_uv = 1e6*($hi - $lo)
  echo "flip_mv = $&flip_mv"
  echo "bracket_uv = $&bracket_uv"
  foreach overdrive_uv 1000 100
    let drive = ($lo + $hi)/2 + $overdrive_uv*1e-6
    set drive = "$&drive"
    alterparam vdiff = $drive
    reset
    tran 0.1n 62n 0 0.05n
    let half_supply = 0.5*v(vdd)[0]
    set half_supply = "$&half_supply"
    meas tran delay trig v(clk) val=$half_supply fall=1 targ v(comp) val=$half_supply rise=1
    let delay_ns = delay*1e9
    echo "delay_ns_$overdrive_uv = $&delay_ns"
    destroy all
  end
else
  echo "comparator_timing: the flip point lies outside the +-20 mV bracket"
end
.endc
.end
