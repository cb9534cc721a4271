kite supply: supply and reference current over whole conversion periods
.param speed=1 period={speed > 0.5 ? 62.5n : 500n}
.include $ROOT/benches/include/kite_bench.inc
.model kite_bench_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/bench_supply.vvp"]

* The largest step is 1 ns, half the time constant of the DAC drivers.
.param tmax=1n

* release 100 ns, warm-up conversion, then the average from its DONE over two periods at 1 MS/s
* and over one at 125 kS/s. The last DONE comes at clock edge 50 or 33, and the run ends two
* clocks later.
.csparam last_done={speed > 0.5 ? 3 : 2}
.param last_edge={speed > 0.5 ? 50 : 33}
.tran {tmax} {(last_edge + 2)*period} 0 {tmax} uic
.save v(done) i(vdd) i(vrefp) i(vrefn)
.control
run
* The bridges start undefined at half the supply, which can read as a DONE edge at 0 ns.
meas tran t_first when v(done)=0.6 rise=1 td=200n
meas tran t_last when v(done)=0.6 rise=$&last_done td=200n
meas tran i_vdd avg i(vdd) from=t_first to=t_last
meas tran i_refp avg i(vrefp) from=t_first to=t_last
meas tran i_refn avg i(vrefn) from=t_first to=t_last

* Reference current is counted by its magnitude, whichever way it flows.
let vdd_ua = abs(i_vdd)*1e6
let refp_ua = abs(i_refp)*1e6
let refn_ua = abs(i_refn)*1e6
let supply_ua = vdd_ua + refp_ua + refn_ua
echo "vdd_ua = $&vdd_ua"
echo "refp_ua = $&refp_ua"
echo "refn_ua = $&refn_ua"
echo "supply_ua = $&supply_ua"
* waveform for the datasheet's supply plot
wrdata supply_wave.txt i(vdd) i(vrefp) i(vrefn) v(done)
.endc
.end
