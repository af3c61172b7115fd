# fosgami

fosgami is a constant-gm bias hard macro for the analog domain of an IHP SG13G2 microcontroller. A degenerated beta multiplier with a 1:4 pair of sg13_hv NMOS units holds the transconductance of one unit at 100 uS. Its source resistor Rs is an rppd ladder that five static trim pins set over ±25 %, so a production tester trims each die to within 2 % at 27 C and 3.3 V. Cascoded mirrors copy the core current to four 5 uA sources and two 5 uA sinks, and a current comparator raises bias_ok once the outputs have settled. A second, low-power range for the consumers' low-power modes is selected by pin lp, which puts a second ladder in series with the first, so gm falls to 52 uS and every output to about 1.8 uA. The macro runs from one supply of 2.7 to 3.6 V over -40 to 105 C, and every device is thick-oxide (sg13_hv).

```
 vdd ──┬──────────────┬──────────────────┬───────────────┐
       │              │                  │               │
 pd ──►│ kick-start   │ core             │ outputs       │ ready detector
       │ fosgami_kick │ fosgami_core     │ fosgami_out   │ fosgami_ready
       │  inject ────►│  PMOS cascoded   │  4 x 5 uA src ├─► isrc0..3
       │  until core  │  mirror          │  2 x 5 uA snk ├─► isnk0..1
       │  current ◄───┤  M1 : M2 = 1 : 4 │               │
       │  flows       │  NMOS cascodes   │               │  copy of core I
       │              │  replica unit ───┼─► tg, td      │  vs own threshold,
       │              │  Rs ladder ◄─────┼── trim0..4    │  delay ──► bias_ok
 vss ──┴──────────────┴─ vbn vbnc vbp vbpc ──────────────┘
```

The reference manual of the macro, with its pins, operating conditions, electrical characteristics at every corner, trim procedure, wake-up sequence, layout and plots, is the datasheet, [doc/datasheet.rst](doc/datasheet.rst).

## Results

The figures below come from `bash .ci/run` on a clean clone of commit d3c3eea with an empty HOME. The run built the layout, the project's extraction and the model, passed the 385 tests and ran `signoff run` whole on both configurations, and both ended in SIGNOFF PASS: all 45 row items of `signoff/fosgami.toml` passed at every corner, and the five planted faults were caught. Every testbench of the macro simulated fosgami_core as the project's extraction of its drawn layout (capacitance only, parallel fingers merged), with fosgami_mode, fosgami_out and fosgami_ready as schematics, so the From column says "extracted core" for those rows. Note that signoff's own table marks them "met on the schematic" because three blocks stay schematic. Its notes and netlists show the core extracted, and signoff/pending says so. The datasheet's table of electrical characteristics (`doc/characteristics.rst`) is generated from the same run. Rows marked (project) are the project's own, in `signoff/fosgami.toml`. Every row whose name begins with lp_ runs its testbench with lp high. G_lp, the typical gm with lp high, is 52.0 uS, the tt figure at code 16 from the first complete run of the trim testbench with lp high (51.88 uS on the schematic), rounded to 0.5 uS.

