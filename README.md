# giefoldmixer

giefoldmixer is a 2.44 GHz downconversion mixer macro in IHP SG13G2 for a duty-cycled receiver. It uses the 1.2 V MOS devices only and runs from 1.08 V to 1.32 V over -40 C to 85 C. It takes a differential RF input from a 100 ohm source and delivers a differential IF into 2 kohm in parallel with 0.5 pF. It wakes from a power-down of at most 2 uA to full conversion gain within 150 ns.

The RF current is folded through a resonant transformer. A cascoded pseudo-differential common-source transconductor drives the centre-tapped primary, whose drain capacitance (mostly a MIM capacitor on each drain) resonates at 2.44 GHz. The secondary couples the RF current into a common-gate buffer whose centre tap returns through an NMOS sink. The buffer feeds an NMOS commutating quad with PMOS current-source loads, and a common-mode feedback loop holds the IF at 0.6 V. The transconductor and the switching stack each have their own DC path, so each gets the whole supply. The last LO inverters run from a regulated rail at 7/4 of the 0.6 V reference, a little under VDD, so the quad switches stay saturated against the IF and the gain follows the transconductor's gm, which the monitor reads.

```
 RFP,RFN --|Cc|--> gm_stage --> transformer --> cg_buffer --> quad --> IFP,IFN
                  (CS+cascode,  primary CT=VDD  secondary CT   ^  ^      ^
                   MIM on drain)                = sink drain   |  |   if_load <-- cmfb <-- 0.6 V
 LOP,LON --|Cc|--> lo_buffer (run, hold A, hold B) ------------+  |
                   drivers on lo_supply (rail under VDD)           |
 bias (constant-gm, start-up, fast start, 0.6 V ref) --> every block
 monitor (gm_stage replica --> rppd --> MON)                      |
 EN --> always-on enable cells <-- ctrl (test word, VDDT) <-- TCK, TDI, TLE, TRSTN
```

The datasheet, [doc/datasheet.md](doc/datasheet.md), gives the pins, the test word, the results at every corner, the current budget, the curves, the noise estimate, the transformer's sizing and the layout with its area.

## Blocks

Each block is one SPICE subcircuit in `cells/`, with the reason for each size beside the device.

| block | file | content |
|---|---|---|
| mixer_core | cells/mixer_core.spice | the drawn core: gm_stage, cg_buffer, quad and if_load, drawn by `layout/mixer_core.py` |
| gm_stage | cells/gm_stage.spice | common-source pair (48 um, moderate inversion) with cascodes, 0.35 pF MIM on each drain, coupling capacitors, rppd gate feeds with fast-start bypass |
| transformer | cells/transformer.spice | lumped 1:1 model, k = 0.7, Q = 8, every half winding coupled to the other three, written by `scripts/transformer.tcl` for 0.41 pF a drain into 245 ohm |
| cg_buffer | cells/cg_buffer.spice | common-gate pair (40 um), gate replica, 1.2 mA sink (320 um) at the secondary centre tap |
| stack_bias | cells/stack_bias.spice | replica of the quad source, whose current sets the buffer gate so that buffer and sink stay saturated at the LO peak |
| quad | cells/quad.spice | four 48 um NMOS switches, drawn symmetric with crossed LO routing |
| if_load | cells/if_load.spice | PMOS current sources and 1 pF IF filter capacitors |
| cmfb | cells/cmfb.spice | rppd sense pair, error pair with tails copied from the sink, load mirror diode |
| lo_buffer | cells/lo_buffer.spice | one lo_phase subcircuit a phase (split-gate first stage, AC-coupled second stage, tapered chain whose last inverters run from the rail, hold level), the first-stage reference and the cross-coupled pair that holds the phases in antiphase, run and hold modes |
| lo_supply | cells/lo_supply.spice | rail of the last LO inverters: NMOS-input error amplifier, 300 um PMOS pass device, Miller compensation with a zero resistor, 21 kohm divider that sets the rail to 7/4 of vref and is the 50 uA standing shunt, 3 pF MIM, parking and footers for power-down |
| bias | cells/bias.spice | constant-gm core with start-up, replica loop that holds the transconductor's gm at a mirror ratio over the string resistance, threshold-referenced string, target, sink, buffer and LO supply currents, common-mode reference, fast-start pulse |
| monitor | cells/monitor.spice | 1:4 replica of one transconductor half, mirrored into an rppd at MON |
| giefoldmixer | cells/giefoldmixer.spice | top netlist: blocks, TRSTN header, always-on enable cells, test-pin pull-downs |
| ctrl | rtl/ctrl.sv | test word (SystemVerilog), with SPICE views `rtl/ctrl_cosim.spice` (d_cosim under Icarus), `rtl/ctrl_idle.spice` and the synthesised `build/ctrl_gates.spice` |

