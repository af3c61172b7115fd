First drawing of the core failed DRC
====================================

What failed
-----------

The first build of layout/fosgami_core.tcl (commit be7697a) matched the
schematic in LVS, 133 devices and 15 ports, but ``signoff run
signoff/fosgami_core.toml --only drc,lvs`` found 280 DRC violations in six
rules:

========= ===== ===========================================================
Rule      Count Place
========= ===== ===========================================================
M2.b      257   gate strap of every MOS against its own outer strips
EXTB.b    9     between the segments of the isolation resistor
M3.d      6     tracks with a single tap, the five trim gate tracks among them
Cnt.c     4     free ends of substrate and n-well tie rails
Cnt.g2    2     free ends of substrate tie rails
TM1.a     2     where the sense strap met the hold capacitor's top plate
========= ===== ===========================================================

Cause
-----

With conn_gates 1, the kit's MOS generator joins the gate contacts with a
Metal2 strap that runs over the outer source and drain strips and ends
0.15 um from them (M2.b asks for 0.21 um). On a one-finger device it widens
the gate pad to the strips in the same way. The remaining rules were slips
of the script: Magic's EXTBlock patch grew each resistor segment on its own,
tracks with one tap were shorter than the Metal3 minimum area, the tie
contacts ran to the ends of their diffusion, and the TopMetal1 strap to the
hold capacitor overhung the plate by 0.8 um, leaving a 0.3 um wide step.

Fix
---

Multi-finger devices keep conn_gates 1 with viagate 0, so their gates join
on Metal1 only, and the script picks the gate up with its own via between two
strips. One-finger devices use the generator's defaults. The EXTBlock patch
closes gaps below 0.32 um, every track is at least 0.6 um long, tie
diffusion runs 0.25 um past its contacts, and the hold capacitor was moved
so that the strap's edge meets the plate's edge. The next run reported 5
NW.e1 violations, an n-well enclosure of 0.55 um round the n-well ties
against 0.62 um for thick oxide, and both wells were widened by 0.1 um. DRC
then reported no violation, with LVS still matching.