| Row | Limit | tt | ss_cold | ff_hot | From |
|---|---|---|---|---|---|
| function_typical: output error at the bias_ok edge | at most 2 % | 0.05268 % |  |  | extracted core |
| function_corners: output error at the bias_ok edge | at most 2 % | 0.05268 % | 0.03159 % | 0.03804 % | extracted core |
| gm_trimmed: gm after trim at 27 C, 2.7 / 3.3 / 3.6 V | 98 to 102 uS | 99.87 to 100.1 uS | 100.2 to 100.4 uS | 99.8 to 100.1 uS | extracted core |
| gm_trimmed_mismatch: 30 samples at tt, each trimmed, three supplies | 98 to 102 uS | 99.11 to 100.8 uS |  |  | extracted core |
| gm_untrimmed: gm at code 16, 27 C (stretch, no limit) |  | 100 uS | 91.26 uS | 110.4 uS | extracted core |
| gm_temperature: gm error at -40 / 105 C with the 27 C code | ±8 % | -3.903 to 2.508 % | -3.832 to 2.783 % | -3.826 to 2.51 % | extracted core |
| gm_temperature_stretch | ±5 % | -3.903 to 2.508 % | -3.832 to 2.783 % | -3.826 to 2.51 % | extracted core |
| wake_time: pd falling to bias_ok high and outputs within 2 % | at most 10 us | 1.768 us | 2.341 us | 1.295 us | extracted core |
| wake_time_stretch | at most 3 us | 1.768 us | 2.341 us | 1.295 us | extracted core |
| startup: smallest output after a 1 us / 1 ms supply ramp | at least 2.5 uA | 5.041 to 5.042 uA | 3.881 to 3.882 uA | 6.88 to 6.881 uA | extracted core |
| pd_current: supply current in power-down | at most 100 nA |  |  | 2.659 nA | extracted core |
| supply_current: outputs loaded | at most 120 uA | 47.05 uA |  |  | extracted core |
| line_regulation: output change from 2.7 to 3.6 V | at most 2 %/V | 0.595 %/V | 0.592 %/V | 0.6184 %/V | extracted core |
| loop_gain: positive-feedback loop gain at DC | at most 0.8 | 0.5822 | 0.5841 | 0.5858 | extracted core |
| loop_peak: largest loop gain magnitude | at most 0.9 | 0.5822 | 0.5841 | 0.5858 | extracted core |
| model_agreement: model against transistors at the transistors' code, 27 C | at most 1 % | 0.03657 % | 0.1824 % | 0.1137 % | model and extracted core |
| core_area (stretch): drawn core, kick-start, both ladders and the gate rail | | 287.0 um x 117.5 um, 33,739 um² | | | layout |
| headroom (project): smallest Vds - Vdsat of mirror and cascode devices | at least 50 mV | 98.96 mV | 82.29 mV | 105.9 mV | extracted core |
| pd_toggle_error (project): output error at every bias_ok rise after pd pulses | at most 2 % | 0.05292 % | 0.03239 % | 0.04246 % | extracted core |
| pd_toggle_rises (project): bias_ok rises, one per release | exactly 4 | 4 | 4 | 4 | extracted core |
| wake_fast_cold (project): ff, res bcs, -40 C, 3.6 V, code 31 | at most 2 % |  |  | 0.09949 % | extracted core |
| wake_fast_cold_time (project) | at most 10 us |  |  | 1.736 us | extracted core |
| loop_running (project): supply current at the loop testbench's fixed point | at least 10 uA | 48.37 uA | 37.28 uA | 65.87 uA | extracted core |
| lp_function_corners (project): output error at the bias_ok edge, lp high | at most 2 % | 0.08512 % | 0.05873 % | 0.1195 % | extracted core |
| lp_wake_time (project): wake-up with lp high | at most 10 us | 1.861 us | 2.508 us | 1.344 us | extracted core |
| lp_wake_time_stretch (project) | at most 3 us | 1.861 us | 2.508 us | 1.344 us | extracted core |
| lp_gm_trimmed (project): gm with lp high at the code trimmed with lp low, 27 C, 2.7 / 3.3 / 3.6 V | G_lp ± 5 %, 49.4 to 54.6 uS | 52.23 to 52.38 uS | 52.36 to 52.5 uS | 52.23 to 52.4 uS | extracted core |
| lp_gm_trimmed_mismatch (project): 30 samples at tt, each trimmed, three supplies | 49.4 to 54.6 uS | 51.11 to 53.6 uS |  |  | extracted core |
| lp_gm_temperature (project): gm error from G_lp at -40 / 105 C with the 27 C code | ±8 % | -3.503 to 3.027 % | -3.456 to 3.181 % | -3.312 to 3.233 % | extracted core |
| lp_startup (project): smallest output after 1 us / 1 ms ramps, lp high | at least 0.5 uA | 1.819 to 1.821 uA | 1.381 to 1.382 uA | 2.476 to 2.478 uA | extracted core |
| lp_supply_current (project): outputs loaded, lp high | at most 20 uA | 17.32 uA |  |  | extracted core |
| lp_line_regulation (project) | at most 2 %/V | 0.7378 %/V | 0.7321 %/V | 0.7384 %/V | extracted core |
| lp_loop_gain (project) | at most 0.8 | 0.5526 | 0.5593 | 0.5521 | extracted core |
| lp_loop_peak (project) | at most 0.9 | 0.5526 | 0.5593 | 0.5521 | extracted core |
| lp_headroom (project) | at least 50 mV | 118.4 mV | 99.31 mV | 69.22 mV | extracted core |
| lp_pd_current (project): power-down, lp high | at most 100 nA |  |  | 2.672 nA | extracted core |
| range_change_rises (project): bias_ok rises after lp up, down and up | exactly 3 | 3 | 3 | 3 | extracted core |
| range_change_error (project): output error at each of those rises | at most 2 % | 0.08079 % | 0.06256 % | 0.1133 % | extracted core |
| range_change_fall (project): longest lp edge to bias_ok low | at most 100 ns | 1.63 ns | 2.03 ns | 1.58 ns | extracted core |
| range_change_time (project): longest lp edge to bias_ok high, outputs within 2 % | at most 10 us | 1.97 us | 2.64 us | 1.428 us | extracted core |
| glitch_time (project): longest pulse end to bias_ok high, outputs within 2 % | at most 10 us | 1.843 us | 2.433 us | 1.354 us | extracted core |
| lp_glitch_time (project): the same with lp high | at most 10 us | 1.944 us | 2.607 us | 1.41 us | extracted core |
| glitch_error (project): output error while bias_ok is high after each pulse | at most 2 % | 0.05304 % | 0.03458 % | 0.05037 % | extracted core |
| lp_glitch_error (project) | at most 2 % | 0.09905 % | 0.06132 % | 0.1757 % | extracted core |
| supply_ripple_100k (project): output ripple per volt of supply ripple, 100 kHz | at most 5 %/V | 0.5359 %/V | 0.5994 %/V | 0.4795 %/V | extracted core |
| lp_supply_ripple_100k (project) | at most 5 %/V | 1.994 %/V | 2.623 %/V | 1.25 %/V | extracted core |
| supply_ripple_1m (project): the same at 1 MHz | at most 30 %/V | 4.798 %/V | 5.218 %/V | 4.178 %/V | extracted core |
| lp_supply_ripple_1m (project) | at most 30 %/V | 11.49 %/V | 12.64 %/V | 9.987 %/V | extracted core |
| range_ratio (project): gm with lp high over gm with lp low, code 16, 27 C, 3.3 V | 0.494 to 0.546 | 0.5229 | 0.5236 | 0.5221 | extracted core |
| model_agreement_lp (project): model against transistors with lp high | at most 1 % | 0.524 % | 0.3777 % | 0.7513 % | model and extracted core |
| core_loop_gain (signoff/fosgami_core.toml): loop gain of the core alone | at most 0.8 | 0.5822 | 0.5841 | 0.5858 | extracted core |
| lub_margin (project, core): 20 um less the farthest N+ to a substrate tie | at least 0 um | 12.0 um | 12.0 um | 12.0 um | layout |
| wide_metal_margin (project, core): space beside wide metal less the rule | at least 0 um | 0.46 um | 0.46 um | 0.46 um | layout |

