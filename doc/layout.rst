Core layout
===========

The core, its kick-start and its two trim ladders form one drawn cell,
fosgami_core, of 287.0 um by 117.5 um (33,739 um²). The Magic script
layout/fosgami_core.tcl places every device from the kit's generators and
draws the wiring as explicit rectangles and vias. ``make layout`` runs it in
batch and writes build/layout/fosgami_core.gds, which is not committed.
The picture below is written by doc/layout_plot.py (``make layout-plot``).

.. image:: layout.png

Floorplan
---------

The cell is built in horizontal bands, each a row of devices with its
wiring channels above and below. The three lower bands hold the two ladders
side by side and run across the whole width. Ladder A and its switches take
x = 0 to 144 um and ladder B and its switches x = 143 to 287 um. The bands of
the core proper lie above ladder A only, and the area above ladder B
(143 um by 58 um) holds the gate rail of the ladders' switches.

=============================== ========== ==================================================
Band                            y (um)     Contents
=============================== ========== ==================================================
Ladders                         0 to 22    ladder A and ladder B, each 77 rppd units and 8 dummies in four rows
Trim switches                   22 to 46   twenty switches of W = 100 um and the bypass switch, one row
Switch drive                    46 to 59   ten trim inverters and the lp inverter, NMOS row and PMOS row in a strip of n-well
NMOS array and cascodes         59 to 91   unit row, cascode row, cascode bias, power-down, isolation resistor
PMOS well                       91 to 116  mirror row, cascode row, cascode bias, clamps, kick-start
Capacitors                      61 to 111  right-hand side of the core, x from 103 um
Balance capacitor               94 to 107  left of the spine beside the PMOS well, x from 1 to 10 um
Gate rail                       57 to 116  above ladder B, x from 146 um: three rail capacitors, the filter and precharge devices
=============================== ========== ==================================================

NMOS array
----------

M1, the four M2 units and the replica are equal units of W = 13.5 um (two
fingers of 6.75 um) and L = 2 um at a pitch of 6 um, in the order dummy, M2,
M2, M1, M2, M2, replica, dummy. The centroid of the four M2 units falls
exactly on M1, and the replica sits outside that group. A placement that
centres the M2 units on M1 and the replica together puts M1 half a pitch off
the M2 centroid, and a linear threshold gradient then adds an offset between
M1 and M2 directly in the 0.1 V across Rs. Mismatch runs contain no
gradients, so that fault would pass every simulated row. Each unit has its
source on the two outer strips and its drain on the middle one, as the
junction areas of the schematic assume. The dummies have gate, source and
drain on vss.

The four NMOS cascodes (W = 8 um, L = 1 um) sit in a row above the array,
placed symmetrically about M1 (M1 branch at ±1.19 um, M2 branch at
±7.19 um), with a dummy at each end at ±13.19 um. These offsets keep the
cascode strips clear of the array's strips where both reach the channel
between the rows. The vbpc bias sink, the power-down inverter, the
vbn and vbnc clamps and the kick-start reset follow in the same row. The
vbnc bias diode stands in the unit row to the right of the end dummy, with
its low-power section (W = 1 um, L = 4 um) and the section's short (gate
lpb) beside it, so their inner node xbnc stays in the channel below the row.
The isolation resistor (100 kΩ between vbn and tg) is ten rppd segments of
0.5 um by 19.7 um in series to the right of them, centred at x = 90.5 um.

PMOS mirrors
------------

The mirror slices of the M1 and M2 branches are interdigitated as M1, M2,
M2, M1 between two dummies at a pitch of 4.6 um, and their cascodes sit in
the same columns in the row above. The vbpc bias diode, its low-power
section (W = 1 um, L = 2.5 um) and the section's short (gate lp) stand in the
mirror row to the right of the dummies, with their inner node xbpc in the
channel below the row. The vbnc bias source, the power-down inverter, the vbp
and vbpc clamps and the kick-start devices follow the cascodes in the cascode
row. Every PMOS lies in one n-well with an n-well tie
ring at its edge and a tie rail between the two rows. The dummies have gate,
source and drain on vdd.

Ladders
-------

