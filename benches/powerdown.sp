kite powerdown: supply and reference current with PD held high
.param speed=1 period={speed > 0.5 ? 62.5n : 500n}
.include $ROOT/benches/include/kite_bench.inc
.model kite_bench_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/bench_powerdown.vvp"]

.tran 0.1n 3u uic
.save i(vdd) i(vrefp) i(vrefn)
.control
run
meas tran i_vdd avg i(vdd) from=2u to=3u
meas tran i_refp avg i(vrefp) from=2u to=3u
meas tran i_refn avg i(vrefn) from=2u to=3u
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
