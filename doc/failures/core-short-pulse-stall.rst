Core stalled by short pd and lp pulses
======================================

What failed
-----------

The glitch testbench wakes the macro and then applies pd pulses of 0.5, 1,
2, 5 and 20 ns at the pd driver's input, followed by lp pulses of the same
widths, 12 us apart. On the extracted core with the mode block of commit
6633d76, no run gave a figure. A pulse of 1 or 2 ns on pd or lp left the
core with no current and bias_ok low to the end of its window at ss_cold and
at tt, in either range, except for the 1 ns pd pulse at tt with lp high. That
pulse came back only after 9.63 us, through the core's own slow escape from
near zero. A 0.5 ns pulse at ss_cold did not lower bias_ok at all, but it
disturbed the core, and the outputs rose to as much as 4.65 times their value
for up to 0.45 us while the flag stayed high.

The table gives, for each pulse, the time from its end to bias_ok high with
every output within 2 % (in us), or "stall" where the window ended with
bias_ok low. "Flag high" marks a pulse after which bias_ok never fell, with
the largest output error in its window. The runs were
`signoff sim signoff/fosgami.toml glitch --corner ss_cold -j 1` with and
without `--at lp=1`, and the same at tt, on commit 6633d76 with a first
version of the glitch testbench. That version had 100 ps edges and drove the
lp pin from a B source, and judged each window by the same rules.

+--------+-------+------------------+------------------+--------+---------------------+
| Pulse  | Width | ss_cold, lp low  | ss_cold, lp high | tt, lp | tt, lp high         |
|        |       |                  |                  | low    |                     |
+========+=======+==================+==================+========+=====================+
| pd     | 0.5   | flag high, 125 % | flag high, 365 % | 1.60   | 1.62                |
+--------+-------+------------------+------------------+--------+---------------------+
| pd     | 1     | stall            | stall            | stall  | 9.63                |
+--------+-------+------------------+------------------+--------+---------------------+
| pd     | 2     | stall            | stall            | stall  | 1.69                |
+--------+-------+------------------+------------------+--------+---------------------+
| pd     | 5     | 2.23             | 2.27             | 1.69   | 1.77                |
+--------+-------+------------------+------------------+--------+---------------------+
| pd     | 20    | 2.44             | 2.63             | 1.84   | 1.97                |
+--------+-------+------------------+------------------+--------+---------------------+
| lp     | 0.5   | flag high, 124 % | flag high, 50 %  | 1.63   | flag high, 346 %    |
+--------+-------+------------------+------------------+--------+---------------------+
| lp     | 1     | stall            | stall            | stall  | stall               |
+--------+-------+------------------+------------------+--------+---------------------+
| lp     | 2     | stall            | stall            | stall  | stall               |
+--------+-------+------------------+------------------+--------+---------------------+
| lp     | 5     | 2.29             | 2.25             | 1.71   | 1.76                |
+--------+-------+------------------+------------------+--------+---------------------+
| lp     | 20    | 2.48             | 2.58             | 1.87   | 1.93                |
+--------+-------+------------------+------------------+--------+---------------------+

Cause
-----

The internal power-down pdi was pd or an lp edge pulse, and the edge pulse
ended when a short lp pulse ended, so a pulse of 1 ns on either pin became a
pdi of about 1 ns. A scratch run on the extracted core at ss_cold, with pdi
driven directly by a 1 ns pulse, shows what follows. The clamps pulled vbn
and vbnc to vss within the pulse and vbpc to 2.5 V within 0.5 us after it,
which cuts the PMOS cascodes, while vbp stayed at 1.65 V on its 2 pF. The
reset device lowered the kick-start's sense node to 0.38 V, and the short
kick lifted vbn back to 0.6 V, but no current flowed through the cut
cascodes. vbp floated near its running level, so the sense copy, whose gate
is vbp, charged sense back to vdd within 0.5 us and held the injectors off.
26 us later vbp was still at 1.56 V and every output below 30 pA. The 0.5 ns
pulses were not traced further, because with the fix below each of them
either becomes a full power-down or does not reach the core.

Fix
---

The mode block now makes pdi from a set-dominant latch. pd high or either
lp edge sets it, and an RC timer of 150 kΩ of rppd and 1 pF of MIM, charged
from the latch output, resets it once it has run out and the set request is
low. pdi is taken from the latch alone, so a runt on pd or lp either flips
the latch into a full pulse or leaves pdi low. lpi now follows lp through
50 kΩ and 54 fF, so a runt that is too short to set the latch does not reach
the ladder switches either. The first run with the latch alone gave a 10.5 %
output error for about 1 ns at ss_cold with lp high, where a 0.5 ns low on lp
did not set the latch but lowered lpi to 2.07 V.

