bias_ok delay followed the trim code and the corner
===================================================

What failed
-----------

The stretch row wake_time_stretch asks for bias_ok high and every output
within 2 % at most 3 us after pd falls. On the extracted core the wake
testbench gave 3.43 us at tt, 4.23 us at ss_cold, 5.62 us at ss_cold with
code 31 and 5.22 us at the ff_passives_high crossing with code 31. The
outputs themselves were within 2 % after 0.53 to 1.37 us at every corner and
code, so the flag came 1.1 to 4.6 us after settling.

Cause
-----

The delay capacitor (2.2 pF) was charged by a quarter-slice copy of the core
current, 1.25 uA at tt. At constant gm the core current goes as
1/(mobility·Rs²), so it is smallest when cold, with high resistors and at
high codes, and the outputs ranged from 2.8 to 10.9 uA over the corners and
trim codes. The time from the threshold crossing to bias_ok
followed it from 1.4 to 4.9 us, while settling barely moved.

Fix
---

The delay is now charged by a copy of the detector's own threshold loop
(XMDM, gate on vp, the same size as XMP1, about 0.3 uA at tt). That current is
set by rppd and temperature and not by the trim code. It rises with temperature, so the
shortest delay is at ff_low_hot (105 C, low resistors, 2.7 V) and the
longest at ss_cold. The cascode of the old copy and its inner node were
removed. pd pulls vp to vdd, so the copy is cut together with the loop,
XMDZ still empties the capacitor, and XMDR holds it low until cmp crosses.

Two attempts were made, both on the extracted core:

1. XCD of 12.5 um by 12.5 um (about 0.24 pF). Every wake-up met 3 us, but
   ss_cold with code 31 came to 2.93 us.
2. XCD of 11.5 um by 11.5 um (about 0.2 pF), which is kept. The longest
   wake-up is 2.63 us (ss_cold, code 31), the smallest gap from settling to
   the flag is 0.42 us (ff_low_hot, codes 16 and 31), and the largest error
   at the flag is 0.117 %.

The capacitor shrinks from 1,444 um² to 132 um².

The table gives times in us from the pd release and errors in %. Settle is
the last time any output is outside 2 % and Crossing is the rise of cmp,
both from attempt 2 (settling moved by at most 0.02 us between runs).
Before, Attempt 1 and Attempt 2 are wake.t_us, which equals wake.ok_us in
every run because the flag always rose after settling. Error 1 and Error 2
are wake.ok_error_pct. The row "ff_hot, -40 C" is the wake_fast_cold
condition, which is also the ff_cold crossing at code 31.

+------------------+------+--------+----------+--------+-----------+-----------+---------+---------+
| Corner           | Code | Settle | Crossing | Before | Attempt 1 | Attempt 2 | Error 1 | Error 2 |
+==================+======+========+==========+========+===========+===========+=========+=========+
| tt               | 0    | 0.73   | 0.38     | 2.31   | 2.06      | 1.83      | 0.041   | 0.041   |
+------------------+------+--------+----------+--------+-----------+-----------+---------+---------+
| tt               | 16   | 0.73   | 0.44     | 3.43   | 2.12      | 1.89      | 0.057   | 0.057   |
+------------------+------+--------+----------+--------+-----------+-----------+---------+---------+
| tt               | 31   | 0.62   | 0.49     | 4.58   | 2.17      | 1.94      | 0.073   | 0.073   |
+------------------+------+--------+----------+--------+-----------+-----------+---------+---------+
| ss_cold          | 0    | 1.01   | 0.59     | 2.88   | 2.76      | 2.46      | 0.024   | 0.023   |
+------------------+------+--------+----------+--------+-----------+-----------+---------+---------+
| ss_cold          | 16   | 1.07   | 0.67     | 4.23   | 2.85      | 2.55      | 0.031   | 0.033   |
+------------------+------+--------+----------+--------+-----------+-----------+---------+---------+
| ss_cold          | 31   | 1.05   | 0.75     | 5.62   | 2.93      | 2.63      | 0.040   | 0.041   |
+------------------+------+--------+----------+--------+-----------+-----------+---------+---------+
| ff_hot           | 0    | 0.63   | 0.30     | 1.73   | 1.50      | 1.34      | 0.033   | 0.033   |
+------------------+------+--------+----------+--------+-----------+-----------+---------+---------+
| ff_hot           | 16   | 0.65   | 0.34     | 2.55   | 1.55      | 1.39      | 0.045   | 0.049   |
+------------------+------+--------+----------+--------+-----------+-----------+---------+---------+
| ff_hot           | 31   | 0.60   | 0.38     | 3.41   | 1.59      | 1.43      | 0.059   | 0.061   |
+------------------+------+--------+----------+--------+-----------+-----------+---------+---------+
| ff_hot, -40 C    | 31   | 0.70   | 0.35     | 4.19   | 2.07      | 1.83      | 0.115   | 0.115   |
+------------------+------+--------+----------+--------+-----------+-----------+---------+---------+
| ss_hot           | 16   | 1.30   | 0.72     | 3.49   | 2.19      | 1.99      | 0.030   | 0.047   |
+------------------+------+--------+----------+--------+-----------+-----------+---------+---------+
| ss_hot           | 31   | 1.38   | 0.79     | 4.56   | 2.27      | 2.06      | 0.044   | 0.073   |
+------------------+------+--------+----------+--------+-----------+-----------+---------+---------+
| ff_cold          | 16   | 0.53   | 0.31     | 3.10   | 2.02      | 1.79      | 0.090   | 0.089   |
+------------------+------+--------+----------+--------+-----------+-----------+---------+---------+
| ff_low_hot       | 16   | 0.92   | 0.50     | 2.27   | 1.47      | 1.34      | 0.043   | 0.076   |
+------------------+------+--------+----------+--------+-----------+-----------+---------+---------+
| ff_low_hot       | 31   | 0.98   | 0.55     | 2.96   | 1.52      | 1.40      | 0.065   | 0.117   |
+------------------+------+--------+----------+--------+-----------+-----------+---------+---------+
| ss_passives_low  | 16   | 0.92   | 0.59     | 2.83   | 2.03      | 1.83      | 0.026   | 0.026   |
+------------------+------+--------+----------+--------+-----------+-----------+---------+---------+
| ss_passives_low  | 31   | 0.97   | 0.65     | 3.73   | 2.09      | 1.90      | 0.033   | 0.034   |
+------------------+------+--------+----------+--------+-----------+-----------+---------+---------+
| ff_passives_high | 16   | 0.69   | 0.40     | 3.90   | 2.20      | 1.95      | 0.054   | 0.055   |
+------------------+------+--------+----------+--------+-----------+-----------+---------+---------+
| ff_passives_high | 31   | 0.69   | 0.45     | 5.22   | 2.25      | 2.00      | 0.069   | 0.069   |
+------------------+------+--------+----------+--------+-----------+-----------+---------+---------+

