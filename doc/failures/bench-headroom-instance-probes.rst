Headroom testbench blind to the extracted core
==============================================

What failed
-----------

The headroom testbench read Vds and Vdsat of the 19 core mirror and
cascode devices by instance name (``@n.xtb.xdut.xcore.xm2a.nsg13_hv_nmos``
and so on). Once the drawn core has its layout key, every testbench
simulates the extracted netlist, which is flat, renumbers its devices and
keeps only the labelled nets by name. Each of those probes would then be
undefined, the run void and the headroom row failed. This was found by
reading. The extracted core has not been simulated in this testbench yet.

Cause
-----

Device probes depend on the schematic's hierarchy and instance names, which
extraction does not keep. Only net names survive, and only for the core's
ports and the nets that the layout labels (p1, p2, n1, n2, src, pdb).

Fix
---

``benches/headroom_gen.py`` now reads each core device's model and
instance parameters (W, L, fingers, junction areas and perimeters) from
``cells/fosgami_core.spice`` and writes a shadow copy of it at the top of the
testbench. Each terminal of a shadow is driven by a unity VCVS that copies
the voltage of the core net it sits on, so the shadows draw nothing from the
macro. Vds and Vdsat are read from the shadows. A core net that is neither a
port nor one of the labelled nets stops the generator. All 19 devices have
their terminals on ports (vdd, vss, vbn, vbnc, vbp, vbpm, vbpc) or on p1,
p2, n1, n2 and src. The 14 devices of fosgami_out and fosgami_ready, which
stay schematic, keep their instance probes.

``signoff sim signoff/fosgami.toml headroom --corner CORNER`` on the
schematic gave the same margin and worst device before and after. At tt the
shadow and the instance readings of every core device differ by at most
1.2e-12 mV.

======= ============== ============== ==============
Corner  Before (mV)    After (mV)     Worst device
======= ============== ============== ==============
tt      99.1638        99.1638        xcore.xm2a
ss_cold 82.4143        82.4143        xcore.xm2a
ff_hot  105.522        105.522        xcore.xmpc2a
======= ============== ============== ==============

Note that in a mismatch sample each shadow draws its own mismatch, so its
Vdsat differs from that of the device it copies by the pair's mismatch.
The headroom row has no mismatch samples.
