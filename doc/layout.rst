Core layout plan
================

The core, its kick-start and its trim ladder form one drawn cell,
fosgami_core. It is not drawn yet. The rules below are the ones the drawing
script must follow, and the layout key in signoff/fosgami.toml and the drawn
block configuration signoff/fosgami_core.toml come with it.

NMOS array
----------

M1, the four M2 units and the replica are equal units of W = 13.5 um (two
fingers) and L = 2 um, drawn in one row with a dummy unit at each end. The
row is placed as M2 M2 M1 M2 M2 R, with the replica (R) outside the
common-centroid group and inside the end dummies, so that the centroid of the
four M2 units falls exactly on M1. A placement that centres the M2 units on
M1 and the replica together puts M1 half a pitch off the M2 centroid, and a
linear threshold gradient then adds an offset between M1 and M2 directly in
the 0.1 V across Rs. Mismatch runs contain no gradients, so that fault would
pass every simulated row.

The NMOS cascodes sit in a second row above the array in the same order.
Substrate ties surround both rows, and every part of an N+ area outside a well
lies within 20 um of a tie (LU.b).

PMOS mirrors
------------

The mirror slices of the M1 and M2 branches and their cascodes are
interdigitated in one well, with dummies at the ends.

Ladder
------

The ladder is 77 equal rppd units (W = 2 um, L = 0.80 um) laid side by side
with a dummy unit at each end, each unit drawn with 'bar 0'. The ten
switches of W = 100 um sit beside the ladder, so that their wiring to the
segment taps is short.

Margin report
-------------

A short KLayout script reports the layout's margins to two kit rules, the
largest N+ to substrate-tie distance (LU.b, 20 um) and the smallest space beside
wide metal (0.22 um on Metal1 wider than 0.3 um, 0.24 um on Metal2 to Metal5
wider than 0.39 um over a run above 1 um, 0.6 um where width and run pass
10 um, 5 um on TopMetal2 wider than 5 um over a run above 50 um). It reports
margins and does not replace DRC.
