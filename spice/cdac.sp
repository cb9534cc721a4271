* ONE BIT
* units: 1.15 um cap_cmim units in the bit; wsw, wp, wn: sampling switch and driver widths
.subckt kite_cdac_bit VDD VSS VIN BOOT TOP RAILP RAILN D units=1 wsw=0.3u wp=0.5u wn=0.3u

* bit capacitor, one kit instance so the cdac bench reads it as one value; LVS merges the drawn units into it
XC TOP BOT cap_cmim w=1.15u l=1.15u m={units}

* sampling switch, gate boosted to VIN + VDD while tracking
XMS BOT BOOT VIN VSS sg13_lv_nmos w={wsw} l=0.13u as={wsw*0.34u} ad={wsw*0.34u} ps={2*(wsw+0.34u)} pd={2*(wsw+0.34u)}

* data inverter
XMDP DB D VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMDN DB D VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* reference driver on the gated rails, n-well on VDD above both references
XMP BOT DB RAILP VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XMN BOT DB RAILN VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
.ends kite_cdac_bit

* ONE SIDE
.subckt kite_cdac VDD VSS VIN BOOT SAMPLE TOP VREFP VREFN VDUM D9 D8 D7 D6 D5 D4 D3 D2 D1 D0

* sample buffer
XMSBP SB SAMPLE VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSBN SB SAMPLE VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* rail enable delay
* The rails reconnect about 3 ns after SAMPLE falls, once BOOT is low, so the drivers never meet
* VIN through a sampling switch that is still on. They still disconnect at once when SAMPLE rises.
XMD1P SBX SB VDD VDD sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMD1N SBX SB VSS VSS sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCD1 SBX VSS cap_cmim w=3u l=3u
XMD2P SBD SBX VDD VDD sg13_lv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMD2N SBD SBX VSS VSS sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCD2 SBD VSS cap_cmim w=3u l=3u
XMEAP ENB SB VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMEBP ENB SBD VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMEAN ENB SB ENX VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMEBN ENX SBD VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMENP EN ENB VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMENN EN ENB VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* REFERENCE RAILS
* The rails are cut from the references while tracking, so every driver can be a plain inverter
* and its bottom plate follows VIN through the sampling switch without a crowbar path.
XMRP RAILP ENB VREFP VDD sg13_lv_pmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.68u pd=40.68u ; about 150 ohm, under the 50 ohm source and bit drivers
XMRN RAILN EN VREFN VSS sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u ; about 150 ohm

* bits, switch and drivers scaled with the capacitor down to bit 6
* Bit 9 is 1.11 pF; 4 um switches and 6 um/2 um drivers keep each RC near 0.3 ns.
X9 VDD VSS VIN BOOT TOP RAILP RAILN D9 kite_cdac_bit units=512 wsw=4u wp=6u wn=2u
X8 VDD VSS VIN BOOT TOP RAILP RAILN D8 kite_cdac_bit units=256 wsw=2u wp=3u wn=1u
X7 VDD VSS VIN BOOT TOP RAILP RAILN D7 kite_cdac_bit units=128 wsw=1u wp=1.5u wn=0.5u
X6 VDD VSS VIN BOOT TOP RAILP RAILN D6 kite_cdac_bit units=64 wsw=0.5u wp=0.8u wn=0.3u
X5 VDD VSS VIN BOOT TOP RAILP RAILN D5 kite_cdac_bit units=32 wsw=0.3u wp=0.5u wn=0.3u
X4 VDD VSS VIN BOOT TOP RAILP RAILN D4 kite_cdac_bit units=16 wsw=0.3u wp=0.5u wn=0.3u
X3 VDD VSS VIN BOOT TOP RAILP RAILN D3 kite_cdac_bit units=8 wsw=0.3u wp=0.5u wn=0.3u
X2 VDD VSS VIN BOOT TOP RAILP RAILN D2 kite_cdac_bit units=4 wsw=0.3u wp=0.5u wn=0.3u
X1 VDD VSS VIN BOOT TOP RAILP RAILN D1 kite_cdac_bit units=2 wsw=0.3u wp=0.5u wn=0.3u
X0 VDD VSS VIN BOOT TOP RAILP RAILN D0 kite_cdac_bit units=1 wsw=0.3u wp=0.5u wn=0.3u

* dummy unit
* It samples VIN with the bits and then holds VDUM (VREFN on the P side, VREFP on the N side),
* which puts the threshold at x = D exactly instead of 1024 D / 1023.
XCD TOP BOTD cap_cmim w=1.15u l=1.15u
XMSD BOTD BOOT VIN VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMDN BOTD EN VDUM VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMDP BOTD ENB VDUM VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends kite_cdac
