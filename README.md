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
| gm_stage | cells/gm_stage.spice | common-source pair (48 um, moderate inversion) with cascodes, 0.36 pF MIM on each drain, coupling capacitors, rppd gate feeds with fast-start bypass |
| transformer | cells/transformer.spice | lumped 1:1 model, k = 0.7, Q = 8, written by `scripts/transformer.tcl` |
| cg_buffer | cells/cg_buffer.spice | common-gate pair, gate replica, 1.2 mA sink at the secondary centre tap |
| quad | cells/quad.spice | four NMOS switches |
| if_load | cells/if_load.spice | PMOS current sources and 1 pF IF filter capacitors |
| cmfb | cells/cmfb.spice | rppd sense pair, error pair with tails copied from the sink, load mirror diode |
| lo_buffer | cells/lo_buffer.spice | coupling capacitor, self-biased first inverter, tapered chain, run and hold modes |
| bias | cells/bias.spice | constant-gm core with start-up, replica loop that holds the transconductor's gm, threshold-referenced sink and buffer currents, 0.6 V reference, fast-start pulse |
| monitor | cells/monitor.spice | 1:4 replica of one transconductor half, mirrored into an rppd at MON |
| giefoldmixer | cells/giefoldmixer.spice | top netlist: blocks, TRSTN header, always-on enable cells, test-pin pull-downs |
| ctrl | rtl/ctrl.sv | test word (SystemVerilog), with SPICE views `rtl/ctrl_cosim.spice` (d_cosim under Icarus), `rtl/ctrl_idle.spice` and the synthesised `build/ctrl_gates.spice` |

## Test word

TDI shifts into an 8-bit register on each rising TCK, entering at bit 7, so the first bit sent ends in bit 0. A rising TLE copies the register into the active word. The word runs from VDDT, which a PMOS header switches on while TRSTN is high, and its reset is a copy of TRSTN that an RC delays and a buffer on VDDT releases only once VDDT is up. The bits act only after the first TLE that follows the rise of TRSTN, which an always-on flip-flop records.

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

The figures below come from one `signoff run signoff/giefoldmixer.toml` of commit 1f1da76 on 2026-12-23, read from its `spec/values.csv`. Every figure is from the transistor schematic of the whole circuit, because the core is not drawn yet. The wake-up time counts from the EN edge to the interpolated entry into the 1 dB band around the amplitude of a run that starts from its operating point.

| row | limit | tt | ss_cold | ss_hot | ff_hot | met |
|---|---|---|---|---|---|---|
| function_tt, gain after wake-up | at least 8 dB | 10.40 | | | | yes |
| function, gain after wake-up | at least 8 dB | 10.40 | 7.38 | 6.42 | 12.16 | no, slow corners |
| gain, conversion gain at 25 MHz IF | at least 8 dB | 10.40 | 7.39 | 6.42 | 12.16 | no, slow corners |
| gain_stretch (stretch) | at least 10 dB | 10.40 | | | | yes |
| wakeup | at most 150 ns | 53.3 | 101.5 | 83.6 | 38.3 | yes |
| power | at most 12.5 mW | 5.54 | | | | yes |
| powerdown | at most 2 uA | | | | 0.437 | yes |
| monitor, predicted less transistor gain | at most 1.5 dB | 0.00 | 0.66 | 2.10 | 0.44 | no, ss_hot |
| monitor_mismatch, 10 samples at tt | at most 1.5 dB | 0.52 (worst) | | | | yes |
| cmfb_stability, phase margin | at least 45 deg | 68.0 | 75.6 | 73.5 | 64.5 | yes |
| bias_startup, slowest case | at most 150 ns | 9.2 | 11.3 | 9.8 | 8.9 | yes |
| powerup_word (project row, from the clean-clone run) | 0 errors | 0 | | | 0 | yes |
| iip3, model_gain | | | | | | not built |
| logic_bench, logic_reset, flow rows | | | | | | not built |
| nf_dsb (stretch) | at most 14 dB | | | | | not built |

Every row that is missed or not built stands in `signoff/pending` with its reason, together with the parts of the specification that are not built yet. That first run ended `SIGNOFF FAIL` because the pending list was not yet written. `.ci/run` on a clean clone of commit e16656d, with the pending list, an empty HOME and the shared folder beside it, then ended `SIGNOFF OPEN` with the same figures, after 17 minutes of wall time and 122 CPU-minutes. A second clean-clone run of commit 0f7d989 ended the same way with identical figures.

The CPU time of each bench at tt, taken from the same run's file times with one ngspice thread a run and eight runs at once, is given below. The wakeup bench holds a reference run and a wake run, and is above the 5 core-minute aim of the plan.

| bench | CPU time at tt |
|---|---|
| conversion | 4.3 min |
| wakeup | 8.2 min |
| monitor (readings and gain run) | 4.7 min |
| cmfb_loop | 55 s |
| bias_start | 50 s |
| powerdown (ff_hot) | 9 s |

Other benches run while designing (each with `make BENCH CORNER=...`, figures in `doc/design_notes.md`):

| bench | what it shows |
|---|---|
| bias_block | bias currents, vref, fast-start pulse width, power and power-down current |
| lo_buffer_block | duty, edges, current, settling and hold levels of one LO buffer |
| ctrl_cosim, ctrl_gates | the test word under d_cosim and as kit cells, `ctrl_errors = 0` at every corner |
| pd_blocks | the power-down current of each block alone at ff_hot |
| opcheck | headroom of sink, buffer, input device and load while the LO runs |
| cmfb_step | overshoot and settling of the common-mode loop after a current step |
| gm_block | transconductance a side of gm_stage with its bias and the transformer primary, small signal at 100 MHz (project row gm_hold) |
| bias_loop | phase margin of the gm replica loop and of the threshold-referenced sink loop, each opened at one gate (project row bias_loop_stability) |
| trstn_powerup | the test word powered up through its header and loaded once, `powerup_errors = 0` |

## Using the project

You need the tools of the machine this project was built on: ngspice 45 with the XSPICE code models and Icarus support, Icarus Verilog 13, Yosys, Tcl 8.6 and the IHP SG13G2 kit under `$PDK_ROOT`. The project also needs `signoff`, the sign-off command installed on that machine. It judges every row of the specification from the project's own benches. Only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending` with its reason.

| command | what it does |
|---|---|
| `make` | builds the test word and runs conversion and wakeup at tt |
| `make BENCH CORNER=ss_cold` | runs one bench at one corner through `signoff sim` |
| `make powerdown` | runs the power-down bench at ff_hot |
| `make transformer` | resizes the transformer and rewrites `cells/transformer.spice` |
| `make monitor-fit` | runs the monitor bench at tt and rewrites `signoff/monitor_fit.tcl` |
| `make test` | runs the tests of the sizing routine and the measurements |
| `make check` | builds, runs the tests, then `signoff run` on every configuration in `signoff/` (the test command of this project) |

The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C), ss_hot (1.08 V, 85 C) and ff_hot (1.32 V, 85 C), with the passives at their worst case beside the slow transistors and their best case beside the fast ones.