Ladder A and ladder B are drawn alike, ladder B shifted by 143 um to the
right, so both have the same units, orientation, rows, dummies and straps
and see the same vertical gradient and the same contact heads. A substrate
tie column between them takes the straps of the dummies facing it. In each
ladder the 77 rppd units (W = 5.2 um, L = 2.5 um, drawn with 'bar 0') stand side by
side at a pitch of 6.4 um in four rows of 20, 20, 20 and 17, with a dummy
unit at each end of every row. Both heads of each dummy are strapped to the
substrate ring or the tie column on Metal1, so the dummies are shorted and drop out of LVS.
The chain runs as a serpentine, with Metal2 straps joining neighbouring heads
and a Metal2 climb beside the end unit where it changes row. It opens at the
four places where an always-on switch sits. The ten segment taps (a0 to a4
and m0 to m4) rise on Metal4 to the switch channel. The top node of ladder A
(src) rises to the sources of the M2 units, and its bottom node (mid) runs
on Metal3 over the vss rail of the switch row to a Metal4 riser at
x = 146 um that drops to the top head of ladder B. Ladder B ends on vss.
Each ladder's switches stand in one row above it in the order on0, short0,
on1, short1 and so on, each beside its inverter pair in the band above, and
both ladders' inverters read the same trim tracks. The bypass switch (mid
to vss, gate lpb) stands in the same row at x = 144 um, between the last
switch of ladder A and the first of ladder B.

The lp inverter is placed in the switch drive band at x = 24.4 um, to the
left of ladder A's inverters, and takes lp from a track of the trim channel.
lpb goes to the bypass switch's gate on a track over the vss rail of that
band, and lp and lpb both rise in the left column to the diode shorts in
the core rows.

Capacitors
----------

The vbp capacitor (36 um by 36 um, 1.9 pF) and the kick-start's hold
capacitor (6 um by 6 um) are cap_cmim between Metal5 and TopMetal1, with
nothing drawn below them. The vbp capacitor's top plate is vbp and its
bottom plate vdd, and the hold capacitor's top plate is the sense node and
its bottom plate vss. The kit's generator limits cap_cmim to 30 um a side,
so the script raises that limit for the 36 um capacitor.

The balance capacitor on p1 (7.5 um by 11 um, about 125 fF) stands left of
the spine, over the upper ends of the risers. Its bottom plate is vss and
lies between the risers and its top plate, so the risers see only vss. p1
leaves its lowest Metal3 track westward, past the spine, and a via stack
takes it to a TopMetal1 strap on the top plate. The bottom plate reaches
the left tie column through a via stack at y = 107.5 um.

Gate rail
---------

The switch gates of both ladders, their bit inverters and the lp inverter
take their supply from gate_rail instead of vdd. The tie rail of the switch
drive band, and so the n-well of its PMOS devices, is on gate_rail, and the
switch gate tracks join it through a Metal4 riser at x = 17 um. Three
cap_cmim of 36 um by 40 um stand in a row above ladder B with their top
plates joined on TopMetal1 and their bottom plates joined on Metal5 to the
vss tie rail below them. Nothing is drawn below them. Above the capacitors an
n-well of its own, tied to vdd, holds the filter device (W = 0.3 um,
L = 96 um) and the precharge device. vdd reaches that well on a Metal2 line
from the PMOS well's tie ring, sense on a TopMetal1 strap from the hold
capacitor, and vss from the tie column between the core and the rail. The
rail drops to the drive band's tie rail through a via stack at x = 148 um.
The narrow strips of the filter device carry Metal1 pads, since alone they
are below the Metal1 minimum area.

Wiring
------

Devices carry their own Metal1 and Metal2. Each source, drain and gate
leaves its device on a vertical Metal2 stub to a horizontal Metal3 track in
the channel beside its row, one track for each net in each channel. Nets
that span several channels are joined by vertical Metal4 risers, most of
them in a column at the left edge (src, n1, n2, tg, vbn, vbp, vbpc, vbnc,
pd, pdb, sense, p1, p2, lp, lpb). vss and vdd run on the Metal1 of the tie
rails. The extracted wiring adds 1837 fF in total.

Ties
----

A substrate tie ring runs round the whole cell, a tie column stands
between the two ladders, and substrate tie rails cross the cell below and
above the switch row and below, between and above the NMOS rows. The rails
are at most 16.5 um apart, so no part of an N+ area outside a well lies more
than about 8 um from a tie, well inside the 20 um
of LU.b. Each n-well has its own tie rail to vdd, and the PMOS well has a
tie ring as well.

