Extracted core slowed every testbench by five to six times
==========================================================

What failed
-----------

With fosgami_core extracted, the wake testbench at tt took 90 s for its two
runs against 14 s on the schematic, startup 234 s and pd_toggle 216 s, and
one trim search 68 s against 12.6 s. At that rate the whole sign-off run
would no longer fit the 30 minutes that CI aims at.

Cause
-----

The extracted netlist holds every finger as its own device (256 devices
against about 100, the ten switches alone give 100) and 1,024 wiring
capacitors. With the PSP models' inner nodes the wake testbench solves 2,458
equations. ngspice's `rusage all` on one wake run (tt, default solver) gave
48.8 s of analysis, of which 27.6 s went to matrix factoring and 16.9 s to
loading the devices, for the same 2,286 time points as the schematic.

Fix
---

The configuration sets the KLU solver for every simulation (`[spice]
options = "klu"` in signoff/fosgami.toml). The same wake run took 23.1 s
instead of 57.4 s and gave the same wake-up time (3.42609 us), and a trim
search at tt took 27 to 31 s instead of 68 s with every figure unchanged
(gm 100.18 uS at code 16, -3.72 % at 105 C). No testbench runs a noise
analysis, where KLU is known to fail.

Trim search with both ladders
-----------------------------

With ladder B drawn, the clean-clone CI runs took 2169 s and 2365 s on
8 cores against an aim of 30 minutes, and the 108 trim searches took 83 to
140 s each. One search of the instrument at commit 6633d76 was measured on
the extracted core at tt on the netlists of ``signoff sim signoff/fosgami.toml trim --corner tt --samples 0
--at temp=27 --at vdd=3.3`` and ``--samples 1``, with every call of the
instrument timed in CPU time and ngspice's ``rusage all`` read at the end.
The search powered the die up once, because the run's conditions were the
trim's own.

================================================ ============ ========
Step (CPU seconds)                               Nominal die  Sample 1
================================================ ============ ========
Session start and deck load                      1.4          0.8
Power-up from zero (2 us of ramp)                11.2         10.4
Settling after 9 code changes                    27.7         27.6
Forced readings (14 readings of 1.5 us)          10.7         10.6
lp high at the kept code (restart and settling)  14.4         16.2
Run readings with lp low (restart after lp)      17.4         16.7
Run readings with lp high (restart on lp)        14.2         17.2
Total                                            96.9         99.5
================================================ ============ ========

ngspice solved 4,259 equations at 12,530 time points (9,929 accepted),
with 35,379 iterations, in 94.1 s of analysis. Loading the devices took
73.0 s, factoring 10.9 s, solving 2.6 s and the truncation error 3.2 s
(sample 1: 12,692 points, 97.7 s, of which 75.5 s loading). The time
therefore goes to evaluating the PSP devices at each point, and it is spent
where the circuit switches. The power-up and the three restarts on an lp
edge take 57 % of the search, while a quiet microsecond at the 20 ns step
limit costs about 0.2 s (50 points).

Power-down pulse after every code
---------------------------------

The ladders' switch gates are being moved onto a filtered gate rail, which a
code change pulls down while the macro runs and a power-down precharges. The
trim procedure therefore pulses pd after every code it sets, and the
instrument drives pd high for 0.3 us through the pd driver, releases it and
lets the macro wake. A reading is taken once tg has settled as before, the
replica carries a running current and bias_ok is high. Each pulse and
wake-up costs about 1,200 accepted time points and 10 to 13 s of CPU, in
four events: about 400 points in the 50 ns after pd rises, 350 in the
100 ns after it falls, 120 where the core current returns and 120 at the
bias_ok edge. The quiet part after the wake-up costs about 1 s. The same
profile of a whole search with the pulse, at tt on the same netlists, gave
the split below. Its ngspice run solved 20,343 time points (15,177 accepted)
with 61,619 iterations, in 149.5 s of analysis, of which 116.0 s went to
loading the devices and 17.8 s to factoring.

