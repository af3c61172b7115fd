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

==================== ================================== =====================================================
Device               Size                               Reason
==================== ================================== =====================================================
xrail_filter         sg13_hv_pmos, W = 0.3 um, L = 96 um about 3 Mohm in triode with its gate on vss
xrail_cap1 to 3      cap_cmim, 36 um by 40 um each      6.6 pF in all, more per area than a thick-oxide gate
xrail_precharge      sg13_hv_pmos, W = 1 um, L = 0.5 um holds the rail at vdd while sense is low
==================== ================================== =====================================================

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

Still open
----------

lp_supply_ripple_100k and lp_supply_ripple_1m fail at ss_cold, and the 1 MHz
row with lp high meets its limit at tt by 0.1 %/V. The rail is not the cause.
With gate_rail held by an ideal source in a copy of the extracted netlist,
ss_cold with lp high still reads 6.04 %/V at 100 kHz and 37.6 %/V at 1 MHz.
The remainder is the core's own coupling. Capacitance from vbp to quiet nets
draws C·dV/dt from the M2 branch's PMOS diode, and capacitance from nets that
follow vdd (vbp, vbpc, p1, p2, sense, pdb) reaches vbn and vbnc. With lp high
the core current is about a third, so the same currents count three times as
much. Edited copies of the extracted netlist at ss_cold with lp high and the
rail held gave these figures.

======================================================== ============ ==========
Change                                                   100 kHz      1 MHz
======================================================== ============ ==========
none                                                     6.04 %/V     37.6 %/V
extracted capacitance between the two groups removed     4.59 %/V
that and the vdd-following nets' capacitance to vss      4.11 %/V
vbp capacitor doubled (51 um by 51 um)                   5.91 %/V     23.3 %/V
======================================================== ============ ==========

The 1 MHz rows need a larger vbp capacitor and the 100 kHz row needs the
spine and channel tracks reordered, so that vbp and vbpc are no longer next
to vbn and vbnc. Neither change has been made.
