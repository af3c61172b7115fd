fosgami constant-gm bias macro
==============================

fosgami is a bias hard macro for the analog domain of an IHP SG13G2
microcontroller. It sets the transconductance of one sg13_hv NMOS unit to
100 uS, largely independent of process and supply, and delivers four 5 uA source
currents and two 5 uA sink currents derived from it. A five-bit trim code,
set once per die by the production tester, removes the spread of the
resistor and of the devices. A digital flag, bias_ok, tells the consumer
when the outputs have settled after power-down is released. The macro runs
from one supply of 2.7 to 3.6 V, and every device is thick-oxide (sg13_hv).

Description
-----------

The core is a degenerated beta multiplier. A pair of NMOS units in the
ratio 1:4 shares one gate voltage, and the source resistor Rs of the larger
side sets the current at which the unit's gm equals a fixed multiple of
1/Rs. NMOS cascodes hold both drains at one voltage, and wide-swing
cascoded PMOS mirrors close the loop. Rs is a ladder of rppd units that the
trim pins set over ±25 % of its nominal value in 32 equal steps. The
ladder's switches are driven from an internal gate rail, a copy of vdd
filtered with a time constant of about 35 us, so supply ripple does not
reach Rs through their gate capacitance, and a small capacitor on the M1
branch balances the capacitance of the PMOS gate line to ground, so supply
ripple does not circulate in the loop.

A kick-start injects current into the core after every release of pd until
the core carries current of its own, and again whenever the ready
detector sees no core current, so the zero-current state cannot persist. The outputs mirror the core's PMOS and NMOS gate lines with
cascodes of their own. The ready detector compares a copy of the core
current with a threshold from a small beta multiplier of its own, and
raises bias_ok after a delay that lets the outputs settle. A replica of
the gm unit brings its gate (tg) and drain (td) out to test pins, where the
tester measures gm directly.

.. code-block:: text

                 vdd
                  |
     pd ------+---+------------------+-------------------+
              |                      |                   |
        +-----v------+     +---------v--------+   +------v------+
        | kick-start |---->| core             |   | outputs     |---> isrc0..3
        +------------+     | 1:4 NMOS pair,   |==>| 4 sources,  |---> isnk0..1
                           | PMOS mirrors,    |   | 2 sinks     |
     trim0..4 ------------>| Rs ladder        |   +-------------+
                           | replica unit     |---> tg, td
                           +---------+--------+
                                     |  vbp, vbpc
                              +------v------+
                              | ready       |---> bias_ok
                              | detector    |
                              +-------------+

Pins
----

The pins are those of the fosgami subcircuit, in its port order. The
digital pins swing between vss and vdd, so the integrator level-shifts them
from the 1.2 V core domain.

========== ========= ============ =========================================================
Pin        Direction Level        Function
========== ========= ============ =========================================================
vdd        supply    2.7 to 3.6 V analog supply
vss        ground    0 V          analog ground and substrate
pd         input     vdd CMOS     power-down, active high; every branch is off while high
trim0      input     vdd CMOS     trim code, least significant bit
trim1      input     vdd CMOS     trim code
trim2      input     vdd CMOS     trim code
trim3      input     vdd CMOS     trim code
trim4      input     vdd CMOS     trim code, most significant bit; code 16 is nominal
lp         input     vdd CMOS     low-power range while high; an edge restarts the macro
bias_ok    output    vdd CMOS     high once the outputs have settled (see Operating
                                  conditions), low at once when pd rises
isrc0      output    analog       5 uA sourced from vdd
isrc1      output    analog       5 uA sourced from vdd
isrc2      output    analog       5 uA sourced from vdd
isrc3      output    analog       5 uA sourced from vdd
isnk0      output    analog       5 uA sunk to vss
isnk1      output    analog       5 uA sunk to vss
tg         test      analog       gate of the replica unit, joined to the core's gate line
                                  through 100 kΩ; left open in use
td         test      analog       drain of the replica unit; left open in use
========== ========= ============ =========================================================

The trim pins are static. A higher code gives a larger Rs and therefore a
lower gm and lower output currents.

lp selects the output range. It is meant to change only with the consumers'
low-power modes, and every edge restarts the macro as a short power-down
does (see Low-power range).

Operating conditions
--------------------

================================ ================ =====================================
Condition                        Range            Note
================================ ================ =====================================
Supply voltage (vdd)             2.7 to 3.6 V
Temperature                      -40 to 105 C
Supply ramp at power-up          1 us to 1 ms     with pd high or low
Source output load               to vss           within the source compliance range
Sink output load                 to a supply      within the sink compliance range
================================ ================ =====================================

