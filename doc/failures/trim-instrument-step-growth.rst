Trim instrument stopped when its step limit was raised
======================================================

What failed
-----------

To shorten the quiet parts of a trim search, the instrument's maximum
transient step was raised from 20 ns to 0.5 us. On the extracted core at
tt, with a pd pulse after every code, the search then stopped at its third
reading (code 20) with ``Timestep too small; time = 1.17227e-05, timestep =
6.25e-19: trouble with node "xdrvpd.mid"``, 15 ns after pd was driven high.
With the testbenches' abstol and chgtol relaxed to the ngspice defaults as
well, the start stopped 0.2 us into the supply ramp with the same message at
node lp.

Cause
-----

ngspice sets its smallest step to 1e-11 of the maximum step, so the limit of
0.5 us raised it from 2e-19 to 5e-18 s, and the pd edge ran into it. The
resumed transient also did not land on breakpoints set between stops with
``ngSpice_SetBkpt``: only the first resume stopped on its breakpoint, the
later ones ran 8 to 50 ns past it, so each alter was met with the step
grown in the quiet part before it. A transient option given with
``option`` between stops had no effect on the resumed run (the solver's
counts were identical to the last point).

Fix
---

The step limit stays at 20 ns. With two breakpoints 1 ns apart at every
stop and a stop condition just past the first, every resume did land, and
the same three readings passed at 0.5 us with gm within 0.00003 % of the
20 ns run, but the CPU time was the same (51.8 s against 53.1 s). A search
with a pd pulse after every code spends almost all of its time in the pd
edges and the wake-up that follows them (see
``extracted-core-run-time.rst``), where the step is set by the circuit and
not by the limit, so the larger limit was not kept.
