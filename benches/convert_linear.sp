kite convert_linear: the slope-4 line as the loaded table, first transition by bisection, then eight mid-code levels at 1 MS/s
.param speed=1 period={speed > 0.5 ? 62.5n : 500n}
.include $ROOT/benches/include/kite_bench.inc
.model kite_bench_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/bench_linear.vvp"]

* The largest step is 1 ns, half the time constant of the DAC drivers. The truncation-error
* control still takes short steps at the edges and latch decisions.
.param tmax=1n

* release 100 ns, two bisection steps from the first DONE at 1.13 us, room for a conversion at
* the end of the bracket, then eight levels
.tran {tmax} 12.25u 0 {tmax} uic
.save v(done) v(pd)
.control
* The sequencer parks the converter in power-down after its last record, which ends the run.
stop when time > 1u when v(pd) > 0.6
run
.endc
.end
