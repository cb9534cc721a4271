kite_sampler terminal stress and tracking at VIN of 0.95 V and 1.0 V

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Vrefp vrefp_s 0 {vrefp}
Rrefp vrefp_s vrefp 50
Vrefn vrefn_s 0 {vrefn}
Rrefn vrefn_s vrefn 50
Xbias vdd 0 vrefp vrefn 0 vdd 0 itail vcmt kite_bias
Xdiode itail itail 0 0 sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* CLOCKING AT 16 MHZ
* Track from 0.1 us for six clocks. SAMPLE_T falls at 0.475 us, SAMPLE half
* a clock later, and the pattern repeats every microsecond.
Vsample sample_s 0 pulse(0 {vdd} 100n 150p 150p 406.1n 1u)
Rsample sample_s sample 300
Vsample_t sample_t_s 0 pulse(0 {vdd} 100n 150p 150p 374.85n 1u)
Rsample_t sample_t_s sample_t 300

* INPUTS
Vin1 vin1_s 0 0.95
Rin1 vin1_s vin1 1k
Vin2 vin2_s 0 1.0
Rin2 vin2_s vin2 1k

* SIDES UNDER TEST
Xs1 vdd 0 vin1 vcmt sample sample_t top1 boot1 kite_sampler
Xs2 vdd 0 vin2 vcmt sample sample_t top2 boot2 kite_sampler

* ARRAY STAND-INS
* BOOT drives 11 switches (25 um in all, L = 0.13 um) onto 2.2 pF of
* bottom plates. In hold a bench device pulls the bottom plates to 0 V, so the
* next track phase starts with a full-scale step. The top-plate array swings
* its bottom side by +/-0.57 V in hold, which takes TOP to 0.22 V and 1.36 V.
Vreset reset_s 0 pulse(0 {vdd} 520n 150p 150p 530n 1u)
Rreset reset_s reset 300
Vswing swing_s 0 pwl(0 0 0.550u 0 0.551u 0.57 0.750u 0.57 0.752u -0.57 0.950u -0.57 0.951u 0
+ 1.550u 0 1.551u 0.57 1.750u 0.57 1.752u -0.57 1.950u -0.57 1.951u 0
+ 2.550u 0 2.551u 0.57 2.750u 0.57 2.752u -0.57 2.950u -0.57 2.951u 0)
Rswing swing_s swing 50

Xk1a vin1 boot1 bot1 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xk1b vin1 boot1 bot1 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xk1c vin1 boot1 bot1 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xk1d vin1 boot1 bot1 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xk1e vin1 boot1 bot1 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xk1f vin1 boot1 bot1 0 sg13_lv_nmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u
Xk1g vin1 boot1 bot1 0 sg13_lv_nmos w=1.25u l=0.13u as=0.425p ad=0.425p ps=3.18u pd=3.18u
Xk1h vin1 boot1 bot1 0 sg13_lv_nmos w=2.25u l=0.13u as=0.765p ad=0.765p ps=5.18u pd=5.18u
Xk1i vin1 boot1 bot1 0 sg13_lv_nmos w=3.75u l=0.13u as=1.275p ad=1.275p ps=8.18u pd=8.18u
Xk1j vin1 boot1 bot1 0 sg13_lv_nmos w=6.5u l=0.13u as=2.21p ad=2.21p ps=13.68u pd=13.68u
Xk1k vin1 boot1 bot1 0 sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xbot1 bot1 0 cap_cmim w=38.3u l=38.3u
Xrst1 bot1 reset 0 0 sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xtop1 top1 swing cap_cmim w=38.4u l=38.4u

Xk2a vin2 boot2 bot2 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xk2b vin2 boot2 bot2 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xk2c vin2 boot2 bot2 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xk2d vin2 boot2 bot2 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xk2e vin2 boot2 bot2 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xk2f vin2 boot2 bot2 0 sg13_lv_nmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u
Xk2g vin2 boot2 bot2 0 sg13_lv_nmos w=1.25u l=0.13u as=0.425p ad=0.425p ps=3.18u pd=3.18u
Xk2h vin2 boot2 bot2 0 sg13_lv_nmos w=2.25u l=0.13u as=0.765p ad=0.765p ps=5.18u pd=5.18u
Xk2i vin2 boot2 bot2 0 sg13_lv_nmos w=3.75u l=0.13u as=1.275p ad=1.275p ps=8.18u pd=8.18u
Xk2j vin2 boot2 bot2 0 sg13_lv_nmos w=6.5u l=0.13u as=2.21p ad=2.21p ps=13.68u pd=13.68u
Xk2k vin2 boot2 bot2 0 sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xbot2 bot2 0 cap_cmim w=38.3u l=38.3u
Xrst2 bot2 reset 0 0 sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xtop2 top2 swing cap_cmim w=38.4u l=38.4u

