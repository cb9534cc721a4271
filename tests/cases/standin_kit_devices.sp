* Stand-ins for the kit devices of a bench, so that its measurement runs without the kit
.subckt sg13_lv_nmos d g s b w=1u l=1u as=0 ad=0 ps=0 pd=0
Rchannel d s 100k
.ends
.subckt sg13_lv_pmos d g s b w=1u l=1u as=0 ad=0 ps=0 pd=0
Rchannel d s 100k
.ends
.subckt cap_cmim top bottom w=1u l=1u
Cplates top bottom 1p
.ends
