kite convert_slow: dark levels at 125 kS/s with a 2 MHz clock
.param speed=0 period={speed > 0.5 ? 62.5n : 500n}
.include $ROOT/benches/include/kite_bench.inc
.model kite_bench_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/bench_slow.vvp"]

* release 100 ns, first DONE 9.6 us later, then five bisection steps and three levels
.tran 0.5n 74u uic
.save v(done)
.control
run
.endc
.end
