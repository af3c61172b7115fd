Line testbench ignored the corner's supply
==========================================

What failed
-----------

The first line testbench stepped every supply from 2.7 to 3.6 V and never
used the corner's own supply, so the sign-off run refused the row with an
error and measured nothing.

Cause
-----

The change in current was taken as a share of the mean of the two currents,
which needs no nominal point, and the deck had no other use for the corner's
supply.

Fix
---

The testbench first settles at the corner's supply and takes that current as
the reference, then steps to 2.7 V and 3.6 V. The regulation is the change
between the two as a share of the current at the corner's supply, per volt.
