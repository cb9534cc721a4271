kite hold: drift of the top-plate difference over trial 1, D = 322 against x = 1019.8
.param speed=1 period={speed > 0.5 ? 62.5n : 500n}
.param tsample={6*period} ttrial={6.5*period}

* SUPPLIES AND REFERENCES
VDD vdd 0 {vdd}
VREFP refps 0 {vrefp}
VREFN refns 0 {vrefn}
RREFP refps refp 50
RREFN refns refn 50

* INPUT AT x = 1019.8, INSIDE CODE 254
VINP inps 0 {vcm + 0.5*(1019.8*1.6/1024 - 0.8)}
VINN inns 0 {vcm - 0.5*(1019.8*1.6/1024 - 0.8)}
RINP inps vinp 1k
RINN inns vinn 1k

* LOGIC
* The bench opens with 100 ns of hold, as after a conversion, so that both bootstrap capacitors are
* charged when tracking starts. WAKE is high for the first 300 ns, the top plates are released at
* tsample and the trial is driven half a clock later.
VPD pds 0 0
RPD pds pd 200
VDECIDE decides 0 {vdd}
RDECIDE decides decide 200
VSPEED speeds 0 {vdd*speed}
RSPEED speeds speed 1k
VWAKE wakes 0 PWL(0 {vdd} 300n {vdd} 300.1n 0)
RWAKE wakes wake 200
VCLK clks 0 PULSE(0 {vdd} 0 100p 100p {period/2-100p} {period})
RCLK clks clk 100
VSAMT samts 0 PWL(0 0 100n 0 100.1n {vdd} {tsample} {vdd} {tsample+100p} 0)
RSAMT samts sample_t 200
VSAMP samps 0 PWL(0 0 100n 0 100.1n {vdd} {ttrial} {vdd} {ttrial+100p} 0)
RSAMP samps sample 200
VDP9 dp9s 0 0
RDP9 dp9s dp9 200
VDP8 dp8s 0 {vdd}
RDP8 dp8s dp8 200
VDP7 dp7s 0 0
RDP7 dp7s dp7 200
VDP6 dp6s 0 {vdd}
RDP6 dp6s dp6 200
VDP5 dp5s 0 0
RDP5 dp5s dp5 200
VDP4 dp4s 0 0
RDP4 dp4s dp4 200
VDP3 dp3s 0 0
RDP3 dp3s dp3 200
VDP2 dp2s 0 0
RDP2 dp2s dp2 200
VDP1 dp1s 0 {vdd}
RDP1 dp1s dp1 200
VDP0 dp0s 0 0
RDP0 dp0s dp0 200
VDN9 dn9s 0 {vdd}
RDN9 dn9s dn9 200
VDN8 dn8s 0 0
RDN8 dn8s dn8 200
VDN7 dn7s 0 {vdd}
RDN7 dn7s dn7 200
VDN6 dn6s 0 0
RDN6 dn6s dn6 200
VDN5 dn5s 0 {vdd}
RDN5 dn5s dn5 200
VDN4 dn4s 0 {vdd}
RDN4 dn4s dn4 200
VDN3 dn3s 0 {vdd}
RDN3 dn3s dn3 200
VDN2 dn2s 0 {vdd}
RDN2 dn2s dn2 200
VDN1 dn1s 0 0
RDN1 dn1s dn1 200
VDN0 dn0s 0 {vdd}
RDN0 dn0s dn0 200

* SAMPLERS, ARRAYS AND COMPARATOR LOAD
XBIAS vdd 0 refp refn pd speed wake itail vcmt kite_bias
XSAMPP vdd 0 vinp vcmt sample sample_t topp bootp kite_sampler
XDACP vdd 0 vinp bootp sample topp refp refn refn dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 kite_cdac
XSAMPN vdd 0 vinn vcmt sample sample_t topn bootn kite_sampler
XDACN vdd 0 vinn bootn sample topn refp refn refp dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 kite_cdac
XCOMP vdd 0 itail speed pd clk decide topn topp comp kite_comparator
CCOMP comp 0 5f

* The trial is held for three trial lengths (1.5 clocks each) and the drift is read over the last
* one. The preamp input charge settles over the first, slowly at 125 kS/s, and comes back once the
* search nears balance, so only the drift that remains is leakage.
.csparam tstart={ttrial + 3*period} tend={ttrial + 4.5*period}
.param tmax=1n
.tran {tmax} {ttrial + 4.5*period} 0 {tmax}
.save v(topp) v(topn)
.control
run
let vdiff = v(topp) - v(topn)
meas tran vstart find vdiff at=$&tstart
meas tran vend find vdiff at=$&tend
* The trial sits 697.8 LSB from the input, so the difference itself calibrates the LSB.
let lsb_mv = abs(vstart)/697.8*1e3
let drift_lsb = abs(vend - vstart)*1e3/lsb_mv
echo "lsb_mv = $&lsb_mv"
echo "drift_lsb = $&drift_lsb"
.endc
.end
