Behavioural model
=================

``model/fosgami.va`` is a continuous-time Verilog-A model of the whole macro with the ports of the
``fosgami`` subcircuit, so it takes the place of the transistors in the testbenches' loaded macro.
It solves the core's beta multiplier from the law of one sg13_hv NMOS unit, and derives the replica
pins, the six outputs and bias_ok from the core current. The lp pin doubles the ladder as the second
ladder does in the macro. Every parameter of the unit, the cascode
bias and the trim ladder is fitted from block runs in the kit's models at the corner in use. None is
taken from the core's closed loop or from its gm. `make model` compiles it with OpenVAF into
``build/model/fosgami.osdi``.

Unit law
--------

One unit (W = 13.5 um in two fingers, L = 2 um) follows the charge-based EKV law with the bulk at vss. The
pinch-off voltage Vp follows from the gate voltage Vg through

    Vg = Vt0 - sigma Vds + Vp + gamma (sqrt(Vp + phi) - sqrt(phi))

which is solved for Vp as a quadratic in sqrt(Vp + phi). The slope factor is therefore
n = 1 + gamma / (2 sqrt(Vp + phi)), and it carries the body effect of a raised source. With
Ut = kT/q, the normalized inversion charge q follows from 2 q + ln q = (Vp - Vs) / Ut and gives the
drain current

    I = Is (q^2 + q) / (1 + theta 2 Ut q) (1 + lambda Vds) (1 - exp(-Vds / Ut))

The last factor is the weak-inversion drain term. q is found by 12 Newton steps on ln q, started
near the root (ln q = (Vp - Vs) / Ut deep in weak inversion, q = (Vp - Vs) / (2 Ut) in strong
inversion, the EKV level ln(1 + exp((Vp - Vs) / (2 Ut))) between them), with the overdrive capped
at 10^4 Ut so that no step overflows while an open td swings. The gate voltage that carries a
current I is found from the quadratic in q and then from Vp, so vbn(I) needs no iteration. This
interpolation follows the unit through moderate inversion, where the low-power core runs
(gm/Id near 14 per volt for M1 and 20 for each M2 unit at tt).

Every unit parameter p has a value at 27 C and two temperature terms, p(T) = p + p1 (T - 27) +
p2 (T - 27)^2, which pass exactly through the fits at -40, 27 and 105 C. Each temperature is
fitted with every parameter free, starting from the fit at 27 C. The mobility term comes out
negative (about -0.47 /V at 27 C and -0.74 /V at -40 C at tt), and phi sits at its upper bound of
3 V at tt, where it trades against gamma without changing the law's current. It stands for the rise of the current above
the square law that the unit shows in moderate inversion and is not a physical mobility.

Core
----

M1 carries the core current I at vbn with its source at vss, and the four M2 units carry it together
with their joined source on Rs. Both drains sit at the voltage Vd that the NMOS cascodes hold. The
core current is the solution of

    f(vbn(I), 0, Vd) = I,    4 f(vbn(I), I Rs(k), Vd) = I

The first equation gives vbn(I) in closed form. The second is solved by 60 bisection steps on I,
started from 2 Vd / Rs, which lies above the running solution. The zero-current state is never
reached, so the model always starts. The result passes through a first-order lag (parameter ``lag``)
and is then multiplied by an enable, which is the smooth threshold of pd against half the supply
times a smooth supply threshold at 1.2 V.

The lag of 45 ns is taken from the design: the 1.9 pF of Xcomp on vbp against the 100 uS of a diode
at the core current, slowed by 1/(1 - 0.58) for the DC loop gain that the loop testbench measures at
tt. The transistors' wake-up adds the kick-start, which the model does not have.

Trim ladder
-----------

The trim pins are read as bits against half the supply (tanh edges of 50 mV) and summed into the
code k. With lp low the ladder resistance is

    Rs(k) = R0 (1 + k Delta)^p (1 + tc1 (T - 27) + tc2 (T - 27)^2) + 5 Rsw (1 + s1 (T - 27) + s2 (T - 27)^2)
            + Rbp (1 + b1 (T - 27) + b2 (T - 27)^2)

where Rsw is the on-resistance of one switch and Rbp that of the bypass switch, which shorts ladder
B. Each bit adds exactly one switch in series whatever its state, so five switches appear at every
code. With lp high, ladder B (the same units and trim bits) is in series and the bypass switch is
open, so

    Rs,lp(k) = 2 Rs(k) + D + d1 (T - 27) + d2 (T - 27)^2

The difference D (in ohms, about -27.6 ohm at tt and 27 C) holds twice the bypass switch, which is
in Rs(k) but not in the series pair, and the small difference between the two ladders' switches,
whose sources sit at different voltages. The lp pin is read against half the supply like the
trim bits and blends the two resistances.

