Model unit law missed the replica's gm
======================================

What failed
-----------

The first unit law of the behavioural model had a constant slope factor n, a linear mobility
term and one drain term (1 + lambda Vds). Fitted to the tt unit sweeps from 1 to 25 uA, it
missed the sweeps' gm by up to 2.2 % near 10 uA, and the closed-loop gm at code 16 came out at
101.70 uS against the transistors' 100.18 uS (1.5 %). The work-in-progress fits were run by hand
on the sweeps of the model testbench, at tt only.

Cause
-----

The sweeps show that the drain effect depends on the inversion level. At 27 C the current at 1.0 V
of drain exceeds the current at the core's 0.307 V by 5.6 % at 5 uA and by 5.0 % at 14 uA, so one
lambda cannot hold both the core's drains and the replica's. The slope factor also falls with the
gate voltage, which a constant n does not follow. With one fit window for all four sweeps, the M2
units' few uA at a raised source pulled the fit away from the replica's 10 uA.

Fix
---

The law became the EKV form with the body factor gamma and surface potential phi, so n falls with
the pinch-off voltage, a DIBL term sigma that shifts the threshold with Vds, and the linear drain
term. Both keep the closed-form inverse. Each sweep is now weighed over the currents that its device
carries in the core (2 to 20 uA at a source of 0 V, 1 to 5 uA at 0.09 V), and the sweep that the
core never visits counts a fifth. The model testbench then read 100.34 uS against 100.18 uS at tt
(0.17 %) and 100.58 uS against 100.39 uS at ss_cold (0.20 %).
