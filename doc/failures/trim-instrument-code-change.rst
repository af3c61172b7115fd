Trim instrument lost dice at a new code and at its start
========================================================

What failed
-----------

The review at the first landing reports a 300-sample trimmed mismatch run at
tt in which two dice could not be trimmed. On one, the operating point at a
new code failed outright. On the other, the instrument's 40 us start from
zero stopped at 3.4 us with 'timestep too small' at node pd.

The first version of the new instrument, which powers the die up from zero,
then stopped the same way on the nominal draw at ff_hot with the
temperature at -40 C: ``Timestep too small; time = 1.45928e-06`` at node pd,
1.46 us into the supply ramp. With that mended, ``make montecarlo`` at tt
lost 2 of the first 115 samples (seeds 10019 and 10027) 1.68 us into the
ramp, with 'timestep too small' at the inner node of the pd driver.

Cause
-----

The instrument solved a fresh operating point at every code (alterparam,
reset, op) and started the core in a transient only when that point
converged to a stalled core. A point that did not converge at all stopped
the trim. Its transient start set every node to zero with the supply
already at 3.3 V (uic), a step no die sees.

The pd pin was driven by an inverter of the instrument's own with no wire
load, so pd carried only gate capacitance, while every testbench drives its
pins through the two-stage driver of the harness with 20 fF of wire. The
instrument's sink loads also still had the perimeters that the harness had
since corrected.

On the two samples the core starts during the ramp, and the first Schmitt
trigger of the ready detector switches at that moment (its output falling at
43 V/us). The instrument ran with reltol alone, while every testbench also
sets abstol=1e-13 and chgtol=1e-16, which the Schmitt edges need on a supply
ramp, as the note 'Ready detector transient stops at the Schmitt trigger
edges' records. The old instrument solved operating points and DC sweeps,
where these options matter little.

Fix
---

The instrument now works as a tester does. The die is powered up once for
each set of conditions, its supplies ramping from zero in 2 us with pd low.
Each new code is altered into the running transient (through 10 ns edges on
the pin drivers' inputs) and settles from the state that the previous code
left, in steps of 1 us until tg moves by less than 2 uV in a step, at most
40 steps. The forced readings of tg are taken in the same transient, 0.5 us
each. The trim at 27 C and 3.3 V and the reads at the run's temperature and
supply therefore make at most two starts from zero, and no operating point
is solved at a new code. The pins and loads now come from
``benches/harness.spice``, and the transient options are those of the
testbenches. Both samples then trim, seed 10019 to code 15 at 100.65 uS
and seed 10027 to code 14 at 99.63 uS.

With a settling limit of 20 uV a step, gm at code 16 at ff_hot and -40 C
read 113.289 uS against 113.307 uS from the operating point, so the limit
was set to 2 uV, which reads 113.307 uS with 7 more steps in the run.

``signoff sim signoff/fosgami.toml trim --corner CORNER --samples 0 -j 2``
on the schematic gives the same figures as the old instrument to within
0.001 % at every corner, ff_hot with -40 C included.

======= ======================= ======= ======= ====
Corner  Figure                  Before  After   Code
======= ======================= ======= ======= ====
tt      gm_us, 3.3 V            100.18  100.18  16
tt      gm_dev_pct, 105 C       -3.7196 -3.7196 16
ss_cold gm_us, 2.7 V            100.39  100.39  10
ss_cold gm_dev_pct, 105 C       -3.6036 -3.6043 10
ff_hot  gm_us, 2.7 V            99.959  99.959  23
ff_hot  gm_dev_pct, -40 C       2.6196  2.6196  23
======= ======================= ======= ======= ====

The mean wall time of the 18 runs was 17.3 s, one thread each.
