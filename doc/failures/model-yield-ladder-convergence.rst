Ladder run with mismatch stopped by gmin stepping
=================================================

What failed
-----------

The first full run of the model's trim-yield record (``make model-yield``)
stopped at the ladder deck of seed 1027 (tt with the kit's mismatch
sections) with ``Warning: Dynamic gmin stepping failed``. The operating
point at code 8 and 105 C had a singular matrix at ``xladder.s4_7`` and
``xladder.f8``, failed dynamic and true gmin stepping, and converged by
source stepping. The run's failure lines, those of the model testbench,
count a failed gmin stepping, so the record was not written. That ladder
deck alone took 43 s, against 6 s at seed 1001.

Cause
-----

The ladder deck forced 10 uA into the top of the ladder with a current
source. Every operating point of that deck then met a singular matrix at
the first rppd's inner node (``n.xladder.xfixed1.nr1#i1``), at tt without
mismatch too (74 times in the model testbench's ladder run of the CI run of
2059ae3), and ngspice fell back on gmin stepping. Dynamic gmin stepping
converged at every other point of the 30 seeds, but not there at seed 1027.

Fix
---

A first fix placed ``.option rshunt=1e15`` in the record's ladder decks
only. That removed the singular matrix, but left the model testbench's own
deck as it was and made the r3_cmc model print about 440,000
``OSDI(debug)`` notes a seed, which the record had to drop from its logs.

The deck of the model testbench now forces 86 mV (10 uA across Rs at code
16) with a voltage source on the top of the ladder and reads Rs as the
voltage over the source's current, and the switch resistance from the same
current. Both the model testbench and the record use that deck, with no
shunt. The ladder run at tt then shows no singular matrix, Rs at codes 0
and 16 read the same to 0.01 ohm, and the model testbench at tt read the
same gm (100.342 against 100.176 uS, 0.166 %) as before.
