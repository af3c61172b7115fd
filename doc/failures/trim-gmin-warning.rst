Trim instrument stopped by a gmin stepping warning
==================================================

What failed
-----------

A sweep of all 32 codes on a development circuit with the macro's ports
stopped at code 2 with ``Warning: singular matrix: check nodes
n.xdut.xr2_2.nr1#i1 and xdut.s2_2``, although the operating point that
followed was valid.

Cause
-----

ngspice prints this warning while its first Newton attempt fails on a
chain of resistors shorted by a closed switch, then converges by dynamic
gmin stepping. The instrument counted the warning among its failure
lines.

Fix
---

The failure lines now follow those that void a run in the sign-off tool
(errors, aborted analyses, missing models, too small a time step), and
a warning alone no longer stops the instrument. Each operating point is
instead judged by its currents: the replica must carry 3 to 50 uA, or
the core is started in a transient, and every reading passes the trim
procedure's own checks. The 32-code sweep then completed.