============================================= ============ ========
Step (CPU seconds)                            Nominal die  Sample 1
============================================= ============ ========
Session start and deck load                   0.9          0.8
Power-up from zero (2 us of ramp)             10.3         10.5
pd pulses of 0.3 us (10 and 11)               48.9         46.4
Wake-up and settling after 9 codes            75.0         69.5
lp high at the kept code (wake-up, settling)  8.4          7.6
lp high at code 16 (wake-up, settling)                     8.0
Forced readings (10 and 11)                   7.3          7.2
Total                                         150.8        150.0
============================================= ============ ========

None of the following reduced that cost, so none was kept:

- a step limit of 0.5 us, which saved nothing measurable and stopped the
  search until a pair of breakpoints was set at every stop
  (``trim-instrument-step-growth.rst``),
- the ngspice defaults for abstol and chgtol, which stopped the power-up,
- a pd edge of 50 ns instead of 10 ns at the driver's input (404 points
  against 406 in the first 150 ns after pd rises),
- trtol=20, which took 31 % fewer points but more iterations a point, and
  saved about 10 % of the CPU time of a pulse at tt only, and itl4=50, which
  saved nothing.

At the trim's own conditions (27 C and 3.3 V) the testbench takes gm at the
kept code and at code 16, and gm with lp high at the kept code, from the
trim's own readings, and reads only gm with lp high at code 16 afresh. The
figures are those of a fresh reading to within 0.0001 %. At other
conditions it powers the die up again and reads all four, each after a pd
pulse.

The instrument with the pd pulse was compared with that of commit 6633d76
on the extracted core, the earlier one first, with ``signoff sim
signoff/fosgami.toml trim`` at each corner with ``--samples 0`` (and
``--samples 2`` at tt for seeds 1 and 2), at 27 C and 3.3 V and at the
conditions of gm_temperature. Every die kept its code, and no figure that
the testbench prints (gm and gm with lp high, at the kept code and at
code 16, and gm with lp high at trim) moved by more than 0.0006 %. Each
search took 1.4 to 2.6 times the CPU time of the earlier one, because it
holds 10 to 14 wake-ups, and a search that powers the die up again at the
run's conditions takes 194 to 229 s.

========= ============ ======= =================== ================= ============ =============
Die       Read at      Code    gm (uS)             gm, lp high (uS)  Largest (%)  CPU (s)
========= ============ ======= =================== ================= ============ =============
tt        27 C, 3.3 V  16 / 16 100.0255 / 100.0254 52.3044 / 52.3044 0.0001       91.0 / 163.0
tt        -40 C, 3.3 V 16 / 16 102.5090 / 102.5091 53.5773 / 53.5776 0.0006       82.9 / 200.6
tt        105 C, 3.3 V 16 / 16 96.0967 / 96.0969   50.1798 / 50.1798 0.0002       79.7 / 205.3
tt seed 1 27 C, 3.3 V  18 / 18 100.5807 / 100.5807 53.5716 / 53.5716 0.0002       102.6 / 146.7
tt seed 2 27 C, 3.3 V  17 / 17 100.7059 / 100.7054 53.2235 / 53.2235 0.0005       81.8 / 158.7
ss_cold   27 C, 3.3 V  10 / 10 100.3641 / 100.3641 52.4360 / 52.4361 0.0002       87.4 / 159.5
ss_cold   -40 C, 2.7 V 10 / 10 102.7840 / 102.7840 53.6549 / 53.6549 0.0002       89.9 / 229.1
ss_cold   105 C, 2.7 V 10 / 10 96.1682 / 96.1682   50.2030 / 50.2030 0.0002       89.8 / 194.2
ff_hot    27 C, 3.3 V  23 / 23 99.9615 / 99.9614   52.3109 / 52.3109 0.0002       86.6 / 152.5
ff_hot    -40 C, 3.6 V 23 / 23 102.5101 / 102.5101 53.6843 / 53.6843 0.0000       93.8 / 224.2
ff_hot    105 C, 3.6 V 23 / 23 96.1741 / 96.1742   50.2787 / 50.2787 0.0001       81.3 / 213.2
========= ============ ======= =================== ================= ============ =============

