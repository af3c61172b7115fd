Supply ripple through the ladder switches' gates
================================================

What failed
-----------

The ripple testbench (benches/ripple.sp) puts a sine of 100 mV peak to peak
on vdd alone once the macro is awake and reads the ripple of every output
over its mean per volt of supply ripple. On commit db304bd, with the core
extracted, it read the following at tt.

======== ============ ==========
lp       100 kHz      1 MHz
======== ============ ==========
0        2.90 %/V     22.7 %/V
1        31.7 %/V     207 %/V
======== ============ ==========

With lp high a supply step of 0.9 V in 1 us also moved the outputs by 35 to
57 % while the supply was moving.

Cause
-----

The always-on switches of both ladders had their gates on vdd, and the
shorting switches were driven by inverters on vdd. Each switch (W = 100 um,
L = 0.45 um) couples about 0.24 pF from its gate into the ladder, so a
change of vdd injects C·dV/dt into the ladder nodes, and with five to ten
switches on in each ladder that current flows through Rs. With lp high
ladder B doubles both the current and the resistance it meets, at about
0.37 of the core current.

Fix
---

The switch gates, the bit inverters and their n-well, the lp inverter and
ladder B's bypass gate (lpb) now sit on a rail, gate_rail, that is filtered
from vdd and draws no current at DC.

==================== =================================== =====================================================
Device               Size                                Reason
==================== =================================== =====================================================
xrail_filter         sg13_hv_pmos, W = 0.3 um, L = 96 um about 3 Mohm in triode with its gate on vss
xrail_cap1 to 3      cap_cmim, 36 um by 40 um each       6.6 pF in all, more per area than a thick-oxide gate
xrail_precharge      sg13_hv_pmos, W = 1 um, L = 0.5 um  holds the rail at vdd while sense is low
==================== =================================== =====================================================

With the switch gates the rail has a time constant of 33.6 us (tt),
34.8 us (ss_cold) and 36.8 us (ff_hot), taken from the rail's ripple at
100 kHz with lp low. Sense is low whenever the core is not running, so the
rail is at vdd when the core starts. The filter and precharge devices have
their well on vdd. The layout places the capacitors and both devices above
ladder B.

Figures after the fix
---------------------

The ripple testbench on commit 633a844, extracted core:

=========== ==== ============ ========== ================
Corner      lp   100 kHz      1 MHz      Rail at 100 kHz
=========== ==== ============ ========== ================
tt          0    1.75 %/V     14.0 %/V   4.72 mV
tt          1    4.62 %/V     29.9 %/V   4.82 mV
ss_cold     0    2.31 %/V     17.8 %/V   4.58 mV
ss_cold     1    6.30 %/V     37.5 %/V   4.66 mV
ff_hot      0    1.29 %/V     10.7 %/V   4.32 mV
ff_hot      1    3.23 %/V     23.3 %/V   4.42 mV
=========== ==== ============ ========== ================

On the schematic the same commit reads 1.18 and 9.51 %/V with lp low and
3.31 and 20.2 %/V with lp high at tt, and 4.57 and 25.3 %/V with lp high at
ss_cold.

A supply step from 3.6 to 2.7 V in 1 us at tt with lp low, from a scratch
deck on the same extracted netlists, leaves the rail at most 0.69 V above
vdd, at the end of the fall, which is about one junction drop. The rail is
0.11 V above vdd 49 us later, and the smallest source output while the supply falls
is 4.93 uA against 5.05 uA before the step. A code change while running
moves the shorting switches' gates on the rail. From code 0 to 31 every
shorting switch opens and the rail dips by 34 mV. From 31 to 0 all ten
gates are charged from the rail and it falls by 0.60 V, from 3.30 to
2.70 V, and recovers with the rail's time constant. The trim procedure
pulses pd after each code change, and the precharge then restores the rail.

The planted fault tests/faults/rail_filter_shorted.patch leaves the
precharge device on. Applied to a copy of commit 633a844 and run at tt with
lp high, the ripple testbench read 31.7 %/V at 100 kHz, with 99.9 mV of
ripple on the rail.

Remaining ripple with lp high
-----------------------------

