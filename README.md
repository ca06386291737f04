# giefoldmixer

giefoldmixer is a 2.44 GHz downconversion mixer macro in IHP SG13G2 for a duty-cycled receiver. It uses the 1.2 V MOS devices only and runs from 1.08 V to 1.32 V over -40 C to 85 C. It takes a differential RF input from a 100 ohm source and delivers a differential IF into 2 kohm in parallel with 0.5 pF. It wakes from a power-down of at most 2 uA to full conversion gain within 150 ns.

The RF current is folded through a resonant transformer. A cascoded pseudo-differential common-source transconductor drives the centre-tapped primary, whose drain capacitance (mostly a MIM capacitor on each drain) resonates at 2.44 GHz. The secondary couples the RF current into a common-gate buffer whose centre tap returns through an NMOS sink. The buffer feeds an NMOS commutating quad with PMOS current-source loads, and a common-mode feedback loop holds the IF at 0.6 V. The transconductor and the switching stack each have their own DC path, so each gets the whole supply.

```
 RFP,RFN --|Cc|--> gm_stage --> transformer --> cg_buffer --> quad --> IFP,IFN
                  (CS+cascode,  primary CT=VDD  secondary CT   ^  ^      ^
                   MIM on drain)                = sink drain   |  |   if_load <-- cmfb <-- 0.6 V
 LOP,LON --|Cc|--> lo_buffer (run, hold A, hold B) ------------+  |
 bias (constant-gm, start-up, fast start, 0.6 V ref) --> every block
 monitor (gm_stage replica --> rppd --> MON)                      |
 EN --> always-on enable cells <-- ctrl (test word, VDDT) <-- TCK, TDI, TLE, TRSTN
```

## Ports

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.08 V to 1.32 V |
| RFP, RFN | input | RF from a 100 ohm differential source, AC-coupled on chip |
| LOP, LON | input | LO, 2.44 GHz, 0.3 V peak a pin from 50 ohm, AC-coupled on chip |
| IFP, IFN | output | IF, common mode 0.6 V, into 2 kohm in parallel with 0.5 pF |
| EN | input | static enable, high is on |
| MON | output | monitor voltage across an rppd resistor, test pin |
| TCK, TDI, TLE | input | test word clock, data and load strobe, weak pull-down |
| TRSTN | input | test word reset and supply, weak pull-down; open is the application setting |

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
| lo_buffer | cells/lo_buffer.spice | both LO phases: split-gate first stage, AC-coupled second stage, cross-coupled pair that holds the phases in antiphase, tapered chain, run and hold modes |
| bias | cells/bias.spice | constant-gm core with start-up, replica loop that holds the transconductor's gm at a mirror ratio over the string resistance, threshold-referenced string, target, sink and buffer currents, 0.6 V reference, fast-start pulse |
| monitor | cells/monitor.spice | 1:4 replica of one transconductor half, mirrored into an rppd at MON |
| giefoldmixer | cells/giefoldmixer.spice | top netlist: blocks, TRSTN header, always-on enable cells, test-pin pull-downs |
| ctrl | rtl/ctrl.sv | test word (SystemVerilog), with SPICE views `rtl/ctrl_cosim.spice` (d_cosim under Icarus), `rtl/ctrl_idle.spice` and the synthesised `build/ctrl_gates.spice` |

## Test word

TDI shifts into an 8-bit register on each rising TCK, entering at bit 7, so the first bit sent ends in bit 0. A rising TLE copies the register into the active word. The word runs from VDDT, which a PMOS header switches on while TRSTN is high, and its reset is VDDT itself, delayed by an RC and buffered on VDDT, so it releases only once VDDT is up, however slowly TRSTN rises. While TRSTN is low, VDDT is clamped to VSS. The bits act only after the first TLE that follows the rise of TRSTN, which an always-on flip-flop records.

