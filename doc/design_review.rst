Design review
=============

The plan was reviewed against the specification before any circuit was drawn,
and again in a second pass that worked cases through the plan by reading only.
Each finding below names its failing case, its severity, the fix taken into the
plan or the circuits, and the testbench, test or run that covers it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 28 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - A cascode bias diode at the unit's own current density sets vbpc equal
       to vbp, so every PMOS mirror device has a few mV of Vsd.
     - Each cascode bias diode runs at four or more times the unit's current
       density, sized in simulation for 50 mV of Vds - Vdsat.
     - headroom testbench (project row headroom) at every corner.
   * - R2
     - high
     - Without a cascode, the drain of M2 follows vdd and its channel-length
       modulation moves the core current by 2 to 4 %/V.
     - NMOS cascodes on M1 and M2 from vbnc, cascoded sinks.
     - line testbench at every corner, gm_trimmed at 2.7 and 3.6 V.
   * - R3
     - high
     - A trim that reads vbn once at code 16 reads the same gm at every code
       and ships about 118 uS at ss with high resistors.
     - vbn is read afresh at every code, and the procedure stops when it does
       not move.
     - stale-vbn case in tests/cases, trim testbench at every corner.
   * - R4
     - high
     - After a 200 ns pd pulse bias_ok was released high with every output at
       0 uA, because pd reset neither the delay nor the comparator nor the
       kick-start.
     - pd discharges the delay capacitor, clamps the comparator node to not
       ready and resets the kick-start's sense node.
     - pd_toggle testbench (project rows pd_toggle_error and pd_toggle_rises)
       at every corner.
   * - R5
     - high
     - The number of closed switches in series depended on the code, so the
       step from 15 to 16 was 2.2 % of Rs where mismatch samples cluster.
     - An always-on series switch in every segment keeps one on-resistance per
       bit at every code. Switches are sized at ss, 105 C and 2.7 V.
     - make codes (gm at all 32 codes, largest step) at each corner,
       gm_trimmed_mismatch at 2.7 V.
   * - R6
     - medium
     - The ready delay runs beside the core's settling, and at ff_hot it ended
       with the outputs 13 % off.
     - The shortest delay outlasts settling from the threshold crossing to 2 %
       at the fastest corner.
     - wake testbench prints the flag time, the settling time and the error
       at the flag edge (function_typical, function_corners).
   * - R7
     - medium
     - Comparing the model's trim with the transistors' trim compares two
       codes, so a model 0.3 % high missed by 1.3 %.
     - The model is compared with the transistors at the transistors' trimmed
       code, and both codes are printed.
     - model testbench at the three corners (model_agreement, both codes
       printed), and the test case in tests/test_model.py where a model
       0.3 % high whose own trim picks the next code still reads 0.3 %.
   * - R8
     - medium
     - One reading 3.4 % high at code 20 steered the search to 97.7 uS, and a
       die still at 104 uS at code 31 was kept.
     - Reads of k - 1, k twice and k + 1 after the search, with checks of
       repeatability, the fitted code law and a 1 % final bound.
     - recorded dice in tests/cases.
   * - R9
     - medium
     - A planted fault that moved only the PMOS diode left no positive loop to
       measure.
     - The fault swaps both diode connections, and the loop testbench reports
       the signed gain.
     - Planted fault diode_swap (tests/faults/diode_swap.patch), which reads
       a DC loop gain of 1.72 at tt on the loop testbench and fails
       loop_gain. The loop testbench finds the DC gain on the opened loop at
       its fixed point, so a loop that latches when closed is still read.
   * - R10
     - medium
     - The temperature budget left out the trim residual, the supply term and
       the hot switches, and summed to -8.7 %.
     - Every term is budgeted, and the M2 cascode removes the supply term.
     - gm_temperature at every corner.
   * - R11
     - medium
     - One ngspice start per reading made the trim runs cost 22 to 35 CPU
       minutes.
     - One ngspice session for a whole trim search, with alterparam and reset
       between readings.
     - trim testbench, its time recorded in the README.
   * - R12
     - low
     - The ladder's switches put 0.5 to 3 pF on the M2 source, so the zero of
       Rs lifts the loop gain towards 2 at high frequency.
     - A MIM capacitor on vbp makes the gate pole dominant.
     - loop testbench (loop_peak) at every corner.
   * - R13
     - low
     - A 10 Mohm meter on tg reads vbn 9 mV low and moves the measured gm by
       about 5 %.
     - tg is read at zero current, and a read that draws current is refused.
     - finite-meter case in tests/cases.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 28 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - S1
     - high
     - Only the core's own loop-gain row runs on the extracted core, so 2 pF
       of drawn wiring at the M2 source, or coupling from vbn to a switching
       net, could make the core settle after bias_ok rises while every
       schematic row passes.
     - The wake, startup and trim testbenches instantiate the extracted
       fosgami_core at every corner once it is drawn, with the outputs and the
       detector as schematics, and their figures are then labelled extracted.
     - Every testbench of signoff/fosgami.toml simulates the extracted core
       at every corner (clean-clone CI run of 8357cb3), and so do the
       crossings and mismatch records (doc/crossings.rst,
       doc/montecarlo.rst).
   * - S2
     - high
     - At constant gm the core current follows 1/mobility, so on a fast, cold
       die at 3.6 V with low resistors and a high trim code the detector's
       copy falls to about 1.6 uA. A threshold near half the typical copy that
       rises with vdd could keep bias_ok low for good.
     - The threshold is near a quarter of the typical copy (0.59 uA at tt)
       and comes from a weak-inversion beta multiplier of its own, so it
       tracks temperature like the copy and hardly moves with vdd. The delay
       is sized for the earlier crossing.
     - Project rows wake_fast_cold and wake_fast_cold_time (ff, res bcs,
       -40 C, 3.6 V, code 31).
   * - S3
     - medium
     - M2 M2 M1 R M2 M2 centres the M2 units on M1 and the replica together,
       which leaves M1 half a pitch from the M2 centroid. A linear gradient
       then adds an offset directly in the 0.1 V across Rs, and no simulated
       row sees it.
     - The NMOS row is M2 M2 M1 M2 M2 with the replica beside it, inside
       the end dummies (Core layout plan).
     - layout/fosgami_core.tcl draws dummy, M2, M2, M1, M2, M2, replica,
       dummy (doc/layout.rst), and LVS of signoff/fosgami_core.toml matches
       it to the schematic.