* top and bottom plates float in hold, so the operating point gets them here
.ic v(top1)=0.79 v(top2)=0.79 v(bot1)=0 v(bot2)=0

* settle_ns is read from the last time point outside the band, so the largest step is its
* resolution.
.param tmax=0.25n
.tran {tmax} 3.1u 0 {tmax}

.control
save all
run
let t = time

* TERMINAL STRESS
* Every MOS of both samplers is covered (instances X...):
* i1n i1p i2n i2p i3n i3p i4n i4p d1n d1p d2n d2p h1a h1b h1c h1d d3n d3p
* d4n d4p h2a h2b h2c h2d p1a p1b p1c p1d p2a p2b p2c p2d bin bbot bch btop
* bzd bzn bzu bpr bpd tin tbot tch ttop tzd tzn tzu tpr tpd sw
* stress_v takes every pair of gate, drain and source, and each PMOS n-well
* against all three. The NMOS bodies sit on the common p-substrate at 0 V, so
* a gate at VIN + VDD is 2.1 V from its body while the channel under it sits
* at VIN. Those pairs are printed apart as stress_substrate_v.
define larger(xa, xb) (xa + xb + abs(xa - xb)) / 2
define trio(xa, xb, xc) vecmax(larger(larger(abs(xa - xb), abs(xb - xc)), abs(xa - xc)))
define quad(xa, xb, xc, xw) larger(larger(trio(xa, xb, xc), trio(xw, xa, xc)), vecmax(abs(xw - xb)))
define body(xa, xb, xc) vecmax(larger(larger(abs(xa), abs(xb)), abs(xc)))
let stress_v = 0
let stress_substrate_v = 0
let vdd_n = v(vdd)
let vcmt_n = v(vcmt)
let sample_n = v(sample)
let sample_t_n = v(sample_t)
let zero = vdd_n * 0
foreach side 1 2
  if $side eq 1
    let vin_n = v(vin1)
    let top_n = v(top1)
    let boot_n = v(boot1)
    let sb_n = v(xs1.sb)
    let s_n = v(xs1.s)
    let tb_n = v(xs1.tb)
    let t_n = v(xs1.t)
    let sdb_n = v(xs1.sdb)
    let sd_n = v(xs1.sd)
    let bhold_n = v(xs1.bhold)
    let hm1_n = v(xs1.hm1)
    let tdb_n = v(xs1.tdb)
    let td_n = v(xs1.td)
    let thold_n = v(xs1.thold)
    let hm2_n = v(xs1.hm2)
    let pm1_n = v(xs1.pm1)
    let bpull_n = v(xs1.bpull)
    let pm2_n = v(xs1.pm2)
    let tpull_n = v(xs1.tpull)
    let bcbn_n = v(xs1.bcbn)
    let bcbp_n = v(xs1.bcbp)
    let bz_n = v(xs1.bz)
    let bbp_n = v(xs1.bbp)
    let gt_n = v(xs1.gt)
    let tcbn_n = v(xs1.tcbn)
    let tcbp_n = v(xs1.tcbp)
    let tz_n = v(xs1.tz)
    let tbp_n = v(xs1.tbp)
  else
    let vin_n = v(vin2)
    let top_n = v(top2)
    let boot_n = v(boot2)
    let sb_n = v(xs2.sb)
    let s_n = v(xs2.s)
    let tb_n = v(xs2.tb)
    let t_n = v(xs2.t)
    let sdb_n = v(xs2.sdb)
    let sd_n = v(xs2.sd)
    let bhold_n = v(xs2.bhold)
    let hm1_n = v(xs2.hm1)
    let tdb_n = v(xs2.tdb)
    let td_n = v(xs2.td)
    let thold_n = v(xs2.thold)
    let hm2_n = v(xs2.hm2)
    let pm1_n = v(xs2.pm1)
    let bpull_n = v(xs2.bpull)
    let pm2_n = v(xs2.pm2)
    let tpull_n = v(xs2.tpull)
    let bcbn_n = v(xs2.bcbn)
    let bcbp_n = v(xs2.bcbp)
    let bz_n = v(xs2.bz)
    let bbp_n = v(xs2.bbp)
    let gt_n = v(xs2.gt)
    let tcbn_n = v(xs2.tcbn)
    let tcbp_n = v(xs2.tcbp)
    let tz_n = v(xs2.tz)
    let tbp_n = v(xs2.tbp)
  end

  let stress_v = larger(stress_v, trio(sb_n, sample_n, zero))
  let stress_v = larger(stress_v, quad(sb_n, sample_n, vdd_n, vdd_n))
  let stress_v = larger(stress_v, trio(s_n, sb_n, zero))
  let stress_v = larger(stress_v, quad(s_n, sb_n, vdd_n, vdd_n))
  let stress_v = larger(stress_v, trio(tb_n, sample_t_n, zero))
  let stress_v = larger(stress_v, quad(tb_n, sample_t_n, vdd_n, vdd_n))
  let stress_v = larger(stress_v, trio(t_n, tb_n, zero))
  let stress_v = larger(stress_v, quad(t_n, tb_n, vdd_n, vdd_n))
  let stress_v = larger(stress_v, trio(sdb_n, s_n, zero))
  let stress_v = larger(stress_v, quad(sdb_n, s_n, vdd_n, vdd_n))
  let stress_v = larger(stress_v, trio(sd_n, sdb_n, zero))
  let stress_v = larger(stress_v, quad(sd_n, sdb_n, vdd_n, vdd_n))
  let stress_v = larger(stress_v, quad(bhold_n, s_n, vdd_n, vdd_n))
  let stress_v = larger(stress_v, quad(bhold_n, sd_n, vdd_n, vdd_n))
  let stress_v = larger(stress_v, trio(bhold_n, s_n, hm1_n))
  let stress_v = larger(stress_v, trio(hm1_n, sd_n, zero))
  let stress_v = larger(stress_v, trio(tdb_n, t_n, zero))
  let stress_v = larger(stress_v, quad(tdb_n, t_n, vdd_n, vdd_n))
  let stress_v = larger(stress_v, trio(td_n, tdb_n, zero))
  let stress_v = larger(stress_v, quad(td_n, tdb_n, vdd_n, vdd_n))
  let stress_v = larger(stress_v, quad(thold_n, t_n, vdd_n, vdd_n))
  let stress_v = larger(stress_v, quad(thold_n, td_n, vdd_n, vdd_n))
  let stress_v = larger(stress_v, trio(thold_n, t_n, hm2_n))
  let stress_v = larger(stress_v, trio(hm2_n, td_n, zero))
  let stress_v = larger(stress_v, quad(pm1_n, s_n, vdd_n, vdd_n))
  let stress_v = larger(stress_v, quad(bpull_n, sd_n, pm1_n, vdd_n))
  let stress_v = larger(stress_v, trio(bpull_n, s_n, zero))
  let stress_v = larger(stress_v, trio(bpull_n, sd_n, zero))
  let stress_v = larger(stress_v, quad(pm2_n, t_n, vdd_n, vdd_n))
  let stress_v = larger(stress_v, quad(tpull_n, td_n, pm2_n, vdd_n))
  let stress_v = larger(stress_v, trio(tpull_n, t_n, zero))
  let stress_v = larger(stress_v, trio(tpull_n, td_n, zero))
  let stress_v = larger(stress_v, trio(vin_n, boot_n, bcbn_n))
  let stress_v = larger(stress_v, trio(bcbn_n, bhold_n, zero))
  let stress_v = larger(stress_v, quad(bcbp_n, boot_n, vdd_n, bcbp_n))
  let stress_v = larger(stress_v, quad(boot_n, bz_n, bcbp_n, bcbp_n))
  let stress_v = larger(stress_v, trio(bz_n, s_n, bcbn_n))
  let stress_v = larger(stress_v, trio(bz_n, boot_n, bcbn_n))
  let stress_v = larger(stress_v, quad(bz_n, s_n, vdd_n, vdd_n))
  let stress_v = larger(stress_v, trio(boot_n, vdd_n, bbp_n))
  let stress_v = larger(stress_v, trio(bbp_n, bpull_n, zero))
  let stress_v = larger(stress_v, trio(vcmt_n, gt_n, tcbn_n))
  let stress_v = larger(stress_v, trio(tcbn_n, thold_n, zero))
  let stress_v = larger(stress_v, quad(tcbp_n, gt_n, vdd_n, tcbp_n))
  let stress_v = larger(stress_v, quad(gt_n, tz_n, tcbp_n, tcbp_n))
  let stress_v = larger(stress_v, trio(tz_n, t_n, tcbn_n))
  let stress_v = larger(stress_v, trio(tz_n, gt_n, tcbn_n))
  let stress_v = larger(stress_v, quad(tz_n, t_n, vdd_n, vdd_n))
  let stress_v = larger(stress_v, trio(gt_n, vdd_n, tbp_n))
  let stress_v = larger(stress_v, trio(tbp_n, tpull_n, zero))
  let stress_v = larger(stress_v, trio(top_n, gt_n, vcmt_n))

  let stress_substrate_v = larger(stress_substrate_v, body(sb_n, sample_n, zero))
  let stress_substrate_v = larger(stress_substrate_v, body(s_n, sb_n, zero))
  let stress_substrate_v = larger(stress_substrate_v, body(tb_n, sample_t_n, zero))
  let stress_substrate_v = larger(stress_substrate_v, body(t_n, tb_n, zero))
  let stress_substrate_v = larger(stress_substrate_v, body(sdb_n, s_n, zero))
  let stress_substrate_v = larger(stress_substrate_v, body(sd_n, sdb_n, zero))
  let stress_substrate_v = larger(stress_substrate_v, body(bhold_n, s_n, hm1_n))
  let stress_substrate_v = larger(stress_substrate_v, body(hm1_n, sd_n, zero))
  let stress_substrate_v = larger(stress_substrate_v, body(tdb_n, t_n, zero))
  let stress_substrate_v = larger(stress_substrate_v, body(td_n, tdb_n, zero))
  let stress_substrate_v = larger(stress_substrate_v, body(thold_n, t_n, hm2_n))
  let stress_substrate_v = larger(stress_substrate_v, body(hm2_n, td_n, zero))
  let stress_substrate_v = larger(stress_substrate_v, body(bpull_n, s_n, zero))
  let stress_substrate_v = larger(stress_substrate_v, body(bpull_n, sd_n, zero))
  let stress_substrate_v = larger(stress_substrate_v, body(tpull_n, t_n, zero))
  let stress_substrate_v = larger(stress_substrate_v, body(tpull_n, td_n, zero))
  let stress_substrate_v = larger(stress_substrate_v, body(vin_n, boot_n, bcbn_n))
  let stress_substrate_v = larger(stress_substrate_v, body(bcbn_n, bhold_n, zero))
  let stress_substrate_v = larger(stress_substrate_v, body(bz_n, s_n, bcbn_n))
  let stress_substrate_v = larger(stress_substrate_v, body(bz_n, boot_n, bcbn_n))
  let stress_substrate_v = larger(stress_substrate_v, body(boot_n, vdd_n, bbp_n))
  let stress_substrate_v = larger(stress_substrate_v, body(bbp_n, bpull_n, zero))
  let stress_substrate_v = larger(stress_substrate_v, body(vcmt_n, gt_n, tcbn_n))
  let stress_substrate_v = larger(stress_substrate_v, body(tcbn_n, thold_n, zero))
  let stress_substrate_v = larger(stress_substrate_v, body(tz_n, t_n, tcbn_n))
  let stress_substrate_v = larger(stress_substrate_v, body(tz_n, gt_n, tcbn_n))
  let stress_substrate_v = larger(stress_substrate_v, body(gt_n, vdd_n, tbp_n))
  let stress_substrate_v = larger(stress_substrate_v, body(tbp_n, tpull_n, zero))
  let stress_substrate_v = larger(stress_substrate_v, body(top_n, gt_n, vcmt_n))
