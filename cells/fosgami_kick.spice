.subckt fosgami_kick vdd vss pd vbp vbn vbnc sense

* sense
* pd, and the ready detector's re-arm switch while it reads no core current, discharge
* sense; once the core runs the copy holds it at vdd with no current and the injectors stay off
Xcopy sense vbp vdd vdd sg13_hv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; an eighth of the unit, about 1.2 ua
Xreset sense pd vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; long for low leakage

* the injectors' gate capacitance lifts sense on a fast supply ramp, so a
* larger capacitor holds it to vss
Xhold sense vss cap_cmim w=6u l=6u ; 54 ff against about 8 ff of coupling

* injectors into vbn and vbnc
Xenable feed pd vdd vdd sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xinject_n vbn sense feed vdd sg13_hv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; long, limits the kick to 10 to 20 ua
Xinject_c vbnc sense feed vdd sg13_hv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; starts the nmos cascodes
.ends fosgami_kick
