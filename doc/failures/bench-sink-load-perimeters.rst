Sink load with short junction perimeters
========================================

What failed
-----------

The diode-connected PMOS that loads each sink output (w = 8 um in two
fingers) was given source and drain perimeters of 10.68 um and 5.52 um, about
60 % of the drawn values, so its junction capacitance on the sink pin was
underestimated.

Cause
-----

The perimeters were written by hand for one finger side and were not derived
from the finger layout, as they are for the NMOS unit and the source load.

Fix
---

The perimeters follow the same two-finger layout as the NMOS unit: two outer
sources of 4 um with 0.34 um extensions (17.36 um) and one shared drain with
0.38 um (8.76 um). The wake testbench at tt gives the same figures to three
digits as before (3.31 us, and 0.0097 % of output error at the bias_ok edge).
