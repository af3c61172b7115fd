Model followed half of gm's change with temperature
===================================================

What failed
-----------

The first temperature record of the behavioural model (``make model-temperature`` on commit
7e67513) agreed with the transistors at 27 C within 0.2 % at every corner, but at -40 and 105 C it
moved only about half as far as they did. At tt and code 16 the model read 100.91 uS at -40 C and
97.62 uS at 105 C, where the extracted core read 102.63 and 96.28 uS (-1.7 % and +1.4 %).

Cause
-----

Two faults added up.

1. The unit fits at -40 and 105 C held the body factor and the surface potential at their 27 C
   values. The fitted mobility term then sat on its bound at -40 C, and the core current that the
   law gave for the loop was 2.8 % low at -40 C and 2.0 % high at 105 C, read against the current
   at which the unit's own sweep gives the transistors' gm. The loop magnifies a small error in
   the ratio of M2's law to M1's law, so the gm error was about half of that.
2. The model card named the surface potential's temperature terms surface_t1 and surface_t2,
   while the Verilog-A module called them potential_t1 and potential_t2. ngspice sets no
   parameter that a model does not declare and prints nothing, so the compiled model ran with a
   surface potential fixed at its 27 C value. The Python copy of the equations used the fitted
   terms, and the two disagreed by 0.5 % at -40 C once the terms were no longer zero.

Fix
---

Every unit parameter is now fitted at each temperature, starting from the 27 C fit, with the lower
bound of the mobility term moved from -0.5 to -0.9 /V. The module's parameters carry the names that
the card writes. Two tests guard this: every name on the card must be a parameter of the module, and
the compiled model must give the same vbn as the Python equations at -40, 27 and 105 C with
temperature terms on the body factor and surface potential. With both fixes the record on commit
e577d42 reads, at tt and code 16, 102.46 against 102.63 uS at -40 C and 96.35 against 96.28 uS at
105 C, and the other two corners agree as closely (doc/model_temperature.rst).
