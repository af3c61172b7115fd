Project extraction of the core changed its order from one build to the next
===========================================================================

What failed
-----------

Two clean-clone CI runs on this machine, of commits that changed no cell,
no layout and not the testbench that stopped, each ended in SIGNOFF FAIL
with a different testbench stopped by ngspice's 'timestep too small'. The
first stopped the line testbench at ss_cold with lp high at 4.34 us, in the
wake-up after the pd release (smallest step 2.5e-19 s). The second stopped
the glitch testbench at tt with lp high at 14.48 us, 0.48 us after the first
pd pulse (6.25e-20 s), although the first run had passed it with the same deck
(the second run's line testbench stepped at most 50 ns, a trial not kept). The
clean-clone CI runs of d3c3eea and 0f538b5 had passed both. Within one
clone, each stop came back at the same instant when run again.

Cause
-----

Magic's extraction of the same GDS writes the same devices in the same
order, but its 2,321 coupling capacitors in another order each time, with
the two nets of a capacitor in either order. Two builds of the same commit
gave the same set of capacitors and values and differed in 2,187 lines.
ngspice numbers its nodes and sums its matrix in netlist order, so each
build rounds differently, and at a few fast edges a time step that one
build takes is cut below ngspice's smallest step in another. The stops
were a property of the build, not of the testbench or the circuit. On the
sorted netlist, the glitch run at tt with lp high (written out from 0 to
30 us with ngspice on signoff's deck) shows the instant where the other
order stopped: 0.48 us after the 0.5 ns pd pulse the core is restarting,
with vbn at its peak of 0.80 V, vbp falling fast from 3.07 V and the
source output on its way to a 3.4 uA overshoot. bias_ok rose again at
15.95 us with the output back at 1.821 uA. ngspice took 1,062 steps
between 14.0 and 14.7 us there, the smallest 4.2e-14 s.

Fix
---

layout/merge_fingers.py writes each capacitor with its two nets sorted,
sorts the capacitors by their nets and then by value, and names them C0,
C1 and so on in that order, so the same layout always gives the same
netlist, byte for byte, and every simulation of it is repeatable. Two
builds then gave identical netlists. On that netlist the glitch testbench
ran through at every corner in both ranges with the figures of the CI run
of d3c3eea (time 1.8433, 2.4328 and 1.3545 us with lp low, 1.944, 2.6068
and 1.4098 us with lp high), and so did the line testbench at its 200 ns
step limit (0.59496 to 0.61838 %/V with lp low, 0.73209 to 0.73838 %/V
with lp high). A test gives the script the same capacitors in three orders
and expects one netlist.

A passing run no longer depends on the order Magic happens to write, but
the margin to ngspice's smallest step at those edges is not known: a
change to the layout gives another netlist, which may stop again.
