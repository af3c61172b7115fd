Line regulation read on the gate rail's tail
============================================

What failed
-----------

Once the ladder switches' gates were moved onto the filtered gate rail, the
line testbench read 0.253 %/V at tt with lp low and 0.861 %/V with lp high
on the extracted core, against 0.60 and 0.74 %/V before. The lower figure
was not a better circuit.

Cause
-----

The testbench steps every supply from the corner's value to 2.7 V and then to
3.6 V and reads the outputs 14 to 18 us after each step. The gate rail
follows vdd with a time constant of 34 to 37 us, so at the reading it had
moved only about a third of the step, and the switches' on-resistance, which
follows the gate voltage and takes part in the DC line regulation, was read
part-way.

Fix
---

pd is now pulsed for 0.3 us after each step, which precharges the rail to
the new supply through the kick-start's sense node, and every reading is
taken after the macro has woken again. On the extracted core the testbench
then read 0.595, 0.592 and 0.618 %/V at tt, ss_cold and ff_hot with lp low
and 0.738, 0.733 and 0.739 %/V with lp high, the values of the settled
circuit before the rail was added.
