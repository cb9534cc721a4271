kite convert: first transition by bisection, then eight mid-code levels at 1 MS/s
.param speed=1 period={speed > 0.5 ? 62.5n : 500n}
.include $ROOT/benches/include/kite_bench.inc
.model kite_bench_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/bench_convert.vvp"]

* release 100 ns, first DONE 1.2 us later, then 14 conversions of 16 clocks
.tran 0.1n 15.4u uic
.save v(done)
.control
run
.endc
.end
