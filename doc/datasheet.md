# giefoldmixer datasheet

giefoldmixer is a 2.44 GHz downconversion mixer macro for a duty-cycled receiver in IHP SG13G2. It uses the 1.2 V MOS devices only, runs from 1.08 V to 1.32 V over -40 C to 85 C, and wakes from a power-down of under 2 uA to full conversion gain in 20 to 41 ns over the corners (wakeup row in the results below). The RF input comes from a 100 ohm differential source, and the differential IF drives 2 kohm in parallel with 0.5 pF.

A cascoded pseudo-differential common-source transconductor drives the centre-tapped primary of a lumped 1:1 transformer, which resonates with the drain capacitance at 2.44 GHz. The secondary folds the RF current into a common-gate buffer, whose centre tap returns to VSS through an NMOS sink, and the buffer feeds an NMOS commutating quad with PMOS current-source loads. A common-mode loop holds the IF at 0.6 V. The transconductor and the switching stack each have their own DC path, so each gets the whole supply. The last LO inverters run from a rail that an error amplifier and a PMOS pass device hold at 7/4 of the 0.6 V reference, within 1.00 to 1.15 V, so the quad switches stay saturated against the IF. At the low supply and slow corners the rail sits at the supply less the pass device's drop. The common-gate pair's output resistance then stays hidden from the IF, and the gain follows the transconductor's gm, which the monitor reads. The core (transconductor, buffer, quad and IF loads) is drawn, and every figure of the whole circuit below comes with that core extracted.

## Operating conditions

| parameter | value |
|---|---|
| supply VDD | 1.08 V to 1.32 V, 1.2 V typical |
| temperature | -40 C to 85 C |
| RF input | 2.44 GHz band, differential from 100 ohm, AC-coupled on chip |
| LO input | 2.44 GHz, 0.3 V peak a pin from 50 ohm, AC-coupled on chip |
| IF load | 2 kohm in parallel with 0.5 pF, differential |
| IF common mode | 0.6 V, held on chip |

Input powers are the differential pin voltage referred to 100 ohm, P = V^2/(2 x 100 ohm) for a peak amplitude V at RFP-RFN. Because the input is high-impedance, the available power of the 100 ohm source is 6 dB lower.

The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C), ss_hot (1.08 V, 85 C) and ff_hot (1.32 V, 85 C). Resistors and capacitors are at their worst case beside the slow transistors and at their best case beside the fast ones.

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.08 V to 1.32 V |
| RFP, RFN | input | RF from a 100 ohm differential source |
| LOP, LON | input | LO, 0.3 V peak a pin from 50 ohm |
| IFP, IFN | output | differential IF, common mode 0.6 V |
| EN | input | static enable, high is on; low is power-down with the LO buffers held static. Hold EN low until VDD is up. The wake-up time holds from the rise of EN; with EN tied to VDD the gain settles more slowly after the supply ramp. |
| MON | output | monitor voltage across an rppd resistor; driven when the test word's mon_en is set and the transconductor runs (EN high or gm_on) |
| TCK, TDI, TLE | input | test-word clock, data and load strobe, weak pull-down |
| TRSTN | input | test-word reset and supply, weak pull-down; leave it open in the application |

## Results

Every figure below comes from the clean-clone `.ci/run` of commit 64f4272 on 2026-12-24, which ran `signoff run` on both configurations. The core configuration ended SIGNOFF PASS, and the models configuration SIGNOFF OPEN, because the project row rail_droop misses and stands in `signoff/pending`. The core configuration (`signoff/core.toml`) draws, checks and extracts mixer_core and runs the conversion bench on it. The models configuration (`signoff/giefoldmixer.toml`) runs every bench with the extracted core inside the transistor circuit and the other blocks as schematics. Its report labels the whole-circuit figures schematic, although they hold the extracted core. Source gives where a figure comes from: extracted (the extracted core within the transistor circuit), schematic (a block bench on schematics), model (the real-number model with parameters fitted at the corner) or logic (Icarus and the OpenROAD flow).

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

The project adds rows of its own, all met in the same run except rail_droop.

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

The LO buffer's own rows come from its block bench, in which each buffer runs from its own bias and lo_supply into the load of the quad's gates, as in the top netlist.

