Crossings record judged the ripple rows at each other's frequency
=================================================================

What failed
-----------

The first crossings record of commit fbcb6ab reported 7 binding figures
missed, every one a supply_ripple_100k or lp_supply_ripple_100k row read at
1 MHz, for instance 15.08 %/V against 5 %/V at ss with low passives and
-40 C.

Cause
-----

A row applied to a run when the run had every key that the row sets, but
for keys other than temp, vdd and lp only the presence of the key was
checked, not its value. The 100 kHz rows therefore also judged the 1 MHz
runs.

Fix
---

A row now judges a run only where every setting it names matches the run's
printed one, as numbers where both read as numbers (31 and 31.0), with a
test of two frequencies and two codes. The record was judged again from the
same logs (``make crossings`` with ``--from-logs``) and met all 169 binding
figures.

A second slip in the same record named the mode block as extracted for the
loop testbench, which leaves that block out. Only drawn cells are now named
as extracted.