Labels
------

Every port of fosgami_core is labelled in the top cell in the schematic's
order.

============== ====== =========================================
Port           Layer  Place
============== ====== =========================================
vdd            Metal1 PMOS well tie ring
vss            Metal1 substrate tie ring
pd             Metal4 riser in the left column
trim0 to trim4 Metal3 gate tracks of the switch drive inverters
lp             Metal3 gate track of the lp inverter
vbn            Metal4 riser in the left column
vbnc           Metal4 riser in the left column
vbp            Metal4 riser in the left column
vbpm           Metal3 gate track of the M1 branch mirror
vbpc           Metal4 riser in the left column
tg             Metal4 riser in the left column
td             Metal3 drain track of the replica
sense          Metal4 riser in the left column
============== ====== =========================================

The internal nets p1, p2, n1, n2, src and pdb carry labels on their risers,
and xbpc, xbnc and gate_rail on their Metal3 tracks. They are not ports, so testbenches
can probe them by name in the extracted netlist (for instance
v(xdut.xcore.p1)).

Sign-off of the drawn core
--------------------------

signoff/fosgami_core.toml holds the core alone. Its run checks DRC with the
kit's KLayout deck, LVS against cells/fosgami_core.spice, and core_loop_gain
on the extracted netlist at the three corners.

=================================== ==============================
Check                               Result
=================================== ==============================
DRC                                 no violation
LVS                                 243 devices and 17 ports match
core_loop_gain at tt                0.582
core_loop_gain at ss_cold           0.584
core_loop_gain at ff_hot            0.586
=================================== ==============================

The figures come from the run of commit da58c7d, with the balance
capacitor drawn, which ended in SIGNOFF PASS. The space beside wide metal
is 0.46 um above the rule there (1.18 um before the capacitor).

The whole run (``signoff run signoff/fosgami_core.toml -j 2``), including
the margin report and the planted layout fault, took 46 s.

With the extracted core and the other blocks as schematics, the wake
testbench in the clean-clone CI run of commit 7be6a72 gave the following at
code 16.

=========== ============ ============== ====================
lp          Corner       Output error   Wake-up
=========== ============ ============== ====================
0           tt           0.052 %        1.87 us
0           ss_cold      0.032 %        2.51 us
0           ff_hot       0.042 %        1.37 us
1           tt           0.093 %        1.99 us
1           ss_cold      0.059 %        2.73 us
1           ff_hot       0.057 %        1.44 us
=========== ============ ============== ====================

Magic writes rppd without EXTBlock (111/0), so ``make layout`` adds it with
layout/extblock.py over each resistor body and its heads, grown by 0.2 um.
The blocks of neighbouring isolation resistor segments are merged, because
they would otherwise lie 0.08 um apart (EXTB.b asks for 0.31 um). The
configuration therefore reads the patched GDS, not a .mag.

Extraction
----------

``make layout`` also extracts the built GDS with Magic (layout/extract.tcl),
with capacitance only, and layout/merge_fingers.py turns Magic's flat
netlist into build/layout/fosgami_core_extracted.spice. signoff takes such a
netlist in place of its own extraction when the core's cell in
signoff/fosgami.toml names it (``extracted``), if it matches the schematic
and holds at least half of the capacitance of signoff's own extraction. The
configuration does not name it yet, because the loop testbench finds no
operating point on it at tt and ss_cold with lp low
(extracted-core-run-time.rst). signoff/fosgami_core.toml keeps signoff's
own extraction for the drawn core's DRC, LVS and loop gain.