The drawn core has no DRC violation in the kit's KLayout deck and matches its schematic in LVS (243 devices, 17 ports). The planted faults were run on the extracted core. In the CI run of d3c3eea, diode_swap, both diode connections of the core swapped, was caught by loop_gain (1.706 to 1.717 at the three corners against 0.8), three_m2, a core with three M2 units instead of four, by model_agreement (19.70 to 19.97 %), ladder_b_reversed, ladder B's trim bits in reverse order, by range_ratio (0.587 to 0.588 against 0.494 to 0.546), rail_filter_shorted, the gate rail's precharge held on so that the rail follows vdd, by lp_supply_ripple_100k (27.1 to 47.0 %/V against 5 %/V), and m2_source_on_vss by LVS.

The CI run of d3c3eea took 1642 s on this machine's 8 cores, under the specification's 30 minutes: some 42 s to build the layout, the extraction and the model, then 1600 s for the macro's sign-off run (1410 s for the rows, 190 s for the four faults), with the tests (182 s) and the core's sign-off run (139 s) beside the macro's rows. The landing of commit 4a98ac0 had taken 2745 s on the CI machine and 2844 s here, so the two machines run at about the same speed. After that run the range_change testbench went back to a step limit of 20 ns from 50 ns, because 50 ns stopped at the pd release at one crossing (see below); one run at that crossing took 161 s at 20 ns, about what a run at 50 ns takes at ss_cold (173 s). A clean-clone CI run of commit 0f538b5, with that limit, took 1547 s (macro's run 1508 s: rows 1338 s, faults 169 s; tests 189 s and the core's run 147 s beside it), both configurations SIGNOFF PASS with every row item met and every fault caught. The clean-clone CI run of commit a9ae969, whose project extraction writes the wiring capacitors in one order, took 992 s on the 8 cores of this session's machine (macro's run 959 s: rows 796 s, faults 162 s; 386 tests in 120 s and the core's run 111 s beside it), both configurations SIGNOFF PASS with all 45 row items met and every fault caught; of the 154 row figures that both runs read, all agree with the table above within 0.03 % of themselves except the output errors read at a bias_ok edge, which moved by at most 0.004 percentage points (pd_toggle_error at ss_cold, 0.0324 to 0.0364 %). A clean-clone CI run of commit e9b0bf7, from a fresh build of the layout, took 1073 s, ended in SIGNOFF PASS on both configurations, and gave every row the same least and greatest value as the run of a9ae969 to four digits; the twelve figures compared in full (glitch_time, pd_toggle_error, range_change_error and lp_function_corners at each corner) were the same to every digit that signoff wrote. The two runs before it, on the same machine, had each stopped one testbench with 'timestep too small' on another order of the same extraction (design failure note "Project extraction of the core changed its order from one build to the next"). The 108 trim searches are most of the rows' time. A search pulses pd after the power-up and after every code change that closes a ladder switch, because of the gate rail, and the instrument gives each such pulse by its lasting effect, the rail precharged to vdd, instead of simulating the power-down and wake-up. It steps at most 100 ns, with each pin, supply and precharge change landed just past a breakpoint, drives the pins from its own sources, ramps a new supply at 27 C while the die runs, and runs first with looser tolerances. A whole set of 108 searches took 5,364 s of CPU against some 12,500 s before, 46 s on average at the trim's conditions, eight simulations sharing the machine. The line, supply and headroom testbenches step at most 200 ns, the startup testbench's short ramp paces its own steps, and the ripple testbench waits at most 240 us, each with the same figures to four digits or better (doc/failures/extracted-core-run-time.rst has the measurements and the attempts that were not kept).

