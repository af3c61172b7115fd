Loop testbench operating point lost with the low-power switches
================================================================

What failed
-----------

Once the ready detector carried the switches of its low-power threshold, the
loop testbench in the normal range stopped with ``Transient op failed,
timestep too small``. On the schematic it failed at tt in the DC sweep of the
opened loop, whose first step is solved from scratch at vbpm = vdd - 2.0 V,
and after the sweep was turned round it still failed at ss_cold in the first
operating point. The same testbench with lp high, and with the earlier ready
detector, passed at every corner. Guessing the detector's latches and its
threshold loop in their running state with ``.nodeset`` moved the failure from
corner to corner. With the core extracted, the first operating point at tt
ran into nan in its first iteration.

Cause
-----

The testbench solves the whole macro's running state directly, without the
supply ramp that every transient testbench starts from. The ready detector
holds two Schmitt triggers and a self-biased threshold loop with its own
start-up, so it has several states, and small changes to its netlist decided
whether Newton's method found one of them. The loop gain itself does not
depend on that state, since the detector only loads vbp and vbpc with gates.

Fix
---

The testbench no longer solves the closed loop's running state from
scratch. The loop is opened at vbpm from the start, and a DC sweep of the
driver on vbpm runs down from vdd - 0.75 V, where the core is nearly idle
and the first step converged at every corner, so every later step starts
from the one before. The fixed point is the first crossing of vbp with vbpm
in that direction, and the DC gain is the slope there. The gate lines' values
at the fixed point then become the ``.nodeset`` guesses through parameters,
the driver is set to the fixed point, the circuit is reset, and the
frequency response is taken with the loop still open. The ready detector is
held in power-down (its pd input tied to vdd), where its latches and its
loop are forced and its gates still load vbp and vbpc, and the deck runs at
reltol 1e-4 and abstol 1e-13, as the transient testbenches do. On the
extracted core the loop gain read 0.58222, 0.58414 and 0.58578 at tt,
ss_cold and ff_hot with lp low, as before, with no gmin or source stepping
failure.

One case is still open. In the crossings record of commit 943aed7 the
testbench with lp low at ff_cold (fast devices and low passives, 3.6 V,
-40 C) found no operating point at the first step of the sweep, with
``Timestep too small`` at the pd pin's driver. Starting the sweep at
vdd - 0.6 or vdd - 0.9 V, or other first guesses for the gate lines, did not
change that. The same crossing with lp high, and every sign-off corner in
both ranges, solved.

Operating point lost with the balance capacitor
-----------------------------------------------

After the balance capacitor on p1 was drawn (commit da58c7d), the testbench
of that branch, which still held the ready detector in power-down with the
mode block in place, failed again with lp low at tt and ss_cold on the
extracted core, with ``Transient op failed, timestep too small`` at the
first step of the DC sweep. The capacitor is open at DC, and the same
failure followed with its instance removed, so only the extracted netlist's
node order had changed. A shunt of 1 Tohm from every node to ground made it
solve there. The cause is the one in the next section, which the node order
exposed, and the deck as mended below solves at every corner and at ff with
-40 C in both ranges without any shunt, so the shunt was not kept.

Kick-start re-arm and one-shot latch
------------------------------------

Once the ready detector pulled the kick-start's sense node low through its
re-arm switch whenever its comparator reads no core current, the detector
held in power-down kept that switch on, so the kick-start injected into vbn
through the whole sweep. The mode block's one-shot, whose latch is reset
through an RC timer, also has a DC equilibrium with the latch at mid-supply
(q at 1.50 V, pdi at 3.04 V at tt), which the first step found, so the
clamps held the core off and no fixed point was crossed at any corner with
lp low.

The testbench now feeds pd and lp from the pin drivers straight to the core,
the outputs and the detector, as the mode block passes them while running,
and holds the sense node at vdd from a source of its own, as the sense copy
holds it at the running fixed point. That also gives the node a level at
the idle end of the sweep, where at -40 C only femtoamps of leakage reach
it, which is why the ff_cold case had failed. On the extracted core the loop
gain then read 0.58222, 0.58414 and 0.58578 at tt, ss_cold and ff_hot with
lp low, and 0.55256, 0.55927 and 0.55206 with lp high, and at ff_hot with
-40 C 0.58483 and 0.56188, with no failed step.
