Low-power diode short met a kick-start stub on Metal2
======================================================

What failed
-----------

The first build of the core with ladder B, the bypass switch and the
switched cascode bias diodes matched the schematic in LVS, but ``signoff run
signoff/fosgami_core.toml --only drc,lvs`` found three M2.b violations
(0.21 um) at x = 66.5 um, y = 100.5 to 106.8 um in the PMOS well.

Cause
-----

The vbpc diode, its low-power section and the section's short were placed in
the mirror row, to the right of the mirror dummies, starting at x = 47.0 um.
The gate stub of the short (bpc_short) rises on Metal2 to the lp track at
the top of the mirror gate channel. The devices of the cascode row above drop
their own Metal2 stubs into the same channel, and the source stub of the
kick-start's enable device to the vdd rail ran 0.18 um beside the short's
gate stub over 6 um.

Fix
---

The mirror row's new devices start at x = 51.2 um. Every gate stub of the
three devices then lies at least 1 um from any stub of the cascode row that
reaches down as far, except where both carry vbpc. The next run reported no
DRC violation and an LVS match of 237 devices and 16 ports.