After the rail fix, lp_supply_ripple_100k and lp_supply_ripple_1m still
failed at ss_cold, and the 1 MHz row with lp high met its limit at tt by
0.1 %/V. The rail was not the cause. With gate_rail held by an ideal source
in a copy of the extracted netlist, ss_cold with lp high still read
6.04 %/V at 100 kHz and 37.6 %/V at 1 MHz. The two groups below are the
nets that follow vdd (vbp, vbpc, p1, p2, sense, pdb) and the quiet nets
(vbn, vbnc, src and others). Edited copies of the extracted
netlist, with the rail held, gave these figures.

======================================================== ============ ==========
Change                                                   100 kHz      1 MHz
======================================================== ============ ==========
none                                                     6.04 %/V     37.6 %/V
extracted capacitance between the two groups removed     4.59 %/V
that and the vdd-following nets' capacitance to vss      4.11 %/V
vbp capacitor doubled (51 um by 51 um)                   5.91 %/V     23.3 %/V
======================================================== ============ ==========

Mechanism
~~~~~~~~~

The internal lines were read in scratch copies of the ripple testbench's
deck from ``signoff sim signoff/fosgami.toml ripple --corner ss_cold --at
lp=1`` on commit 4b2fe53. Each line's ripple is given peak to peak in mV per
V of supply ripple. Lines that follow vdd are read against vdd.

=========== ================= =============== ================= ===============
Line        Schematic 100 kHz Schematic 1 MHz Extracted 100 kHz Extracted 1 MHz
=========== ================= =============== ================= ===============
vbn         2.71              15.1            3.71              22.1
vbnc        8.24              47.7            14.7              93.9
vbp - vdd   4.76              26.2            6.23              36.7
vbpc - vdd  31.1              204             40.5              268
src         1.27              7.59            1.80              11.1
p1 - vdd    20.7              130             26.3              169
p2 - vdd    20.2              129             25.9              169
n1          4.98              29.1            9.48              61.4
n2          7.47              38.0            11.8              71.8
gate_rail   47.0              4.62            46.6              4.40
=========== ================= =============== ================= ===============

The sources and the sinks ripple by nearly the same amount (4.46 and
4.57 %/V on the schematic at 100 kHz, 5.85 and 6.30 %/V extracted), nearly
in quadrature with the supply and in phase with each other. Each follows
the ripple of its own gate line, vbp - vdd for the sources and vbn for the
sinks. The error is therefore
a current that is displaced in the core's loop, not a fault of the output
mirrors.

vbp follows vdd through the M2 branch's PMOS diode, but it also has
capacitance to vss: the wiring estimates of the top cell, the outputs and
the ready detector (65 fF in all), the drain junctions and gate overlap of
the NMOS cascodes, and on the extracted core another 9.7 fF of wiring. The
current C·dV/dt that this capacitance draws must come from the diode, so the
diode's current, and with it M1's copy, rises with dV/dt. The loop then
multiplies that error by 1/(1 - 0.56), about 2.3. Capacitance from
vdd-following nets into vbn acts in the same way. The extracted core holds
17.7 fF of it (vbpc 6.4 fF, vbp 4.3 fF, vdd 2.7 fF, p2 2.5 fF). With lp high
the core current is about a third of its normal value, while these currents
stay the same. The vbp capacitor does not help below the vbp pole, because
it is returned to vdd and the disturbance is a current into vss.

The following changes were tried on the same scratch decks at ss_cold with
lp high, with ideal capacitors, and the worst output is given.

================================ ================= =============== ================= ===============
Change (%/V)                     Schematic 100 kHz Schematic 1 MHz Extracted 100 kHz Extracted 1 MHz
================================ ================= =============== ================= ===============
none                             4.57              25.3            6.30              37.5
65 fF of vbp to vss taken away   2.26              5.88
1 pF from vbpc to vdd            4.57              25.2
1 pF from vbnc to vss            4.58              25.4
1.9 pF more from vbp to vdd      4.49              16.4
100 fF from vdd to src           2.32              7.23
150 fF from vdd to src           2.34              6.52            2.45              12.3
90 fF from p1 to vss             2.54              10.8            3.60              20.2
130 fF from p1 to vss                                              2.77              13.8
170 fF from p1 to vss                                              3.21              24.2
================================ ================= =============== ================= ===============

A capacitor of 1 pF on vbpc or on vbnc changed nothing, so their larger
ripple does not reach the outputs. Every mirror and every cascode sees the
same vbpc and vbnc. Taking away the capacitance of vbp
to vss halves the 100 kHz figure and removes most of the 1 MHz figure, which
confirms the path. What remains at 100 kHz, about 2 %/V, is in phase with
the supply and was not analysed further. A capacitor from
p1 to vss takes the same displacement current out of the M1 branch, between
its mirror and its cascode, before it reaches vbn. A capacitor from vdd to
src lowers M2's current instead. Both cancel the loop's share, but the src
capacitor couples vdd straight into Rs, so the p1 capacitor was chosen.

