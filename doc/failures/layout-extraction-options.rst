Project extraction of the core held a hundred times its wiring capacitance
===========================================================================

What failed
-----------

The first version of layout/extract.tcl read the built GDS and ran ``extract
no all``, ``extract do capacitance`` and ``extract do coupling`` before
``extract all``. Its flat netlist held 249 pF of wiring capacitance against
1.92 pF in signoff's extraction of the same GDS, for instance 11.4 pF
between sense and vdd against 9.2 fF, and 18.4 pF from gate_rail to vss
against 0.11 pF. Flattening the cell in Magic before the extraction gave
356 pF. A 10 um by 10 um Metal1 plate and two parallel Metal1 wires drawn in
Magic gave the expected 5.1 fF and 3.0 fF, with or without a GDS round trip.

Cause
-----

The options, not the GDS read, were at fault. With Magic's own defaults
(``extract all`` alone) the same GDS gives 1.88 pF. Of the 155 capacitors
between nets that both netlists name, those between two signal nets agree
with signoff's extraction to within 0.1 aF. The 21 that go to vss hold
35 fF less in total (sense to vss 14.2 fF against 23.8 fF), and that
difference was not traced. Nor was the step that ``extract no all`` turns
off and that keeps the capacitance in bounds.

Fix
---

layout/extract.tcl keeps Magic's default extraction steps and sets only the
netlist options (``ext2spice lvs``, ``cthresh 0``, ``hierarchy off``).

Note that with ``hierarchy off`` Magic gives the diffusion area and
perimeter of a net to one of the fingers on it (one 4 um finger of the vbp
cascode reads ad = 9.17 um² against 1.36 um² for its twin), so the areas of a
single finger are not the drawn ones. The ``-d`` option spreads them over the
fingers, with other totals again. The merged devices carry the sums that
Magic gives. Their effect on the figures is given in
extracted-core-run-time.rst.