The pdi pulse was read in a scratch deck on the schematic of the mode block
alone, driven through the testbenches' pin driver, for pd and lp pulses of
0.5 to 20 ns and long lp edges in both ranges. Every pulse of 0.5 to 20 ns
gave the same width to within 0.1 ns, except the 0.5 ns low on lp at
ss_cold with lp high, which set no pulse.

=========================== ================
Condition                   pdi pulse
=========================== ================
tt                          98 ns
ss_cold                     117 ns
ff_hot                      83 ns
ss, 2.7 V, 105 C, res wcs   128 ns
ff, 3.6 V, -40 C, res bcs   77 ns
=========================== ================

Long lp edges gave 77 to 150 ns, because in one direction the lp delay holds
the set request beyond the timer. At ss_cold an lp pulse of 0.4 ns with lp
low, and a low of 0.6 ns with lp high, set the latch, while lpi moved by at
most 1.1 mV for every lp pulse up to 1.5 ns. The block still draws no static
current.

The ready detector also re-arms the kick-start. A minimum NMOS switch from
the sense node to vss is driven by the output of the first Schmitt trigger,
which is high whenever the comparison node reads no core current, so the
switch outpulls the sense copy even while vbp floats at its running level
and is off whenever the core runs. A sink of about 30 nA at tt mirrored from
the threshold loop (W/L 0.5/2 on vn) was tried first in the same scratch
run, and it did not restart the stalled core, because the floating vbp keeps
the copy at its full current. With the switch added to the scratch run,
bias_ok was high and every output within 2 % of its value 2.00 us after the
end of the 1 ns pdi pulse. Without the switch the core did not come back
within 26 us.

After the fix, on the extracted core:

+-------------------------------------------+-------------------------------+
| Testbench and corner                      | Result                        |
+===========================================+===============================+
| glitch, tt, lp low / high                 | 1.84 / 1.94 us,               |
|                                           | 0.051 / 0.117 %               |
+-------------------------------------------+-------------------------------+
| glitch, ss_cold, lp low / high            | 2.43 / 2.61 us,               |
|                                           | 0.032 / 0.066 %               |
+-------------------------------------------+-------------------------------+
| glitch, ff_hot, lp low / high             | 1.35 / 1.41 us,               |
|                                           | 0.046 / 0.236 %               |
+-------------------------------------------+-------------------------------+
| wake, tt, lp low / high                   | 1.75 / 1.85 us,               |
|                                           | 0.051 / 0.063 % (1.87 / 1.99  |
|                                           | us in CI)                     |
+-------------------------------------------+-------------------------------+
| wake, ss_cold, lp low / high              | 2.32 / 2.49 us,               |
|                                           | 0.032 / 0.050 % (2.51 / 2.73  |
|                                           | us in CI)                     |
+-------------------------------------------+-------------------------------+
| wake, ff_hot, lp low / high               | 1.27 / 1.33 us,               |
|                                           | 0.036 / 0.167 % (1.37 / 1.44  |
|                                           | us in CI)                     |
+-------------------------------------------+-------------------------------+
| pd_toggle, ss_cold                        | 4 rises, 0.034 %              |
+-------------------------------------------+-------------------------------+
| range_change, ss_cold                     | 3 rises, 0.058 %, fall        |
|                                           | 2.03 ns, 2.64 us (1.51 ns and |
|                                           | 2.87 us in CI)                |
+-------------------------------------------+-------------------------------+
| pd, ff_hot, lp low / high                 | 2.57 / 2.59 nA (2.11 / 2.13   |
|                                           | nA in CI)                     |
+-------------------------------------------+-------------------------------+
| startup, ss_cold, 1 us and 1 ms ramps,    | 3.88 / 1.38 uA (the same in   |
| lp low / high                             | CI)                           |
+-------------------------------------------+-------------------------------+
| headroom, tt, lp low / high               | 99.0 / 118.4 mV               |
+-------------------------------------------+-------------------------------+

The glitch figures are time_us and error_pct. Every pulse at every corner
and range lowered bias_ok and ran the wake-up again, except the 0.5 ns low
on lp at ss_cold with lp high, which did not set the latch. bias_ok stayed
high there and the outputs stayed within 0.024 % of their value before the
pulse. The runs used `signoff sim signoff/fosgami.toml BENCH --corner CORNER
-j 1`, which also runs each row's lp = 1 condition, and the figures marked
CI come from the clean-clone CI run of commit 7be6a72. The wake-up is 0.10
to 0.24 us shorter. The re-arm switch holds the kick on until the comparator
reads core current, which is the likely reason, but this was not traced. An
lp edge now reaches bias_ok about 0.5 ns later, through the latch and the
lpi filter. Mismatch samples and the corner crossings were not run with the
macro.