| bit | name | function |
|---|---|---|
| 0 | mon_en | monitor on, MON driven |
| 1 | gm_on | force gm_stage on |
| 2 | sw_on | force buffer, quad, loads and CMFB on |
| 3 | lo_on | force LO buffers on |
| 4 | gm_off | force gm_stage off |
| 5 | sw_off | force buffer, quad, loads and CMFB off |
| 6 | lo_hold | hold the LO buffer outputs static |
| 7 | lo_phase | with lo_hold, 0 holds LOP's chain high (quad state A), 1 the reverse (state B) |

## Results

The figures below come from the clean-clone `.ci/run` of commit 7a81fec on 2026-12-23 (`signoff run` on both configurations; the core configuration ended SIGNOFF PASS, the models configuration SIGNOFF OPEN). The core is drawn and extracted, and the models configuration simulates the extracted core within the transistor circuit, so its whole-circuit gains equal those of the core configuration within 0.003 dB, although its report labels them schematic. Block benches (gm_block, bias_loop, lo_buffer_block, lo_loop, stack_headroom) run on schematics. The core's area is 20,663 um² (94.9 um by 217.6 um).

| row | limit | tt | ss_cold | ss_hot | ff_hot | met |
|---|---|---|---|---|---|---|
| gain, conversion gain at 25 MHz IF (extracted core) | at least 8 dB | 9.84 | 11.42 | 10.44 | 10.00 | yes |
| function, gain after wake-up (extracted core) | at least 8 dB | 9.84 | 11.42 | 10.44 | 10.00 | yes |
| wakeup (extracted core) | at most 150 ns | 31.6 | 41.6 | 33.4 | 20.0 | yes |
| powerdown, at 1.32 V, 85 C, ff | at most 2 uA | | | | 0.79 | yes |
| power (extracted core) | at most 12.5 mW | 7.53 | | | | yes |
| monitor, predicted less transistor gain | at most 1.5 dB | 0.00 | 2.29 | 1.51 | 0.67 | no (listed) |
| monitor_mismatch, 10 samples at tt | at most 1.5 dB | 1.26 (worst) | | | | yes |
| if_cm, running IF common mode less 0.6 V (project row) | within 30 mV | -13.0 | -27.2 | -12.9 | 20.9 | yes |
| cmfb_stability, phase margin | at least 45 deg | 47.8 | 47.9 | 49.7 | 47.9 | yes |
| gm_hold, transconductor gm a side (schematic) | at least 8.03 mS | 9.18 | 8.32 | 8.23 | 10.36 | yes |
| stack_headroom, sink and buffer at the LO peak (schematic) | at least 0 mV | 68.6 | 47.7 | 24.9 | 39.9 | yes |
| bias_loop_stability, worst loop (schematic) | at least 45 deg | 62.6 | 64.2 | 70.2 | 62.4 | yes |
| bias_startup (schematic) | at most 150 ns | 8.4 | 9.3 | 8.8 | 8.8 | yes |
| gain_stretch (stretch) | at least 10 dB | 9.84 | | | | no |

The 30-sample monitor run (`make monitor-samples`, doc/monitor_samples.md, commit 0d893c4) gives a worst error of 1.28 dB and a gain spread of 0.66 dB at one sigma. The crossing runs (`make crossings`, doc/crossings.md, commit 0d893c4) miss two rows, both listed.

The supply current at tt (current_budget, schematic blocks, commit 7a81fec) is 1.83 mA for the transconductor, 1.24 mA for the switching stack, 0.09 mA for the common-mode loop, 0.07 mA for the stack bias, 2.40 mA for both LO buffers and 0.54 mA for the bias, 6.17 mA or 7.40 mW in all (monitor off), inside the 12.5 mW limit.

That run took 39 min 0 s of wall time and 252 CPU-minutes on 8 cores, above the 30-minute aim (listed). It exited 0; every failing item of the models configuration stands in `signoff/pending` with its reason.

## Test-word logic and its flow

The test word is checked in Icarus around the real-number model. `model/giefoldmixer_model.sv` instantiates ctrl (`rtl/ctrl.sv`, reset by TRSTN), the always-on enables of the top netlist (`model/enables.sv`) and the signal path (`model/mixer_signal.sv`), and passes its parameters down to the signal path.