The corners and the wake_fast_cold condition were run with, for example,

::

   signoff sim signoff/fosgami.toml wake --corner ss_cold --at temp=-40 --at code=0,16,31 -j 1 --out build/try/a2/ss_cold
   signoff sim signoff/fosgami.toml wake --corner ff_hot --at temp=-40 --at code=31 -j 1 --out build/try/a2/fast_cold

with the temperature given explicitly so that the wake_fast_cold condition
is not added to each corner's runs. The crossings were run from the
configuration that fosgami/crossings.py writes (its configuration function
alone, without running the testbenches), for example

::

   signoff sim build/crossings/crossings.toml wake --corner ss_hot --at temp=105 --at vdd=2.7 --at code=16,31 -j 1 --out build/try/a2/ss_hot

The other checks of attempt 2 on the extracted core:

+-----------------------------------------------+------------------------------+
| Testbench and corner                          | Result                       |
+===============================================+==============================+
| pd_toggle, tt / ss_cold / ff_hot              | 4 rises, error 0.057 /       |
|                                               | 0.034 / 0.048 %              |
+-----------------------------------------------+------------------------------+
| startup, ss_cold, 1 us and 1 ms ramps         | 3.89 uA (3.89 uA in CI)      |
+-----------------------------------------------+------------------------------+
| pd, ff_hot                                    | 1.15 nA (1.13 nA in CI)      |
+-----------------------------------------------+------------------------------+
| dly during the 20 ns pd pulse, ff_hot         | 3.60 V before, -0.02 V least |
+-----------------------------------------------+------------------------------+
| dly during the 20 ns pd pulse, ss_cold        | 2.70 V before, -0.01 V least |
+-----------------------------------------------+------------------------------+
| wake, ss with res wcs, -40 C, 3.6 V, code 31  | 2.76 us, error 0.094 %       |
+-----------------------------------------------+------------------------------+
| headroom, ss_cold                             | 82.4 mV (82.4 mV in CI)      |
+-----------------------------------------------+------------------------------+
| loop, tt                                      | gain 0.582 (0.582 in CI)     |
+-----------------------------------------------+------------------------------+

The pd_toggle runs used `signoff sim signoff/fosgami.toml pd_toggle --corner
tt -j 1` and likewise, and the figures marked CI come from the last
clean-clone CI run before the change. After the 20 ns pulse bias_ok rose
2.47 us later at ss_cold and 1.37 us later at ff_hot, against 2.55 and 1.39
us for a full wake-up at code 16, so the capacitor started again from empty.
The dly voltages were read by running ngspice directly on a copy of the
pd_toggle deck that signoff wrote, with measurements of dly around the pulse
added. The wake run at ss with high resistors, -40 C and 3.6 V is not a
sign-off corner or crossing. It combines the cold, high-resistor end of the
loop current with the highest trip point of the second Schmitt trigger, and
is the longest wake-up found. Mismatch samples were not run.
