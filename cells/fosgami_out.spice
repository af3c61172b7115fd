.subckt fosgami_out vdd vss pd vbp vbpc vbn vbnc isrc0 isrc1 isrc2 isrc3 isnk0 isnk1

* pmos sources, one core slice each (5 uA)
XMS0 src0 vbp vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; one core mirror slice, 5 ua
XMC0 isrc0 vbpc src0 vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; one core cascode slice
XMS1 src1 vbp vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMC1 isrc1 vbpc src1 vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMS2 src2 vbp vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMC2 isrc2 vbpc src2 vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMS3 src3 vbp vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMC3 isrc3 vbpc src3 vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* nmos sinks, half a core unit each (5 uA)
XMK0 snk0 vbn vss vss sg13_hv_nmos w=6.75u l=2u ng=1 as=2.295p ad=2.295p ps=14.18u pd=14.18u ; one core mirror half-unit, 5 ua
XMD0 isnk0 vbnc snk0 vss sg13_hv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; one core cascode slice
XMK1 snk1 vbn vss vss sg13_hv_nmos w=6.75u l=2u ng=1 as=2.295p ad=2.295p ps=14.18u pd=14.18u
XMD1 isnk1 vbnc snk1 vss sg13_hv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* pd is not used here, because the core clamps vbp and vbpc to vdd and vbn
* and vbnc to vss while it is high

* wire estimates
CW0 isrc0 vss 20f
CW1 isrc1 vss 20f
CW2 isrc2 vss 20f
CW3 isrc3 vss 20f
CW4 isnk0 vss 20f
CW5 isnk1 vss 20f
CW6 vbp vss 15f
CW7 vbpc vss 15f
CW8 vbn vss 15f
CW9 vbnc vss 15f
CW10 src0 vss 2f
CW11 src1 vss 2f
CW12 src2 vss 2f
CW13 src3 vss 2f
CW14 snk0 vss 2f
CW15 snk1 vss 2f

.ends fosgami_out