Checks the sign-off tool does not make
--------------------------------------

The configuration is of kind models, which does not check that the corners are
present, that every block is transistors, or that a command testbench's figure
comes from a simulation. These were checked here instead. The three corners
come from the locked limits file and every testbench ran at each of them. The
three listed cells hold only sg13_hv transistors and the kit's rppd and
cap_cmim. Plain capacitors stand only for the wire estimates between blocks in
cells/fosgami.spice and for the drawn wiring of the extracted core. The
kinds of the netlists that were simulated are read from the names that
signoff gives them (build/signoff/fosgami/netlists), because its table marks
every row "on the schematic" while two blocks stay schematic. The trim testbench
exits non-zero when a simulation fails, and it confirms the simulation
temperature of every analysis against ngspice's own report and an rppd probe
resistor.

Review at the first landing
---------------------------

The whole macro was read at transistor level once every block met its rows on
the schematic, and a set of cases with no testbench of their own was
simulated, the five crossings among them. The plan's later parts (drawn core,
model, datasheet, ladder units) were then read against the netlists, the kit's
models and the sign-off manual.

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 28 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - V1
     - medium
     - The ladder's units were 0.8 um long, so their contact heads carried a
       quarter of Rs with a temperature coefficient that no corner or
       mismatch of the kit's model moves.
     - Units of 5.2 um by 2.5 um, heads about 9.7 % of each unit
       (doc/failures/ladder-contact-heads.rst).
     - make codes and gm_temperature at every corner (schematic, figures in
       the failure note), and the crossings record (doc/crossings.rst).
   * - V2
     - high
     - A model law without a drain term gives M1's gm at about 0.33 V of Vds,
       while the trim reads the replica at 1.0 V, 1.3 to 2.7 % higher.
     - The unit's law gets a drain term fitted at two drain voltages, and the
       model reports the replica's gm at 1.0 V.
     - model testbench at every corner: the unit law has a DIBL and a
       channel-length term fitted from sweeps at the core's drain voltage
       and at 1.0 V, and the model's gm is read on its replica at td = 1.0 V
       (model_agreement in the clean-clone CI run of f902398: 0.166 % at
       tt, 0.196 % at ss_cold and 0.137 % at ff_hot).
   * - V3
     - medium
     - The headroom testbench read core devices by instance name, which the
       flat, renumbered extracted netlist does not have, so its run would be
       void once the core is drawn.
     - The testbench reads the core only through its labelled nets (p1, p2,
       n1, n2, src and the ports) and takes each device's Vdsat from a shadow
       copy driven by those voltages.
     - headroom row on the extracted core at every corner and at every
       crossing. On the schematic the shadows read the same margins as the
       old instance probes (99.16 mV at tt, 82.41 mV at ss_cold, 105.52 mV
       at ff_hot).
   * - V4
     - medium
     - diode_swap patched only the schematic, so with the layout key set the
       extracted core hid it or failed LVS.
     - The patch changes layout/fosgami_core.tcl as well, and the fault is
       built with make layout.
     - faults check of signoff/fosgami.toml on the extracted core. In the
       clean-clone CI run of 8357cb3 the patched core passed LVS and
       loop_gain read 1.72 at tt, outside its limit at all three corners.
   * - V5
     - medium
     - A model solved from zero by Newton can settle at zero current.
     - Closed-form vbn(I) and a fixed-count bisection started above the
       solution.
     - model/fosgami.va solves vbn(I) in closed form and I by 60
       bisections from 2 Vd / Rs down, and tests/test_model.py starts the
       compiled model from zero supply, which reaches 4 to 6.5 uA at every
       output with bias_ok high.
   * - V6
     - medium
     - A crossing given as an at key re-measures a sign-off corner under the
       crossing's name, because resistor and capacitor sections come only
       from a corner.
     - make crossings writes its own configuration with one corner for each
       crossing.
     - doc/crossings.rst, generated, on the schematic and on the extracted
       core.
   * - V7
     - low
     - bias_ok's delay is charged by a core copy, so wake-up reaches 4.0 us at
       ss_cold and 5.4 us at code 31 against the 3 us stretch goal.
     - A delay current that varies less with code and corner.
     - The delay is charged by a copy of the detector's threshold loop
       (doc/failures/ready-delay-stretch.rst). wake testbench on the extracted
       core at every corner and at codes 0 and 31: 1.34 to 2.63 us, flag at
       least 0.42 us after settling. Crossings record on a56daf4: 69 of 69
       binding figures met, wake_time_stretch met at every crossing.
   * - V8
     - low
     - A 0.9 V supply step in 1 us moves the outputs by 3.6 to 5.4 % while
       bias_ok stays high, and below the supply range bias_ok is not valid.
     - The datasheet gives the step response and the range in which bias_ok
       is valid.
     - Datasheet plot of the supply step (doc/plots.py on e83ae0a, extracted
       core): at most 4.86 % while the supply moves, within 0.5 % of the
       settled value 1.32 us after the edge starts, bias_ok high throughout.
       The datasheet states that bias_ok is valid only from 2.7 to 3.6 V.
   * - V9
     - medium
     - Of 300 trimmed mismatch samples at tt, 2 could not be trimmed and 19
       lost the wake testbench's first operating point at pd high. A rerun
       here of the old wake deck's operating point over seeds 1 to 300 lost
       5 outright (seeds 35, 82, 145, 191 and 222, at the pd driver) and
       reached 194 others only through ngspice's transient fallback.
     - Benches that begin with pd high start from zero supply, as the die
       does, and the trim instrument settles each new code from the running
       state and starts from zero once.
     - make montecarlo (300 samples of trim and wake at tt, seeds 10001 to
       10300), recorded in doc/montecarlo.rst, and the failure notes
       bench-power-down-operating-point.rst and
       trim-instrument-code-change.rst.

