* Converter harness: supplies, clock, references, level source, control and sequencer.
* The deck sets period, the co-simulation model kite_bench_model and the transient.
* Transients start from zero with uic, as at power-on: the bridges give no logic levels to an
* operating point, and with SAMPLE low the bootstrap plates have no DC path.

.include $ROOT/spice/analog.sp

* SUPPLIES AND REFERENCES
VDD vdd 0 {vdd}
VREFP refps 0 {vrefp}
VREFN refns 0 {vrefn}
RREFP refps refp 50
RREFN refns refn 50

* CLOCK AND SPEED
VCLK clks 0 PULSE(0 {vdd} 0 100p 100p {period/2-100p} {period})
RCLK clks clk 100
VSPEED speeds 0 {vdd*speed}
RSPEED speeds speed 1k

* CONTROL AND SEQUENCER
* One Icarus run holds the conversion control and the sequencer, which sets PD and the input level.
AIN [comp clk] [dcomp dclk] kite_logic_in
.model kite_logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
ABENCH [dcomp dclk] [dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 ddone dwake dsample_t dsample ddn9 ddn8 ddn7 ddn6 ddn5 ddn4 ddn3 ddn2 ddn1 ddn0 ddp9 ddp8 ddp7 ddp6 ddp5 ddp4 ddp3 ddp2 ddp1 ddp0
+ dpd lvd30 lvd29 lvd28 lvd27 lvd26 lvd25 lvd24 lvd23 lvd22 lvd21 lvd20 lvd19 lvd18 lvd17 lvd16 lvd15 lvd14 lvd13 lvd12 lvd11 lvd10 lvd9 lvd8 lvd7 lvd6 lvd5 lvd4 lvd3 lvd2 lvd1 lvd0 ddecide] kite_bench_model
ACTL [ddp9 ddp8 ddp7 ddp6 ddp5 ddp4 ddp3 ddp2 ddp1 ddp0 ddn9 ddn8 ddn7 ddn6 ddn5 ddn4 ddn3 ddn2 ddn1 ddn0 dsample dsample_t dwake ddone dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0]
+ [dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 sample sample_t wake done code7 code6 code5 code4 code3 code2 code1 code0] kite_logic_out
ADECIDE [ddecide] [decide] kite_logic_out
.model kite_logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p input_load=1e-15
ALEVEL [lvd30 lvd29 lvd28 lvd27 lvd26 lvd25 lvd24 lvd23 lvd22 lvd21 lvd20 lvd19 lvd18 lvd17 lvd16 lvd15 lvd14 lvd13 lvd12 lvd11 lvd10 lvd9 lvd8 lvd7 lvd6 lvd5 lvd4 lvd3 lvd2 lvd1 lvd0] [lv30 lv29 lv28 lv27 lv26 lv25 lv24 lv23 lv22 lv21 lv20 lv19 lv18 lv17 lv16 lv15 lv14 lv13 lv12 lv11 lv10 lv9 lv8 lv7 lv6 lv5 lv4 lv3 lv2 lv1 lv0] kite_level_bit
.model kite_level_bit dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=1n t_fall=1n input_load=1e-15
APD [dpd] [pds] kite_pd_bit
.model kite_pd_bit dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p input_load=1e-15
RPD pds pd 200

* INPUT
* x = sum of the level bits in 2^-20 LSB, less 64 LSB; VINP - VINN = 1.6 x / 1024 - 0.8 V
BLEVEL xlevel 0 V = v(lv30)*1024 + v(lv29)*512 + v(lv28)*256 + v(lv27)*128 + v(lv26)*64 + v(lv25)*32 + v(lv24)*16 + v(lv23)*8 + v(lv22)*4
+ + v(lv21)*2 + v(lv20)*1 + v(lv19)*0.5 + v(lv18)*0.25 + v(lv17)*0.125 + v(lv16)*0.0625 + v(lv15)*0.03125
+ + v(lv14)*0.015625 + v(lv13)*0.0078125 + v(lv12)*0.00390625 + v(lv11)*0.001953125 + v(lv10)*0.0009765625
+ + v(lv9)*0.00048828125 + v(lv8)*0.000244140625 + v(lv7)*0.0001220703125 + v(lv6)*6.103515625e-05
+ + v(lv5)*3.0517578125e-05 + v(lv4)*1.52587890625e-05 + v(lv3)*7.62939453125e-06 + v(lv2)*3.81469726562e-06
+ + v(lv1)*1.90734863281e-06 + v(lv0)*9.53674316406e-07
+ - 64
BINP inps 0 V = {vcm} + 0.5*(v(xlevel)*1.6/1024 - 0.8)
BINN inns 0 V = {vcm} - 0.5*(v(xlevel)*1.6/1024 - 0.8)
RINP inps vinp 1k
RINN inns vinn 1k

* CONVERTER
XANA vdd 0 refp refn vinp vinn clk pd speed wake sample sample_t decide
+ dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 comp kite_analog

* flop input and wire on COMP
CCOMP comp 0 5f
