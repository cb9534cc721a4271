kite_bias start-up after a supply ramp and after power-down

* SUPPLY RAMP AND CONTROLS
* VDD rises from 0 to vdd over the ramp time from 0.1 us, with PD low. PD is
* asserted 3.9 us after the ramp for 5 us, and WAKE is high for the first
* 0.6 us after release.
.param ramp=1u
.param ramp_time={ramp}
.param ton={0.1u + ramp_time} tpd={ton + 3.9u} trel={tpd + 5u} tend={trel + 4u}
.csparam ton={ton} tpd={tpd} trel={trel} tend={tend}
Vsup vdd_s 0 pwl(0 0 0.1u 0 {ton} {vdd})
Rsup vdd_s vdd 10
Vrefp vrefp_s 0 {vrefp}
Rrefp vrefp_s vrefp 50
Vrefn vrefn_s 0 {vrefn}
Rrefn vrefn_s vrefn 50
Vpd pd_s 0 pwl(0 0 {tpd} 0 {tpd + 150p} {vdd} {trel} {vdd} {trel + 150p} 0)
Rpd pd_s pd 300
Vspeed speed_s 0 pwl(0 0 0.1u 0 {ton} {vdd})
Rspeed speed_s speed 300
Vwake wake_s 0 pwl(0 0 {trel} 0 {trel + 150p} {vdd} {trel + 0.6u} {vdd} {trel + 0.6u + 150p} 0)
Rwake wake_s wake 300

* DEVICE UNDER TEST
* ITAIL feeds an NMOS diode of the preamp's input size through an ammeter,
* and VCMT carries both arrays' top plates (4.6 pF), each through its wire estimate.
Xdut vdd 0 vrefp vrefn pd speed wake itail vcmt kite_bias
Cwit itail 0 20f
Cwvc vcmt 0 50f
Vitail itail itail_d 0
Xdiode itail_d itail_d 0 0 sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xtop vcmt 0 cap_cmim w=55u l=55.5u

* FORCED-RUNNING COPY
* A second generator on a steady supply starts from an operating point with
* its core nodes held near the running state. Its current at the end of the
* run is the design current that the first copy must reach.
Vsupf vddf 0 {vdd}
Vrefpf vrefpf_s 0 {vrefp}
Rrefpf vrefpf_s vrefpf 50
Vrefnf vrefnf_s 0 {vrefn}
Rrefnf vrefnf_s vrefnf 50
Xforced vddf 0 vrefpf vrefnf 0 vddf 0 itailf vcmtf kite_bias
Vitailf itailf itailf_d 0
Xdiodef itailf_d itailf_d 0 0 sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xtopf vcmtf 0 cap_cmim w=55u l=55.5u
.ic v(xforced.n)=0.35 v(xforced.p)={vdd-0.5}

.tran 2n {tend}

.control
save i(vitail) i(vitailf) v(vcmt)
run

* FINAL AND DESIGN CURRENTS
* The core current is read through its mirror, ITAIL at SPEED high.
let tup = tpd - 10n
let tfin = tend - 10n
meas tran i_up find i(vitail) at=$&tup
meas tran i_rel find i(vitail) at=$&tfin
meas tran i_design find i(vitailf) at=$&tfin
meas tran v_cmt_end find v(vcmt) at=$&tfin

* WAKE EDGE
* The falling edge of WAKE couples into ITAIL for a fraction of a nanosecond. Its peak and the
* time that ITAIL spends outside the 5% band in the 20 ns after the edge are reported on their own.
let t = time
let itail = i(vitail)
let twake = trel + 0.6u
let near = (t ge twake) * (t le twake + 20n)
let wake_kick_pct = vecmax(abs(itail - i_rel) * near) / abs(i_rel) * 100
let outside = integ((abs(itail - i_rel) gt 0.05 * abs(i_rel)) * near)
let wake_out_ns = outside[length(outside) - 1] * 1e9

* VCMT within 5 mV of its end value after release
let vcmt = v(vcmt)
let out_cmt = (abs(vcmt - v_cmt_end) gt 5m) * (t ge trel) * (t le tfin)
let last_cmt = vecmax(out_cmt * t)
let vcmt_release_us = (last_cmt gt trel) * abs(last_cmt - trel) * 1e6
set vcmt_release = "$&vcmt_release_us"
set wake_kick = "$&wake_kick_pct"
set wake_out = "$&wake_out_ns"

* SETTLING
* ITAIL is averaged over 4 ns (two steps of the linearised charge) before it is held to the band,
* so that the WAKE-edge kick above does not count as settling. The last average outside the 5%
* band after each event gives the settling time. A run that never leaves the band counts as zero.
set i_up_a = "$&i_up"
set i_rel_a = "$&i_rel"
set i_design_a = "$&i_design"
set v_cmt_a = "$&v_cmt_end"
let charge = integ(i(vitail))
linearize charge
let last = length(charge) - 1
let tavg = time[2, last]
let iavg = (charge[2, last] - charge[0, last - 2]) / 4n
let out_up = (abs(iavg - ($i_up_a)) gt 0.05 * abs($i_up_a)) * (tavg ge ton) * (tavg le tpd - 10n)
let out_rel = (abs(iavg - ($i_rel_a)) gt 0.05 * abs($i_rel_a)) * (tavg ge trel) * (tavg le tend - 10n)
let last_up = vecmax(out_up * tavg)
let last_rel = vecmax(out_rel * tavg)
let power_up_us = (last_up gt ton) * abs(last_up - ton) * 1e6
let release_us = (last_rel gt trel) * abs(last_rel - trel) * 1e6
let vcmt_release_us = ($vcmt_release)
let wake_kick_pct = ($wake_kick)
let wake_out_ns = ($wake_out)

* REPORT
* Both final currents must lie within 0.7 to 1.3 times the design current,
* and the design current must exceed 1 uA (3.3 to 9.9 uA over the corners).
* A core stuck at zero current also settles at once, so outside that window
* the settling figures are withheld and the rows fail.
let bias_final_ua = abs($i_rel_a) * 1e6
let bias_up_ua = abs($i_up_a) * 1e6
let bias_design_ua = abs($i_design_a) * 1e6
let vcmt_v = ($v_cmt_a)
print bias_design_ua bias_up_ua bias_final_ua
let ratio_up = bias_up_ua / bias_design_ua
let ratio_rel = bias_final_ua / bias_design_ua
if bias_design_ua gt 1 and ratio_up gt 0.7 and ratio_up lt 1.3 and ratio_rel gt 0.7 and ratio_rel lt 1.3
  print power_up_us release_us vcmt_release_us vcmt_v wake_kick_pct wake_out_ns
else
  echo "startup: bias current outside 0.7 to 1.3 times the design current, the core did not start"
end
.endc

.end