`make logic` (the command bench `logic`) compiles three testbenches with `iverilog -g2012` and runs them. `tb/defaults_tb.sv` checks that each parameter default of the top equals that of the signal path, so that the top passes down nothing but the signal path's own figures unless it is told otherwise. `tb/logic_tb.sv` drives the model's pins as a tester would. It raises TRSTN, sets EN, shifts each word in on TDI at a 100 ns TCK and loads it with TLE, while RF at 2.441 GHz (-30 dBm from 100 ohm) and the LO at 2.44 GHz run. After each of 31 states it checks every enable and the model's outputs. The states cover the monitor on and off, each block forced on against EN low and forced off against EN high and against its own on bit, the LO hold in both phases with and without EN, a word ignored until the first TLE after TRSTN rises, a TLE while TRSTN is low, and a word that powers up at a value of its own. The bench prints `failures`, the number of failed checks of both testbenches (340 and 11).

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

These come from `signoff sim signoff/giefoldmixer.toml flow --corner tt` at commit 9589f66, which took 44 s of wall time and 60 CPU-seconds (67 s and 88 CPU-seconds in a run at commit 5d50459). The logic bench with the model's signal path (`signoff sim ... logic`, after the merge of the model) gave 0 failures of 351 checks and 0 unknowns in 66 s.

## Getting started

You need ngspice 45 with the XSPICE code models and Icarus support, Icarus Verilog, Yosys, Tcl 8.6 with tcllib, make, KLayout's Python module with the kit's PCells (`$PYTHON_EXE`), Magic and Netgen, the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command installed on the machine this project was built on. `.ci/run` installs make, Tcl and tcllib and checks the rest.

Two commands cover normal use. `make conversion CORNER=ss_hot` runs one bench at one corner and prints its figures, and `make check` builds everything from source, runs the tests and signs off every configuration. `make help` lists every target with its CPU time at tt and the benches that `make BENCH CORNER=...` takes.

A bench run leaves its deck, log and data in `build/signoff/giefoldmixer.sim.BENCH/spec/BENCH/CORNER/`, and `signoff run signoff/NAME.toml` leaves `build/signoff/NAME/report.json` with `spec/table.md` and `spec/values.csv`. The layout is drawn into `build/gds/mixer_core.gds` by `make layout`, and `doc/mixer_core_layout.png` by `make layout-png`.

The conversion gain is the amplitude of the differential IF at 25 MHz over that of the differential RF at the pins, in dB, with RF at 2.465 GHz and -30 dBm from 100 ohm, the LO at 0.3 V peak a pin from 50 ohm, the IF into 2 kohm in parallel with 0.5 pF, over the last 120 ns of a 200 ns run from the operating point. The IF is first averaged over one LO period, so that the LO feed-through drops out, and its 25 MHz amplitude is then fitted over three whole IF periods, with the RF fitted over the whole RF periods of the same span. It is taken without trim.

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
| `make test` | runs the tests of the sizing routine, the measurements, the loop reports and the Makefile |
| `make check` | builds, runs the tests, then `signoff run` on every configuration in `signoff/` |

The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C), ss_hot (1.08 V, 85 C) and ff_hot (1.32 V, 85 C), with the passives at their worst case beside the slow transistors and their best case beside the fast ones.

## Limitations

The monitor predicts the gain from R_mon alone. The circuit itself shunts the 2 kohm IF load by 2.8 to 9.2 kohm over the corners (if_impedance), through the common-gate pair behind the on switches, and the monitor cannot see that, so its row is missed at ss_cold (listed with three attempts). At the crossings, the gain at ff, 1.32 V, 85 C with high-end passives is 7.5 dB and the running IF common mode at ff, 1.08 V, 85 C is 31.7 mV low (doc/crossings.md, listed). The LO buffers draw 2.4 mA at tt against the plan's 1.6 mA. The transformer is a behavioural model, and the coupling of its half windings (0.5) is assumed. The signal path of the model, the noise estimate and the datasheet are not built yet, and the logic bench waits for that signal path.
