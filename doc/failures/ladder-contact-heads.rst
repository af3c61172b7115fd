Ladder unit heads carried a quarter of Rs
=========================================

What failed
-----------

The ladder's rppd units were 2 um wide and 0.8 um long, 0.4 squares. Each
unit's two contact heads (about 35 Ω·um over the width at each end) were
about 35 of its 140 Ω. The heads have a temperature coefficient near
-950 ppm/K and no corner or mismatch in the kit's model, so a quarter of Rs,
and with it gm over temperature, rested on a value that no corner moves.
The schematic gave gm over temperature of +1.42 % at -40 C and -2.60 % at
105 C at tt, -2.89 % at worst (ss_cold at 105 C), which looked better than
the body of the resistor supports.

Cause
-----

The head share of a unit is 2·Rhead/(Rsheet·L + 2·Rhead), which depends on L
alone. Below about 2.4 um of length the heads carry more than a tenth.

Fix
---

The units are now 2.5 um long, so the heads are about 13.5 Ω of 138 Ω
(9.7 %). The width was then set by simulation to 5.2 um so that code 16
gives 100.18 uS at tt and 27 C. A width of 5 um would have needed L near
2.40 um for the same gm, with heads at 10.1 %.

After the change, on the schematic (`signoff sim signoff/fosgami.toml trim
--corner C --at temp=-40,105 --samples 0`, 3.3 V, trimmed at 27 C):

+---------+------------------+-------------------+-------+
| Corner  | gm at -40 C      | gm at 105 C       | Code  |
+=========+==================+===================+=======+
| tt      | +2.63 %          | -3.72 %           | 16    |
+---------+------------------+-------------------+-------+
| ss_cold | +2.93 %          | -3.60 %           | 10    |
+---------+------------------+-------------------+-------+
| ff_hot  | +2.62 %          | -3.67 %           | 23    |
+---------+------------------+-------------------+-------+

gm over temperature stays inside ±8 % and the ±5 % stretch goal. The worst
figure at any supply is -3.87 % (tt, 105 C, 2.7 V). `make codes` gives a
largest step of 2.04 % (tt), 2.04 % (ss) and 2.05 % (ff), each from code 0
to 1, a step from 15 to 16 of 1.49 % at all three, and the code law fits
every code within 0.11 % with p from 0.929 to 0.933. The loop testbench
reads loop_peak of 0.582 (tt), 0.584 (ss_cold) and 0.586 (ff_hot), as
before.