Each pair reads before / after. Largest is the largest change among the
five printed gm figures, and CPU is that of the whole search, two
simulations sharing the machine. From these times the 108 trim searches of
a whole sign-off run, of which 33 read at 27 C and 3.3 V, would take about
21,000 s of CPU with the pulse against 11,268 s before it, or about
44 minutes on 8 cores for those searches alone. The aim of 20 to 30 s a
search is therefore out of reach while every code is followed by a
wake-up. The whole sign-off run was not repeated.

Merged fingers
--------------

``make layout`` now writes the project's own extraction of the core with
Magic, in which the fingers of each drawn device are merged into one device
(layout.rst, Extraction). The core
holds 77 MOS devices instead of 287 fingers. Three netlists of the same GDS
were compared at tt with ``signoff sim signoff/fosgami.toml gm`` and
``wake --corner tt -j 1``: signoff's own extraction, the project's
extraction with every finger kept, and the project's extraction merged.
Times are wall times of each ``signoff sim``, two simulations sharing the
machine.

=============================== ============== ============== ==============
Figure (tt)                     signoff's      Project,       Project,
                                extraction     fingers        merged
=============================== ============== ============== ==============
gm (uS)                         100.026        100.026        100.026
gm with lp high (uS)            52.303         52.303         52.303
range_ratio                     0.522894       0.522894       0.522894
gm testbench (s)                37.3           44.7           24.8
Wake-up time (us)               1.8399         1.8499         1.8503
Wake-up, code 31 at -40 C (us)  2.1609         2.1711         2.1718
Wake-up with lp high (us)       1.9590         1.9677         1.9714
Output current (uA)             5.0454         5.0454         5.0454
wake testbench, 3 runs (s)      77.8           79.2           53.4
=============================== ============== ============== ==============

Merging moves the wake-up times by 0.02 to 0.2 %. The project's extraction
gives wake-up times 0.4 to 0.6 % longer than signoff's, with or without the
merge. Its capacitance to vss is 35 fF lower and its diffusion areas are
Magic's own (layout-extraction-options.rst), and which of the two moves the
wake-up was not traced. Every limit of the wake rows lies well away from
these figures (10 us for the wake-up time).

Each merged device takes one mismatch draw, as a device with ng fingers in
the schematic does, where signoff's netlist drew each finger apart. A
mismatch sample therefore trims differently on the two netlists, while the
spread over samples is the same. Sample 1 at tt (seed 1) kept code 17 with
gm 100.2248 uS on signoff's netlist and code 12 with gm 100.1784 uS on the
merged one.

Fewer pd pulses
---------------

A trim bit going from 1 to 0 closes its switch, and the bit's inverter then
charges that switch's gate from the gate rail. A bit going from 0 to 1
discharges its gate to vss and takes nothing from the rail. The procedure
therefore pulses pd only where a code change takes some bit from 1 to 0, and
reads a repeated code without a new pulse when nothing has changed since.
An lp edge restarts the macro through the mode block's power-down, which
precharges the rail as well, so a code set together with an lp edge needs no
pulse. The instrument drives a changed lp level at the next reading, because
two lp edges with no simulated time between them restart nothing.

The power-up from zero also leaves the rail low. Its precharge ends when
sense rises, while vdd is still ramping, and the rail then follows through
the 35 us filter. A first try that skipped the pulse after the power-up read
vbn 66 uV low at code 16 on the nominal die at tt (gm 99.9868 uS against
100.0255 uS), which sent the binary search down another path. The first
code after a power-up is pulsed as well.

At conditions other than the trim's the testbench reads gm at the kept code
and at code 16 in both ranges. It reads first the code from which the other
one only opens switches, with lp low and then high, and then the second code
with lp high and then low. This takes two lp edges and no pulse after the
power-up, except where the kept code lies below 16 with some low bit set,
which takes one. At the trim's own conditions only gm with lp high at code 16
is read afresh, after one pulse where the kept code to 16 closes a switch.

Every reading and check of the procedure is kept, and so are its conditions
and its code sequence. The tests hold the rule: the recorded and the
stand-in instruments refuse a reading after the power-up or a code that
closed a switch without a pd pulse or an lp edge since, and a procedure that
drops any one needed pulse fails.