## Results

The figures come from the clean-clone `.ci/run` of commit 64f4272 on 2026-12-24 (`signoff run` on both configurations). The core configuration ended SIGNOFF PASS, and the models configuration SIGNOFF OPEN, because the project row rail_droop misses and stands in `signoff/pending`. The models configuration simulates the extracted core within the transistor circuit, so its whole-circuit figures are marked extracted here, although its report labels them schematic. The datasheet gives the same tables with their notes, and this table is kept in step with it. The core's area is 20,663 um² (94.9 um by 217.6 um).

| row | limit | source | tt | ss_cold | ss_hot | ff_hot | met |
|---|---|---|---|---|---|---|---|
| gain, conversion gain at 25 MHz IF, core configuration | at least 8 dB | extracted | 12.17 | 11.53 | 10.71 | 12.64 | yes |
| gain, conversion gain at 25 MHz IF, models configuration | at least 8 dB | extracted | 12.17 | 11.53 | 10.71 | 12.64 | yes |
| function, gain after wake-up | at least 8 dB | extracted | 12.17 | 11.53 | 10.71 | 12.64 | yes |
| wakeup, EN to within 1 dB of final | at most 150 ns | extracted | 23.5 | 38.0 | 33.2 | 34.8 | yes |
| powerdown, ff at 1.32 V, 85 C, LO static | at most 2 uA | extracted |  |  |  | 0.90 | yes |
| power, LO buffers included | at most 12.5 mW | extracted | 7.34 |  |  |  | yes |
| iip3, referred to 100 ohm | at least -12 dBm | model | -2.73 | -0.13 | -1.79 | -4.04 | yes |
| model_gain, model less transistor gain | at most 0.5 dB | model, extracted | 0.080 | 0.075 | 0.097 | 0.053 | yes |
| monitor, magnitude of predicted less transistor gain | at most 1.5 dB | extracted | 0.41 | 0.48 | 0.15 | 0.05 | yes |
| monitor_mismatch, 10 samples at tt | at most 1.5 dB | extracted | 0.82 (worst) |  |  |  | yes |
| cmfb_stability, phase margin | at least 45 deg | schematic | 51.9 | 55.6 | 58.0 | 50.5 | yes |
| bias_startup | at most 150 ns | schematic | 10.4 | 11.8 | 16.9 | 10.1 | yes |
| logic_bench, failed checks | 0 | logic | 0 | | | | yes |
| logic_reset, unknown outputs | 0 | logic | 0 | | | | yes |
| flow_route, route violations | 0 | logic | 0 | | | | yes |
| flow_slack_slow, worst slack | at least 0 ns | logic | 0.936 | | | | yes |
| flow_slack_fast, worst slack | at least 0 ns | logic | 0.101 | | | | yes |
| nf_dsb, DSB noise figure (stretch, estimate) | at most 14 dB | extracted | 13.06 | 13.07 | 14.19 | 13.13 | no (stretch) |
| gain_stretch (stretch) | at least 10 dB | extracted | 12.17 |  |  |  | yes |

The model's IIP3 was compared with the transistor circuit at tt only. At tt, ss_cold and ss_hot the circuit's two-tone IIP3 is lower than the model's, and at ff_hot higher, so the corner figures are the model's and not the circuit's. The transistor two-tone run at tt (`make two-tone`, doc/two_tone.md, commit 71f388b) gives -4.05 dBm against the model's -3.18 dBm.

The project's own rows, from the same run, all met except rail_droop (listed):

