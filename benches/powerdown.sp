kite powerdown: supply and reference current after PD is asserted in the middle of a conversion
.param speed=1 period={speed > 0.5 ? 62.5n : 500n}
.include $ROOT/benches/include/kite_bench.inc
.model kite_bench_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/bench_powerdown.vvp"]

* The largest step is 1 ns, half the time constant of the DAC drivers.
.param tmax=1n

* release 100 ns, one conversion with its DONE at 1.13 us, PD 600 ns later in the next one
* (8 ns after the latch's second decision), then the average over 1 us from 1 us after PD
.tran {tmax} 3.8u 0 {tmax} uic
.save v(done) v(pd) i(vdd) i(vrefp) i(vrefn)
.control
run
* The bridges start undefined at half the supply, which can read as an edge at 0 ns.
meas tran t_done when v(done)=0.6 rise=1 td=200n
meas tran t_pd when v(pd)=0.6 rise=1 td=200n
let pd_us = t_pd*1e6
let pd_after_done_us = (t_pd - t_done)*1e6
let from_pd = t_pd + 1u
let to_pd = t_pd + 2u
meas tran i_vdd avg i(vdd) from=$&from_pd to=$&to_pd
meas tran i_refp avg i(vrefp) from=$&from_pd to=$&to_pd
meas tran i_refn avg i(vrefn) from=$&from_pd to=$&to_pd
echo "pd_us = $&pd_us"
echo "pd_after_done_us = $&pd_after_done_us"
let vdd_ua = abs(i_vdd)*1e6
let refp_ua = abs(i_refp)*1e6
let refn_ua = abs(i_refn)*1e6
let supply_ua = vdd_ua + refp_ua + refn_ua
echo "vdd_ua = $&vdd_ua"
echo "refp_ua = $&refp_ua"
echo "refn_ua = $&refn_ua"
echo "supply_ua = $&supply_ua"
.endc
.end