The script writes the ports in the schematic's order and merges the fingers
of each drawn device. Fingers with the same model, gate, bulk, L and finger
width, whose drain and source are the same two nets in either order, become
one device with w, ng, and the drain and source areas and perimeters summed.
A finger drawn with drain and source swapped adds its source area to the
drain's. With no wiring resistance between the fingers, the merged device
is the same circuit. Nets that reach no device, only wiring capacitance, are
tied to vss through 1e15 ohm, so the operating point has no floating node.
Magic writes the wiring capacitors in another order at every extraction, so
the script sorts the two nets of each capacitor and the capacitors by nets
and value: the same layout always gives the same netlist and the same
simulation (design failure note "Project extraction of the core changed its
order from one build to the next").

============================== ================ ===============
Netlist of fosgami_core         MOS devices      Wiring (pF)
============================== ================ ===============
signoff's extraction            287              1.92
Project extraction, merged      77               1.88
============================== ================ ===============

The twenty ladder switches (W = 100 um in ten fingers) give 200 of the 287
fingers. Note that each merged device takes one mismatch draw, as a device
with ng fingers does in the schematic, where the finger netlist drew each
finger apart. The figures of both netlists are compared in
doc/failures/extracted-core-run-time.rst.

Planted faults
--------------

tests/faults/m2_source_on_vss.patch puts the source strips of one M2 unit on
the vss rail instead of the ladder's top node, and LVS must fail.
tests/faults/diode_swap.patch swaps both diode connections in the schematic
and in the layout script together, so the swapped core still passes LVS. On
the core with both ladders its extracted loop gain read 1.706 to 1.717 at the
three corners in the clean-clone CI run of commit 7be6a72.
tests/faults/three_m2.patch drops one M2 unit from the schematic and ties its
drawn device off like a dummy, and the patched core passes LVS.

tests/faults/ladder_b_reversed.patch wires ladder B's trim inverters to the
trim pins in reverse order (trim4 to its least significant segment) in
cells/ladder.py, in the netlist it writes and in the layout script, so the
patched core passes DRC and LVS. The normal range is unchanged, while with
lp high the kept code 16 sets code 1 in ladder B. The trim testbench at tt
on the patched core reads 100.03 uS with lp low at code 16, as without the
patch, and 58.28 uS with lp high, 12.1 % above G_lp, 52.0 uS (51.89 uS
without the patch, both on the earlier switched-diode sizes). In the
clean-clone CI run of commit 7be6a72 the fault was caught by lp_gm_trimmed
at tt with 58.82 uS at 3.6 V. The unpatched layout against the patched
schematic fails LVS on the gate nets of ladder B.

Margin report
-------------

layout/margins.py reads the drawn core with the klayout Python package and
prints two margins, each with the place where it occurs. It runs as the
command testbench margin of signoff/fosgami_core.toml, with the rows
lub_margin and wide_metal_margin (at least 0 um each). It reports margins and
does not replace DRC.

The LU.b margin is 20 um less the largest distance from any point of N+
active outside a well to the nearest substrate tie. The regions follow the
kit deck. N+ active is Activ without pSD or nSD block, outside NWell,
PWellBlock and the DigiSub outline. A substrate tie is P+ Activ outside those
wells that holds a contact under Metal1. The ties are grown by a polygon
inscribed in a circle and the radius is bisected until every N+ point is
covered, so the distance is exact to 0.005 um and never reported low. Note
that the kit deck flags only N+ shapes that lie wholly beyond 20 um, so a
long N+ strip tied only at its ends can pass DRC and still show a negative
margin here.

The wide-metal margin is the smallest space beside a wide line less the space
required for it. A space counts where its two sides run in parallel past the
run limit and one side runs along the wide part of the layer for that long.
Notches count as spaces.

================  ==============  ============  ==========
Layer             Width above     Run above     Space
================  ==============  ============  ==========
Metal1            0.3 um          1 um          0.22 um
Metal2 to Metal5  0.39 um         1 um          0.24 um
Metal1 to Metal5  10 um           10 um         0.6 um
TopMetal2         5 um            50 um         5 um
================  ==============  ============  ==========

Spaces are searched up to 5 um beyond the required value. A layout in which
no wide line has a neighbour that close reports 5 um, which is then a lower
bound.

The script exits with an error and prints no figure when the file is missing
or unreadable, the top cell is empty or not unique, there is no N+ active
outside a well or no substrate tie, or the netlist that signoff simulates
holds no subcircuit of the measured cell. Its tests (tests/test_margins.py)
hold it to known answers on small layouts that they write themselves.

On the drawn core (``build/venv/bin/python layout/margins.py``, after
``make layout``) the largest distance to a tie is 8.0 um, a margin of
12.0 um, at x = 55.6 um, y = 82.0 um in the NMOS array. The smallest space
beside wide metal is 1.40 um on Metal1 against 0.22 um, a margin of 1.18 um,
at x = 56.3 um, y = 116.1 um on the vdd ring.