Search times with both changes
------------------------------

One search was run with ``signoff sim signoff/fosgami.toml trim -j 1`` at
each condition below, three ways: before (commit a6db813, signoff's
extraction, a pulse after every code), with the new procedure alone on
signoff's extraction, and with both changes. Two simulations shared the
machine with the runs of other work. CPU is that of the whole search as the
trim report gives it.

============ ============ ============== ========== =========== ============ ======== ======================
Die          Read at      Code           gm (uS)    gm, lp high Largest (%)  Pulses   CPU (s)
============ ============ ============== ========== =========== ============ ======== ======================
tt           27 C, 3.3 V  16 / 16 / 16   100.0257   52.3027     0.0003       10 / 6   146.0 / 119.3 / 63.4
tt           105 C, 3.3 V 16 / 16        96.0970    50.1791     0.0004       14 / 6   195.6 / 74.7
ss_cold      27 C, 3.3 V  10 / 10        100.3643   52.4353     0.0002       11 / 6   153.1 / 59.3
ss_cold      27 C, 2.7 V  10 / 10        100.2028   52.3589     0.0002       14 / 6   204.6 / 86.6
tt seed 1    27 C, 3.3 V  17 / 17 / 12   100.2248   52.8765     0.0002       11 / 7   153.1 / 127.3 / 60.5
tt seed 2    27 C, 3.3 V  13 / 13 / 16   100.5665   51.6069     0.0002       11 / 6   152.7 / 115.7 / 47.9
============ ============ ============== ========== =========== ============ ======== ======================

Codes and CPU read before / new procedure alone / both, where all three
were run, and before / both otherwise. gm and gm with lp high are those at
the kept code at the run's conditions, with both changes for the nominal
dice and with the new procedure alone for the two seeds, whose samples draw
differently on the merged netlist (seed 1 kept code 12 with gm 100.1784 uS
and 51.2405 uS with lp high, seed 2 code 16 with 99.5739 uS and 52.2175 uS).
Largest is the largest change, against the search before, among the five gm
figures that the testbench prints, on the same netlist. Pulses read before /
after the change of procedure, for the nominal netlist. Every die kept its
code on the same netlist, and no figure moved by more than 0.0004 %.

The new procedure alone saves 17 to 24 % of a search, and the merged fingers
take roughly half of what is left. A search at the trim's conditions takes
48 to 64 s of CPU instead of 144 to 153 s, and one that powers the die up
again at other conditions 75 to 87 s instead of 196 to 205 s.

Whole sign-off run
------------------

``signoff run signoff/fosgami.toml -j 8`` was run once with both changes at
commit fc7b8fb, with signoff/fosgami.toml naming the merged netlist as the
core's extraction and three other workers sharing the machine. The commits
that followed during the run change only documents, the code sweep, the gm
curves and the procedure's path for a bare instrument, which the trim
testbench does not take. It took 1724.6 s, of which 1488 s went to the rows and 235 s to
the faults. The 108 trim searches took 8,854 s of CPU in all (49.3 to
113.4 s each) against about 21,000 s before. The verdict was SIGNOFF FAIL
with these failures:

