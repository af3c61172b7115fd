NMOS cascode bias left M2 without headroom
==========================================

What failed
-----------

In the first cut of the core, the diode that sets vbnc was an sg13_hv_nmos of
W = 1 um and L = 2.5 um (W/L of the unit divided by 20) at 2.3 uA. The
operating point at code 16 gave vbnc = 0.94 V at tt and 0.96 V at ss_cold
(2.7 V, -40 C). M2 then had Vds - Vdsat of -11 mV at tt and -13 mV at
ss_cold, and M1 had 14 mV and 9 mV, against the 50 mV that every mirror
device must keep.

Cause
-----

The NMOS cascodes (W = 8 um, L = 1 um, two slices a branch) run at 0.75 V of
Vgs at tt, because their source sits some 0.3 V above vss and body effect
raises their threshold. M2 also loses the 0.08 V across the ladder. A diode
at five times the unit's current density does not lift vbnc far enough above
Vgs1 to cover both.

Fix
---

The diode was lengthened to L = 4.5 um (W/L of the unit divided by 36, about
nine times the unit's density). vbnc is now 1.08 V at tt and 1.09 V at
ss_cold, and the smallest margins on the NMOS side are 99 mV (M2, tt),
83 mV (M2, ss_cold) and 109 mV (M1 cascode, ff_hot at 3.6 V and 105 C).
Raising vbnc moved the M1 drain and so the core current, and the ladder's
unit resistor was shortened afterwards to bring code 16 back to 100 uS.
