.subckt kite_sampler vdd vss vin vcmt sample sample_t top boot

* LOGIC INPUTS
* Minimum inverters, PMOS twice as wide. Devices without a reason below are
* minimum logic of the same kind.
Xi1n sb sample vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xi1p sb sample vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xi2n s sb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xi2p s sb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xi3n tb sample_t vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xi3p tb sample_t vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xi4n t tb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xi4p t tb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* BOTTOM-PLATE HOLD
* The bootstrap capacitor's bottom plate stays grounded for about 1 ns after
* track starts, until BOOT has been charged from VDD. Released at once, the
* floating capacitor would carry it to -0.5 V while charging BOOT.
Xd1n sdb s vss vss sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; slow for the delay
Xd1p sdb s vdd vdd sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; slow for the delay
Xcd1 sdb vss cap_cmim w=4u l=4u ; also swamps the coupling through the long gate
Xd2n sd sdb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xd2p sd sdb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xh1a bhold s vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; NAND, 1 um for the stacked pair
Xh1b bhold sd vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xh1c bhold s hm1 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xh1d hm1 sd vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xd3n tdb t vss vss sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as Xd1n
Xd3p tdb t vdd vdd sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as Xd1p
Xcd2 tdb vss cap_cmim w=4u l=4u ; as Xcd1
Xd4n td tdb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xd4p td tdb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xh2a thold t vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as Xh1a
Xh2b thold td vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xh2c thold t hm2 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xh2d hm2 td vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* BOOSTED-GATE PULL-DOWN ENABLE
* At the end of track the gate is pulled down only after the delay, once the
* bottom plate has fallen, so the series device never holds VIN + VDD.
Xp1a pm1 s vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; NOR, 1 um for the stacked pair
Xp1b bpull sd pm1 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xp1c bpull s vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xp1d bpull sd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xp2a pm2 t vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as Xp1a
Xp2b tpull td pm2 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xp2c tpull t vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xp2d tpull td vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* INPUT BOOTSTRAP
* BOOT drives the gates of the array's 11 bottom-plate switches, about 40 fF.
* The charge PMOS keeps its n-well on the boosted plate, and BOOT is pulled
* down through a device gated at VDD, so no terminal pair sees VIN + VDD.
Xcb bcbp bcbn cap_cmim w=18u l=18u ; 0.49 pF, BOOT reaches about VIN + 0.85 VDD
Xbin vin boot bcbn vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; lifts the plate in about 1 ns
Xbbot bcbn bhold vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; outruns the input device
Xbch bcbp boot vdd bcbp sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; recharges in hold within 10 ns
Xbtop boot bz bcbp bcbp sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; charges BOOT in under 1 ns
Xbzd bz s bcbn vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives only the top device's gate
Xbzn bz boot bcbn vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xbzu bz s vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xbpr boot vdd bbp vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; BOOT low 2 ns after SAMPLE at typical, 3.9 ns drawn
Xbpd bbp bpull vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as wide as its series device

* TOP-PLATE SWITCH
* The same bootstrap on VCMT gives the switch about 0.75 VDD of gate drive as
* drawn, enough to pass 0.79 V at 1.08 V.
Xct tcbp tcbn cap_cmim w=8u l=8u ; 0.1 pF against about 10 fF of gates and 17 fF of drawn wire
Xtin vcmt gt tcbn vss sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak, it conducts while the bottom plate is held
Xtbot tcbn thold vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; a quarter of Xbbot for a fifth of its capacitor
Xtch tcbp gt vdd tcbp sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; half of Xbch for a fifth of its capacitor
Xttop gt tz tcbp tcbp sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; only the switch's gate to charge
Xtzd tz t tcbn vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as Xbzd
Xtzn tz gt tcbn vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xtzu tz t vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xtpr gt vdd tbp vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; only the switch's gate to discharge
Xtpd tbp tpull vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xsw top gt vcmt vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 3 kOhm, 7 ns into 2.2 pF, 12 pA off

.ends kite_sampler
