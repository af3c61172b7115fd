.subckt fosgami_mode vdd vss pd lp pdi lpi

* lp buffer
XLP1 lpb lp vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLN1 lpb lp vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* lpi follows lp through a few ns of rc, so a runt on lp that is too short to set the
* one-shot does not reach the ladder switches either
XRF lpb lpf vss rppd w=0.5u l=96u b=0 ; 50 kohm
XCF lpf vss cap_cmim w=6u l=6u ; about 54 ff
XLP2 lpi lpf vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drives the core's lp inverter and switch and the detector's switches
XLN2 lpi lpf vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* rc-delayed copy of lp
XR1 lpb r1 vss rppd w=0.5u l=96u b=0 ; three segments of 50 kohm
XR2 r1 r2 vss rppd w=0.5u l=96u b=0
XR3 r2 rc vss rppd w=0.5u l=96u b=0
XC rc vss cap_cmim w=26u l=26u ; about 1 pf, holds o high for about 100 ns after a full lp edge
XDP1 lpd rc vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDN1 lpd rc vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XDP2 lpdb lpd vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDN2 lpdb lpd vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* edge detector, n1 low after a rising edge and n2 low after a falling one
XAP1 n1 lp vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XAP2 n1 lpdb vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XAN1 n1 lp na vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XAN2 na lpdb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XBP1 n2 lpb vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XBP2 n2 lpd vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XBN1 n2 lpb nb vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XBN2 nb lpd vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* set request, high while pd is high and after either lp edge
XPP pdb pd vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPN pdb pd vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XOP1 o pdb vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XOP2 o n1 vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XOP3 o n2 vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XON1 o pdb o1 vss sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XON2 o1 n1 o2 vss sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XON3 o2 n2 vss vss sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* one-shot latch, set by o and held set while o is high
* pdi is taken from the latch alone, never from o, because a runt on pd or lp either
* flips the latch into a full pulse or leaves pdi low.
XKP1 k1 o vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; series pair at twice the nmos width, trip near mid-supply
XKP2 qb q k1 vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XKN1 qb o vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XKN2 qb q vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XHP1 h1 r vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as xkp1
XHP2 q qb h1 vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XHN1 q r vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XHN2 q qb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* pulse timer, 150 kohm and 1 pf charged from q
XT1 q t1 vss rppd w=0.5u l=96u b=0 ; three segments of 50 kohm, 77 to 128 ns over the corners and crossings
XT2 t1 t2 vss rppd w=0.5u l=96u b=0
XT3 t2 tm vss rppd w=0.5u l=96u b=0
XCT tm vss cap_cmim w=26u l=26u ; about 1 pf, as the lp delay
XTZ tm qb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; empties xct at once, so an edge soon after a pulse gets a full pulse
XMP tmb tm vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xdp1, so the timer trips where the lp delay does
XMN tmb tm vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* reset once the timer has run out and o is low
XRP1 rp tmb vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; small, drives one gate
XRP2 r o rp vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRN1 r tmb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRN2 r o vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* pdi driver, for the core's clamps, the kick-start and the ready detector
XQP1 ob q vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XQN1 ob q vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XQP2 pdi ob vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XQN2 pdi ob vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* wire estimates
CW1 pdi vss 20f
CW2 lpi vss 20f
CW12 lpf vss 2f
CW3 rc vss 5f
CW4 n1 vss 2f
CW5 n2 vss 2f
CW6 o vss 2f
CW7 q vss 3f
CW8 qb vss 3f
CW9 r vss 2f
CW10 tm vss 5f
CW11 tmb vss 2f
.ends fosgami_mode