Review of the low-power range
-----------------------------

The low-power range and the drawing of the whole macro were reviewed by
reading, with a hand EKV model of the unit, before either was built. The
findings and what became of them are below. W2 and W3 concern the drawing
of the outputs, the ready detector and the top cell, which is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 28 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - W1
     - high
     - With lp high the cascode bias branches fall with the core current, and
       a wide-swing margin is a difference of overdrives, so the 82 mV of
       headroom at ss_cold would fall to 20 to 50 mV. A trial with a second
       ladder and nothing else changed read 28, 27 and 37 mV at tt, ss_cold
       and ff_hot.
     - Each cascode bias diode has a series section that is shorted while lp
       is low. Sections that kept the diodes at their normal current density
       (W/L over 2.7) left the M2 branch's PMOS cascode in triode at ff_hot
       (-141.7 mV), so the sections were shortened to W/L over 1.5 (vbpc) and
       1.9 (vbnc), see doc/failures/core-lp-diode-sizing.rst.
     - lp_headroom at every corner on the extracted core: 118.4 mV at tt, 99.3 mV at ss_cold and 69.2 mV at ff_hot in the clean-clone CI run of 7be6a72, with the normal range's headroom unchanged (99.0, 82.3 and 105.9 mV). The crossings record of commit 943aed7 gives at least 70.2 mV with lp high (ff at 2.7 V and 105 C).
   * - W2
     - medium
     - Once fosgami_out and fosgami_ready are drawn, their extracted netlists
       are flat and renumbered, so the 14 devices that the headroom generator
       reads by instance and the wake testbench's probe of xready.cmp find
       nothing.
     - The headroom generator now stops on a device of any of the macro's
       cells that is neither read nor left out with a reason, and on a listed
       name that no cell holds. Shadow copies on labelled nets for the outputs
       and the detector come with their layouts.
     - Open until those blocks are drawn. tests/test_headroom_gen.py holds the
       generator's stops.
   * - W3
     - medium
     - The wire estimates on the four gate lines in cells/fosgami.spice are
       ideal capacitors, which fail the top cell's LVS, while deleting them
       would drop the only load on those lines from every testbench.
     - The estimates move into the testbench wrapper behind a parameter that
       the top cell's configuration turns off.
     - Open until the top cell is drawn.
   * - W4
     - medium
     - The plan held the wake-up with lp high to 20 us, although the
       specification's wake-up row names no range.
     - lp_wake_time and range_change_time are held to 10 us, with a 3 us
       stretch row for the wake-up. The ready delay was left as it is,
       because with lp high bias_ok still rose at least 0.51 us after the
       outputs settled at every corner and crossing on the schematic, more
       than the 0.44 us of the normal range.
     - lp_wake_time, lp_wake_time_stretch and range_change_time at every
       corner on the extracted core: wake-up with lp high in 1.99, 2.73 and 1.44 us and range changes in at most 2.11, 2.87 and 1.53 us at tt, ss_cold and ff_hot in the clean-clone CI run of 7be6a72. In the crossings record of commit 943aed7 both rows hold at the five crossings, at most 2.08 and 2.22 us.

