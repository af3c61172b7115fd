Low-power cascode bias diodes sized for equal density
=====================================================

What failed
-----------

The first switched cascode bias diodes added a series section that cut each
diode's W/L to 1/2.7 with lp high (the vbpc diode 1/5 to 1/13.5, the vbnc
diode 1/4.5 to 1/12.1), so that the diodes kept the current density of the
normal range. The headroom testbench with lp high then read 141 mV at tt and
157 mV at ss_cold, but -141.7 mV at ff_hot, where the M2 branch's PMOS
cascode (xmpc2a) was in triode. Its Vsd was 99 mV, with vbp at 2.775 V and
p2 at 2.873 V at 3.6 V and 105 C.

Cause
-----

A diode that keeps its current density keeps its Vgs, so vbpc and vbnc stay
where they were in the normal range, while the overdrive of every mirror
device falls with the core current. At ff_hot the PMOS mirror's overdrive is
largest and falls most (its Vsg went from 1.06 to 0.83 V), and that whole
drop came off the cascode's Vsd. Equal density moves the margin from the
cascodes to the mirrors, which already had plenty (the M2 mirror kept
0.73 V of Vsd).

Fix
---

Each low-power section is shorter, so the diodes run denser than in the
normal range but lighter than before: the vbpc section is 2.5 um long (W/L
over 1.5) and the vbnc section 4 um (W/L over 1.9). These were chosen from
headroom runs with lp high on the schematic at tt, ss_cold and ff_hot over
section lengths of 8.5, 4, 3 and 2.5 um (vbpc) and 7.6, 4, 3 and 2 um
(vbnc). The smallest margin is now 118 mV at tt (M2), 99 mV at ss_cold (M2)
and 69 mV at ff_hot (M1's NMOS cascode). The normal range is unchanged,
since each section is shorted while lp is low.
