Extracted core slowed every testbench by five to six times
==========================================================

What failed
-----------

With fosgami_core extracted, the wake testbench at tt took 90 s for its two
runs against 14 s on the schematic, startup 234 s and pd_toggle 216 s, and
one trim search 68 s against 12.6 s. At that rate the whole sign-off run
would no longer fit the 30 minutes that CI aims at.

Cause
-----

The extracted netlist holds every finger as its own device (256 devices
against about 100, the ten switches alone give 100) and 1,024 wiring
capacitors. With the PSP models' inner nodes the wake testbench solves 2,458
equations. ngspice's `rusage all` on one wake run (tt, default solver) gave
48.8 s of analysis, of which 27.6 s went to matrix factoring and 16.9 s to
loading the devices, for the same 2,286 time points as the schematic.

Fix
---

The configuration sets the KLU solver for every simulation (`[spice]
options = "klu"` in signoff/fosgami.toml). The same wake run took 23.1 s
instead of 57.4 s and gave the same wake-up time (3.42609 us), and a trim
search at tt took 27 to 31 s instead of 68 s with every figure unchanged
(gm 100.18 uS at code 16, -3.72 % at 105 C). No testbench runs a noise
analysis, where KLU is known to fail.