Review of the low-power landing
-------------------------------

The landed low-power range was simulated on the extracted core in cases
that no testbench covered, and the plan's new parts for pulses and supply
disturbances were then reviewed by reading. X1 and X2 were found by
simulation, X3 to X6 by reading.

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 28 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - X1
     - high
     - A pd pulse of 0.5 or 1 ns at the pin at ss_cold, or an lp pulse of 1
       to 3 ns, left the core at zero current with pd low and bias_ok low.
       The clamps cut the cascodes within the pulse while vbp held its
       running level on its capacitor, so the kick-start's sense copy kept
       sense high and the injectors off.
     - A one-shot in the mode block turns every pd rising edge and every lp
       edge into an internal power-down of 77 to 150 ns (schematic, over the
       corners and crossings), and a runt either sets it fully or leaves pdi
       low. The kick-start re-arms through a switch in the ready detector
       that pulls sense low whenever the comparator reads no core current.
       A mirrored sink of some tens of nA, as first planned, did not restart
       the stalled core, because the copy on the held vbp outpulls it.
     - glitch testbench (glitch_time, glitch_error, lp_glitch_time,
       lp_glitch_error) at every corner and at the crossings, failure note
       core-short-pulse-stall.rst.
   * - X2
     - high
     - With lp high, supply ripple gave 32 %/V at 100 kHz and 207 %/V at
       1 MHz at tt, because the ladder switches' gates on vdd injected
       C·dV/dt into the ladder nodes.
     - The switch gates, their inverters and the lp inverter sit on a gate
       rail filtered from vdd by a triode PMOS and 6.6 pF of MIM. With the
       rail alone the lp rows still read 6.30 and 37.5 %/V at ss_cold on
       the extracted core, because vbp's capacitance to vss made the M2
       diode carry a displacement current that the loop amplified. A
       125 fF MIM capacitor from p1 to vss balances it, which brought the
       worst figure to 2.6 %/V at 100 kHz and 14.3 %/V at 1 MHz (ss_cold,
       lp high). The capacitor cancels vbp's present capacitance to vss,
       65 fF of it the wire estimates of the top cell, the outputs and the
       detector, so the supply ripple rows must be run again, and the
       capacitor resized if needed, once the whole macro is drawn.
     - ripple testbench (supply_ripple_100k, supply_ripple_1m and their lp
       rows) at every corner and at the crossings, rail_filter_shorted
       fault, failure note ladder-gate-ripple.rst. The line testbench now
       pulses pd after each supply step, because the rail's tail had made
       it read too low (bench-line-rail-tail.rst).
   * - X3
     - high
     - An RC rail of a few us passes about half of a 100 kHz ripple, so the
       lp rows would miss 5 %/V.
     - The rail's time constant is 34 to 37 us over the corners, read from
       its own ripple.
     - the same rows.
   * - X4
     - high
     - A rail of 25 us or more is still charging when pd is released after
       a 1 us ramp, and a code change while running pulls it down by up to
       0.6 V.
     - A PMOS gated by the kick-start's sense node holds the rail at vdd
       whenever the core is not running, and the trim procedure pulses pd
       after the power-up and after a code change that closes a switch
       (a bit from 1 to 0). A code change from 31 to 0 drew the rail down
       by 0.60 V, one from 0 to 31 by 34 mV.
     - wake, startup and trim rows at every corner, glitch testbench, the
       trim procedure's tests of its pulses.
   * - X5
     - medium
     - With trim searches of 83 to 140 s, the 108 searches alone took 18.7
       to 31.5 minutes on 8 cores.
     - The project's extraction with parallel fingers merged, pd pulses only
       where a code closes a switch, then each pulse given in the trim
       instrument by its lasting effect, the gate rail precharged, with the
       wake-up left to the glitch, wake and pd_toggle testbenches; larger
       step limits in the glitch, pd_toggle, range_change and startup
       testbenches; then a 100 ns step limit in the instrument with every
       alter landed past a breakpoint, tester pin sources, a new supply
       ramped while running, looser tolerances with a rerun at the
       testbenches' on 'timestep too small', larger step limits in line,
       supply and headroom, and the tests beside the macro's rows in CI
       (doc/failures/extracted-core-run-time.rst).
     - the clean-clone CI run named in the README.
   * - X6
     - low
     - Supply stripes on TopMetal1 across the macro would short the MIM
       capacitors' top plates (vbp, sense, the gate rail).
     - Supply stripes of the whole macro go on TopMetal2, or TopMetal1
       bands are kept clear of every MIM.
     - Open until the whole macro is drawn, whose top cell's LVS covers it.
   * - X7
     - low
     - A glitch on a trim pin while the macro runs moves a switch gate,
       which takes charge from the gate rail or changes Rs for a moment.
       One ngspice run at tt on the extracted core of commit 2b02640, from a
       deck written for that run and not kept, at code 16 (trim4 low
       for 20 ns, trim3 high for 20 ns, trim0 high for 2 ns, 40 us apart):
       bias_ok stayed high, the rail fell by 0.13 to 0.16 V, the source
       output's current rose by up to 19 % and was back within 2 % 120 to
       230 ns after the glitch began, and its mean was 0.037 to 0.050 % low 2 us after, 0.001 to 0.019 % low
       35 us after, as the rail recharged. No stall.
     - None; the trim pins are static in use, and the error stays far
       inside 2 %.
     - No testbench; the single run above.
   * - X8
     - low
     - After vdd sags to 0.6 to 1.8 V with pd low, bias_ok is high on
       return while the recharging gate rail holds outputs several percent
       off.
     - Datasheet: raise pd once vdd is back in range.
     - No testbench.
