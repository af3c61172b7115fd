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
trim pins set over ±25 % of its nominal value in 32 equal steps.

A kick-start injects current into the core after every release of pd until
the core carries current of its own, so the zero-current state cannot
persist. The outputs mirror the core's PMOS and NMOS gate lines with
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
bias_ok    output    vdd CMOS     high once the outputs have settled, low at once when pd rises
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

bias_ok is valid only while vdd lies within 2.7 to 3.6 V. During the
power-up ramp and below 2.7 V its level means nothing, so the consumer
must qualify it with its own supply monitor.

The figures of this manual were simulated with every source output driving
a diode-connected sg13_hv NMOS unit with 1 pF to vss, every sink drawing
from a diode-connected sg13_hv PMOS on a separate supply with 1 pF, and
bias_ok driving the gate of one inverter.

Electrical characteristics
--------------------------

**The figures of this table are entered from the sign-off run of the release
commit and are not filled in yet.** Minimum and maximum cover the three
corners (tt at 3.3 V and 27 C, ss with worst-case passives at 2.7 V and
-40 C, ff with best-case passives at 3.6 V and 105 C) and the mismatch
samples where a row has any. Typical is tt at 3.3 V and 27 C.

==================================== ===================================== ===== ===== ===== =====
Parameter                            Conditions                            Min   Typ   Max   Unit
==================================== ===================================== ===== ===== ===== =====
Unit gm before trim                  code 16, 27 C                                           uS
Unit gm after trim                   27 C, vdd 2.7, 3.3 and 3.6 V                            uS
Unit gm after trim, mismatch         30 samples, each trimmed, 27 C                          uS
gm change over temperature           code trimmed at 27 C, -40 and 105 C                     %
Largest step between trim codes      27 C, 3.3 V                                             %
Output current before trim           code 16, each output                                    uA
Output current after trim            each output                                             uA
Output error at the bias_ok edge     each output, from its settled value                     %
Source compliance                    current within 2 %, below vdd                           V
Sink compliance                      current within 2 %, above vss                           V
Line regulation                      vdd 2.7 to 3.6 V, each output                           %/V
Supply step response                 2.7 to 3.6 V in 1 us and back                           %
Supply step settling                 to within 0.5 % of the settled value                    us
Supply current                       outputs loaded, tt, 3.3 V, 27 C                         uA
Power-down current                   pd high                                                 nA
Wake-up time                         pd falling to bias_ok high and
                                     every output within 2 %                                 us
Smallest output after power-up       supply ramp of 1 us and of 1 ms                         uA
Core loop gain                       at DC and at its peak
==================================== ===================================== ===== ===== ===== =====

Wake-up sequence
----------------

The macro is powered up with pd high. While pd is high the core's gate
lines are clamped to the rails, every branch
carries no current, bias_ok is low and the delay capacitor of the ready
detector is discharged.

When pd falls, the kick-start injects current into the core's NMOS gate
lines. The loop then carries current, and a copy of it switches the
kick-start off. Once the copy in the ready detector exceeds its threshold
(about a quarter of the copy at tt), a Schmitt trigger switches and a second
copy charges the delay capacitor. bias_ok rises when that capacitor passes
the threshold of a second Schmitt trigger. The delay gives the outputs their time to settle before the
consumer uses them.

When pd rises again, bias_ok falls at once and every branch is switched
off. Because pd also resets the kick-start and the delay, the whole
sequence runs again after every release, even after a pulse of 20 ns.

The trim code is set before pd is released and then held.

Trim procedure
--------------

Each die is trimmed once by the tester at 27 C and 3.3 V with pd low. The
tester holds td at 1.0 V and uses one force-measure unit on tg. The
procedure is fosgami/trim.py in the project, and the trim testbench runs it
on the simulated macro.

At each code the tester sets the trim pins, waits for the core to settle,
and reads tg with the force-measure unit at zero current. That voltage is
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
gm of any reading                                50 to 200 uS
vbn between two codes                            moves by at least 0.2 mV
gm against code                                  falls at every higher code
Two readings of the search result                within 0.3 %
Every reading against gm = G·(Rs(16)/Rs(k))^p    within 0.5 %
Kept gm                                          within 1 % of 100 uS
================================================ ====================================

Layout
------

The core, its kick-start and its trim ladder form one drawn cell,
fosgami_core, of 144.0 um by 117.5 um (16,930 um²). The outputs and the
ready detector are not part of the drawn cell. The floorplan, the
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
12a7deb (extracted core).

.. image:: gm_temperature.png

gm of the replica unit against temperature at 3.3 V, with the code that
the trim procedure chose at 27 C at each process corner, from the
transistors (points) and from the behavioural model (lines). The grey band
is 98 to 102 uS. Against its value at 27 C, the transistors' gm is 2.40 to
2.51 % higher at -40 C and 3.84 to 3.94 % lower at 105 C over the three
corners. The picture is written together with the behavioural model's
temperature table, which is not built yet (see the open items).

.. image:: gm_codes.png

gm of the replica unit at every trim code at 27 C and 3.3 V, at each
process corner. gm falls from 132.1 to 82.1 uS over the codes at tt, from
120.6 to 75.0 uS at ss_cold and from 145.8 to 90.5 uS at ff_hot, and the
trim procedure chose codes 16, 10 and 23.

.. image:: wake_tt.png

Wake-up at tt, 3.3 V and 27 C with code 16. The supplies rise from 0 V in
1 us with pd high, and pd is released at 2 us. bias_ok rose 3.43 us after
pd fell.

.. image:: compliance.png

Current of isrc0 and of isnk0 against the voltage forced on that output,
swept from 0 V to vdd, at code 16 and each corner's own supply and
temperature. The shaded bands are ±2 % of the current at vdd/2, and the
dotted lines mark where the current leaves its band.

============ ================ ======================= ================ ========================
Corner       isrc0 at vdd/2   isrc0 within 2 % up to  isnk0 at vdd/2   isnk0 within 2 % down to
============ ================ ======================= ================ ========================
tt           5.054 uA         vdd - 0.356 V           5.061 uA         0.248 V
ss_cold      3.890 uA         vdd - 0.281 V           3.894 uA         0.210 V
ff_hot       6.902 uA         vdd - 0.466 V           6.911 uA         0.308 V
============ ================ ======================= ================ ========================

.. image:: supply_step.png

Change of isrc0 and isnk0 from their values before each edge when every
supply steps from 2.7 to 3.6 V in 1 us and back, at code 16 and each
corner's own temperature, with bias_ok below. The outputs move most while
the supply is moving, by at most 4.85 % (a dip of isrc0 at ss_cold on
the rising edge), and stay within 0.5 % of their settled values from 1.32 us after the
start of an edge at the latest. The settled values at 3.6 V lie 0.34 to
0.51 % above those at 2.7 V. bias_ok stayed high at every corner.