bias_ok is valid only while vdd lies within 2.7 to 3.6 V and has stayed
there since pd was last released. During the power-up ramp and below 2.7 V
its level means nothing. After vdd has left that range with pd low,
bias_ok can read high before the outputs have settled, because the ladder
switches' gate rail follows vdd down and recharges with its time constant
of about 35 us while the core runs on. The consumer therefore raises pd
once its own supply monitor reports vdd back in range, and waits for
bias_ok: the power-down precharges the gate rail, and the wake-up runs as
after any release.

The figures of this manual were simulated with every source output driving
a diode-connected sg13_hv NMOS unit with 1 pF to vss, every sink drawing
from a diode-connected sg13_hv PMOS on a separate supply with 1 pF, and
bias_ok driving the gate of one inverter.

Electrical characteristics
--------------------------

The table below holds every row of the specification and of the project,
with its minimum, typical and maximum value over the sign-off corners (tt at
3.3 V and 27 C, ss with worst-case passives at 2.7 V and -40 C, ff with
best-case passives at 3.6 V and 105 C), every condition that a row sets and
the 30 mismatch samples where a row draws them. gm before trim is the gm at
code 16 (gm_untrimmed), and gm after trim the gm at the code that the trim
procedure kept at 27 C and 3.3 V (gm_trimmed, gm_trimmed_mismatch). The
table is generated from the values that signoff recorded in the named run,
and the section after it holds the figures that no sign-off row reads.

.. include:: characteristics.rst

Further characteristics
-----------------------

========================== =============================== ============= ===================== ============= ==========================================
Parameter                  Conditions                      Min           Typical               Max           Run and source
========================== =============================== ============= ===================== ============= ==========================================
gm before trim, mismatch   code 16, 296 samples at tt      91.86 uS      99.67 uS (mean)       107.41 uS     make montecarlo on fbcb6ab, extracted core
gm after trim, mismatch    296 samples at tt, each trimmed 99.23 uS      100.01 uS (mean)      100.81 uS     make montecarlo on fbcb6ab, extracted core
gm with lp high, mismatch  296 samples, trimmed code       50.00 uS      52.28 uS (mean)       54.35 uS      make montecarlo on fbcb6ab, extracted core
Wake-up time, mismatch     300 samples at tt, code 16      1.628 us      1.765 us (mean)       1.944 us      make montecarlo on fbcb6ab, extracted core
gm after trim, model dice  1000 virtual dice at tt         99.19 uS      99.99 uS (mean)       100.80 uS     make model-yield on 7be6a72, model
gm change, model dice      -40 and 105 C, 27 C code        -5.39 %       +2.14, -3.73 % (mean) +3.75 %       make model-yield on 7be6a72, model
gm at code 0               27 C, 3.3 V                     120.41 uS     131.85 uS             145.53 uS     doc/plots.py on df086cc, extracted core
gm at code 31              27 C, 3.3 V                     74.94 uS      81.98 uS              90.39 uS      doc/plots.py on df086cc, extracted core
Output current before trim code 16, output at vdd/2        3.882 uA      5.042 uA              6.881 uA      doc/plots.py on df086cc, extracted core
Source compliance          isrc0 within 2 %, code 16       vdd - 0.465 V vdd - 0.356 V         vdd - 0.281 V doc/plots.py on df086cc, extracted core
Sink compliance            isnk0 within 2 %, code 16       0.210 V       0.248 V               0.308 V       doc/plots.py on df086cc, extracted core
Supply step response       2.7 to 3.6 V in 1 us and back   +0.60 %       +1.18 %               +1.22 %       doc/plots.py on df086cc, extracted core
Supply step settling       to 0.5 % of the settled value   2.02 us       2.08 us               2.09 us       doc/plots.py on df086cc, extracted core
Model against transistors  gm at -40, 27 and 105 C, lp low -0.48 %       +0.03 %               +0.34 %       make model-temperature on 2f0475d, model
========================== =============================== ============= ===================== ============= ==========================================

The model dice are drawn from the spread of the model's parameters that
block runs at 30 mismatch seeds show, and carry no mismatch of the PMOS
mirrors and cascodes, so their gm before trim spreads less than the
transistors' (sigma 2.17 against 2.57 uS). 9 of the 1000 dice lie beyond
the ±5 % stretch goal at 105 C. The compliance rows give the highest output voltage at which a source, and the lowest at which a
sink, still carries its current within 2 % of the current at vdd/2. The worst is the minimum for a
source and the maximum for a sink, both at ff_hot.