| row | limit | source | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| if_cm, running IF common mode less 0.6 V | within 30 mV | extracted | -8.7 | -8.6 | 8.5 | 10.4 |
| gm_hold, transconductor gm a side | at least 8.03 mS | schematic | 9.19 | 8.33 | 8.23 | 10.35 |
| stack_headroom, sink and buffer at the LO peak | at least 0 mV | schematic | 18.1 | 44.8 | 19.0 | 11.3 |
| bias_loop_stability, worst bias loop | at least 45 deg | schematic | 59.3 | 61.7 | 67.2 | 58.3 |
| lo_loop_stability, LO buffer self-bias loops | at least 45 deg | schematic | 79.2 | 79.6 | 79.6 | 80.7 |
| lo_divide, LO buffer edges against LO periods at 0.15 V peak | at most 0.02 | schematic | 0.004 | 0.004 | 0.004 | 0.004 |
| lo_antiphase, both phases on one side of mid-rail at 0.15 V peak | at most 10 deg | schematic | 3.6 | 4.7 | 7.5 | 8.4 |
| lo_rest, mid-rail crossings and samples with both phases on one side, no LO | 0 | schematic | 0 | 0 | 0 | 0 |
| rail_window_low, lowest settled rail, no LO, running and held | at least 1.0 V | schematic | 1.035 | 1.063 | 1.054 | 1.034 |
| rail_window_high, highest settled rail | at most 1.15 V | schematic | 1.050 | 1.079 | 1.078 | 1.059 |
| rail_settle_lo, rail within 5 mV after the LO starts | at most 50 ns | schematic | 20.5 | 29.9 | 36.5 | 17.6 |
| rail_settle_release, rail within 5 mV after a hold release | at most 50 ns | schematic | 20.9 | 8.6 | 15.2 | 18.9 |
| rail_droop, rail's fall when the LO starts (missed, listed) | at most 10 mV | schematic | 158 | 52 | 75 | 180 |
| rail_stability, rail loop with the LO held and running | at least 45 deg | schematic | 60.7, 92.9 | 180 (dropout) | 180 (dropout) | 62.5, 89.9 |
| top_op_state, top-level operating point with the quad held | 0 | schematic | 0 | 0 | 0 | 0 |
| lo_states, test-word states of the LO chain not as asked | 0 | schematic | 0 | 0 | 0 | 0 |
| power_ff_hot, active power at ff_hot | at most 12.5 mW | extracted |  |  |  | 9.76 |
| powerup_word, test-word errors after TRSTN | 0 | schematic | 0 |  |  | 0 |
| im3_slope, slope of the model's IM3 products | 2.7 to 3.3 dB/dB | model | 3.00 | 3.00 | 3.00 | 3.00 |

The LO buffer's own rows (lo_divide, lo_antiphase, lo_rest, lo_loop_stability) come from its block bench, in which each buffer runs from its own bias and lo_supply into the load of the quad's gates. The rail rows come from lo_rail, a block bench of bias, lo_supply and lo_buffer that starts the LO 80 ns after the enable, holds it and releases it, and rail_stability from rail_loop, which opens the rail's loop at the amplifier's feedback input with the LO held and with the drivers' average current as a resistor. At ss_cold and ss_hot the rail sits in dropout, its loop gain stays below 0 dB (-21 and -16 dB held), and the bench reports a loop that cannot ring as 180 deg. In the monitor's runs of the same CI run the LO phases at the quad gates are 8.9, 1.1, 0.9 and 15.3 deg from antiphase at tt, ss_cold, ss_hot and ff_hot, read against the middle of the rail, which no row judges (listed). The 30-sample monitor run (`make monitor-samples`, doc/monitor_samples.md, commit f247928, before the regulated rail) gives a worst monitor error of 1.06 dB and a gain spread of 0.52 dB at one sigma, and the running IF common mode spreads with a sigma of 15.1 mV and reaches -51.2 mV (listed). The crossing runs (`make crossings`, doc/crossings.md, commit 8770c2f, the circuit of this run) miss lo_antiphase at two fast crossings, the rail's window at four, the running IF common mode at three and rail_droop at every crossing (all listed), and the gain at ff, 1.32 V, 85 C with high-end passives is 10.80 dB. At ss, -40 C the gain reads 11.53, 11.61 and 11.82 dB at 1.08, 1.2 and 1.32 V (`make supply-cold`, doc/supply_cold.md, commit 8770c2f, schematic).

