kite_cdac bit capacitance through the reference drivers
* Each bit in turn is set to VREFP with the others at VREFN, and the top-plate current for a
* small signal on VREFP gives that bit's capacitance through its own driver and wiring.
* The current with every bit at VREFN is taken off first. It is the signal that the off PMOS
* drivers leak into the low bits' plates (0.03 fF at ff, 85 C and 1.08 V), which changes by a
* bit's own 1e-5 share from code to code and so moves no threshold measurably.

.param bit9=0 bit8=0 bit7=0 bit6=0 bit5=0 bit4=0 bit3=0 bit2=0 bit1=0 bit0=0
VDD vdd 0 {vdd}
VREFPS refps 0 dc {vrefp} ac 1
VREFNS refns 0 {vrefn}
RREFP refps refp 50
RREFN refns refn 50
VINS ins 0 {vcm}
RIN ins in 1k
VTOP top 0 0.79

* SAMPLE low and BOOT low: conversion state
VSAMP samp 0 0
VBOOT bootd 0 0
RBOOT bootd boot 1k

VD9 d9s 0 {vdd*bit9}
RD9 d9s d9 200
VD8 d8s 0 {vdd*bit8}
RD8 d8s d8 200
VD7 d7s 0 {vdd*bit7}
RD7 d7s d7 200
VD6 d6s 0 {vdd*bit6}
RD6 d6s d6 200
VD5 d5s 0 {vdd*bit5}
RD5 d5s d5 200
VD4 d4s 0 {vdd*bit4}
RD4 d4s d4 200
VD3 d3s 0 {vdd*bit3}
RD3 d3s d3 200
VD2 d2s 0 {vdd*bit2}
RD2 d2s d2 200
VD1 d1s 0 {vdd*bit1}
RD1 d1s d1 200
VD0 d0s 0 {vdd*bit0}
RD0 d0s d0 200

XDUT vdd 0 in boot samp top refp refn refn d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 kite_cdac

.control
reset
ac lin 1 1meg 1meg
let background = i(vtop)
setplot const
let background = ac1.background
alterparam bit9=1
reset
ac lin 1 1meg 1meg
let cap = abs(i(vtop) - const.background)/(2*pi*1e6)*1e15
set cap9 = "$&cap"
alterparam bit9=0
alterparam bit8=1
reset
ac lin 1 1meg 1meg
let cap = abs(i(vtop) - const.background)/(2*pi*1e6)*1e15
set cap8 = "$&cap"
alterparam bit8=0
alterparam bit7=1
reset
ac lin 1 1meg 1meg
let cap = abs(i(vtop) - const.background)/(2*pi*1e6)*1e15
set cap7 = "$&cap"
alterparam bit7=0
alterparam bit6=1
reset
ac lin 1 1meg 1meg
let cap = abs(i(vtop) - const.background)/(2*pi*1e6)*1e15
set cap6 = "$&cap"
alterparam bit6=0
alterparam bit5=1
reset
ac lin 1 1meg 1meg
let cap = abs(i(vtop) - const.background)/(2*pi*1e6)*1e15
set cap5 = "$&cap"
alterparam bit5=0
alterparam bit4=1
reset
ac lin 1 1meg 1meg
let cap = abs(i(vtop) - const.background)/(2*pi*1e6)*1e15
set cap4 = "$&cap"
alterparam bit4=0
alterparam bit3=1
reset
ac lin 1 1meg 1meg
let cap = abs(i(vtop) - const.background)/(2*pi*1e6)*1e15
set cap3 = "$&cap"
alterparam bit3=0
alterparam bit2=1
reset
ac lin 1 1meg 1meg
let cap = abs(i(vtop) - const.background)/(2*pi*1e6)*1e15
set cap2 = "$&cap"
alterparam bit2=0
alterparam bit1=1
reset
ac lin 1 1meg 1meg
let cap = abs(i(vtop) - const.background)/(2*pi*1e6)*1e15
set cap1 = "$&cap"
alterparam bit1=0
alterparam bit0=1
reset
ac lin 1 1meg 1meg
let cap = abs(i(vtop) - const.background)/(2*pi*1e6)*1e15
set cap0 = "$&cap"
alterparam bit0=0
let c9_ff = $cap9
let c8_ff = $cap8
let c7_ff = $cap7
let c6_ff = $cap6
let c5_ff = $cap5
let c4_ff = $cap4
let c3_ff = $cap3
let c2_ff = $cap2
let c1_ff = $cap1
let c0_ff = $cap0
let unit_ff = (c0_ff+c1_ff+c2_ff+c3_ff+c4_ff+c5_ff+c6_ff+c7_ff+c8_ff+c9_ff)/1023
let e0 = abs(c0_ff/(1*unit_ff)-1)
let e1 = abs(c1_ff/(2*unit_ff)-1)
let e2 = abs(c2_ff/(4*unit_ff)-1)
let e3 = abs(c3_ff/(8*unit_ff)-1)
let e4 = abs(c4_ff/(16*unit_ff)-1)
let e5 = abs(c5_ff/(32*unit_ff)-1)
let e6 = abs(c6_ff/(64*unit_ff)-1)
let e7 = abs(c7_ff/(128*unit_ff)-1)
let e8 = abs(c8_ff/(256*unit_ff)-1)
let e9 = abs(c9_ff/(512*unit_ff)-1)
compose errs values e9 e8 e7 e6 e5 e4 e3 e2 e1 e0
let ratio_error_pct = vecmax(errs)*100
echo "c9_ff = $&c9_ff"
echo "c8_ff = $&c8_ff"
echo "c7_ff = $&c7_ff"
echo "c6_ff = $&c6_ff"
echo "c5_ff = $&c5_ff"
echo "c4_ff = $&c4_ff"
echo "c3_ff = $&c3_ff"
echo "c2_ff = $&c2_ff"
echo "c1_ff = $&c1_ff"
echo "c0_ff = $&c0_ff"
echo "unit_ff = $&unit_ff"
echo "ratio_error_pct = $&ratio_error_pct"
.endc
.end