Wake-up sequence
----------------

The macro is powered up with pd high. While pd is high the core's gate
lines are clamped to the rails, every branch carries no current, bias_ok is
low and the delay capacitor of the ready detector is discharged.

When pd falls, the kick-start injects current into the core's NMOS gate
lines. The loop then carries current, and a copy of it switches the
kick-start off. Once a copy of the core current in the ready detector
exceeds the detector's own threshold (a current of about 0.6 uA against a
copy of a quarter of the core current, so about 2.4 uA of core current at
tt), a Schmitt trigger switches and a copy of the detector's threshold loop
(about 0.3 uA at tt) charges a 0.2 pF capacitor. bias_ok rises when that
capacitor passes the threshold of a second Schmitt trigger, about 1.4 us
later at tt. The delay current follows neither the trim code nor the core
current, and the delay outlasts the outputs' settling in both ranges, so
every output is within 2 % when bias_ok rises. The wake testbench on the
extracted core gave the times below, from the fall of pd to bias_ok high
with every output within 2 % of its settled value, and the largest output
error at the rise of bias_ok.

=================================== ==== =============== ===================== ====================================
Conditions                          lp   Time            Error at bias_ok rise Run
=================================== ==== =============== ===================== ====================================
tt, ss_cold, ff_hot, code 16        low  1.30 to 2.34 us at most 0.053 %       clean-clone CI run of commit d3c3eea
ff_hot at -40 C, code 31            low  1.74 us         0.099 %               clean-clone CI run of commit d3c3eea
tt, ss_cold, ff_hot, code 16        high 1.34 to 2.51 us at most 0.120 %       clean-clone CI run of commit d3c3eea
five crossings, codes 16 and 31     low  1.19 to 1.90 us at most 0.099 %       crossings record of commit 47da96d
five crossings, code 16             high 1.24 to 1.93 us at most 0.298 %       crossings record of commit 47da96d
300 mismatch samples at tt, code 16 low  1.63 to 1.94 us at most 0.057 %       mismatch record of commit d3c3eea
=================================== ==== =============== ===================== ====================================

The shortest times are at ff_low_hot (fast devices, low passives, 2.7 V,
105 C), where the delay current is largest, and the longest at ss_cold
with lp high.

When pd rises again, bias_ok falls at once and every branch is switched
off. Every rising edge of pd starts a one-shot in the macro, so the
internal power-down lasts at least 77 ns (schematic, over the corners and
crossings) whatever the width of the pulse at the pin, and resets the
kick-start, the gate rail and the delay completely. The whole sequence
therefore runs again after every release, for pulses of 0.5 ns upwards: in
the glitch testbench on the extracted core (clean-clone CI run of commit
d3c3eea), bias_ok was high again with every output within 2 % of its value
before the pulse at most 2.61 us after a pulse of 0.5 to 20 ns on pd or lp,
at every corner in both ranges, and at most 2.03 us at the five crossings
(crossings record of commit fbcb6ab).
Should the core stop for any other reason while pd is low, the ready
detector reads no core current, bias_ok falls, and the detector fires the
kick-start again.

The trim code is set before pd is released and then held.

Low-power range
---------------

With lp high, a second ladder (ladder B) is placed in series with the trim
ladder. It has the same rppd units, segments and switches and is driven by
the same five trim bits, so Rs is about twice its normal value at every
code. While lp is low, one switch of the ladder switches' size shorts
ladder B, and its on-resistance is trimmed out with the always-on switches.
At the lower current the units sit in moderate inversion, so gm falls to
about 0.52 of its normal value rather than to a half. The typical low-power
gm, G_lp, is 52.0 uS, the gm at code 16 with lp high at tt, 27 C and 3.3 V
in the first complete run of the trim testbench (51.88 uS, on the schematic,
rounded to 0.5 uS). The extracted core reads 52.30 uS there. Every output
scales with the core current.

=================================== ============== ==============
Typical at tt, 3.3 V, 27 C          lp low         lp high
=================================== ============== ==============
Unit gm at the trimmed code         100.0 uS       52.3 uS
Output current, each output         5.04 uA        1.82 uA
Supply current, outputs loaded      47.1 uA        17.3 uA
Ready threshold (copy current)      0.68 uA        0.16 uA
=================================== ============== ==============

The gm, output and supply figures come from the clean-clone CI run of
commit 7be6a72 with the core extracted, the thresholds from the ready
detector's schematic at tt.