The clean-clone `.ci/run` of commit 64f4272 took 23 min 25 s of wall time and 163 CPU-minutes (162.5 user, 0.9 system) on 8 cores with an empty HOME and exited 0. A second clean-clone run, of commit 6d5c386, which changed only documents and comments, gave the same figures to the last digit in 26 min 34 s and 173 CPU-minutes and exited 0. The models run's rows took 1072 s and its faults 316 s, and the core configuration's gain rows 214 s. The benches added with the regulated rail (top_op, lo_states, lo_rail and rail_loop at every corner) are in these figures, and the LO buffer's block bench now runs three bias and lo_supply copies, about 3 CPU-minutes a corner instead of 1. `make signoff` starts the core configuration once the models run has printed its rows, so the two share the cores of the models run's fault phase. The machine's own speed moves the time by up to about 40% (the models rows took 994 to 1391 s in earlier CI runs of the same day). The faults check caught all three planted faults of the models configuration, and the core configuration caught the layout fault.

## Current budget

The supply current of each block with the LO running, from the current_budget bench on the schematic blocks (`signoff sim signoff/giefoldmixer.toml current_budget --corner CORNER` at every corner, on the circuit of commit 64f4272), in mA, beside the specification's share and the plan's figure. The monitor is off. The power row of the Results adds the extracted core's wiring, the test word's cells and the enable logic.

| block | specification | plan | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| transconductor | 2.0 | 2.0 | 1.83 | 1.39 | 1.72 | 2.42 |
| buffer, quad and loads, common-mode loop, stack bias | 1.0 | 1.46 | 1.33 | 1.21 | 1.24 | 1.52 |
| LO chain: first and second stages | | | 0.65 | 0.48 | 0.48 | 0.84 |
| LO chain: predrivers | | | 0.78 | 0.63 | 0.62 | 0.91 |
| LO chain: reference, cross-coupled pair and run inverter | | | 0.04 | 0.04 | 0.07 | 0.06 |
| LO chain: pass device (drivers and the 50 uA shunt) | | | 0.78 | 0.77 | 0.75 | 0.81 |
| LO chain: rest of lo_supply (amplifier and its bias) | | | 0.08 | 0.07 | 0.07 | 0.10 |
| LO chain, all | 1.6 | 1.6 | 2.33 | 1.99 | 1.99 | 2.73 |
| bias (and monitor, when selected) | 0.6 | 0.35 | 0.53 | 0.47 | 0.50 | 0.62 |
| total | 5.2 | 5.35 | 6.01 | 5.05 | 5.44 | 7.29 |
| power (mW) | 6.24 | 6.4 | 7.22 | 5.46 | 5.88 | 9.63 |

The drivers draw 0.73, 0.73, 0.71 and 0.75 mA of the pass device's current from the rail at tt, ss_cold, ss_hot and ff_hot. The differences have these reasons:

- The transconductor's bias holds its gm rather than its current, so the current falls at cold and rises at fast and hot.
- The buffer takes 1.2 mA instead of the 0.8 mA that the specification's 1.0 mA leaves, so that its clip stays near -10 dBm at the slow corners (design review R2). The common-mode loop takes 0.09 mA and the stack bias 0.05 mA.
- The LO chain's drivers take what charging the quad's gates costs, C V f = 0.29 pF x 1.04 V x 2.44 GHz = 0.73 mA at tt, and the predrivers that drive the 55 um drivers take 0.78 mA. Those two leave 0.09 mA of the plan's 1.6 mA for first stages that take 0.65 mA and for lo_supply's own 0.13 mA. Three attempts to cut the first stages or the drivers cost phase balance or saved too little (design notes), so the chain stays over its budget (listed as lo_current).
- The bias takes 0.53 mA against the plan's 0.35 mA. Its branches were not measured apart.

The active power at ff_hot is held by the project row power_ff_hot to the specification's 12.5 mW, and reads 9.76 mW.

## Model

`model/mixer_signal.sv` is a real-number model of the signal path that runs in Icarus alone. It carries the transconductor's first- and third-order terms, the tank's current gain at the RF, the switching efficiency, the single-sided IF load with its pole, the buffer's clip level and the IF swing limit, and the small-signal third-order terms of the buffer with the quad and of the IF load. The model bench (`make model CORNER=...`, `scripts/model_bench.tcl`) fits every parameter to short block runs of the extracted core and the schematic blocks at the corner in hand (`scripts/model_params.tcl`, `scripts/model_fit.tcl`), runs the model with two tones of -40, -35 and -30 dBm each, and prints the IIP3 at -30 dBm beside the slope of the third-order products, which the project's row im3_slope holds to 2.7 to 3.3. It then runs the whole transistor circuit at the same corner and prints the model's gain less the transistors' gain. The switching efficiency is fitted to the stack alone, driven by a current into the transconductor's drains with the RF pins quiet, so the model's gain is a test of its split into transconductor and stack rather than a copy of the transistor gain.

