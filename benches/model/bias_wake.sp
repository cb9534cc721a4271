kite_bias wake from a long power-down, WAKE held for the control's first four cycles
.param speed=1
.param period={speed > 0.5 ? 62.5n : 500n}
.param trel=1u twake={trel + 6*period} tend={trel + 2u}
.csparam trel={trel} tend={tend}

* SUPPLY AND CONTROLS
Vsup vdd 0 {vdd}
Vrefp vrefp_s 0 {vrefp}
Rrefp vrefp_s vrefp 50
Vrefn vrefn_s 0 {vrefn}
Rrefn vrefn_s vrefn 50
Vpd pd_s 0 pwl(0 {vdd} {trel} {vdd} {trel + 150p} 0)
Rpd pd_s pd 300
Vspeed speed_s 0 {speed*vdd}
Rspeed speed_s speed 300
Vwake wake_s 0 pwl(0 0 {trel} 0 {trel + 150p} {vdd} {twake} {vdd} {twake + 150p} 0)
Rwake wake_s wake 300

* DEVICE UNDER TEST
* ITAIL into an NMOS diode of the preamp's input size, VCMT on both arrays' top plates (4.6 pF)
Xdut vdd 0 vrefp vrefn pd speed wake itail vcmt kite_bias
Cwit itail 0 20f
Cwvc vcmt 0 50f
Vitail itail itail_d 0
Xdiode itail_d itail_d 0 0 sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xtop vcmt 0 cap_cmim w=55u l=55.5u

* after a long power-down the top plates have leaked to ground
.ic v(vcmt)=0

.tran 1n {tend} uic

.control
save i(vitail) v(vcmt)
run

* SETTLING
* The last sample outside the band after release: 5 % of the final ITAIL, 10 mV of the final VCMT.
* VCMT sets the common mode of both top plates alike, so the preamp pair tolerates more than
* an LSB of it. ITAIL is averaged over 4 ns (four steps of the linearised charge) first, so that
* the sub-nanosecond kick of the WAKE edge does not count as settling.
let tfin = tend - 10n
meas tran i_end find i(vitail) at=$&tfin
meas tran v_end find v(vcmt) at=$&tfin
let t = time
let out_vcmt = (abs(v(vcmt) - v_end) gt 10m) * (t ge trel)
let vcmt_settle_us = (vecmax(out_vcmt * t) - trel) * 1e6
let itail_ua = abs(i_end) * 1e6
let vcmt_v = v_end
set i_end_a = "$&i_end"
set vcmt_settle = "$&vcmt_settle_us"
set itail_end = "$&itail_ua"
set vcmt_end = "$&vcmt_v"
let charge = integ(i(vitail))
linearize charge
let last = length(charge) - 1
let tavg = time[4, last]
let iavg = (charge[4, last] - charge[0, last - 4]) / 4n
let out_itail = (abs(iavg - ($i_end_a)) gt 0.05 * abs($i_end_a)) * (tavg ge trel)
let itail_settle_us = (vecmax(out_itail * tavg) - trel) * 1e6
let vcmt_settle_us = ($vcmt_settle)
let vcmt_v = ($vcmt_end)
let itail_ua = ($itail_end)
print itail_ua vcmt_v
if itail_ua gt 1
  print itail_settle_us vcmt_settle_us
else
  echo "bias_wake: ITAIL below 1 uA, the core did not start"
end
.endc
.end
