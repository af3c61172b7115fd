.subckt fosgami_ready vdd vss pd lp vbp vbpc bias_ok sense

* pd inverter
XIP pdb pd vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; small, drives two gates and the kick cap
XIN pdb pd vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; small, drives two gates and the kick cap

* core copy, half a slice (2.5 uA)
XMCM cpm vbp vdd vdd sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; half slice width at slice length, same vsd as the outputs
XMCC cmp vbpc cpm vdd sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; half cascode slice, same density as the outputs

* threshold sink, twice the loop current
XMT cmp vnt vss vss sg13_hv_nmos w=10u l=2u ng=2 as=3.4p ad=1.7p ps=21.4u pd=10.7u ; two units of xma, about 0.6 ua at tt
XMCL cmp pd vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; only holds cmp against 3.6 ua of copy

* low-power threshold, a quarter of the normal one
* xmt is cut at its gate, which carries no current, so the normal threshold keeps its value.
XLPP lpb lp vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; small, drives four switch gates
XLPN lpb lp vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; small, drives four switch gates
XGT vnt lpb vn vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum, passes vn to xmt's gate
XGZ vnt lp vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum, holds xmt off
XGL vtl lp vn vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum, passes vn to xmtl's gate
XGLZ vtl lpb vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum, holds xmtl off
XMTL cmp vtl vss vss sg13_hv_nmos w=2.5u l=2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u ; half a unit of xma, about 0.15 ua at tt

* threshold loop, 8:1 pair in weak inversion, so the current is ptat over rppd
XMP1 vp vp vdd vdd sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; long, so the 1:1 mirror barely moves with vdd
XMP2 vn vp vdd vdd sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matches xmp1
XMA vn vn vss vss sg13_hv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u ; w/l 2.5 at 0.3 ua, weak inversion
XMB vp vn rb vss sg13_hv_nmos w=40u l=2u ng=8 as=8.5p ad=6.8p ps=53.4u pd=42.7u ; eight units of xma
XR1 rb r1 vss rppd w=0.5u l=115u b=0 ; four segments of 61 kohm set 0.3 ua at tt
XR2 r1 r2 vss rppd w=0.5u l=115u b=0
XR3 r2 r3 vss rppd w=0.5u l=115u b=0
XR4 r3 vss vss rppd w=0.5u l=115u b=0

* loop cut while pd is high
XMPU vp pdb vdd vdd sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum, switch only
XMND vn pd vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum, switch only

* loop start-up
* the rising pdb kicks kick high, and a small core copy holds it high on a
* supply ramp with pd low. mk is weak so that it cannot drain the kick while
* pd is still falling.
XCK pdb kick cap_cmim w=4u l=4u ; about 25 ff, lifts kick to about 2 v
XMS1 kick vbp vdd vdd sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; core copy of about 75 na at tt
XMS2 kick vn vss vss sg13_hv_nmos w=10u l=2u ng=2 as=3.4p ad=1.7p ps=21.4u pd=10.7u ; two units of xma, outpulls xms1 at every corner
XMS3 vp kick vss vss sg13_hv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak, limits the start-up current
XMK kick pd vss vss sg13_hv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak, loses to the kick

* kick-start re-arm
* a pdi glitch of a few ns can cut the cascodes while vbp keeps its running level on its
* capacitor, so the kick's sense copy stays on and holds the injectors off with no core
* current. s1 is high whenever the comparator sees no core current, so this switch then
* outpulls the copy and fires the kick again. it is off whenever the core runs.
XMRS sense s1 vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum, switch only

* first schmitt trigger
XSP1 sp1 cmp vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; twice xsn1 for a trip near mid-supply
XSP2 s1 cmp sp1 vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSP3 sp1 s1 vss vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; sets the upper trip point
XSN1 sn1 cmp vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSN2 s1 cmp sn1 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSN3 sn1 s1 vdd vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; sets the lower trip point

* delay, a copy of the threshold loop charging cd
* the loop current is set by rppd and temperature, not by the trim code. a core
* copy would stretch the delay at high codes and cold corners, where settling does not.
* lp leaves the delay alone, because with lp high the outputs settled at least 0.5 us
* before bias_ok at every corner and crossing on the schematic, more than in the normal range.
XMDM dly vp vdd vdd sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matches xmp1, 0.3 ua at tt
XMDR dly s1 vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; holds dly low until cmp crosses
XMDZ dly pd vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; empties xcd within a 20 ns pd pulse
XCD dly vss cap_cmim w=11.5u l=11.5u ; about 0.2 pf, 1.4 us from crossing to bias_ok at tt

* second schmitt trigger
XTP1 tp1 dly vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as the first schmitt trigger
XTP2 s2 dly tp1 vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XTP3 tp1 s2 vss vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTN1 tn1 dly vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTN2 s2 dly tn1 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTN3 tn1 s2 vdd vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* output nor, so pd clears bias_ok without waiting for the chain
XOP1 on1 pd vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; drives 50 ff in a few ns
XOP2 bias_ok s2 on1 vdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XON1 bias_ok pd vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XON2 bias_ok s2 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire estimates
CW1 cmp vss 10f
CW2 dly vss 10f
CW3 vn vss 5f
CW4 vp vss 5f
CW5 kick vss 3f
CW6 s1 vss 5f
CW7 s2 vss 5f
CW8 pdb vss 5f
CW9 bias_ok vss 20f
CW10 vbp vss 10f
CW11 vbpc vss 10f
CW12 sp1 vss 2f
CW13 sn1 vss 2f
CW14 tp1 vss 2f
CW15 tn1 vss 2f
CW16 on1 vss 2f
CW17 cpm vss 2f
CW18 rb vss 5f
CW19 vnt vss 3f
CW20 vtl vss 3f
CW21 lpb vss 3f

.ends fosgami_ready