Fix
~~~

``Xbalance`` (cap_cmim, W = 7.5 um, L = 11 um, about 125 fF) is placed from
p1 to vss. The size lies near the best point of the extracted sweep above
(130 fF), because the extracted core adds the wiring into vbn to the
capacitance of vbp. Both mirror branches then draw nearly the same
displacement current, so little of it reaches M1 and the sinks. The sources still carry the part that is not
multiplied by the loop. The capacitor is drawn left of the spine beside the
PMOS well, with its vss plate on Metal5 over the risers and p1 brought from
its lowest Metal3 track to the top plate. A capacitor on p1 does not change
the DC operating point or the loop gain at DC.

Figures after the fix
~~~~~~~~~~~~~~~~~~~~~

The first attempt, this capacitor alone, met every ripple row, so no other
was made. ``signoff sim signoff/fosgami.toml ripple`` on commit da58c7d
read the following, with the figures of commit 633a844 on the extracted
core beside them.

=========== ==== ================= =============== ================= =============== ================
Corner      lp   Extracted 100 kHz Extracted 1 MHz Schematic 100 kHz Schematic 1 MHz Before, extracted
=========== ==== ================= =============== ================= =============== ================
tt          0    0.53 %/V          4.77 %/V        0.67 %/V          6.23 %/V        1.75 / 14.0
tt          1    1.99 %/V          11.5 %/V        2.19 %/V          16.4 %/V        4.62 / 29.9
ss_cold     0    0.59 %/V          5.13 %/V        1.09 %/V          9.81 %/V        2.31 / 17.8
ss_cold     1    2.61 %/V          14.3 %/V        3.44 %/V          26.0 %/V        6.30 / 37.5
ff_hot      0    0.48 %/V          4.18 %/V        0.40 %/V          3.57 %/V        1.29 / 10.7
ff_hot      1    1.26 %/V          10.0 %/V        1.03 %/V          9.72 %/V        3.23 / 23.3
=========== ==== ================= =============== ================= =============== ================

The rail still carries 4.3 to 4.8 mV of the 100 mV at 100 kHz. Note that
the schematic now reads more than the extracted core at ss_cold with lp
high at 1 MHz, and more than before (25.3 %/V), because the capacitor is
sized for the extracted wiring, which the schematic lacks. Its figure stays
within the 30 %/V limit.

The other testbenches that the capacitor could move were run on the same
commit with the core extracted.

======================== =================== ========================================================
Testbench                Corner              Figures
======================== =================== ========================================================
wake, lp low             ss_cold             0.030 % error at the bias_ok edge, 2.52 us
wake, lp high            ss_cold             0.059 % error at the bias_ok edge, 2.70 us
range_change             ss_cold             3 rises, 0.061 % error, 1.51 ns to low, 2.82 us to high
headroom, lp low         ss_cold             82.3 mV
headroom, lp high        ss_cold             99.3 mV
line, lp low             tt                  0.253 %/V
line, lp high            tt                  0.861 %/V
startup, lp low          ss_cold             3.88 uA after the 1 us ramp and after the 1 ms ramp
startup, lp high         ss_cold             1.38 uA after the 1 us ramp and after the 1 ms ramp
pd, lp low and lp high   ff_hot              2.20 and 2.22 nA
core_loop (core alone)   tt, ss_cold, ff_hot 0.582, 0.584, 0.586
======================== =================== ========================================================

The line figures equal those of commit 4b2fe53 (0.253 and 0.862 %/V). The
core's sign-off run (``signoff run signoff/fosgami_core.toml``) ended in
SIGNOFF PASS, with LVS matching 243 devices and 17 ports, and the space
beside wide metal fell from 1.18 to 0.46 um above the rule. The loop
testbench lost its operating point with lp low after this change, which is
described in bench-loop-operating-point.rst together with its fix and its
figures.

tests/faults/rail_filter_shorted.patch still applies. Applied to a copy of
commit 3d07d05 and run at tt with lp high, the ripple testbench read
36.2 %/V at 100 kHz, with 99.9 mV of ripple on the rail, so
lp_supply_ripple_100k still fails under the fault.
