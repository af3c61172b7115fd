Model unit law missed the low-power core
========================================

What failed
-----------

With lp high the model testbench at tt read the model's gm at the transistors' code 16 as
53.29 uS against the transistors' 51.88 uS (2.70 %, limit 1 %), while the normal range agreed
within 0.17 %. Moving the fit windows down to the low-power currents left the error between 2.2
and 2.9 %, and a third unit sweep at the low-power source voltage (0.063 V) raised it to 3.3 %.

Cause
-----

The transistors' own operating point with lp high (vbn 0.674 V, M1's drain at 0.354 V, the
ladders' top at 62.7 mV, so 3.63 uA) was read from the schematic, and single units in the kit's
models at those voltages carried 3.630 uA in M1 and 3.629 uA in the four M2 units, so the PMOS
mirror plays no part. The fitted law at the same voltages gave 3.59 uA for M1 and 3.69 uA for the
M2 units. The EKV interpolation ln(1 + exp(v / 2))^2 bows against the unit's sweeps in moderate
inversion (worst residual 2.7 % inside the fit windows), and with gm Rs near ln 4 the loop
amplifies the 2.8 % error in the M2 to M1 ratio.

Fix
---

The unit law now uses the charge-based interpolation I = Is (q^2 + q) with 2 q + ln q =
(Vp - Vs) / Ut, solved for q by Newton on ln q in both the Python fit and the Verilog-A model,
and it still inverts in closed form for vbn(I). The worst fit residual at tt fell to 0.56 %. The
M2 sweeps are now weighed from 0.5 uA, and the model's gm is taken over the sweeps' own gate step.
The model testbench then read 0.04 % with lp low and 0.28 % with lp high at tt.