Both ladders share their units, process and temperature, so one trim with
lp low serves both ranges. After the trim the tester reads gm once with lp
high at the kept code, and a die outside G_lp ± 5 % fails at test.

An edge of lp in either direction starts the same one-shot as pd (83 ns at
ff_hot to 117 ns at ss_cold inside the macro, on the schematic), so a
range change runs the whole wake-up sequence again, however short the lp
pulse. bias_ok falls within 2 ns of the edge, the kick-start
fires, and bias_ok rises once the outputs have settled in the new range,
at most 2.9 us after the edge. The consumer must treat bias_ok low after
an lp edge as it does after pd. pd keeps its meaning in either range.

The cascode bias diodes of the core are switched with lp, each by a series
section that is shorted while lp is low, so that the mirrors and cascodes
keep at least 50 mV of Vds - Vdsat at the lower current. The ready detector
drops its threshold to about a quarter with lp high and keeps its delay,
which already outlasts the slower settling of the low-power range.

Trim procedure
--------------

Each die is trimmed once by the tester at 27 C and 3.3 V with pd low. The
tester holds td at 1.0 V and uses one force-measure unit on tg. The
procedure is fosgami/trim.py in the project, and the trim testbench runs it
on the simulated macro.

At each code the tester sets the trim pins and waits for the core to
settle. A code change that takes a trim bit from 1 to 0 closes a ladder
switch, whose gate is then charged from the filtered gate rail and draws it
down by up to 0.6 V, recovering with about 35 us. After such a change, and
after the power-up, the tester therefore raises pd for 0.3 us (any pulse
will do, because the macro stretches it) and reads once the macro has woken,
which precharges the rail. A code change that only sets bits needs no
pulse. The tester then reads tg with the force-measure unit at zero current. That voltage is
the core's gate line vbn at this code. It then forces tg to vbn - 5 mV,
vbn and vbn + 5 mV and takes gm from the td currents and the tg voltages
read back at the outer two points. vbn is read afresh at every code.

A binary search over the five bits, from trim4 down, finds the highest code
whose gm is at least 100 uS. The tester then reads that code twice and its
two neighbours once each, and keeps the code whose gm lies nearest 100 uS.

The procedure stops with an error that names the reading in any of the
cases below.

================================================ ====================================
Check                                            Limit
================================================ ====================================
Current drawn from tg while vbn is read          at most 1 nA
tg read back against the forced value            within 1 mV
td current at every forced point                 positive, rising with tg
gm of any reading with lp low                    50 to 200 uS
gm of the reading with lp high                   5 to 200 uS
vbn between two codes                            moves by at least 0.2 mV
gm against code                                  falls at every higher code
Two readings of the search result                within 0.3 %
Every reading against gm = G·(Rs(16)/Rs(k))^p    within 0.5 %
Kept gm                                          within 1 % of 100 uS
gm with lp high at the kept code                 within 5 % of G_lp (52.0 uS)
================================================ ====================================

Behavioural model
-----------------

model/fosgami.va is a Verilog-A model of the whole macro with the pins of
the fosgami subcircuit, compiled with OpenVAF (``make model``). It solves
the core's beta multiplier with K = 4 from a charge-based EKV law of one
unit and the law of the trim ladder, with ladder B in series while lp is high, and gives the replica pins, the six outputs and bias_ok.
Its parameters are fitted at each corner from block runs in the kit's
models (one unit, the cascode bias branch and the ladder), never from the
core's own gm. The model testbench trims the transistors and reads the
model at the transistors' code, with lp low and with lp high. In the
clean-clone CI run of commit 7be6a72 the model read 100.06, 100.39 and
99.95 uS against the transistors' 100.03, 100.20 and 100.07 uS at tt,
ss_cold and ff_hot (codes 16, 10 and 23), 0.04 to 0.18 % apart against the
specification's 1 %, and its own trim picked the same code at every
corner. With lp high it read 52.03, 52.16 and 52.01 uS against the extracted
core's 52.30, 52.36 and 52.41 uS, 0.38 to 0.76 % apart against the 1 % of
model_agreement_lp. Its wake-up time is a typical figure only, because it
charges the ready delay from a constant current: 1.41 us against the
transistors' 1.87 us at tt. The equations and their parameters are described in the
Behavioural model document.

Layout
------

The core, its kick-start and its two trim ladders form one drawn cell,
fosgami_core, of 287.0 um by 117.5 um (33,739 um²). Ladder B lies beside
ladder A in the same rows and orientation, so both see the same gradients,
and the area above ladder B holds the gate rail's filter and its three MIM
capacitors. The mode block, the outputs and the ready detector are not part
of the drawn cell. The floorplan, the
common-centroid placement of the gm pair and the ladder are described in
the Core layout document.