Three records are kept outside CI on the extracted core, and two from the model. `make crossings` ran the wake, range change, startup, loop, headroom, glitch, ripple and trim testbenches at the five corner crossings in both ranges on commit a6809c1, with the range change testbench run again at all five on commit 47da96d, whose testbenches it names, and met all 169 binding figures it read (doc/crossings.rst). At 50 ns a step, the range change testbench had stopped with 'timestep too small' at the pd release at the crossing of slow devices with low passives (-40 C, 2.7 V), and it steps at most 20 ns since. The loop testbench gave figures at every crossing in both ranges, at most 0.589 (ss with low passives at -40 C) with lp low and 0.567 with lp high. The smallest headroom with lp high was 70.2 mV (ff at 2.7 V and 105 C), the longest return after a pulse 2.03 us with lp high (ff with high passives at 105 C), and the worst supply ripple 2.54 %/V at 100 kHz and 15.1 %/V at 1 MHz, both with lp high at ss with low passives and -40 C. `make montecarlo` trimmed and woke 300 mismatch samples at tt on commit d3c3eea (doc/montecarlo.rst, 3950 s on eight simulations at once, with the crossings run beside it for its last 36 minutes). All 300 trimmed, to 99.23 to 100.76 uS, and their gm with lp high at the trimmed code lay within 50.28 to 54.07 uS, inside G_lp ± 5 %. All 300 woke in 1.63 to 1.94 us with at most 0.057 % error. 8 of the 301 trim searches stopped with 'timestep too small' in their first attempt, with the looser tolerances, and ran through when run again with the testbenches' tolerances. The trim testbench no longer has the on-die pin drivers, which took mismatch draws ahead of the macro's, so each seed draws another die than in the record of commit fbcb6ab, where 296 samples had trimmed to 99.23 to 100.81 uS. `make model-temperature` on commit 2f0475d read the model's gm from -40 to 105 C in 5 C steps at each corner in both ranges, within 0.48 % of the transistors at -40, 27 and 105 C with lp low, and within 0.75 % at 27 and 105 C but 0.9 to 1.4 % low at -40 C with lp high (doc/model_temperature.rst). `make model-yield` was last run on commit 7be6a72, before the gate rail and the balance capacitor, and holds the normal range only (doc/model_yield.rst): it trimmed 1000 virtual dice drawn from the model's fitted spread to 99.19 to 100.80 uS, with a gm error of +0.48 to +3.75 % at -40 C and -5.39 to -1.76 % at 105 C.

