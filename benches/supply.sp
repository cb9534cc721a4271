kite supply: supply and reference current over whole conversions
.param speed=1 period={speed > 0.5 ? 62.5n : 500n}
.include $ROOT/benches/include/kite_bench.inc
.model kite_bench_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/bench_supply.vvp"]

* release 100 ns, averages between the first and third DONE
* The bridges start undefined at half the supply, which can read as a DONE edge at 0 ns, so the
* search for DONE starts at 200 ns.
* The run ends 70 ns after the third DONE at 1 MS/s. Run on to 3.28 us, it stopped on
* "timestep too small" at a latch evaluation in the next track phase, where the latch sees no input.
.tran 0.1n {100n + 49.6*period} uic
.save v(done) i(vdd) i(vrefp) i(vrefn)
.control
run
meas tran t_first when v(done)=0.6 rise=1 td=200n
meas tran t_third when v(done)=0.6 rise=3 td=200n
meas tran i_vdd avg i(vdd) from=t_first to=t_third
meas tran i_refp avg i(vrefp) from=t_first to=t_third
meas tran i_refn avg i(vrefn) from=t_first to=t_third
* Reference current is counted by its magnitude, whichever way it flows.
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
