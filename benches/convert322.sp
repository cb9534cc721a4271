kite convert322: input 1e-5 LSB either side of x = 322, the first trial threshold
.param speed=1 period={speed > 0.5 ? 62.5n : 500n}
.include $ROOT/benches/include/kite_bench.inc
.model kite_bench_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/bench_edge322.vvp"]

* release 100 ns, warm-up, six bisection steps and two conversions at the edge
.tran 0.1n 9.4u uic
.save v(done)
.control
run
.endc
.end
