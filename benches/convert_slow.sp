kite convert_slow: dark levels at 125 kS/s with a 2 MHz clock
.param speed=0 period={speed > 0.5 ? 62.5n : 500n}
.include $ROOT/benches/include/kite_bench.inc
.model kite_bench_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/bench_slow.vvp"]

* The largest step is 1 ns, half the time constant of the DAC drivers. The truncation-error
* control still takes short steps at the edges and latch decisions.
.param tmax=1n

* release 100 ns, two bisection steps from the first DONE at 8.5 us, room for a third conversion
* at the end of the bracket, and three levels
.tran {tmax} 49u 0 {tmax} uic
.save v(done) v(pd)
.control
* The sequencer parks the converter in power-down after its last record, which ends the run.
stop when time > 1u when v(pd) > 0.6
run
.endc
.end