The code sweep (`make codes`, gm at 27 C and 3.3 V with each corner's process and resistor models) gives a largest step of 2.04 % (tt), 2.04 % (ss) and 2.05 % (ff), each from code 0 to code 1, where Rs is smallest. The step from code 15 to 16 is 1.49 % at all three, no larger than its neighbours. The code law gm = G·(Rs(16)/Rs(k))^p fits every code within 0.11 % with p from 0.929 to 0.933. These figures come from the schematic, on an earlier commit, and were not run again. The plots below come from the run of `doc/plots.py` on commit df086cc, with fosgami_core as the project's extraction of its drawn layout and the other blocks as schematics. The datasheet holds them with the compliance, supply-step, temperature, low-power and supply-rejection plots and the figures that the run printed.

![Wake-up at tt](doc/wake_tt.png)

![gm against trim code](doc/gm_codes.png)

## Setting up and running

The project needs ngspice 45, Magic, netgen, KLayout, OpenVAF, the IHP SG13G2 kit under `PDK_ROOT` (default `/opt/pdk`), python3 with venv, GNU make and `signoff`, the project's sign-off command. Only a `signoff run` whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

The main job builds the layout and the model, then simulates the whole macro at the typical corner, one testbench after another, in both ranges, and prints every figure. It leaves out the rows over mismatch samples, which are thirty trim searches of their own. On a fresh clone of commit 2b02640 with an empty HOME it took 980 s on this machine's 8 cores (the Python environment, the layout, the extraction and the model included), with one other ngspice run beside it for about four minutes, on the trim instrument before the changes of commit 889b7bc, which were not timed in this job:

```
make typical
```

The tests of the trim procedure:

```
make test
```

Both set up the Python environment in `build/venv` first. `bash .ci/run` is what CI runs: `make layout`, the tests, then `signoff run` whole on every configuration in `signoff/`, then the open items.

`make model` compiles the Verilog-A model `model/fosgami.va` with OpenVAF into `build/model/fosgami.osdi`, which the model testbench and the tests load. `make model-temperature` fits the model at tt, ss_cold and ff_hot, reads its gm from -40 to 105 C in 5 C steps at the transistors' code, trims the transistors on the extracted core at -40 and 105 C, and writes the generated records `doc/model_temperature.csv` and `doc/model_temperature.rst`.

`make model-yield` draws 1000 virtual dice from the model's spread under the kit's mismatch models at tt, trims each as the tester does and reads its gm at -40 and 105 C with the 27 C code. The spread comes from block runs at 30 mismatch seeds, with five units of their own and the ladder at every code, each fitted with the model testbench's fit. It writes the generated record `doc/model_yield.rst` with the fitted spread, a summary against the limits, the code histogram and a comparison with the mismatch record, and keeps each die's figures in `build/model_yield/dice.csv`. It runs two simulations at once.

`make characteristics ORIGIN='...'` writes `doc/characteristics.rst`, the datasheet's table of every row at every corner, from the values that the last `signoff run` of both configurations left under `build/signoff`. ORIGIN names that run in the table.

`make codes` reads gm at all 32 trim codes at each corner and prints the largest step between neighbouring codes.

`make plots` writes the datasheet's plots in `doc/`. It first runs `signoff sim` on the wake testbench at tt to get the netlists (the core extracted from `build/layout`, the other blocks as schematics), then `doc/plots.py`, which trims each corner once and reads gm over code and temperature in both ranges, simulates the wake-up in both ranges, a range change, the output compliance, a supply step and the supply rejection from 10 kHz to 10 MHz in both ranges, and prints every figure it plotted with the commit it ran on. It needs the behavioural model's table `doc/model_temperature.csv` (MODEL sets another) and runs PLOT_JOBS simulations at once (2 by default). With four at once it took 496 s on commit df086cc, beside the mismatch record.

`make layout` builds the core's GDS from its Magic script and then the project's own extraction of it, `build/layout/fosgami_core_extracted.spice`: Magic extracts the GDS with capacitance only, and `layout/merge_fingers.py` merges the fingers that lie exactly in parallel (the same four nets, model, L and finger width) into one device each, which halves the time of every testbench, and writes the wiring capacitors in a fixed order, so that the same layout always gives the same netlist (Core layout document, section Extraction). Every testbench of `signoff/fosgami.toml` simulates that netlist. The drawn core is signed off alone, with DRC, LVS and the core's loop gain on signoff's own extraction:

```
make layout
signoff run signoff/fosgami_core.toml
```

`make layout-plot` redraws `doc/layout.png` from the built GDS.

`make crossings` runs the wake, range change, startup, loop, headroom, glitch, ripple and trim testbenches once at each of five corner crossings, in both ranges, (ss at 105 C, ff at -40 C, ff at 2.7 V and 105 C, and slow or fast devices against the opposite passives), from a configuration that it writes under `build/crossings`, and writes the generated record `doc/crossings.rst` with every figure against its limit.

`make montecarlo` trims and wakes 300 mismatch samples at tt through `signoff sim` (seeds 10001 to 10300, outside CI's 1 to 30) and writes the generated record `doc/montecarlo.rst` with every sample's code, gm before and after trim, wake-up time and output error, the failures with their cause, and a summary against the specification's limits, with each sample's gm with lp high at its trimmed code against G_lp ± 5 %. SAMPLES, JOBS and DRAW set the sample count, the parallel simulations (8 by default) and signoff's `--seed`, which gives sample n the seed DRAW·10000 + n.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd | supply | 2.7 to 3.6 V | analog supply |
| vss | ground | 0 V | analog ground and substrate |
| pd | input | VDD CMOS | power-down, active high; every branch is cut while it is high |
| trim0 .. trim4 | input | VDD CMOS | static binary trim code, trim4 the most significant bit; code 16 is nominal |
| lp | input | VDD CMOS | low-power range while high (gm 52.0 uS, outputs about 1.8 uA); every edge restarts the macro |
| bias_ok | output | VDD CMOS | high once the output currents are settled, valid while vdd has stayed within 2.7 to 3.6 V since pd was last released; low at once when pd rises |
| isrc0 .. isrc3 | output | analog | 5 uA sourced from vdd, compliance up to vdd - 0.7 V |
| isnk0 .. isnk1 | output | analog | 5 uA sunk to vss, compliance down to 0.5 V |
| tg | test | analog | gate of the replica unit, joined to vbn through 100 kΩ of rppd; left open in use |
| td | test | analog | drain of the replica unit; left open in use |

The pins are VDD-level CMOS inputs, so the integrator level-shifts them from the 1.2 V core.

## Design

**Core (fosgami_core).** M1 is one NMOS unit (W = 13.5 um in two fingers, L = 2 um), diode-connected through its NMOS cascode. M2 is four such units, each its own instance, with Rs from their joined source to vss. The PMOS diode sits on the M2 side, which closes the loop with a positive-feedback gain of (gm2/gm1)/(1 + gm2·Rs), below 1. NMOS cascodes hold the drains of M1 and M2 at one voltage, so the supply does not reach the core current through M2's channel-length modulation. The PMOS mirrors are wide-swing cascodes whose gate bias comes from 2.5 uA branches into long diodes, sized for at least 50 mV of Vds - Vdsat on every mirror device. A 2 pF MIM capacitor on vbp makes the gate pole dominant over the zero of Rs with the ladder's switch capacitance. A 125 fF MIM capacitor from p1, the M1 branch between its mirror and its cascode, to vss balances the capacitance that vbp has to vss, so the displacement current that supply ripple drives through the M2 diode is drawn from the M1 branch too and does not circulate in the loop. While pd is high, clamps pull vbp and vbpc to vdd and vbn and vbnc to vss. The replica unit equals M1 and shares its gate through the isolation resistor. The gate of the M1 branch mirror is a pin of its own (vbpm) that the top level joins to vbp, so a testbench can open the loop there.

**Kick-start (fosgami_kick).** Two long PMOS devices inject current into vbn and vbnc while a sense node is low. A small copy of the core current charges that node, which turns the injectors fully off once the core runs, and pd discharges it so the kick fires again on every release. The node is a port of the core, because the ready detector also discharges it whenever its comparator reads no core current, so the kick re-arms after a core that stopped for any reason.

**Trim ladder (fosgami_ladder).** Rs is 77 equal rppd units in series. Code k gives Rs(k) = Rmin + k·Rlsb with Rmax/Rmin = 1.25/0.75. Each binary segment of 1, 2, 4, 8 and 16 units is shorted by an NMOS switch that a set bit opens, and carries an always-on switch of the same size in series. Every bit therefore adds exactly one on-resistance, whatever its state, and the step from code 15 to 16 is no larger than the others. The switches' gates, their bit inverters and the core's lp inverter are supplied from a gate rail, a copy of vdd filtered by a triode PMOS (0.3/96 um) and 6.6 pF of MIM with a time constant of 34 to 37 us, so supply ripple does not reach the ladder nodes through the gate capacitance. While sense is low (power-down, a supply ramp, a stalled core) a PMOS across the filter holds the rail at vdd, so the ladder is whole when the core starts. A code change that closes switches draws the rail down by up to 0.6 V (code 31 to 0), so the trim procedure pulses pd after such a change. The ladder netlist is written by `cells/ladder.py`.

**Outputs (fosgami_out).** Four PMOS sources mirror vbp with cascodes on vbpc, and two NMOS sinks mirror vbn with cascodes on vbnc, each at half the unit current.

**Low-power range and mode block (fosgami_mode).** With lp high a second ladder, ladder B, with the same units, segments and switches and the same trim bits, is placed in series with ladder A, so Rs is about doubled. The core current falls to about 0.37 of its normal value and the unit's gm to about 52 uS, since the units then sit in moderate inversion. While lp is low, one NMOS switch of the ladder switches' size shorts ladder B. Each cascode bias diode gets a series section that is shorted while lp is low, so the mirrors and cascodes keep their headroom at the lower current. pd and lp enter the mode block. pd high, or an edge of lp found by an XOR of lp with a copy delayed by 150 kΩ of rppd and 1 pF of MIM, sets a latch, and the latch drives the internal power-down pdi. A second timer of 150 kΩ and 1 pF resets the latch once pd is low again, so every pd rising edge and every lp edge gives an internal power-down of 77 to 150 ns (schematic, over the corners and crossings), whatever the width of the pulse at the pin, and a runt either sets the latch fully or leaves pdi low. lpi follows lp through about 3 ns of RC. pdi drives the core's clamps, the kick-start, the outputs and the ready detector, so a range change, like any pd pulse, runs the wake-up sequence again. The block draws no static current in any state of pd and lp.

**Ready detector (fosgami_ready).** A cascoded PMOS copy of the core current (2.5 uA at tt) is compared with a threshold of about 0.6 uA from a small weak-inversion beta multiplier of its own, so a core that carries no current reads as not ready. The threshold is a quarter of the typical copy and tracks it over temperature. A Schmitt trigger follows, then a delay in which a copy of the threshold loop's own current (about 0.3 uA at tt) charges a 0.2 pF MIM capacitor, a second Schmitt trigger and a NOR with pd that drives bias_ok. The delay current follows neither the trim code nor the core current, and the delay outlasts the outputs' settling in both ranges, so every output is within 2 % when the flag rises; the datasheet's section Wake-up sequence gives the recorded times. pd forces bias_ok low at once, discharges the delay capacitor, clamps the comparison node and cuts the threshold loop. A minimum NMOS switch driven by the first Schmitt trigger pulls the kick-start's sense node low while the comparator reads no core current and is off whenever the core runs. With lp high the threshold sink is switched to half a unit of the threshold loop, about 0.16 uA at tt, because the copy of the core current then falls to 0.6 to 0.9 uA. The delay is the same in both ranges.

## Trim procedure

The tester powers the die at 27 C and 3.3 V with pd low and holds td at 1.0 V. The ladders' switch gates sit on the filtered gate rail, which a code change that takes a trim bit from 1 to 0 draws down, and which the power-up leaves below vdd, because its precharge ends when sense rises during the ramp. After the power-up and after every such code change the tester raises pd for 0.3 us, releases it and reads once the macro has woken. A code change that only sets bits, a second reading of the same code, or a reading that follows an lp edge (whose internal power-down precharges the rail too) needs no pulse. At each code it reads tg with the force-measure unit at zero current (this is vbn at that code), then forces tg to vbn ± 5 mV and takes gm from the two td currents and the read-back tg voltages. vbn is read afresh at every code. A binary search over the five bits picks k, then k - 1, k twice and k + 1 are read and the code whose gm is nearest 100 uS is kept. The procedure stops with an error that names the reading when a reading is not finite, a current is not positive, a step does not raise the current, gm lies outside 50 to 200 uS, vbn does not move between codes, the readings are not monotonic, the two readings of k differ by more than 0.3 %, a reading departs by more than 0.5 % from the fitted law gm = G·(Rs(16)/Rs(k))^p, a vbn read draws more than 1 nA, or the kept gm lies more than 1 % from 100 uS.

The procedure is `fosgami/trim.py` and talks to an instrument object. The trim testbench (`python -m fosgami.trim_bench`) gives it an instrument that runs one ngspice session through libngspice on the whole macro, with the testbenches' loads, which also keeps a mismatch sample's draws. Its own sources drive pd, lp and the trim pins through 1 ohm with 1 ns edges, as a tester's pin electronics do, instead of the on-die pin drivers of the testbenches. Like a tester, it powers the die up from zero once, in 0.5 us, and then holds one transient running. Each new code is altered into that transient, at most 100 ns a step, just past a pair of breakpoints, so the step that meets the change is some 0.1 ns. Where the rule above asks for a pd pulse, the instrument gives the pulse by its lasting effect: it puts 1 kohm from vdd on the core's gate rail for 0.3 us, which leaves the rail where a pulse and the wake-up after it leave it, while the core runs on, because simulating the power-down and wake-up cost some 1,000 time points a pulse (doc/failures/extracted-core-run-time.rst). The glitch, wake and pd_toggle testbenches hold the wake-up. The power-ups and the lp edges are simulated whole, and so are the pulses of the behavioural model, which has no gate rail. The macro settles from the state that the last code left, in steps of 1 us until tg moves by less than 2 uV in a step, with the replica running and bias_ok high. tg is forced in the same transient. No operating point is solved at a new code. The instrument trims at 27 C and 3.3 V whatever the corner, then reads gm at the run's temperature and supply in the same session. A new temperature takes a second start from zero. A new supply at 27 C is ramped in 2 us while the die runs, the run's four readings (lp low first) are taken between the search and the trim's reading with lp high, and the supply is ramped back to 3.3 V for that reading, so such a run has one lp edge. After the trim the procedure drives lp high, reads gm once at the kept code and drives lp low again with the next reading or at the end. At the trim's own conditions the testbench takes gm at the kept code and at code 16, and gm with lp high at the kept code, from the trim's readings, and reads only gm with lp high at code 16 again. At another temperature it powers the die up with lp high, as the trim leaves it, and reads gm at the kept code and at code 16 with lp high and then with lp low, in each range first the code from which the other only sets bits, so that one lp edge serves the four readings. A search runs first with abstol and chgtol ten times the testbenches'. One whose transient stops with 'timestep too small', which ngspice's smallest step of 1e-11 of the step limit lets happen, is run again from the start in the same session with the testbenches' tolerances and then at a 20 ns step limit, and the trim report names each stop. A reading outside G_lp ± 5 % (G_lp = 52.0 uS) stops it with an error that names the reading, while the trim testbench still prints the figure, so the row fails on its limit. The tests give the procedure recorded readings from `tests/cases/`, and give the instrument a stand-in simulator.

## Testbenches

| Testbench | What it does | Rows |
|---|---|---|
| wake | whole macro with loads, pd falls; prints the threshold crossing, the time to 2 %, the bias_ok edge and the error at that edge | function_typical, function_corners, wake_time, wake_fast_cold, lp_function_corners, lp_wake_time |
| startup | supply ramps of 1 us and 1 ms with pd low | startup, lp_startup |
| pd | transient with pd high | pd_current, lp_pd_current |
| supply | transient, outputs loaded | supply_current, lp_supply_current |
| line | supply stepped from the corner's value to 2.7 V and then 3.6 V, outputs loaded; pd is pulsed after each step, which precharges the gate rail, so every reading is the settled value | line_regulation, lp_line_regulation |
| loop | loop opened at vbpm and driven: a DC sweep from the idle end finds the fixed point and the DC slope there, then the frequency response at that point; the ready detector is held in power-down, where its gates still load vbp and vbpc, the mode block is left out (the pin drivers feed pd and lp to the blocks as it passes them while running) and sense is held high, as the sense copy holds it at the running fixed point | loop_gain, loop_peak, loop_running, lp_loop_gain, lp_loop_peak |
| headroom | Vds - Vdsat of every mirror and cascode device after a transient, the core's read from shadow copies on its labelled nets | headroom, lp_headroom |
| pd_toggle | pd pulses of 20 ns, 200 ns and 5 us while running | pd_toggle_error, pd_toggle_rises |
| range_change | lp toggled up, down and up while running, 20 us apart; prints the bias_ok rises, the error at each rise, the longest time from an edge to bias_ok low and to bias_ok high with every output within 2 % of its new value | range_change_rises, range_change_error, range_change_fall, range_change_time |
| glitch | after the wake-up, pd pulses of 0.5, 1, 2, 5 and 20 ns at the pd driver's input, then lp pulses of the same widths, 12 us apart, in either range; each pulse is judged from its start to the next pulse against each output's mean from 1 us to 0.1 us before it; time_us is the longest time from the end of a pulse to the later of the last bias_ok rise and the last instant any output is outside 2 %, error_pct the largest output error while bias_ok is high after the pulse; a window that ends with bias_ok low or an output outside 2 % gives no figure | glitch_time, lp_glitch_time, glitch_error, lp_glitch_error |
| ripple | after the wake-up, a 50 mV sine on vdd alone (the drivers' and the sinks' supplies stay quiet) at {freq}, 40 periods to settle and 4 read; the worst output's peak-to-peak ripple over its mean, per volt of peak-to-peak supply ripple | supply_ripple_100k, supply_ripple_1m, lp_supply_ripple_100k, lp_supply_ripple_1m |
| gm | the replica's gm at code 16 read as the tester reads it (tg at zero current, then forced 5 mV either side, td at 1.0 V), with lp low and then, after an lp edge, with lp high; prints their ratio | range_ratio |
| trim | the trim procedure on the whole macro, then gm at the run's conditions in both ranges | gm_trimmed, gm_trimmed_mismatch, gm_untrimmed, gm_temperature, lp_gm_trimmed, lp_gm_trimmed_mismatch, lp_gm_temperature |
| model | block runs of the unit, the cascode bias and both ladders, the model's fit, the transistors' trim and the model read at the same code in both ranges, and both wake-ups | model_agreement, model_agreement_lp |

Each source drives a diode-connected sg13_hv NMOS unit with 1 pF of MIM, each sink a diode-connected sg13_hv PMOS on a separate supply with 1 pF, and bias_ok a next-stage inverter. pd and the trim pins are driven by sg13_hv inverters on their own supply, so the current into vdd is the macro's own. Loads and drivers are in `benches/harness.spice`. Every testbench that begins in power-down (wake, pd, supply, line, headroom, pd_toggle, range_change, glitch, ripple, gm) powers the macro up as a die is powered, with every supply and pd rising from 0 V in 1 us, and releases pd at 2 us. Its first operating point then has every node at zero.

`benches/headroom.sp` is written by `benches/headroom_gen.py`. The extracted core keeps only its ports and labelled nets (p1, p2, n1, n2, src, pdb) by name, so the testbench reads each core device from a shadow copy of the same size whose terminals follow those nets through unity VCVS and draw nothing from the macro. The generator stops on a core device with a net that is neither a port nor labelled. The devices of fosgami_out and fosgami_ready are read by instance. Every MOS of the macro's cells is either read or listed as left out with its reason (switches and logic, diodes, the kick-start, the comparator, the whole mode block and the ladders' switches), and the generator stops on a device that is neither and on a listed name that no cell holds.

## Open items

`signoff/pending` lists every row and part that is not met or not built yet, and CI prints it. It holds one row, signoff_table_extracted, a finding about signoff's table that is described there. Every row of both ranges is met, the rows of short pulses and supply ripple included. The mode block, the outputs, the ready detector and the top cell are not drawn yet, so the findings W2, W3 and X6 of the design review stay open until they are. The design review with its findings and their covering tests is `doc/design_review.rst`, the core layout is described in `doc/layout.rst`, the model in `doc/model.rst`, and each design failure met so far has a note in `doc/failures/`.

## Files

| Folder | Contents |
|---|---|
| cells | one subcircuit a file, `fosgami.spice` at the top |
| benches | testbench decks and the shared harness |
| fosgami | the trim procedure, its ngspice instrument, the code sweep, the crossings, the mismatch record, the model's fit, testbench, temperature record and trim-yield record, the plots' gm sessions and measures, and the datasheet's table of characteristics |
| model | the Verilog-A model of the macro (doc/model.rst) |
| layout | the Magic script that draws the core, the EXTBlock patch for its GDS, the project's extraction of the core with its parallel fingers merged, and the margin report |
| signoff | the sign-off configurations, the locked limits and the pending list |
| tests | pytest suite, recorded readings in `tests/cases`, planted faults in `tests/faults` |
| doc | datasheet with its plots, design review, core layout with its picture, the model, crossings, mismatch, model temperature and trim-yield records, and design failure notes |
