Model stalled with td left open
===============================

What failed
-----------

With the charge-based unit law, the model test that powers the loaded macro up from zero supply
with pd high and td left open stopped with 'timestep too small' at the pd driver 3 ns after pd
fell. The same deck with td held at 1 V, or with the old law in the replica alone, ran.

Cause
-----

The only element on an open td is the model's own replica current, so Newton swings td far during
the restart. The replica's gate overdrive then reached some thousands of Ut, and the Newton solve
for the inversion charge, started at ln q = ln 80, stepped past exp(709) and returned a value that
was not a number.

Fix
---

The overdrive is capped at 10^4 Ut, and Newton starts near the root in each region, with
v = (Vp - Vs) / Ut: ln q = v deep in weak inversion, q = v / 2 in strong inversion and the EKV level
between. The Python law has the same start, and both solve 2 q + ln q = v to 1e-13.