end

* BOOSTED LEVELS
* Taken in the last track phase, 1 ns before SAMPLE_T falls.
meas tran boot_v find v(boot2) at=2.474u
meas tran vin_v find v(vin2) at=2.474u
meas tran gate_top_v find v(xs2.gt) at=2.474u
meas tran vcmt_v find v(vcmt) at=2.474u
meas tran top_v find v(top2) at=2.474u
let boot_drive_v = boot_v - vin_v
let top_drive_v = gate_top_v - vcmt_v
let top_error_mv = (top_v - vcmt_v) * 1e3

* TRACKING
* The bottom plates start the last track phase at 0 V and must reach 1.0 V.
* settle_ns is the time from SAMPLE rising until they stay within half an LSB
* (0.78 mV) of the source, and settle_error_mv the error at the sampling
* instant.
meas tran bot_v find v(bot2) at=2.475u
let settle_error_mv = (1.0 - bot_v) * 1e3
let out_band = (abs(1.0 - v(bot2)) gt 0.78m) * (t ge 2.1u) * (t le 2.475u)
let settle_ns = (vecmax(out_band * t) - 2.1u) * 1e9

* BOOT must be low before the array's drivers take the bottom plates
meas tran boot_off trig v(sample) val=0.5 fall=3 targ v(boot2) val=0.2 fall=3
let boot_off_ns = boot_off * 1e9

print stress_v stress_substrate_v
print boot_drive_v top_drive_v top_error_mv settle_ns settle_error_mv boot_off_ns
.endc

.end