Mode
----

An lp edge restarts the model as the mode block restarts the macro. A node follows the lp level
with a time constant of 150 ns (parameter ``mode_delay``), and while the lp level and that node lie
on opposite sides of one half, for about 100 ns after each edge, the enable is held low. The core
current, the outputs and bias_ok then fall and rise again to the new range's values. The ready
threshold and the delay are those of the normal range in both ranges, so the model's wake-up with
lp high is a typical figure only.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Model
   * - tg
     - vbn(I) through 100 kohm to vss, so a meter that draws no current reads vbn
   * - td
     - draws f(V(tg), 0, V(td)), the unit law at the replica's own gate and drain
   * - isrc0 .. isrc3
     - half the core current from vdd, times 1 + 0.005 V(vdd, isrc) and tanh(V(vdd, isrc) / 0.1 V)
   * - isnk0 .. isnk1
     - half the core current to vss, times 1 + 0.005 V(isnk) and tanh(V(isnk) / 0.1 V)
   * - bias_ok
     - supply or vss through 1 kohm, from a smooth threshold on the delay node
   * - pd
     - high above half the supply; the core current, the outputs and bias_ok then decay to zero
   * - lp
     - high above half the supply; Rs becomes Rs,lp(k), and each edge holds the enable low for about
       100 ns

The gm that the row compares is read as a tester reads it, with tg forced to vbn and vbn ± 5 mV and
td held at 1.0 V. The model exposes no gm of its own.

The ready detector is modelled by a smooth threshold at a core current of 2.4 uA (the 0.6 uA sink of
XMT against a quarter copy of the core current). Past it, a constant 0.3 uA (XMDM, a copy of the
detector's own threshold loop) charges a delay node of 0.23 pF (the 0.2 pF of XCD with about 30 fF
of junctions and wiring), and bias_ok rises when the node passes 0.55 of the supply, which gives the
1.4 us from crossing to bias_ok that XCD is sized for at tt and 3.3 V. When the threshold is not met,
the node is discharged through 10 kohm. These values are named constants of the model testbench and
are not fitted. The model holds the charging current constant, while the circuit's rises with
temperature, so the model's wake-up time is a typical figure only.

Parameters
----------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Source
   * - specific, threshold, body, surface, mobility, dibl, length
     - Is, Vt0, gamma, phi, theta, sigma, lambda at 27 C
     - unit sweeps
   * - NAME_t1, NAME_t2
     - first and second temperature terms of each of them
     - unit sweeps at -40, 27 and 105 C
   * - drain, drain_t1, drain_t2
     - drain voltage Vd of M1 and M2
     - cascode bias branch
   * - base, step, power
     - R0, Delta and p of the ladder law
     - ladder at 27 C
   * - tc1, tc2
     - temperature terms of the rppd part
     - ladder at -40, 27 and 105 C
   * - switch, switch_tc1, switch_tc2
     - on-resistance of one switch and its temperature terms
     - ladder, every bit set
   * - bypass, bypass_tc1, bypass_tc2
     - on-resistance of the bypass switch and its temperature terms
     - ladders with lp low, every bit set
   * - difference, difference_t1, difference_t2
     - D, d1 and d2 of the low-power ladder law
     - ladders with lp high
   * - mode_delay
     - 150 ns, the lp edge filter
     - mode block's RC (about 150 kohm and 1 pF)
   * - mirror
     - M2 to M1 ratio, 4
     - design
   * - lag
     - core current lag, 45 ns
     - design
   * - ready_threshold, charge, capacitance, trip
     - 2.4 uA, 0.3 uA, 0.23 pF, 0.55
     - ready detector sizes
   * - output_ratio, output_slope
     - 0.5 and 0.005 per volt
     - design, output slope estimated

Block runs
----------

The model testbench (``python -m fosgami.model_bench``, bench ``model`` in signoff/fosgami.toml)
runs three blocks in the corner's models at -40, 27 and 105 C and the run's supply:

- the cascode bias branch, a PMOS diode at 10 uA mirrored into Xbnc_source and Xbnc_diode, with
  the two cascode slices above one M1 unit at 10 uA, which gives Vd at n1;
- one unit alone, with Id against Vg from 0.3 to 1.3 V in 2 mV steps at sources of 0 and 0.09 V and
  drains at Vd and at 1.0 V;