## Test-word logic and its flow

The test word is checked in Icarus around the real-number model. `model/giefoldmixer_model.sv` instantiates ctrl (`rtl/ctrl.sv`, reset by TRSTN), the always-on enables of the top netlist (`model/enables.sv`) and the signal path (`model/mixer_signal.sv`), and passes its parameters down to the signal path.

`make logic` (the command bench `logic`) compiles three testbenches with `iverilog -g2012` and runs them. `tb/defaults_tb.sv` checks that each parameter default of the top equals that of the signal path, so that the top passes down nothing but the signal path's own figures unless it is told otherwise. `tb/logic_tb.sv` drives the model's pins as a tester would. It raises TRSTN, sets EN, shifts each word in on TDI at a 100 ns TCK and loads it with TLE, while RF at 2.441 GHz (-30 dBm from 100 ohm) and the LO at 2.44 GHz run. After each of 34 states it checks every enable and the model's outputs. The states cover the monitor on and off, MON driven only while the transconductor runs, each block forced on against EN low and forced off against EN high and against its own on bit, the LO hold in both phases with and without EN, a word ignored until the first TLE after TRSTN rises, a TLE while TRSTN is low, and a word that powers up at a value of its own. The bench prints `failures`, the number of failed checks of both testbenches, which ran 361 and 11 checks with none failed in `make logic` at commit 876d86f.

| check | passes when |
|---|---|
| enables | each of gm_run, sw_run, lo_run, hold_a, hold_b, mon_run and bias_run equals its expected level |
| IF off | IFP and IFN below 1 nV with sw_run low |
| IF common mode | within 30 mV of 0.6 V with sw_run high |
| IF present | 1 MHz amplitude of the differential IF at least a quarter of the RF amplitude, over one IF period |
| no IF | differential IF below 1 uV with gm_run low, or with the LO stopped and not held |
| LO held | 1 MHz amplitude below 1% of the RF amplitude, and the differential IF correlated with the RF (passed through the IF pole) by at least +0.5 in state A and at most -0.5 in state B |
| MON | within 1% of monitor_v with mon_run high, below 1 nV otherwise |
| samples | the window holds samples and no output is NaN |

`tb/reset_tb.sv` starts with every pin unknown, then lets the test pins fall to their pull-downs with TRSTN low. It inspects ctrl's word, the seven enables and the model's outputs in seven states (TRSTN low with EN low and high, TRSTN high before and after a shift, after the first TLE, TRSTN low again with EN high and low) and watches the model's outputs for NaN throughout. It prints `reset_unknowns`, the number of those 18 outputs found unknown or NaN.

`make flow` (the command bench `flow`) runs the stock OpenROAD flow of `$FLOW_HOME` on `rtl/ctrl.sv` for ihp-sg13g2 in `build/flow`, with a configuration that the script writes there. The constraints in `rtl/ctrl.sdc` give TCK a 100 ns period, make TLE a second clock that strobes half a period after TCK rises, and derate every cell and net by 5% early and late. The flow repairs at its slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a hold margin of 0.1 ns. The script prints the detailed router's violations and the worst of setup and hold slack at each corner, read after the final extraction.

| figure | value |
|---|---|
| route_violations | 0 |
| slack_slow_ns (hold; setup 28.64) | 0.936 |
| slack_fast_ns (hold; setup 29.18) | 0.1007 |
| cells, of which flip-flops | 65, 16 |
| die | 123.5 um by 123.5 um, set by the stock power grid |

These come from `signoff sim signoff/giefoldmixer.toml flow --corner tt` at commit 9589f66, which took 44 s of wall time and 60 CPU-seconds (67 s and 88 CPU-seconds in a run at commit 5d50459). The logic bench with the model's signal path (`signoff sim ... logic` at commit f18a00b, the merge of the model) gave 0 failures of 351 checks and 0 unknowns in 66 s.

