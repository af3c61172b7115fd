Power-down operating point lost at the pd driver
================================================

What failed
-----------

The wake testbench lost its first operating point outright on 5 of 300
mismatch samples at tt (seeds 35, 82, 145, 191 and 222) with ``Timestep too
small; trouble with node "xtb.xpins.xdrvpd.mid"``, the inner node of the pd
driver. This was found by solving the testbench's operating point alone for
seeds 1 to 300 with ngspice. On 194 of the other 295 seeds gmin and source
stepping both failed, and ngspice reached the point only through its
transient fallback. On the nominal draw the same failure voided
``signoff sim signoff/fosgami.toml wake --corner ff_hot`` at the conditions of
wake_fast_cold (-40 C, code 31), and the first run of ``make crossings`` on
the schematic lost it at the ff_cold crossing (3.6 V, -40 C, code 31).

Cause
-----

wake, supply, line, headroom and pd_toggle began with every supply at its
full value and pd high, and the pd testbench held pd high throughout. ngspice
then had to solve the power-down state directly. In that state each output
pin and its diode-connected load carry only leakage, so their voltages are
set by currents of some pA, Newton's method does not converge from the usual
start, and the transient fallback can stall at the steep pd driver. A die
never starts in that state, because its supply rises from zero.

Fix
---

These six testbenches now start as the die does. Every supply, and the pd
input with them, rises from 0 V to the corner's supply in 1 us (tpower), so
the first operating point has every node at zero and converges at once. pd
is released at 2 us, 1 us after the ramp, where the release was at 1 us or
2 us before. No run below needed gmin or source stepping.

On the five failing seeds the wake testbench now gives 3.21 to 3.32 us and
an error of 0.0094 to 0.0102 %. The nominal figures were run with
``signoff sim signoff/fosgami.toml BENCH --corner CORNER`` on the schematic,
before and after the change.

========================= ======= ========== =======
Figure                    Corner  Before     After
========================= ======= ========== =======
wake.t_us                 tt      3.3002     3.3004
wake.ok_error_pct         tt      0.00956    0.00952
wake.t_us                 ss_cold 4.0211     4.0124
wake.t_us                 ff_hot  2.4585     2.4590
wake.t_us, -40 C, code 31 ff_hot  point lost 4.0912
wake.ok_error_pct, same   ff_hot  point lost 0.0208
supply.ivdd_ua            tt      47.162     47.162
line.reg_pct_per_v        tt      0.55017    0.55017
pd_toggle.error_pct       tt      0.00964    0.00966
pd_toggle.rises           tt      4          4
pd.ivdd_na                ff_hot  1.2926     1.3291
headroom.margin_mv        tt      99.164     99.164
========================= ======= ========== =======

The power-down current reads 3 % higher, because the floating output pins
are still drifting from their ramp-up values 14 to 19 us later, where the
old operating point held them at their leakage equilibrium. Both figures
lie far inside the 100 nA limit. The run of ``make crossings`` on the
extracted core after the change ran every case at every crossing.
