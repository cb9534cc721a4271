kite wake: long power-down, release, first valid code at 1 MS/s
.param speed=1 period={speed > 0.5 ? 62.5n : 500n}
.include $ROOT/benches/include/kite_bench.inc
.model kite_bench_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/bench_wake.vvp"]

* After a long power-down the common-mode node, its decoupling and both top plates sit at 0 V.
.ic v(xana.vcmt)=0 v(xana.topp)=0 v(xana.topn)=0

* The largest step is 1 ns, half the time constant of the DAC drivers. The truncation-error
* control still takes short steps at the edges and latch decisions.
.param tmax=1n

* release 200 ns, one wake conversion, two bisection steps and room for a conversion at the end
* of the bracket
.tran {tmax} 4.35u 0 {tmax} uic
.save v(done) v(pd) v(sample_t) v(xana.vcmt)
.control
* The sequencer parks the converter in power-down after its last record, which ends the run.
stop when time > 1u when v(pd) > 0.6
run
meas tran t_release when v(pd)=0.6 fall=1
meas tran vcmt_first_sample find v(xana.vcmt) when v(sample_t)=0.6 fall=1
* waveform for the datasheet's wake-up plot
wrdata wake_wave.txt v(pd) v(done) v(sample_t) v(xana.vcmt)
.endc
.end
