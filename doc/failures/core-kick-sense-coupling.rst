Kick-start sense node lifted by a fast supply ramp
==================================================

What failed
-----------

With vdd ramped from 0 to 3.3 V in 1 us and pd low, the kick-start's sense
node rose to 2.1 V (tt) and 1.6 V (ss_cold) before the core carried any
current. The injectors, whose gates sit on that node, delivered at most
1.1 uA instead of the 12 to 20 uA they give on a pd release. The core still
came up, but only through its own loop gain from leakage level, and took
2.9 us (tt) and 5.6 us (ss_cold) from the start of the ramp to settle within
2%.

Cause
-----

The sense node had only its wire load and a junction to vss, while the
gate capacitance of the two injectors couples it to their common source,
which follows vdd through the enable device. A fast ramp therefore charged
the node by capacitive division and turned the injectors half off.

Fix
---

A 54 fF cap_cmim (6 um by 6 um) from sense to vss keeps the node below
0.35 V until the core carries 1% of its final current. The injectors now
deliver 8 to 11 uA at their peak during the ramp, and the core settles
within 2% 1.3 us (tt), 1.6 us (ss_cold) and 1.3 us (ff_hot) after the ramp
starts. The copy of the core current charges the larger node in about
0.2 us, so the injectors still turn off soon after the core runs.
