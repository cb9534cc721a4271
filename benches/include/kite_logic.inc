.subckt kite_logic CLK PD COMP DP9 DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0
+ DN9 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0
+ SAMPLE SAMPLE_T WAKE DONE CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VDD

* INPUT BRIDGES
Aadc_in [CLK PD COMP] [in0 in1 in2] kite_logic_adc
.model kite_logic_adc adc_bridge (in_low=0.6 in_high=0.6 rise_delay=1e-12 fall_delay=1e-12)

* CONTROL
* Vector bits are listed MSB first.
Actl [in2 in1 in0] [out31 out30 out29 out28 out27 out26 out25 out24 out23 out22 out21 out20 out19 out18 out17 out16 out15 out14 out13 out12 out11 out10 out9 out8 out7 out6 out5 out4 out3 out2 out1 out0] kite_ctl
.model kite_ctl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/kite_sar_cosim.vvp"]

* OUTPUT BRIDGES
* The clock-to-output delay is in the wrapper, so the bridges add only their edges.
Adac_out [out9 out8 out7 out6 out5 out4 out3 out2 out1 out0 out19 out18 out17 out16 out15 out14 out13 out12 out11 out10 out20 out21 out22 out23 out31 out30 out29 out28 out27 out26 out25 out24]
+ [DP9 DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0 DN9 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0 SAMPLE SAMPLE_T WAKE DONE CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0] kite_logic_dac
.model kite_logic_dac dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1e-15 t_rise=100e-12 t_fall=100e-12)

.ends kite_logic