The rail rows come from lo_rail, a block bench of bias, lo_supply and lo_buffer, and rail_stability from rail_loop, which opens the rail's loop with the LO held and with the drivers' average current as a resistor. At ss_cold and ss_hot the rail sits in dropout at the supply less the pass device's drop, its loop gain stays below 0 dB, and such a loop, which cannot ring, is reported as 180 deg. The rail droops 52 to 180 mV when the LO starts and settles within 5 mV in 18 to 37 ns (listed). In the monitor's runs of the same CI run the LO phases at the quad gates are 8.9, 1.1, 0.9 and 15.3 deg from antiphase at tt, ss_cold, ss_hot and ff_hot, read against the middle of the rail, which no row judges (listed). The 30 mismatch samples of `make monitor-samples` (doc/monitor_samples.md, commit f247928, before the regulated rail) give a worst monitor error of 1.06 dB and a gain spread of 0.52 dB at one sigma. The differential IF offset stays within 7.9 mV and the rail within 13 mV at one sigma, and the running IF common mode spreads with a sigma of 15.1 mV and reaches -51.2 mV, with 3 of 30 samples beyond 30 mV (listed in `signoff/pending`).

## Current budget

The README's Current budget section gives the supply current of each block at every corner beside the specification's share and the plan's figure, with the reason for each difference (current_budget at every corner on the circuit of commit 64f4272). At tt the whole circuit draws 6.01 mA on the schematic blocks, and the LO chain takes 2.33 mA of it against the plan's 1.6 mA. Its drivers take 0.73 mA from the rail, the C V f of the quad's gates, and its predrivers 0.78 mA, so little of the budget is left for the first stages (listed as lo_current).

## Layout

The drawn core, mixer_core, holds the transconductor pair interdigitated with dummies, the common-gate pair in common centroid, the quad with crossed LO routing so that each LO net loads both IF nets alike, the matched PMOS loads, and the MIM capacitors beside their devices. `layout/mixer_core.py` places every device and wire by coordinates with the kit's PCells. The core measures 94.9 um by 217.6 um, an area of 20,663 um² from the extracted layout (`signoff run signoff/core.toml`, figure mixer_core.area_um2, same CI run). The transformer, the LO buffers, the bias, the common-mode loop, the monitor and the test word are outside the drawn core and are simulated as schematics with estimated wire loads.

![Layout of mixer_core](mixer_core_layout.png)

The picture is drawn by `make layout-png` from `build/gds/mixer_core.gds`.

## Curves

The conversion gain at tt stays within 0.6 dB of its small-signal value up to -15 dBm and falls 1 dB below its value at -40 dBm at an input of -12.0 dBm (`make compression`, doc/gain_compression.md, commit 71f388b, extracted core), against -8.7 dBm before the LO driver supply.

![Conversion gain against RF input level](gain_compression.png)

After EN rises, the IF envelope at tt enters the 1 dB band around its final amplitude after 20.0 ns (`make wakeup-plot`, doc/wakeup.md, commit 71f388b, extracted core).

![IF envelope after EN rises](wakeup.png)

The model's two-tone spectrum at tt, with two tones of -30 dBm each, puts the third-order products 53.6 dB below the tones, an IIP3 of -3.18 dBm (`make model-spectrum`, doc/model_spectrum.md, commit d1f7a81, model with the tt extraction of the CI run of commit f247928 as its defaults). Against the earlier defaults, from before the LO driver supply, the IF port's fitted cubic term grew from -0.057 to -3.05 per V² and the buffer's from -3.1e4 to -5.4e4 per A², and which of them sets the lower IIP3 was not separated.

![Model two-tone spectrum](model_spectrum.png)

## Noise

ngspice has no periodic noise analysis, so the noise figure is an estimate from `.noise`. The noise bench holds the quad in each of its two states through the test word's lo_hold and lo_phase bits. The noise ahead of the quad is referred to the source over both sidebands, and the noise behind it through a conversion gain of 2/pi times the held-state gain. The estimate is 13.06 dB at tt, 13.07 dB at ss_cold, 14.19 dB at ss_hot and 13.13 dB at ff_hot (same CI run), so the stretch goal of 14 dB is missed at ss_hot. Most of it comes from the PMOS IF loads.

