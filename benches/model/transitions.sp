kite model bench: single decisions of kite_analog next to the eight test levels
.param speed=1
.param period={speed > 0.5 ? 62.5n : 500n}
.include $ROOT/benches/include/kite_bench.inc
* The model bench copies the sequencer into the run folder. ngspice lowercases an absolute
* path here, which breaks in a folder whose name has capitals.
.model kite_bench_model d_cosim simulation="ivlng" sim_args=["./bench_probe.vvp"]

* The largest step is 1 ns, as in the converter decks. At 2 ns the Icarus interface reported
* time reversals while ngspice rejected steps.
.param tmax=1n

* Release at 100 ns, the first sampling edge eight clocks later, then three clocks a decision
* for three steps and an edge decision on each of the sixteen transitions, 12.7 us in all. The
* sequencer raises DONE after its last decision, which ends the run.
.tran {tmax} 12.7u 0 {tmax} uic
.save v(comp) v(done)
.control
stop when v(done) > 0.6
run
.endc
.end
