Ready detector transient stops at the Schmitt trigger edges
===========================================================

What failed
-----------

The pd_toggle transient of the outputs and the ready detector with a stand-in
bias generator stopped with 'timestep too small' at ff, res bcs, -40 C and
3.6 V, at 47.5 us, while the second Schmitt trigger was switching (the delay
node at 1.9 V). The same bench at ff_hot had stopped earlier at a threshold
crossing with a 10 ns step limit, which a 5 ns limit had cleared.

Cause
-----

The inner nodes of both Schmitt triggers (between the series input devices
and their feedback devices) and the series node of the output NOR carried no
capacitance other than the small junctions of 0.5 to 2 um devices. The
regenerative edge of the trigger then ran faster than the solver could
follow at the cold fast corner.

Fix
---

Wire estimates of 2 fF were placed on those inner nodes and on the drains of
the copy mirrors, and 5 fF on the source node of the threshold loop, as for
every other net of the cell. The bench at the cold fast corner then ran to
its end with the delay and the pd responses unchanged to within 10 ns. A
later supply-ramp bench at tt still stopped at the bias_ok edge and passed
once abstol was tightened to 1e-13 and chgtol to 1e-16. The wake bench at tt
gives the same times with and without these two options.
