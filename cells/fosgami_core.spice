.include fosgami_kick.spice
.include fosgami_ladder.spice

.subckt fosgami_core vdd vss pd trim0 trim1 trim2 trim3 trim4 lp vbn vbnc vbp vbpm vbpc tg td sense

* pmos mirrors
Xmp1a p1 vbpm vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; output slice, 5 ua
Xmp1b p1 vbpm vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xmpc1a vbn vbpc p1 vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; output cascode slice
Xmpc1b vbn vbpc p1 vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xmp2a p2 vbp vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xmp2b p2 vbp vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xmpc2a vbp vbpc p2 vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xmpc2b vbp vbpc p2 vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* m1 branch
* m1 is diode-connected through its cascode and the pmos diode sits on the m2
* side, which keeps the positive loop gain below one
Xmnc1a vbn vbnc n1 vss sg13_hv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; output cascode slice
Xmnc1b vbn vbnc n1 vss sg13_hv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xm1 n1 vbn vss vss sg13_hv_nmos w=13.5u l=2u ng=2 as=4.59p ad=2.565p ps=28.36u pd=14.26u ; unit, gm/id near 10 at 10 ua

* m2 branch
* four separate units, so that each has its own mismatch
Xmnc2a vbp vbnc n2 vss sg13_hv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xmnc2b vbp vbnc n2 vss sg13_hv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xm2a n2 vbn src vss sg13_hv_nmos w=13.5u l=2u ng=2 as=4.59p ad=2.565p ps=28.36u pd=14.26u
Xm2b n2 vbn src vss sg13_hv_nmos w=13.5u l=2u ng=2 as=4.59p ad=2.565p ps=28.36u pd=14.26u
Xm2c n2 vbn src vss sg13_hv_nmos w=13.5u l=2u ng=2 as=4.59p ad=2.565p ps=28.36u pd=14.26u
Xm2d n2 vbn src vss sg13_hv_nmos w=13.5u l=2u ng=2 as=4.59p ad=2.565p ps=28.36u pd=14.26u
Xladders src gate_rail vss trim0 trim1 trim2 trim3 trim4 lpb fosgami_ladders

* cascode bias
Xbpc_sink vbpc vbn vss vss sg13_hv_nmos w=3.4u l=2u ng=1 as=1.156p ad=1.156p ps=7.48u pd=7.48u ; quarter unit, 2.5 ua
Xbpc_diode xbpc vbpc vdd vdd sg13_hv_pmos w=1u l=5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; unit w/l over 20, about 150 mv on the mirrors at ss_cold
Xbpc_diode_lp vbpc vbpc xbpc vdd sg13_hv_pmos w=1u l=2.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; in series with lp high, w/l over 1.5, which balances the mirror and cascode margins at ff_hot
Xbpc_short xbpc lp vbpc vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xbnc_source vbnc vbp vdd vdd sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; half slice, 2.5 ua
Xbnc_diode xbnc vbnc vss vss sg13_hv_nmos w=1u l=4.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; unit w/l over 36, covers the cascodes' body effect
Xbnc_diode_lp vbnc vbnc xbnc vss sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; in series with lp high, w/l over 1.9, which balances m2 and its cascode
Xbnc_short xbnc lpb vbnc vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* dominant pole on vbp, returned to vdd so that supply steps do not reach the gates
Xcomp vbp vdd cap_cmim w=36u l=36u ; 1.9 pf, makes the vbp pole dominant

* vbp follows vdd and has wiring and drain junctions to vss, so a supply swing draws
* c dv/dt from the m2 diode, which m1 copies and the loop multiplies by 1/(1 - gain).
* an equal capacitance on p1 takes the same current out of the m1 branch before vbn.
Xbalance p1 vss cap_cmim w=7.5u l=11u ; 125 ff, nulls the extracted ripple at ss_cold with lp high

* replica unit for trim
Xreplica td tg vss vss sg13_hv_nmos w=13.5u l=2u ng=2 as=4.59p ad=2.565p ps=28.36u pd=14.26u ; equal to m1
Xisolate vbn tg vss rppd w=0.5u l=197u b=0 ; 100 kohm

* power-down
Xpd_p pdb pd vdd vdd sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xpd_n pdb pd vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xclamp_bp vbp pdb vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xclamp_bpc vbpc pdb vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xclamp_bn vbn pd vss vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xclamp_bnc vbnc pd vss vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* low-power range select, on the gate rail because lpb drives the bypass switch
Xlp_p lpb lp gate_rail gate_rail sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xlp_n lpb lp vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* gate rail
* the ladders' switch gates would carry supply ripple into the ladder nodes, so
* they sit on a copy of vdd filtered with about 35 us, which draws no current at dc
Xrail_filter gate_rail vss vdd vdd sg13_hv_pmos w=0.3u l=96u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; about 3 mohm in triode, where rhigh would need over 1 mm
Xrail_cap1 gate_rail vss cap_cmim w=36u l=40u ; 2.2 pf, more per um2 than a thick-oxide gate gives
Xrail_cap2 gate_rail vss cap_cmim w=36u l=40u
Xrail_cap3 gate_rail vss cap_cmim w=36u l=40u

* the rail is held at vdd until sense rises, so the ladder is whole when the
* core starts
Xrail_precharge gate_rail sense vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; small gate, little coupling into sense on a fast ramp

Xkick vdd vss pd vbp vbn vbnc sense fosgami_kick
.ends fosgami_core
