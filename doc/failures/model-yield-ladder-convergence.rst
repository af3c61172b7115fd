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

The ladder deck meets a singular matrix at rppd nodes of the ladder on
many operating points, at tt without mismatch too (``n.xladder.xfixed1.nr1#i1``
and ``n.xladder.xfixed6.nr1#i1``), and ngspice falls back on gmin
stepping. Dynamic gmin stepping converged at every other point of the
30 seeds, but not there at seed 1027.

Fix
---

The record's ladder decks add ``.option rshunt=1e15``, which places
1e15 ohm from every node to ground and removes the singular matrix. The
32 resistances of seed 1027 at 105 C then moved by at most 0.02 ohm
(3 ppm), and the deck ran in 6 s. With the shunt, the r3_cmc model
prints about 440,000 ``OSDI(debug)`` vmax notes a seed (70 MB), which the
record drops from its logs before they are read. The model testbench's
own ladder deck is unchanged. It runs without mismatch, and it passed at
the three corners in the CI run of 2059ae3.