- loop_gain, loop_peak and loop_running gave no value at tt and ss_cold with
  lp low. The loop testbench's operating point failed (dynamic gmin, true
  gmin and source stepping, then 'Transient op failed, timestep too
  small'). The same happens on the project's extraction with every finger
  kept and with Magic's distributed junction areas (``ext2spice -d``), so
  the cause lies in the project's extraction, not in the merge, and it was
  not found. lp high and ff_hot pass (gain 0.5526 at tt with lp high, as on
  signoff's extraction).
- lp_supply_ripple_100k (6.54 %/V) and lp_supply_ripple_1m (39.2 %/V) at
  ss_cold, which signoff/pending already lists (6.30 and 37.5 %/V on
  signoff's extraction).
- the faults diode_swap and rail_filter_shorted, because the rows that they
  aim at (loop_gain, lp_supply_ripple_100k) fail without the fault too.

signoff/fosgami.toml therefore does not name the merged netlist, and the
sign-off simulates signoff's own extraction with the new procedure. That
configuration was not run whole.

The loop testbench's failure above was mended later
(``bench-loop-operating-point.rst``), and signoff/fosgami.toml names the
merged netlist since.

A pd pulse by its lasting effect
--------------------------------

The clean-clone CI runs that followed took 2273 s (commit cbd0cbc) and
2167 s (the landing of ee20baa) on 8 cores, against 30 minutes. A trim
search at tt was then timed alone with ``signoff sim signoff/fosgami.toml
trim --corner tt --samples 0 --at temp=27 --at vdd=3.3``: 122 s of CPU, of
which each of the six pd pulses and the wake-up after it took 10.6 to
13.7 s. A profile of one pulse on the same netlists, taken by saving the
time points of a pulse at code 16, gave 1,030 points in the 4.3 us after pd
rose, 198 of them in the 5 ns where pdi rises and the core collapses, 214 in
the 20 ns after pd falls, 87 where sense rises and 112 at the bias_ok edge.
The quiet parts are held by the 20 ns step limit and cost little.

These were tried first and not kept:

- DC solutions at each code instead of the transient. A fresh operating
  point of the whole macro at code 16 lands in the mode block's mid-supply
  latch state (pdi at 3.04 V) or fails outright, also with nodesets on the
  latch. With nodesets of every node from the running transient it
  converged in 28 iterations (0.5 s) to tg 0.764410 V, the transient's
  figure. Continuation to other codes, by a DC sweep that moves the trim
  pins from code 16 to the new code, failed at codes 24, 15, 31 and at -40 C
  (singular matrix at the ladder nodes whose switch opens, then no operating
  point), and with 1 pS from every node to ground (rshunt) it converged to
  the stalled core instead. Its gm also moved by 0.005 % with the sweep's
  step.
- Looser tolerances. abstol 1e-12 and chgtol 1e-15 read every figure the
  same and saved 20 % of a search; chgtol 1e-14 saved some 50 %, but one of
  two searches stopped with 'timestep too small' at lp, and so did the
  glitch testbench at tt at the end of a 20 ns pd pulse with the same
  tolerances. Options given with the ``option`` command between two
  segments do not reach a transient that is resumed (the same 3,243 points
  with reltol 1e-2).
- The trim pins, pd and lp driven by ideal sources instead of the pin
  drivers saved 12 %, and one search stopped with 'timestep too small' at
  the lp buffer.
- The trapezoidal rule moved gm by 0.06 % and changed the search's path.

What was kept: the instrument gives a pd pulse by its lasting effect alone.
A pulse precharges the gate rail to vdd while the core is powered down, and
the macro then wakes to the running state that it left. The instrument
puts 1 kohm from vdd on the core's rail node for the pulse's 0.3 us, and
leaves pd low, so the core runs on through the pulse. The rail's node is
reached by its flattened name, xdut.xcore.gate_rail; the instrument refuses
a netlist whose fosgami_core holds no net of that name, or a top cell that
does not call it xcore, and a test shows on ngspice that a top-level
element reaches a subcircuit's node by that name. The power-ups and the lp
edges are still simulated whole, and the procedure, its readings, checks,
conditions, code sequence and its rule of where to pulse are unchanged.
The wake-up after a pulse is held by the glitch, wake and pd_toggle
testbenches at every corner, not by the trim testbench.

At conditions other than the trim's, the testbench now powers the die up
with lp high, as the trim leaves it, and reads both codes with lp high and
then both with lp low, the code from which the other only opens switches
first in each range, so one lp edge serves the four readings where three
served before.

One search each was run with ``python -m fosgami.trim_bench`` on the same
netlist of the project's extraction, two to five simulations sharing the
machine, before (commit ee20baa) and after:

============ ============== ======== ======== =================== ===================== ================
Die          Read at        Code     Pulses   gm (uS)             gm, lp high (uS)      CPU (s)
============ ============== ======== ======== =================== ===================== ================
tt           27 C, 3.3 V    16 / 16  6 / 6    100.0253 / 100.0256 52.3019 / 52.3019     136.2 / 66.1
ss_cold      -40 C, 2.7 V   10 / 10  6 / 8    102.7830 / 102.7828 53.6529 / 53.6540     205.4 / 90.4
ff_hot       105 C, 3.6 V   23 / 23  4 / 5    96.1743 / 96.1749   50.2784 / 50.2804     166.5 / 79.4
============ ============== ======== ======== =================== ===================== ================

Each pair reads before / after; gm and gm with lp high are those at the
kept code at the run's conditions. Every reading of the searches agreed
within 0.0007 %, and the run's figures with lp high within 0.004 %, where
the readings after a simulated pulse had been taken on a rail whose tail
was still settling. A search takes about half the CPU time it took.

The glitch testbench, the largest of the other testbenches (522 s of CPU
for its two runs at tt), now steps at most 50 ns instead of 10 ns between
its pulses, which took 337 s with the same return times (1.8433 and
1.944 us) and errors of 0.0530 and 0.0993 % against 0.0529 and 0.1026 %.

``signoff run signoff/fosgami.toml`` was then run whole with these changes
(commit 163d9d3) on this machine, alone. The rows took 2416 s and the
faults 282 s. Summed over the run folders by their files' times, the 108
trim searches took 12,470 s (77 to 91 s at the trim's own conditions and
103 to 149 s at others, eight simulations sharing the machine), the glitch
testbench 1,467 s, startup 1,371 s, ripple 915 s, range_change 691 s, the
model testbench 519 s, line 505 s and pd_toggle 396 s, 19,127 s in all,
which is eight times the rows' time. Every row item passed except the two
of the model testbench, whose instrument refused the model's netlist for
its want of a gate rail; the model's pulses are simulated whole again
since.

A search on this machine takes about twice as long as on the one of the
earlier measurements: the search at tt with the instrument of commit
ee20baa took 122 s of CPU here, alone, against 63.4 s there with another
simulation beside it. The times of this section compare with each other,
not with the CI times above.

Two more step limits were then tried at tt on the same netlists. The trim
instrument at 100 ns instead of 20 ns took 69.5 and 100.1 s at tt and
ss_cold against 66.1 and 90.4 s, and stopped at ff_hot with 'timestep too
small' at lp, 39 us into the search, so it stays at 20 ns. pd_toggle and
range_change at 50 ns instead of 10 ns took 248 s together against 362 s
in the whole run, with the same rises, fall time (1.63 ns) and return time
(1.96989 us) and errors of 0.0529 and 0.0805 % against 0.0527 and 0.0823 %.
The startup testbench steps a slow ramp at 1/200 of the ramp's time, which
its cap of 50 ns held to 20,000 steps for the 1 ms ramp; with a cap of
500 ns its four runs at tt took 165 s against some 456 s, with the smallest
outputs 5.0414 and 1.8193 uA against 5.04138 and 1.81928 uA. Both are kept.

The whole run was repeated with both and the model's pulses (commit
ba8fb78): SIGNOFF PASS, every one of the 45 row items met at every corner on
the extracted core and the four faults caught, in 2594 s (rows 2300 s,
faults 294 s). The run folders summed to 18,189 s: trim 12,582 s, glitch
1,499 s, ripple 932 s, range_change 597 s, model 528 s, startup 503 s, line
477 s and pd_toggle 290 s.

To set these times against the CI times above, the gm and wake testbenches
at tt were timed as in the table of merged fingers, two simulations at
once: 46.8 s here against 24.8 s there for gm, and 81.7 s against 53.4 s
for the wake testbench's three runs (with ``-j 1``). The circuit has
changed a little since that table (the wake-up at tt reads 1.7675 us
against 1.8503 us), so this machine runs these simulations some 1.5 to 1.9
times slower than the one of those measurements.

The clean-clone CI run of commit 2b02640 (``bash .ci/run``, empty HOME)
took 2721 s here: 41 s of build, 114 s for the tests with the core's run
beside them, and 2566 s for the macro's run (rows 2259 s, faults 305 s),
both configurations SIGNOFF PASS. By the factors above the same run would
take some 1,430 to 1,780 s on the machine of the earlier CI times, under
the specification's 30 minutes but not under the 20 minutes aimed at. That
is an estimate; the CI time stays open in signoff/pending until a run on
that machine gives it.

Fewer time points in a search
-----------------------------

The CI run at the landing of commit 4a98ac0 took 2745 s, on a machine as
slow as this one. A trim search at tt at the trim's conditions, profiled
alone on that commit, solved 9,024 time points (7,176 accepted) with 25,570
iterations in 57.8 s, 40.9 s of it loading the devices. The power-up took
1,272 points, the lp edge and the settling after it 1,630, the code changes
with their emulated pulses 1,559, the other settling 1,553 and the forced
readings 1,162. A quiet microsecond sat at the 20 ns step limit (53
points), and of the 230 points of a code change, 111 lay within 5 ns of the
bit edge, where the pin driver, the bit inverter and the switch gate turn.

These changes were kept. The procedure, its readings, checks, tester
conditions and rule of where to pulse are those of before.

- The step limit is 100 ns. Every alter of a pin, of the supply and of the
  precharge resistor is made just past a pair of breakpoints 1 ns apart,
  which libngspice sets through ``ngSpice_SetBkpt``, so the step that meets
  the change is some 0.1 ns. The 5 mV steps of a forced reading are not
  landed, which would double their points. Without the landing the 100 ns
  limit stopped at an lp edge at ff_hot with 'timestep too small'.
- The instrument drives pd, lp and the trim pins from its own sources
  through 1 ohm with 1 ns edges, instead of the testbenches' on-die pin
  drivers, whose 28 devices cost a fifth of each step.
- The supply rises from zero in 0.5 us instead of 2 us, which took 956
  points at tt against 1,266.
- At a new supply and the trim's temperature, vdd is ramped to the new
  value in 2 us while the die runs, by altering the points of its PWL
  source, as a tester moves its supply, instead of powering the die up
  again (48 points against some 1,300). The run's four readings, lp low
  first, then come between the search and the trim's own reading with lp
  high, which is taken after a ramp back to 3.3 V, so such a run has one lp
  edge (some 1,450 points) instead of two. A change of temperature still
  powers the die up from zero.
- A search first runs with abstol 1e-12 and chgtol 1e-15, ten times the
  testbenches', which takes a quarter fewer iterations and read every
  figure of the trial runs within 0.005 %. ngspice's smallest step is
  1e-11 of the step limit, 1e-18 s at 100 ns, and in trial runs with these
  tolerances and a 2 us power-up 4 of 88 searches stopped with 'timestep
  too small' at 1.25e-19 s, in a power-up or at a run reading, with node
  names in the mode block or at a pin. A search that stops so is run again
  from the start in the same ngspice session with the testbenches'
  tolerances, with which 60 searches in a row and the five that had
  stopped ran through, and then at a 20 ns step limit. The trim report
  names each stop.

These were tried and not kept:

- reltol 3e-4: 1 or 2 of 16 mismatch samples stopped at the lp edge, and
  reltol 1e-3 stopped every power-up.
- A step limit of 200 ns: the power-up with lp high at tt and -40 C
  stopped.
- Sources straight on the pins, with no series resistor: 2 of 2 samples
  that stopped at the lp buffer passed with 1 ohm.
- Pin edges of 10 ns and 50 ns. The bit inverters' crowbar current draws
  the gate rail down while a slow edge passes, so 10 ns edges read vbn up
  to 11 uV low at ff_hot after a code change with no pd pulse (gm 0.011 %
  low), and with 50 ns edges a reading at 105 C did not settle within
  40 us.
- The new supply through an rc and a controlled source in series with vdd:
  its quiet microseconds cost some 30 times the CPU time of the PWL ramp.
- A power-up with pd high, released at the end of the ramp: 1,324 points
  against 1,266, because the wake-up that follows costs what the start
  during the ramp did.
- The gate rail held at vdd through the precharge resistor throughout, so
  that no pulse would be simulated: the same number of points, because the
  code change itself costs them.

``signoff sim signoff/fosgami.toml trim -j 8`` ran the 108 searches of a
whole sign-off run with the final instrument (commit 889b7bc) in 12.0
minutes, with the tests running beside it for 11 of them. The searches
summed to 5,364 s of CPU against 12,470 to 12,582 s in the whole runs
before: 46 s on average at the trim's conditions (40 to 54 s), 50 s at a
new supply (42 to 58 s) and 63 s at a new temperature (57 to 69 s),
against 77 to 91 s and 103 to 149 s. No search stopped, and every row
of the trim testbench was met at every corner: gm_trimmed 99.80 to
100.44 uS, gm_trimmed_mismatch 99.11 to 100.84 uS, gm_temperature -3.90
to 2.78 %, lp_gm_trimmed 52.23 to 52.50 uS, lp_gm_trimmed_mismatch 51.11
to 53.60 uS and lp_gm_temperature -3.50 to 3.23 %. The figures of the
nominal dice agree with the earlier ones within 0.005 % (tt at 105 C
96.097 uS, ss_cold at -40 C and 2.7 V 102.78 uS, ff_hot at 105 C and 3.6 V
96.17 uS).

Of the plain testbenches, line, supply and headroom now step at most 200 ns
instead of 50 ns, with the same figures to six digits. The startup
testbench's 1 us ramp keeps its 5 ns steps through a pulse source whose
breakpoints pace the ramp, and the 30 us after it steps at 50 ns instead of
5 ns, which halved its time at every corner with the same currents to six
digits. The ripple testbench waits at most 240 us, seven time constants of
the gate rail, instead of forty periods (400 us at 100 kHz), which moved
its figure by at most 3e-5 of itself. The glitch, range_change, pd_toggle
and wake testbenches were tried at larger step limits too: they were no
faster, because their points lie in their events, and some figures moved,
so they are unchanged. The tests and the core's configuration now run
beside the macro's rows in .ci/run.

The on-die pin drivers took 28 mismatch draws ahead of the macro's, so a
seed now draws a different die in the trim testbench than before. The
mismatch rows and the mismatch record are therefore new draws of the same
statistics, not the same dice.

The clean-clone CI run of commit d3c3eea (``bash .ci/run``, empty HOME)
took 1642 s on this machine's 8 cores, under the specification's 30
minutes: some 42 s of build, then 1600 s for the macro's run (rows 1410 s,
faults 190 s), with the tests (182 s) and the core's configuration (139 s)
beside the rows. Both configurations ended in SIGNOFF PASS, with all 45
row items met at every corner on the extracted core and the five faults
caught. The trim searches ran first and held the machine for its first 12
minutes. The six glitch runs of some four minutes each, the gm runs and
the twelve ripple runs came last and ended within a minute of each other,
23 minutes into the rows. The 20 minutes aimed at are not reached.

The mismatch record that followed (``make montecarlo``, commit d3c3eea)
ran 301 trim searches at tt. 8 of them stopped with 'timestep too small'
in their first attempt, four some 2 us in, while the first reading settled, and
four at the lp edge of the trim's reading with lp high, and all 8 ran
through with the testbenches' tolerances. All 300 samples trimmed.

The crossings record that followed (``make crossings``) stopped the
range_change testbench at the crossing of slow devices with low passives
(-40 C, 2.7 V) with 'timestep too small' at 2.40 us, where pd is released,
at the 50 ns step limit that commit ba8fb78 had set. ngspice's smallest
step was then 5e-19 s, and the step needed was 6.25e-20 s. At 20 ns and
at 10 ns the same run passed with the same rises, fall time (2.05 ns) and
return time (1.8328 us), its error at 0.0505 % and 0.0310 %, and the run at
20 ns took 161 s against 173 s for a run at 50 ns at ss_cold. The
testbench steps at most 20 ns since (commit 47da96d), and the record met
all 169 binding figures with its five range_change runs made again.

The clean-clone CI run of commit 0f538b5, with the range_change testbench
at 20 ns, took 1547 s (macro's run 1508 s: rows 1338 s, faults 169 s),
both configurations SIGNOFF PASS.