- ladders A and B with the bypass switch, as placed in the core, at all 32 codes: with the bypass
  gate high (lp low) forced with 86 mV (10 uA at code 16), and with it low (lp high) forced with
  64 mV (the low-power core's drop at code 16), each read as that voltage over its current.

The unit fit takes the logarithm of the current and the relative gm as residuals, the law's gm being
taken over the sweep's own 2 mV step. A sweep at a source of 0 V counts from 2 to 20 uA, where M1
and the replica run in both ranges. A sweep at 0.09 V counts from 0.5 to 5 uA, where each M2 unit
runs. The sweep at 0.09 V and 1.0 V, which the core never visits, counts a fifth. The ladder law
must meet every code at every temperature within 0.1 % in both ranges.

Agreement
---------

The testbench then trims the transistors at 27 C and 3.3 V on the netlist that signoff gives it,
reads their gm at the run's temperature and supply, and reads the model in the same way at the same
code. With lp high it then reads the transistors' gm at their trimmed code, at the run's temperature
and supply, and the model's in the same way. It prints ``gm_error_pct = 100 |gm_model / gm - 1|``,
``gm_error_lp_pct``, the same figure with lp high, the codes of both trims, the model's and the
transistors' wake-up time and output current from the wake testbench, and writes
``model_report.txt`` into the run folder. The model's own code comes from its trim with lp low.

The model testbench run on the schematic at the three corners (``signoff sim signoff/fosgami.toml
model --corner CORNER --schematic``) gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - gm, transistors / model (uS)
     - gm_error_pct
     - gm with lp high, transistors / model (uS)
     - gm_error_lp_pct
   * - tt
     - 16
     - 100.03 / 100.06
     - 0.04
     - 51.89 / 52.03
     - 0.28
   * - ss_cold
     - 10
     - 100.20 / 100.39
     - 0.18
     - 51.95 / 52.16
     - 0.41
   * - ff_hot
     - 23
     - 100.07 / 99.96
     - 0.11
     - 51.96 / 52.01
     - 0.09

The ladder run at tt gave Rbp = 13.93 ohm and D = -27.58 ohm at 27 C, and the unit fit's worst residual
inside the windows was 0.56 % at 27 C, 0.74 % at -40 C and 0.66 % at 105 C. Every figure in the table is
read at 27 C and the corner's supply.

The model's gm against temperature at each corner is recorded by ``make model-temperature`` in the
model temperature record, in 5 C steps from -40 to 105 C, beside the transistors' gm on the extracted
core at -40, 27 and 105 C, in both ranges. On commit 2f0475d, with the charge-based law, both
ladders and the gate rail, the two agree within 0.48 % at all nine points with lp low
(doc/failures/model-temperature-terms.rst has the first record, which did not agree). With lp high
they agree within 0.75 % at 27 C and 0.15 % at 105 C, while at -40 C the model reads 0.9 to 1.4 %
low (52.99 against the transistors' 53.57 uS at tt), so the model's low-power temperature term at the cold end is
good to about 1.5 % only. No row holds the model with lp high away from 27 C. The record says
"with local changes" because the crossings record's judge was being edited in the same tree while
it ran; no circuit or testbench differed from that commit.

Trim yield
----------

``make model-yield`` trims 1000 virtual dice with the model and records the result in the model
trim-yield record. Each die has an M1 unit, four M2 units, a replica unit and a ladder of its own.
The core current of a die is solved from

    f1(vbn(I), 0, Vd) = I,    f2a + f2b + f2c + f2d (vbn(I), I Rs(k), Vd) = I

where vbn(I) comes from M1's own law and the four M2 currents are summed at one gate and one
source. The same bisection as the single-unit core is used, and five equal units give exactly the
single-unit current. The die's gm is read from the replica's own law at vbn with td at 1.0 V.

The spread is taken from block runs in the kit's mismatch sections at tt and 27 C. The unit deck
places five units, each its own instance, so each draws its own mismatch, and the ladder deck is the
model testbench's at every code. The kit's mismatch moves the threshold and the current factor of a
unit, so each unit is fitted with only ``threshold`` and ``specific`` free and the rest held at the
nominal fit. A fit with every parameter free trades ``body`` against ``surface`` from unit to unit
without changing the law's current or gm. The ladder's ``base``, ``step``, ``power`` and ``switch``
come from the code law fit and are drawn with their covariance. At -40 and 105 C, every unit and the
ladder follow the temperature terms of the nominal fit at tt with the die's offsets held. The
drain voltage Vd stays at the nominal fit's, and the PMOS mirrors, the cascodes and the isolation
resistor have no mismatch in the model.

On commit 7be6a72 the record's 1000 dice, with the charge-based unit law, trimmed to 99.19 to
100.80 uS at codes 11 to 20, and their gm error from 100 uS with the 27 C code was +0.48 to
+3.75 % at -40 C and -5.39 to -1.76 % at 105 C. Before trim, their gm sigma of 2.17 uS is below the
2.57 uS of the transistors' mismatch record. The model gives the PMOS mirrors, the cascodes and the
isolation resistor no mismatch, and no run has yet traced the difference to them. The record holds
the normal range only.