## Getting started

You need ngspice 45 with the XSPICE code models and Icarus support, Icarus Verilog, Yosys, OpenROAD with its flow scripts under `$FLOW_HOME`, Tcl 8.6 with tcllib, make, KLayout's Python module with the kit's PCells (`$PYTHON_EXE`), Magic and Netgen, the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command installed on the machine this project was built on. The plots need gnuplot (`apt-get install gnuplot-nox`), which CI does not use. `.ci/run` installs make, Tcl and tcllib and checks the rest.

Two commands cover normal use. `make conversion CORNER=ss_hot` runs one bench at one corner and prints its figures, and `make check` builds everything from source, runs the tests and signs off every configuration. `make help` lists every target with its CPU time at tt and the benches that `make BENCH CORNER=...` takes.

A bench run leaves its deck, log and data in `build/signoff/giefoldmixer.sim.BENCH/spec/BENCH/CORNER/`, and `signoff run signoff/NAME.toml` leaves `build/signoff/NAME/report.json` with `spec/table.md` and `spec/values.csv`. The layout is drawn into `build/gds/mixer_core.gds` by `make layout`, and `doc/mixer_core_layout.png`, with axes in um, by `make layout-png`. Each drawn cell has its own script `layout/CELL.py` on the shared helpers of `layout/draw.py` and is named in `LAYOUT_CELLS` in the Makefile, which gives it both targets.

The conversion gain is the amplitude of the differential IF at 25 MHz over that of the differential RF at the pins, in dB, with RF at 2.465 GHz and -30 dBm from 100 ohm, the LO at 0.3 V peak a pin from 50 ohm, the IF into 2 kohm in parallel with 0.5 pF, over the last 80 ns of a 120 ns run from the operating point. Input powers are the differential pin voltage referred to 100 ohm, P = V^2/(2 x 100 ohm) for a peak amplitude V at RFP-RFN. Because the input is high-impedance, the available power of the 100 ohm source is 6 dB lower. The IF is first averaged over one LO period, so that the LO feed-through drops out, and its 25 MHz amplitude is then fitted over two whole IF periods, with the RF fitted over the whole RF periods of the same span. It is taken without trim.

## Using the project

`signoff` judges every row of the specification from the project's own benches. Only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending` with its reason. `make check` is the test command of this project.

| command | what it does |
|---|---|
| `make` or `make help` | lists the targets with their CPU time at tt |
| `make BENCH CORNER=ss_cold` | runs one bench at one corner through `signoff sim`; an unknown corner stops before anything runs |
| `make powerdown` | runs the power-down bench at ff_hot |
| `make layout`, `make layout-png` | draws the core, and its picture in `doc/` |
| `make transformer` | resizes the transformer and rewrites `cells/transformer.spice` |
| `make monitor-fit` | runs the monitor bench at tt and rewrites `signoff/monitor_fit.tcl` |
| `make monitor-samples` | runs 30 fixed-seed mismatch samples of the monitor at tt into `doc/monitor_samples.md` |
| `make crossings` | runs each block's shortest bench at the crossings of the ranges (`benches/crossings.toml`) into `doc/crossings.md` |
| `make logic` | runs the test-word logic bench and the reset test around the model in Icarus |
| `make flow` | runs the test word through the OpenROAD flow and prints route violations and slack |
| `make model CORNER=...` | fits the model to block runs at a corner, runs its two-tone IIP3 and compares its gain with the transistors |
| `make noise CORNER=...` | estimates the DSB noise figure from `.noise` with the quad held in each state |
| `make two-tone` | runs the transistor circuit with two tones at tt beside the model into `doc/two_tone.md` |
| `make compression`, `make wakeup-plot`, `make model-spectrum` | draw the datasheet's curves into `doc/` |
| `make test` | runs the tests of the sizing routine, the measurements, the model fits, the curves and the Makefile |
| `make check` | builds, runs the tests, then `signoff run` on every configuration in `signoff/` |

The CPU time of each bench at tt, from `signoff sim signoff/giefoldmixer.toml BENCH --corner tt` on the circuit of commit 64f4272 (user and system time of the bench and its simulators, six benches at once on 8 cores):