.. image:: layout.png

Typical performance
-------------------

The plots below are written by doc/plots.py (``make plots``), which also
prints the figures quoted in the captions. Each plot is simulated with
fosgami_core extracted from its drawn layout (capacitance only) and with the
outputs and the ready detector as schematics, except where a caption names
the behavioural model. The run that made a plot is named in its lower right
corner, and every figure below comes from the run of doc/plots.py on commit
df086cc (extracted core) or from the model temperature record of
``make model-temperature`` on commit 2f0475d (model).

.. image:: gm_temperature.png

gm of the replica unit against temperature at 3.3 V, with the code that
the trim procedure chose at 27 C at each process corner, from the
transistors (points) and from the behavioural model (lines). The grey band
is 98 to 102 uS. Against its value at 27 C, the transistors' gm is 2.42 to
2.55 % higher at -40 C and 3.88 to 3.98 % lower at 105 C over the three
corners. The model, fitted at each corner from the block runs of the model
testbench and read at each corner's own supply, lies within 0.36 % of the
transistors at every point read.

.. image:: gm_codes.png

gm of the replica unit at every trim code at 27 C and 3.3 V, at each
process corner. gm falls from 131.9 to 82.0 uS over the codes at tt, from
120.4 to 74.9 uS at ss_cold and from 145.5 to 90.4 uS at ff_hot, and the
trim procedure chose codes 16, 10 and 23.

.. image:: wake_tt.png

Wake-up at tt, 3.3 V and 27 C with code 16. The supplies rise from 0 V in
1 us with pd high, and pd is released at 2 us. bias_ok rises 1.77 us
after pd falls.

.. image:: compliance.png

Current of isrc0 and of isnk0 against the voltage forced on that output,
swept from 0 V to vdd, at code 16 and each corner's own supply and
temperature. The shaded bands are ±2 % of the current at vdd/2, and the
dotted lines mark where the current leaves its band.

============ ================ ======================= ================ ========================
Corner       isrc0 at vdd/2   isrc0 within 2 % up to  isnk0 at vdd/2   isnk0 within 2 % down to
============ ================ ======================= ================ ========================
tt           5.042 uA         vdd - 0.356 V           5.048 uA         0.248 V
ss_cold      3.882 uA         vdd - 0.281 V           3.886 uA         0.210 V
ff_hot       6.881 uA         vdd - 0.465 V           6.890 uA         0.308 V
============ ================ ======================= ================ ========================

.. image:: supply_step.png

Change of isrc0 and isnk0 from their values before each edge when every
supply steps from 2.7 to 3.6 V in 1 us and back, at code 16 and each
corner's own temperature, with bias_ok below. The outputs move most while
the supply is moving, by at most 1.22 % (isrc0 at ff_hot on the falling
edge), and stay within 0.5 % of their settled values from 2.09 us after the
start of an edge at the latest. bias_ok stayed high at every corner. The
gate rail follows the step with its 35 us time constant, so the outputs'
settled values here are read before the rail has settled.

.. image:: wake_tt_lp.png

Wake-up at tt, 3.3 V and 27 C with code 16 and lp high. bias_ok rises
1.86 us after pd falls.

.. image:: range_change.png

A range change at tt with code 16: lp rises at 10 us and falls at 25 us.
Each edge is an internal power-down, bias_ok falls within about 2 ns, and it
is high again 1.97 us after lp rises and 1.85 us after lp falls.

.. image:: gm_temperature_lp.png

gm with lp high at the code trimmed with lp low at 27 C and 3.3 V, from the
transistors (points) and the model (lines). The grey band is G_lp ± 5 %
(49.4 to 54.6 uS). The transistors read 53.57 to 53.72 uS at -40 C and
50.18 to 50.29 uS at 105 C, and the model lies within 1.18 % of them.

.. image:: supply_rejection.png

Supply rejection at tt with code 16: the worst output's peak-to-peak ripple
over its mean, per volt of peak-to-peak ripple on vdd (100 mV), from 10 kHz
to 10 MHz. With lp low it reads 0.54 %/V at 100 kHz and 4.80 %/V at 1 MHz,
with lp high 2.00 and 11.5 %/V, and 28.9 and 69.1 %/V at 10 MHz. The bars
mark the rows' limits of 5 %/V at 100 kHz and 30 %/V at 1 MHz.