## Transformer sizing

`make transformer` runs `scripts/transformer.tcl -c 0.41e-12 -rin 245`, which sizes the lumped transformer for 0.41 pF on each drain, the extracted drain capacitance with its MIM capacitor, into the 245 ohm that the common-gate buffer presents, and writes `cells/transformer.spice`.

| input | value |
|---|---|
| drain capacitance a side | 0.41 pF |
| load at the secondary | 245 ohm |
| coupling k, quality factor Q | 0.7, 8 |
| coupling of the halves of a winding | 0.5 (assumed, since the transformer is not drawn) |

| output | value |
|---|---|
| differential inductance of a winding | 10.33 nH |
| series resistance of a half winding | 19.8 ohm |
| differential port resistance at resonance | 406 ohm |
| current gain A_i into the buffer | 0.986 |
| DC drop across the primary and secondary halves | 19.8 mV and 11.9 mV |
| differential drain swing at -30 dBm | 23 mV |

## Test word

The test word is an 8-bit serial register for production test. TDI shifts in on each rising TCK, entering at bit 7, so the first bit sent ends in bit 0, and a rising TLE copies the register into the active word. The word runs from VDDT, which a PMOS header switches on while TRSTN is high, and is held in reset until VDDT is up. While TRSTN is low, VDDT is clamped to VSS and the word draws no current. The bits act only after the first TLE that follows the rise of TRSTN.

| bit | name | function |
|---|---|---|
| 0 | mon_en | monitor on; MON is driven while the transconductor runs (EN high or gm_on) |
| 1 | gm_on | force the transconductor on |
| 2 | sw_on | force buffer, quad, loads and common-mode loop on |
| 3 | lo_on | force the LO buffers on |
| 4 | gm_off | force the transconductor off |
| 5 | sw_off | force buffer, quad, loads and common-mode loop off |
| 6 | lo_hold | hold the LO buffer outputs static |
| 7 | lo_phase | with lo_hold, 0 holds LOP's chain high (quad state A), 1 the reverse (state B) |

A block is on when EN or its on bit is set and its off bit is not. The LO chain is on while it runs or holds, the bias is on whenever any block is on, and the LO drivers' rail follows the LO chain or the switching stack, so lo_on or lo_hold alone runs the LO chain from a live rail (lo_states walks these states at every corner).

## Gain prediction from MON

With mon_en set and EN high, MON carries the current of a 1:4 replica of one transconductor half across an rppd resistor R_mon. Read MON open (V_open) and with 10 kohm to VSS (V_load). Then R_mon = 10 kohm x (V_open / V_load - 1), and the predicted gain is 11.757 dB + 20 log10(8847 ohm / R_mon). The constants come from the single fit at tt (`make monitor-fit`, signoff/monitor_fit.tcl). That fit was made before the rail was regulated, which raised the gain at tt by 0.41 dB, so the monitor row reads 0.41 dB there (a refit with `make monitor-fit` was not run). The bias holds the transconductor's gm at a ratio over the same rppd, so the prediction follows gm, and the saturated quad keeps the stack's share of the gain nearly constant over the corners.

## How the figures are made

The conversion gain is the amplitude of the differential IF at 25 MHz over that of the differential RF at the pins, with RF at 2.465 GHz and -30 dBm from 100 ohm, in the input-power convention of Operating conditions. It is taken over the last 80 ns of a 120 ns run that starts from the operating point, after the IF is averaged over one LO period, and without trim. The wake-up time runs from EN until the IF envelope stays within 1 dB of the final amplitude, which a second run from the operating point with EN high provides. IIP3 comes from the real-number model (`model/mixer_signal.sv`) with parameters fitted to block runs at each corner, after a check of the 3:1 slope over -40 to -30 dBm. A transistor two-tone run at tt gives -4.05 dBm against the model's -3.18 dBm (`make two-tone`, doc/two_tone.md, commit 71f388b). The model's IIP3 was compared with the transistor circuit at tt only. At tt, ss_cold and ss_hot the circuit's two-tone IIP3 is lower than the model's, and at ff_hot higher, so the corner figures are the model's and not the circuit's.
