kite comparator input-referred noise
* The figure is an estimate from .noise, since ngspice has no periodic noise analysis. The preamp
* is taken at the latch's reset point and the latch's own share is added as an estimate below.

.param speed=1

* SUPPLY, REFERENCES AND BIAS
* ITAIL comes from the bias generator at the same corner.
Vdd vdd 0 {vdd}
Vspeed speeds 0 {speed*vdd}
Rspeed speeds spd 300
Vpd pds 0 0
Rpd pds pd 300
Vdecide decides 0 {vdd}
Rdecide decides decide 300
Vrefp refps 0 {vrefp}
Rrefp refps refp 50
Vrefn refns 0 {vrefn}
Rrefn refns refn 50
Vwake wakes 0 0
Rwake wakes wake 300
Xbias vdd 0 refp refn pd spd wake itail_bias vcmt kite_bias
Vitail itail_bias itail 0
Cwit itail 0 20f
Cwvc vcmt 0 50f

* CLOCK HIGH, LATCH IN RESET
Vclk clks 0 {vdd}
Rclk clks clk 300

* INPUTS AT THE TOP-PLATE COMMON MODE
* The 1 kOhm sources are kept out of the noise so that only the comparator is counted.
Vinp inps 0 dc 0.79 ac 1
Vinn inns 0 dc 0.79
Rinp inps inp 1k noisy=0
Rinn inns inn 1k noisy=0
Ctopp inp 0 2.2p
Ctopn inn 0 2.2p

Xdut vdd 0 itail spd pd clk decide inp inn comp kite_comparator
Xload vdd 0 comp compb flop_input

* NEXT STAGE
.subckt flop_input VDD VSS A Y
XMn Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMp Y A VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Cwire A VSS 5f
.ends

* THERMOMETER
* kT is read from the simulator's own thermal noise of this resistor at the run temperature
Vtherm thin 0 dc 0 ac 1
Rtherm thin thout 1k
Rtherm2 thout 0 1g noisy=0

.control
* BIAS
* .noise takes the operating point, where a beta multiplier can also rest at zero current, so the
* tail current is read first, and a core that did not start gives no figure.
op
let itail_ua = abs(i(vitail)) * 1e6
print itail_ua

* PREAMP GAIN
ac dec 10 1k 10k
let gain = mag(v(xdut.prep) - v(xdut.pren))[0]

* PREAMP NOISE
* The latch samples the preamp output through an integration window of roughly 0.1 to 0.3 ns, whose
* noise bandwidth 1/(2 Tint) of 1.5 GHz or more lies well above the preamp pole (about 100 MHz at
* SPEED high, 12 MHz at SPEED low). The preamp output noise is therefore integrated up to 10 GHz,
* where its own pole has cut it off. The lower edge of 1 kHz treats slower drift as offset, which is
* removed once a line. The last argument asks for each device's contribution, read by NOISE PARTS
* below.
noise v(xdut.prep, xdut.pren) Vinp dec 20 1k 10g 1

* KT
noise v(thout) Vtherm lin 1 1meg 1meg

* LATCH SHARE
* Each input device of the StrongARM integrates its drain noise 4 kT gamma gm over Tint while its
* signal builds gm v Tint, so the input-referred variance is 4 kT gamma / (gm Tint). With
* Tint = C dV / Id this is 4 kT gamma / ((gm/Id) C dV). Taken pessimistically with gamma = 1,
* gm/Id = 5 (strong inversion as evaluation starts), C = 5 fF on each pair drain and dV = 0.3 V
* before the cross-coupled pair takes over.
let preamp_mv = 1000*noise2.onoise_total/ac1.gain
let kt = noise3.onoise_spectrum^2/4/1000
let latch_v2 = 4*kt/(5*5e-15*0.3)
let latch_mv = 1000*sqrt(latch_v2)/ac1.gain
let noise_mv = sqrt(preamp_mv^2 + latch_mv^2)
print ac1.gain preamp_mv latch_mv
if op1.itail_ua gt 0.1
  print noise_mv
else
  echo "noise: ITAIL below 0.1 uA at the operating point, the bias core did not start"
end

* NOISE PARTS
* Every contribution of the integrated plot goes to a file in the run folder, where kite.noise_post
* sums the rhigh loads' share by the kit's inner device name, so the share holds on an extracted
* netlist, whose instance names differ.
setplot noise2
print all > noise_parts.txt
.endc
.end
