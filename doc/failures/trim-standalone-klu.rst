Trim testbench run from the command line without KLU
====================================================

What failed
-----------

``make model-temperature`` runs the trim testbench from the command line at
-40 and 105 C. On the extracted core one such search at tt and 105 C took
1142 s of CPU, against 49 to 113 s for the same search under ``signoff sim``.

Cause
-----

Under signoff the header carries the configuration's ``[spice] options =
"klu"``. The command-line run wrote its own header from the corner's model
sections and left the solver at ngspice's default.

Fix
---

The command-line header adds ``.option klu``, as the plots' gm sessions
already did. The record then ran its six transistor searches and the three
model testbenches in 824 s of wall time (commit 2f0475d).