| bench | CPU time at tt | note |
|---|---|---|
| conversion | 2.5 min |  |
| wakeup | 5.7 min |  |
| monitor | 29.7 min | runs its mismatch samples in parallel |
| cmfb_loop | 3.4 min |  |
| cmfb_step | 100 s |  |
| bias_start | 51 s |  |
| bias_block | 6 s |  |
| lo_buffer_block | 4.6 min |  |
| ctrl_cosim | 5 s |  |
| ctrl_gates | 48 s |  |
| pd_blocks | 6 s |  |
| opcheck | 86 s | fails: it names nodes inside the core, which the extracted core does not keep (listed) |
| trstn_powerup | 96 s |  |
| gm_block | 1 s |  |
| bias_loop | 2 s |  |
| rf_common_mode | 5.3 min |  |
| lo_loop | 1 s |  |
| stack_headroom | 30 s |  |
| current_budget | 23 s |  |
| if_impedance | 4 s |  |
| model | 3.3 min | fits the model to block runs, then runs it in Icarus |
| noise | 34 s |  |
| top_op | 5 s |  |
| lo_states | 3.1 min |  |
| lo_rail | 48 s | exits 1, because rail_droop misses (listed) |
| rail_loop | 2 s |  |

For a DC operating point, `.ac` or `.noise` of the top level you must hold the quad with the test word. With EN high and the LO at rest the LO latch has a middle DC solution, with both quad gates near VSS, every switch off and the IF at VDD, and ngspice lands there from a plain `op`. Include `rtl/ctrl_hold.spice` instead of the idle view of the word, set `lo_on_bit=0`, `lo_hold_bit=1` and `lo_phase_bit=0` (state A) or 1 (state B), drive TRSTN high, put the always-on flip-flop in its set state with `.ic`, and take the operating point with `optran 0 0 0 10n 1u 0` before `op`, because a plain `op` clears that flip-flop. `benches/top_op.sp` is the shortest example, and the top_op row checks at every corner that both quad gates sit apart and the IF common mode is within 0.1 V of 0.6 V. A transient with the LO running needs none of this, because the LO drives the latch out of its middle point, and the conversion bench starts from a plain operating point.

The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C), ss_hot (1.08 V, 85 C) and ff_hot (1.32 V, 85 C), with the passives at their worst case beside the slow transistors and their best case beside the fast ones.

## Limitations

The monitor predicts the gain from R_mon alone, which follows the transconductor's gm. It holds because the LO drivers' rail keeps the quad switches saturated, so the circuit's own shunt of the IF, through the common-gate pair, stays between 5.9 and 9.3 kohm over the corners with the quad held (`signoff sim ... if_impedance` at every corner on the circuit of commit 64f4272). That bench holds the quad with the LO static, where the rail sits 15 to 26 mV above its running level (lo_rail). The rail is held at 7/4 of the 0.6 V reference, so it follows the reference's spread: at ss and 1.08 V it sits in dropout at the supply less the pass device's drop, at the fast crossings it falls below its 1.00 V window, and with 1.32 V at ss and -40 C it reaches the top of its window (listed). It droops 52 to 180 mV when the LO starts and settles within 5 mV in 18 to 37 ns (listed as rail_droop). The LO chain draws 2.3 mA at tt against the plan's 1.6 mA (see Current budget). The rail's level trades gain against the stack's headroom, which is 11.3 mV at ff_hot at the LO peak and 3.4 to 9.4 mV at three fast crossings. In the whole circuit the LO phases cross 15.3 deg from antiphase at ff_hot (listed). At the crossings the running IF common mode misses the project's 30 mV at ff, 1.08 V, 85 C, at ff, 1.32 V, -40 C and at ss, 1.32 V, -40 C (doc/crossings.md, listed). It also misses 30 mV at ff, 1.08 V, -40 C, at tt, 1.08 V, -40 C and at ss, 1.32 V, 85 C, which make crossings does not run. Under mismatch the running IF common mode spreads with a sigma of 15 mV (doc/monitor_samples.md, listed). The transformer is a behavioural model, and the coupling of its half windings (0.5) is assumed. The noise figure is an estimate from `.noise` with the quad held static, because ngspice has no periodic noise analysis, and it misses the stretch goal at ss_hot. lo_buffer and lo_supply are not drawn yet. Every open item stands in `signoff/pending` with its reason.
