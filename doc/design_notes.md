# Design notes

Each entry is a failure met while the first cut was built, with its cause and its fix. Figures name the bench and corner that showed them.

## Signal path

**The IF collapsed to a -38 dB gain in the first whole-circuit run.** The quad gate nets of the top netlist were named lop and lon, and ngspice does not tell case apart, so they were the pins LOP and LON. Each LO buffer drove its own input pin. The nets are now lo_p and lo_m.

**The IF common mode sat at 0.10 V in the first core run.** The CMFB error pair was 1 um by 1 um, which needs about 0.9 V of gate drive at 50 uA, so with 0.6 V at its gates the tail was left with 20 mV and carried almost nothing. The pair is now 20 um by 0.3 um in moderate inversion, which leaves about 0.2 V for the tail.

**The IF common mode then sat 74 mV low.** The CMFB tail came from its own bias current while the stack current came from the sink reference, so the loop had to absorb a 10% difference through a degenerated pair. The tails are now copies of the sink reference, and the load mirror diode was narrowed to 2.9 um to cancel the lower current that the tails give at their low drain voltage. The op at tt then gave 0.589 V.

**The transconductor drew 1.23 mA a side.** The 1:20 diode copy runs at VDS = VGS while the input devices see about 0.5 V, and the difference in channel-length modulation raised the copy. The diode is now 1.5 um (about 1:16), which gave 0.98 mA.

**The sink and the buffer left saturation at ss_cold.** The first opcheck at ss_cold (`make opcheck CORNER=ss_cold`, before the change below) gave a sink VDS of 77 mV against a VDSAT of 179 mV, and a buffer VDS of 136 mV against 245 mV, with the IF common mode at 0.627 V and the transconductor drains no lower than 1.047 V. The buffer gate replica took its current from the constant-gm core, which falls to two thirds at cold, so the sink drop followed it down. The replica current now comes from the threshold-referenced source, the buffer pair is twice as wide (20 um) to lower its VDSAT, and the sink is 160 um so that it saturates lower. The transformer was resized for the lower buffer input resistance (`make transformer`, 170 ohm, A_i = 1.087). After the change a tt conversion run in a scratch copy, before the CMFB changes below, gave 10.44 dB and 5.55 mW; the final figures are in the README. The figures of the VDSAT measure (PSP's vdss) hardly moved with width, and the averages include the dips while the quad commutates, so the opcheck margins read low. This case is still open and is listed.

**The gain fell below 8 dB at the slow corners.** The wakeup bench, run once at ss_cold and ss_hot before the buffer change above, gave a settled gain of 7.57 dB and 6.26 dB, with wake-up times of 102 ns and 84 ns (10.29 dB and 54 ns at tt). The wake-up rows hold there, and the gain at the slow corners is listed.

**The transformer's common mode saw the differential tank.** The first model coupled each primary half to its own secondary half only, so a common-mode current met the same 10.8 nH and the same 2.44 GHz resonance as the differential one. The model now couples every half winding to the other three, as the centre-tapped model of Integrated Transformers in Low-Voltage RF Receivers (section 4.1, Figure 4.7) does, with the halves of a winding coupled by kh = 0.5 and each drawn half at L/(1 + kh), so the differential mode is unchanged (an AC check of both models into 170 ohm gave the same 184.8 ohm across the drains). kh is assumed, because the transformer is not drawn. The common-mode resonance moved from 2.40 to 4.17 GHz in that check. The rf_common_mode bench at tt drives both RF pins in phase at the differential amplitude: the drain common-mode swing fell from 33.9 mV with the old model to 4.7 mV, the sink node from 17.6 to 2.3 mV, and no differential IF appears in either (below -240 dB, since the schematic is symmetric).

## Common-mode loop

**The first loop probe gave -62 dB of loop gain.** An `op` after a `tran` in the same ngspice session converged to a wrong point (13.5 V at a buffer source), and the AC runs were linearised around it. The cmfb_loop bench runs the operating point and both AC runs first, then the transient that averages the running stack current.

**A `let` with `>` wrote a file.** In ngspice's control language `>`, `<` and `|` redirect and pipe, so `let during = t_avg > 25n` wrote a file named 25n. The benches use `gt`, `lt`, `and` and `or`.

**The IF common mode sat 31 mV low at tt.** The error device on the sense side drained into VDD and the other into the mirror diode, so the two saw 0.7 V of difference in VDS, and DIBL at L = 0.3 um gave the pair 25 to 35 mV of offset. The sense-side device now drains into a copy of the diode (xdummy), which moved the running common mode to 3 mV below vref at tt. The held offsets are -11, -52, +7 and +47 mV at tt, ss_cold, ss_hot and ff_hot, because the loop gain is only 14 to 19 dB. This stays open.

**The CMFB drew 216 nA in power-down at ff_hot.** The IF floats near VDD in power-down, so the sense-side error device stayed on, and each tail was the only off device in its path. The sense node is now pulled to VSS in power-down (xcmoff).

**An operating point at ss_cold returned NaN once.** Right after the buffer change, the opcheck bench at ss_cold stopped with "Transient op failed, timestep too small", every node at NaN after gmin and source stepping had failed. A plain `op` of the same circuit converged, and each of the three changes reverted alone also converged. The cause was not found. The failure did not come back after the CMFB changes below, and every bench has since run at ss_cold, but the operating point there may be fragile. It came back in the clean-clone run of commit 8d93a85: the wake run of the wakeup bench at ss_cold (power-down operating point on the extracted core) stopped the same way, so function and wakeup had no figure there, and CI failed. A plain `op` of that deck in power-down failed at ss_cold and converged at ss with 27 C and at tt with -40 C. Compared between two runs with a 1e12 and a 1e14 ohm shunt on every node, the nodes that moved by 0.4 to 0.8 V were all floating in power-down: the switched test-word supply VDDT with everything on it, the IF nets, and the first-stage nodes of the LO buffers. At -40 C on the slow corner their leakage is too small for the solver. A 1 Gohm resistor from VDDT to VSS alone, or from the IF nets alone, let the operating point converge; one on the LO buffer's first stage did not. The fix is in the circuit: an NMOS clamp (xvddtclamp) holds VDDT at VSS while TRSTN is low, so the test word and the inputs of the always-on gates that take its bits sit at VSS instead of floating, which could also have drawn crowbar current in those gates. With it the wakeup bench at ss_cold gives 12.77 dB and 45.7 ns (`signoff sim ... wakeup --corner ss_cold`), powerdown at ff_hot stays at 0.775 uA and powerup_word at tt at 0 errors.

## Simulation time

**A conversion run at tt took 16 minutes.** Two causes were found with 30 ns runs and `rusage`. Any XSPICE device makes ngspice reduce trtol to 1, which no option overrides, and with reltol at 1e-4 the run took 20,400 time points for 30 ns. With default reltol and no XSPICE device it took 3,850. The kit-cell netlist of the test word takes as few points but four times the work for each, because of its 16 flip-flops. Benches in which TRSTN stays low therefore use `rtl/ctrl_idle.spice`, the test word's input and output buffers with the register at its reset value, and the configuration keeps the default reltol with Gear integration. A conversion run then took 3 min 21 s, and its gain moved by 0.04 dB against reltol 1e-4 (10.29 against 10.33 dB).

**The wakeup bench took 8.2 CPU-minutes at tt**, above the aim of about 5 for a whole-circuit run, because it held a 200 ns reference run and a 370 ns wake run (whole `signoff run` of commit 1f1da76; 6.9 minutes at commit 46a5ccb, once the core blocks had lost their wire loads). A 20 ps step limit in place of 10 ps made the run slower (7.7 minutes, same figures), because the step is set by the truncation error at the LO edges. The reference run settles within 30 ns of its start (peaks of 0.05004 V at 30 ns against 0.05008 V at the end), so it now lasts 120 ns, and the post script refuses a reference under 120 ns. The wake run starts EN at 10 ns and ends at 260 ns. Its settled gain is taken over the last three IF periods after a moving average over one LO period, with the RF over the whole RF periods of the same span, because a window of whole IF and LO periods needs 200 ns. On the data of the old run the two windows agree within 0.002 dB (11.0592 against 11.0578 dB). `signoff sim ... wakeup --corner tt`: before (46a5ccb) 6.9 CPU-minutes, 11.059 dB, 53.34 ns; after (4514fa9, with the coupled transformer halves) 4.8 CPU-minutes, 11.053 dB, 53.25 ns.

**CI grew to 39 minutes after the bias change.** The clean-clone `.ci/run` of commit 7a81fec took 39 min of wall time and 252 CPU-minutes, against 24 min 42 s and 162 CPU-minutes for commit 8d93a85. A monitor run at tt took 7.7 CPU-minutes against about 5 before. The bias change is not the cause: 40 ns conversion runs with the bias of 8d93a85 and of ea50969 in the same netlist took the same Newton iterations (17,137 and 17,158) and the same device load time (50 and 47 s). With `rusage`, a 300 ns conversion run at tt spent 353 of its 394 s in device evaluation, 2.8 ms for each of 127,000 iterations (3.8 for each time point). The whole circuit holds 552 MOS instances. The extracted core alone holds 183, because the extraction gives each finger a device of its own where the schematic holds 40, and the kit cells of the test word and the enable logic hold about 180 that sit static through the run. So a run costs what its time points cost, and the runs were shortened instead.

**Shorter whole-circuit runs.** The conversion run and the monitor's gain run now last 200 ns and take the gain by the settled-gain method of the wakeup bench (IF averaged over one LO period, then three whole IF periods at the end of the run). On the data of a 300 ns run at tt this reads 9.8363 dB over 80 to 200 ns against 9.8389 dB over 100 to 300 ns, and 9.8371 dB even over 40 to 160 ns, so the circuit has settled well before 80 ns. The step limit went from 10 to 15 ps: a 300 ns run took 23,105 accepted and 4,243 rejected points against 31,540 and 2,225, and 304 s against 394 s, and moved the gain by +0.027 dB. A 20 ps limit was slower again (9,003 rejected points, 334 s) and moved the gain by +0.15 dB. The wake run ends at 200 ns, 190 ns after EN, which still leaves two IF periods of peaks after a wake-up at the 150 ns limit. Under the same load (two runs side by side), the wakeup deck at tt took 487.7 s before (120 ns and 260 ns at 10 ps, 158,100 iterations; 9.837 dB, 31.61 ns) and 352.3 s after (120 ns and 200 ns at 15 ps, 109,600 iterations; 9.861 dB, 31.46 ns). `signoff sim ... --corner tt` after the change: conversion 229 s (9.864 dB, before 365 s), monitor 262 s (before 374 s), with six to eight other simulations running beside them. Relaxing abstol to 1e-10 and vntol to 1e-5 saved only 6% of a 40 ns run, so the tolerances stay at their defaults.

**The wakeup bench's final amplitude can't come from its own wake run.** Taking it from the last 80 ns of the wake run, with a check that every peak there lies within 0.25 dB of their mean, removed the reference run and took the bench to 2.9 CPU-minutes at tt with the same figures (9.861 dB, 31.26 ns). It was dropped, because it gives back design review S1: a bias that settles with a time constant of 1 us drifts by only about 0.2 dB over those 80 ns while the gain is still 2 dB low, and a slower drift shows none at all. The reference run from the operating point stays. It now lasts 90 ns, and its final amplitude is the mean of the IF peaks after its first 40 ns (two half periods), against the peaks of the last 80 ns of a 120 ns run before. Both decks side by side at tt with `signoff sim ... wakeup --corner tt`: before (commit 730f919) 255 CPU-seconds, 9.8607 dB, final 43.361 mV, 31.46 ns; after 234 CPU-seconds, 9.8607 dB, final 43.467 mV, 31.21 ns.

**The compression sweep stopped at its last level.** `make compression` treated the run at -5 dBm as failed, because `signoff sim` exits non-zero when a row is missed, and there the gain row is (7.60 dB). The script now accepts a run that exited non-zero only where it printed a missed row and no unmeasured row or error.

**d_cosim runs once in a deck.** A second analysis in the same deck (an `op` before a `tran`, or a `reset`) stops the co-simulation with "mismatched XSPICE/co-simulator input counts: 4/0", and the operating point of the following run is wrong. The wakeup bench, which needs a reference run and a wake run, uses the idle view. The monitor bench is a command that runs two decks: the readings with the test word under d_cosim and the LO at rest, and the gain run of the same sample with the idle view. The two views hold the same transistors in the same order, so a mismatch sample draws the same values in both.

**CI ran 33 minutes against its aim of 30.** The two configurations ran one after the other. Run alone at commit 6a48bb2, the models configuration took 22 min 24 s and 141 CPU-minutes (rows 994 s, faults 350 s) and the core configuration 4 min 21 s and 15 CPU-minutes. While the models run's fault phase reruns the model at four corners, about half the cores sit idle. Starting both configurations at once was tried first (commit f5cc9c7): the clean-clone `.ci/run` took 35 min 11 s and 226 CPU-minutes, because the core's four conversion runs slowed the models run's rows to 1600 s while every core was already busy. `make signoff` now starts the other configurations only once the models run has printed its rows, so they fill the cores of its fault phase. The clean-clone `.ci/run` of commit a632a37 then took 29 min 34 s and 204 CPU-minutes, with the models run's rows at 1295 s. The same rows took 994 s earlier in the day on the same machine. The clean-clone run of commit ae85f5a, with the same benches, took 31 min 41 s and 217 CPU-minutes with the rows at 1391 s, so the machine's own speed moves the time by about 40% and the aim is not held reliably. What remains is to cut the benches' CPU time, which this change did not do.

**The conversion transient ran 22 times in every CI run, twice as long as it needed.** The conversion bench, the model bench's whole-circuit run and the monitor bench's gain run (four corners and ten mismatch samples) all ran 200 ns from the operating point and took the gain over the last 120 ns. On the 200 ns data of all four corners (scratch copy of commit e9ecb4d with the common mode and supply power written out), the gain over one IF period from 20 ns agreed with the 80 to 200 ns figure within 0.003 dB, the IF common mode was within 0.5 mV by 20 ns and within 0.1 mV by 40 ns, and the power within 0.01 mW. The three runs now last 120 ns, and the gain, common mode, power, IF offset and LO phases are taken over the last two IF periods, from 40 to 120 ns, so the settling has twice the margin seen. The post script refuses a run under 120 ns. The wakeup bench keeps its 200 ns wake run, whose settled gain is now taken over its last two IF periods. With `signoff sim ... conversion`, eight simulations side by side: before (e9ecb4d, tt) 280 CPU-seconds, 11.757 dB; after 169 CPU-seconds, 11.758 / 11.641 / 10.912 / 12.726 dB at tt / ss_cold / ss_hot / ff_hot against 11.757 / 11.639 / 10.913 / 12.726 dB, and IF common mode -11.49 / -4.49 / 13.07 / 11.44 mV against -11.50 / -4.45 / 13.10 / 11.43 mV. The clean-clone `.ci/run` of commit 92e17bb then took 25 min 52 s and 179 CPU-minutes, against 29 min 34 s and 204 CPU-minutes for commit a632a37 with the same benches otherwise.

## Test word

**The first monitor command read MON at 0.45 uV.** It ran ngspice from the project root, so d_cosim found no Icarus image at `./ctrl.vvp`, printed "mismatched XSPICE/co-simulator input counts: 4/0" and left the word at zero. The command now runs each deck in its own run folder and fails on that message.

**A monitor fit run would have refitted on every mismatch sample.** `make monitor-fit` first ran the bench without `--samples 0`, so each of the ten samples would have rewritten the fit file. The run was stopped before it finished, the target now passes `--samples 0`, and the command refuses to fit away from tt or on a sample.

**A `.meas ... param=` after a `tran` in `.control` failed** ("insertnumber: fails"), because ngspice evaluates it a second time at the end. Power and power-down figures are measured inside `.control`.

**Every TCK edge shifted twice under d_cosim.** An adc_bridge with in_low below in_high passes an unknown on every edge, and Icarus counts both 0 to x and x to 1 as rising edges. The bridge has one threshold, at half the supply.

**The kit-cell bench took 133 s of CPU.** A `tran 20p` step also caps the largest internal step at 20 ps. The bench uses `tran 200p`, which took 43 s and gave the same levels.

**The first two test words could not show a reversed shift.** 0xA5 and 0x3C read the same in both bit orders, and an RTL copy with the shift reversed passed. The bench now also loads 0x4E, on which that copy fails four bits.

## Bias

**The first threshold-referenced sink current did not fit in 1.08 V.** An NMOS follower over a PMOS diode needs VGS, VDSAT and VSG, about 1.14 V at ss_cold. It was replaced by a two-stage loop (xm12, xm13 and the mirror xm14, xm15 into xr3).

**That loop oscillated with an 80 ns period.** A 5 uA mirror diode drove a device four times its width, which left a pole near 300 MHz at node z. The mirror is now 1:1 at about 21 uA, with 0.22 pF at node y.

**The start-up never let go.** It carried 8.4% of the core current because the weak pull-down against a 1:5 copy held node s near mid-rail. The copy is now 10 uA against about 1 uA.

**The fast-start pulse was 33 ns, shorter than the time the bias needs to be valid.** The RC is now about 87 ns, which gives a 60 ns pulse at tt, ending 34 to 52 ns after every current is within 5% (bias_block at every corner).

## LO buffer

**The LO buffer did not toggle at ss_cold and ran at 63 to 71% duty at ss_hot.** Its first inverter sits below threshold at 1.08 V and -40 C, and the chain had a fan-out of 4. The feedback resistor now comes from node d, three inversions on, so it holds the mean of d at the bias of a. The duty is 50.7 to 52.3% at every corner (lo_buffer_block). A side effect is that the buffer runs as a ring oscillator of about 0.2 mA when run is high and no LO is applied.

**A settling measure voided its run.** `meas ... cross=last` prints an error when there is no crossing, and any ngspice error voids a run. Settling is computed from vector expressions instead.

**A .nodeset on the LO latch did not move the top level's operating point (design review E3).** A scratch deck took the whole circuit's `op` at tt with the conversion stimulus and `.nodeset` on the latch nodes (xdut.xlo.dp and dm, then also the quad gates), with itl1 up to 5000. Newton did not converge from the nodeset, and ngspice fell back to dynamic gmin stepping, or to source stepping with gminsteps=0, which ignore the nodeset. Each time the op landed on the middle solution: dp and dm at 0.598 V, both quad gates at 0.0495 V, the IF at VDD and 4.95 mA. With both stepping methods off the transient fallback failed with "timestep too small". The documented operating point of the top level stays open (listed), and the rest state is judged in a transient instead: lo_rest now also counts the samples from 60 to 100 ns in which both phases sit on one side of mid-rail, and reads 0 at every corner (lo_buffer_block, commit f5cc9c7).

**The top level's operating point now comes with the quad held by the test word (top_op, commit 43cd219).** A transient op (`optran 1 0 0 10n 1u 0`) from `.ic` on both phases' chains failed with "timestep too small" at tt and ss_cold, and a plain `op` with the hold bits of the ctrl_hold view left the always-on flip-flop clear, so the bits did not count and the gates sat at the middle solution again. The bench now takes the transient op with `optran 0 0 0 10n 1u 0`, which keeps the flip-flop's `.ic`, as the noise bench does. Both quad gates then sit apart in state A at every corner, with the IF common mode within 17 mV of 0.6 V.

**The state walk failed its transient op in hold A at ss_cold (lo_states).** With a 10 ns step `optran` ended with "timestep too small". A 5 ns step, or a 10 ns supply ramp, passed. The bench uses the 5 ns step without a ramp, because a 100 ns ramp had left the flip-flop clear in the state with lo_on alone.

**The LO phases crossed low once the drivers ran from lo_supply (lo_buffer_block, ff_hot).** The block bench drove the drivers from an ideal supply until its three buffers got their own bias and lo_supply, as the top netlist wires them. With the header rail the phase error at ff_hot was 12.45 deg (duty 46.8%). The driver PMOS has only the rail as drive while the NMOS has VDD, so the output rises late and falls early, and the gap grows with VDD less the rail (0.29 V at ff_hot). Scratch decks split the duty into the driver (-3.2% at ff_hot, -1.6% at the other corners), the predriver (+0.5 to +1.5%) and node c (about 49.3%). The driver NMOS went from 20 um to 15 um, which gave 1.3, 3.1, 7.1 and 7.1 deg at tt, ss_cold, ss_hot and ff_hot on the header rail. A cross-coupled PMOS pair on the outputs, the predriver or the whole chain on the rail, an NMOS follower pull-up and a rail-gated footer were tried in scratch decks and gave no better balance or cost 0.15 to 0.29 mA more from the rail. On the regulated rail, which sits at the supply at ss and 1.08 V, 15 um crossed high at ss_hot (10.9 deg, commit 5570438), 17 um gave 6.5 and 8.9 deg at ss_hot and ff_hot, 18 um 4.5 and 9.9 deg, and 16.5 um is kept (3.6, 4.7, 7.5 and 8.4 deg at tt, ss_cold, ss_hot and ff_hot, commit 8770c2f).

**The LO chain could not be brought to the plan's 1.6 mA (lo_buffer_block at tt and ss_cold, scratch copies of commit 5570438).** Device currents at tt put 0.145 mA in each first stage, 0.17 mA in each self-biased second stage and 0.40 mA in each predriver, with 0.9 mA in the drivers from the rail. Three attempts were run. Halving the second stage saved 0.08 mA (1.38 mA from VDD into the buffers, and 8.2 deg at ss_cold became 4.3 deg). A 4:1 first-stage mirror instead of 6:1 saved 0.11 mA but crossed 12.5 deg from antiphase at ss_cold. Drivers and predrivers at three quarters of their width saved 0.19 mA in the buffers and 0.05 mA in the drivers but gave 10.9 deg at ss_cold. None was kept. The first saves too little to bring the chain near 1.6 mA and was run at two corners only, and the other two miss lo_antiphase. The gates of the quad take C V f = 0.29 pF x 1.04 V x 2.44 GHz, 0.73 mA, from the rail, and the predrivers that drive the 55 um drivers 0.78 mA from VDD (current_budget at tt on the circuit of commit 64f4272), so 0.09 mA of the 1.6 mA is left for first stages that take 0.65 mA (listed as lo_current).

## LO driver rail

**A divider of 5/3 regulated the rail at every corner but starved the stack (lo_rail, stack_headroom).** vref spreads by 7% over the corners (0.579 V at ff_hot to 0.620 V at ss_cold), so a ratio low enough to regulate at ss and 1.08 V left the rail at 0.99 V at tt and ff_hot, where the stack headroom at the LO peak fell to -8.2 and -8.7 mV. The ratio went back to 7/4, and at ss and 1.08 V the rail now sits in dropout at the supply less the pass device's drop (listed with E1). There the loop gain stays below 0 dB, and the loop bench reports such a loop as unable to ring.

**The first rail loop settled slowly.** With a 20 uA tail, a 1 pF Miller capacitor and no zero resistor the loop had 64 deg with the LO held but took 31 ns to settle. A 40 uA tail brought 17 ns at 50 deg, and a 2 kohm resistor in series with the Miller capacitor restored 60 to 64 deg at about 25 MHz with about 20 ns of settling.

**The rail sat 15 to 50 mV above its target.** The error amplifier's mirror loads of 0.5 um saw different drain voltages, and their mismatch in output resistance gave a systematic offset. Loads of 8 um by 1 um removed most of it.

**The rail droops 52 to 180 mV when the LO starts (lo_rail, clean-clone .ci/run of commit 64f4272, listed).** The drivers' current steps from about zero to 0.9 mA within a nanosecond, and the pass device's gate has to move by about n Vt ln(0.95 mA / 50 uA), near 90 mV, before it carries it. Three attempts did not move the droop much: a 2 pF Miller capacitor and a 200 um pass device each left 120 to 150 mV, and a 6 pF reservoir took off about 10%. A reservoir that bridges the loop's 20 ns would need hundreds of pF. The rail settles within 5 mV in 18 to 37 ns, and the wake-up at tt grew from 20.0 to 23.5 ns (same run).

**vref was valid only 45 ns after enable at ss_cold, and the rail followed it.** vref falls to 0.29 V after the fast-start pulse. The rail bench starts the LO at 80 ns, so that the LO's start and the enable are judged apart.

## Block figures

These runs were made with `make BENCH CORNER=...` (signoff sim) on commit 1f1da76, after the last change to every block.

| bench | corner | figures |
|---|---|---|
| bias_block | tt | ib_gm 50.7 uA, ib_sink 50.7 uA, ib_cg 20.5 uA, vref 0.590 V, 286 uW, wake 20 ns, fs pulse 59.7 ns ending 39 ns after the currents are valid, power-down 4.2 nA |
| bias_block | ss_cold | ib_gm 32.9 uA, ib_sink 49.8 uA, ib_cg 19.9 uA, vref 0.600 V, wake 26.5 ns, fs pulse 76.3 ns ending 50 ns after the currents are valid |
| lo_buffer_block | tt | duty 50.7%, rise 34 ps, fall 30 ps, 0.535 mA, settled 13.9 ns after run, hold levels at the rails, 9.9 nA held |
| ctrl_cosim, ctrl_gates | tt | ctrl_errors = 0 on 0xA5, 0x3C and 0x4E |
| pd_blocks | ff_hot | bias 34.7 nA, gm_stage 45.6 nA, cg_buffer 1.2 nA, if_load 20.2 nA, cmfb 7.1 nA, each LO buffer 89.0 nA, monitor 8.1 nA, blocks 295 nA; the test word with its supply on draws 388 nA, which the header removes |
| opcheck | ss_cold | sink VDS 105 mV (vdss 154 mV), buffer VDS 65 mV (vdss 247 mV), input device VDS 366 mV (vdss 183 mV), load VSD 554 mV (vdss 227 mV), transconductor drains no lower than 1.045 V, IF common mode 0.526 V |
| cmfb_step | tt | overshoot 6.9%, settled to 5% in 4.4 ns, which a second-order loop gives at 62 deg of margin |
| trstn_powerup | tt | powerup_errors = 0, reset released 7.5 ns after VDDT is up |

The power-down breakdown of the always-on cells and the header at ff_hot, read device by device from the whole circuit at its operating point, is about 142 nA: header 18.7 nA, record flip-flop 21.7 nA, the eight gating cells 42.3 nA, the TLE gate 5.3 nA, the enable cells 42.3 nA, the four pull-downs 9.8 nA, the TRSTN inverter and tie cell 2.1 nA.

## Power-down

**The pull-downs leaked 12 nA each at ff_hot.** A 0.15 um by 10 um NMOS with its gate at VDD leaks that much through the oxide. At 2 um long each leaks 2.5 nA and draws 11 uA at tt when its pin is driven high.

**The header leaked 65 nA.** It is now 40 um by 0.26 um, 18 nA, with a drop of 111 mV at 1 mA at tt.

**The record flip-flop was clocked by TLE alone.** Its first gate then floated with an open TLE while TRSTN was low. It is now clocked through an AND with TRSTN.

**The bias and the CMFB held single off devices across the supply.** xm13 of the bias (4 um by 0.5 um, threshold near 0.19 V) stood alone through an on PMOS and drew 67 nA, and the CMFB tails were alone under an on error pair. Each now has an NMOS footer driven by the enable, which took the bias from 99 nA to 35 nA and the CMFB from 216 nA to 7 nA. The whole circuit then drew 0.437 uA at ff_hot (powerdown).

## Test-word power-up

**A SPICE register powers up at zero, so a plain word check cannot tell a working reset from a missing one.** An `.ic` on the storage nodes did not help, because the forced nodes of the unpowered cells fed VDDT. The trstn_powerup bench instead puts bench-only 5 fF capacitors from VDDT to the storage node of shift and word bits 0 to 3, which tilt them toward one as VDDT rises. With the delayed reset the bench gives 0 errors. A copy with the reset released together with TRSTN gave 8 (hand run at tt).

**A slow TRSTN edge released the reset before VDDT was up.** The reset RC was fed from TRSTN, so with TRSTN rising over 80 ns the delay ran while the header was still turning on, and the reset released 1.4 ns before VDDT reached 90% (trstn_powerup at tt with an 80 ns edge, the RC fed from TRSTN: reset_margin_edge80_ns = -1.37, one error). The RC is now fed from VDDT, so the delay starts only once the word has its supply, and the VDDT clamp discharges it when TRSTN falls. trstn_powerup now runs a 1 ns and an 80 ns edge from power-up in one deck: the reset releases 7.9 and 6.9 ns after VDDT is up at tt, and 6.3 and 5.5 ns at ff_hot, with 0 errors (`signoff sim ... trstn_powerup`, both corners of powerup_word).

## Layout

**signoff extract found no subcircuits for the core's blocks.** The first extraction of a one-device layout stopped with "the schematic of mixer_core has no .subckt gm_stage", because a configuration of kind analog takes subcircuits only from its listed cells. `signoff/core.toml` therefore lists gm_stage, cg_buffer, quad and if_load, and the blocks that the conversion bench needs around the core, each as a `[[cell]]` with `layout = ""`. No flattened schematic of the core is needed.

**The first DRC run failed four rules.** The ptap's pSD was 0.18 um from an rppd's pSD (pSD.b), so the tap moved 0.6 um down. The gate contact pads had 0.061 um² of Metal1 against 0.09 um² (M1.d) and are now 0.46 um wide. The via-stack pads at the MIM pins were isolated Metal3 and Metal4 squares under the minimum area (M3.d, M4.d) and are now 0.4 um squares.

**The first extracted core lost 2.6 dB.** The conversion bench at tt gave 8.42 dB on the extracted core against 11.06 dB on the schematic (commit 148c560). That layout had one routing channel on each side of every row and a spine of verticals at the right edge, which put 94 to 108 fF of wiring on the gate nets and about 50 fF on each cascode source, drain and quad source. Rows now share channels, are mirrored with the MIM and rppd ends flipped so that the coupling capacitors face the gates and the drain capacitors face the cascode drains, the bias jumpers run along the edges, and the RF tracks are spaced wider and equalised in length. The gain rose to 10.33 dB (3fe7c90) and 10.49 dB (2e5d30d).

**Single interleaved fingers doubled the drain junctions.** Each one-finger part of the interdigitated pair had its own drain (2.04 pm² and 12.68 um) where the schematic shares drains between fingers. Two-finger units that share a drain brought the input devices back to the schematic's 4.56 pm², and the extracted gain to 10.63 dB at tt (665fe60).

**A bias jumper shorted VSS.** LVS reported "the ports VSS and sw_en are shorted", because the supply rails were not among the occupied columns when a jumper was placed. The script now reserves the rails first.

**Resized copies broke the grid.** A 26 um quad with ng=7 gave 3.714 um fingers, which produced off-grid shapes and failed LVS, and two stubs of one net 0.49 um apart left a Metal2 notch and a merged Via2. Finger widths are now snapped to 10 nm and close stubs of one net are joined.

## Corner work

These entries come from the runs made while the slow corners were closed. Each names the bench and corner that showed it.

**The first replica loop held gm only to 1.8 dB (gm_block, every corner).** It gave 8.99, 7.32, 7.36 and 10.79 mS at tt, ss_cold, ss_hot and ff_hot. The PMOS diode loads of 8 um by 0.5 um needed 0.67 V of VSG, which left the replica cascodes 57 to 70 mV of VDS, in triode. At 32 um by 0.3 um the cascodes keep 0.15 to 0.2 V.

**The rppd spread alone took 0.8 dB at the slow corners (gm_block).** A gm of N/R follows the resistor corner. The target current now comes from the threshold-referenced mirror and 60% of the string current from the constant-gm core, whose ratio rises at the slow corners, so gm lies +0.65, -0.55 and -0.32 dB from tt at ss_cold, ss_hot and ff_hot.

**Larger replicas alone barely narrowed the gm spread under mismatch (scratch Monte Carlo of gm_block, 20 seeds, tt).** Two-finger replicas over a 100 mV string still spread gm by 0.71 dB at one sigma, because the string current came from the constant-gm core, which turns the threshold offset of its own pair into current, so the drop moved by 11%. String and target now come from the one threshold-referenced mirror and the string drops 217 mV, which gives 0.52 dB. gm then follows the rppd corner again (8.32, 8.23 and 10.36 mS at ss_cold, ss_hot and ff_hot against 9.18 mS at tt, gm_block), which the monitor's 1/R_mon predictor tracks.

**The wider loop mirror cost the gm loop its margin (bias_loop, tt).** With 64 um mirror devices the loop crossed at 115 MHz with 44.9 deg, because of a pole at node pa. xce went from 0.34 pF to 1 pF, which gives 62 to 70 deg at every corner.

**A higher-gain mirror in the gm loop did not help (bias_loop, gm_block, tt).** Mirror devices of 48 um by 0.6 um raised the loop's DC gain from 12.5 to 15.5 dB but cut its margin from 81 to 59 deg, and the corner spread stayed the same. The change was reverted.

**The sink loop of the bias had 25 deg of margin (bias_loop, tt).** With 0.22 pF at node y it crossed at 228 MHz, near the poles at z and x. With 1 pF the margin is 66 to 74 deg at every corner.

**The larger capacitor slowed the bias wake-up (bias_block, tt and ss_cold).** The 10 uA of xm11 slewed y up from VSS, so the sink woke in 42 ns at tt and 80 ns at ss_cold, and the fast-start pulse ended before the currents were valid. y is now parked at VDD in power-down, so xm12 pulls it down at enable in 13 ns. xm13 is then on in power-down, so it and xm12 got footers that keep two off devices in every path.

**The monitor read 0.228 V instead of 0.46 V (monitor, ss_cold).** The gate bias is now 0.68 V there, which the NMOS pass device barely passes. A PMOS pass device makes it a transmission gate, and the mirror was widened.

**The square-root predictor missed by 1.64 dB (monitor readings, ss_hot, computed).** Under the replica loop I_rep hardly moves (51.1 and 49.1 uA at tt and ss_hot) while gm follows 1/R, so the predictor now uses 1/R_mon alone. What remains is the stack's current gain, which the monitor cannot see, and which grew with the wider quad (listed).

**The wider cascode detuned the tank by 50 to 60 MHz (AC run of a scratch copy, tt and ss_hot).** The drain capacitors were trimmed from 15.5 to 15.2 um.

**The first headroom figure read -40 mV at ss_cold (stack_headroom).** It took the minimum over every instant with one quad gate near the rail, which caught the quad source still recovering from the commutation dip. The bench now samples a quarter LO period after each crossing of the quad gates, which is the LO peak.

**The sink left saturation at ss_hot while ff_hot had 109 mV to spare (stack_headroom, scratch copies with a 32 um quad and a 240 um sink).** The buffer source followed the replica too steeply, and the sink's saturation voltage rises at hot. A 48 um quad, a 320 um sink, 16 kohm for xrv and 5 kohm for xrx give 32 to 100 mV at every corner.

**The LO buffer never toggled at ss_cold with 0.15 V peak (lo_buffer_block).** At 1.08 V and -40 C a self-biased inverter sits with both devices near threshold and gains about 1.2 at 2.44 GHz, the 0.3 um transmission gates in its bias path were below threshold at mid-rail, and a resistor-loaded differential preamplifier gave only 1.5 to 2.2 a stage. The first stage now has split, separately biased NMOS and PMOS gates, and the gates in the bias path are gone.

**The rest state with run high and no LO stayed undecided for about 50 ns at ss_hot (lo_buffer_block, lo_rest = 1).** The 2 um cross-coupled pair between the phases resolved too slowly and is now 4 um.

**The first LO loop probe read -6.5 dB of DC loop gain (lo_loop, ss_cold).** The injection was oriented against the convention of cmfb_loop and was turned round.

**The common-mode loop had only 14 to 19 dB of gain (cmfb_loop, scratch copies).** Halving the degeneration gave 3.4 dB more at 56 deg, longer loads 3.1 dB at 59 deg, and both together 25 dB at about 47 deg. Doubling the tails and the diode gave 59 deg but a -57 mV offset at tt. Both changes were kept, with a 4.2 um diode, so the margin is thin (46 to 49 deg).

**The gain at tt fell by about 1 dB with the wide quad (conversion, tt).** The stack work alone took tt from 11.06 to 10.00 dB on the schematic. Together with the transconductor work the extracted whole circuit gives 9.68 dB at tt and 8.47 dB at ff_hot against 12.77 dB at ss_cold. The cause is not isolated; the capacitance of the 48 um switches on the quad source and the transformer, then still sized for 170 ohm against the 245 ohm that the buffer presents, are the likely parts. Resizing for 245 ohm moved the gain by less than 0.1 dB (conversion at every corner, both transformers).

## Monitor

**The monitor missed at ss_cold because the stack's gain at the IF spread over the corners (before the LO driver supply).** With gm held, the whole-circuit gain still ran from 8.5 to 12.8 dB (b0e3001). An IF impedance run with the quad held (if_impedance) shows that the circuit itself shunts the 2 kohm load by 4.4, 9.2, 8.0 and 2.8 kohm at tt, ss_cold, ss_hot and ff_hot. The on switches sit deep in triode (59 mV of VDS at tt), so the IF sees the drains of the common-gate pair, whose sources the secondary shorts at the IF, in parallel with the PMOS loads (about 10 kohm a side) and the CMFB sense resistors (20 kohm a side). That shunt is what the monitor cannot see.

**A longer common-gate pair cost 3.3 dB (conversion, tt).** 160 um by 0.5 um devices with 120 um by 0.6 um loads gave 6.43 dB, and the held shunt rose only from 4.0 to 4.9 kohm. A DC sweep of one device at 0.6 mA gave 0.63, 0.57 and 0.47 mS of output conductance at 0.13, 0.26 and 0.5 um of length, because a longer device falls into weak inversion, while its capacitance loads the secondary and the quad source. The pair stays 40 um by 0.13 um.

**Longer IF loads cost the CMFB its margin, and less CMFB gain moved the IF common mode (cmfb_loop and conversion).** Loads of 120 um by 0.6 um raised the shunt to 4.7 to 11.6 kohm and the gain by 0.1 to 0.2 dB only. The fourfold gate area put a pole at the load gates, which cut the margin to 36 to 37 deg. A 6 kohm degeneration restored 50 to 52 deg, but the running IF common mode at ss_cold fell to -43.8 mV. The loads and the CMFB were returned to their earlier sizes.

**A tank tuned to the held-state current peak lost 0.7 dB (conversion, tt).** With the quad held, the secondary current peaks at 2.6 to 2.7 GHz, but the running circuit gains most near the present tuning (9.15, 9.86, 9.72 and 9.36 dB for 0.30, 0.41, 0.45 and 0.50 pF in the sizing routine). The transformer was kept.

**A monitor run at one corner also ran the mismatch samples there.** `signoff sim ... monitor --corner ss_cold` starts the ten samples of monitor_mismatch as well. Corner runs of the monitor take `--samples 0`.

**A lower LO high level keeps the quad switches saturated, and the gain then follows gm.** With the LO peaking at VDD, the quad source sat at 0.51 and 0.56 V at the LO peak at tt and ff_hot, close to the 0.6 V IF, so the on switches were in triode and passed the common-gate pair's output resistance to the IF. At ss_cold, where the LO peaks at 1.08 V, it sat at 0.40 V, the switches acted as cascodes and the gain was highest, which is the spread that the monitor could not see. In a scratch copy whose last LO inverters ran from an ideal rail, 1.0 to 1.05 V gave 12.2 to 12.6 dB at tt and 12.9 dB at ff_hot, and 1.0 V gave 11.65 dB at ss_cold (conversion, against 9.86, 10.04 and 11.50 dB with the rail at VDD). A header fed with a fixed current and no clamp left the rail at 0.81 V at ss_hot and the IF common mode at +145 mV, because the rail rises about 1.2 V for each mA that the header feeds. The rail is now lo_supply: a PMOS header that copies 20 uA of the bias 120 times and a wide PMOS source follower from vref that takes what the drivers leave, on 3 pF.

**The first lo_supply failed three rows, and a review of it found three high-severity cases (design review, LO driver supply).** With a 400 um header and a 160 um clamp behind a 50 kohm and 0.5 pF filter, the buffer's margin at the LO peak read -15.7 mV at ff_hot (stack_headroom), the common-mode loop kept 42.9 and 40.4 deg at tt and ff_hot because the saturated switches raise the IF node's resistance (cmfb_loop), and the power-down current rose to 1.89 uA at ff_hot, because the clamp held the rail low and the header stood alone across the supply (powerdown). A footer under the clamp lets the rail float up in power-down (0.94 uA), a 600 um header drops less at 1.08 V, the filter is gone so the rail follows vref at wake-up, and 3.5 kohm of degeneration in the common-mode loop gives 51 to 58 deg. In the clean-clone `.ci/run` of commit f247928 the rail sits at 1.07 V at tt and 1.03 V at the other corners, the smaller margin at the LO peak is 36.5, 28.5, 11.4 and 11.5 mV at tt, ss_cold, ss_hot and ff_hot (stack_headroom), the gain reads 11.76, 11.64, 10.91 and 12.73 dB (conversion), and the monitor misses it by 0.59 dB at most (0.06 dB at ss_hot and 0.14 dB at ff_hot). A 60 um clamp put the rail at 1.11 V and gave more headroom but only 10.92 dB at tt, so the rail's level trades gain and monitor accuracy against headroom. The vref shares were reset because the loop's offset moves with the corner, so vref now runs from 0.58 to 0.62 V and the running IF common mode stays within 14 mV of 0.6 V (if_cm, same run). The IIP3 of the model falls from 5.63 to -3.18 dBm at tt (-3.52 dBm at ff_hot), still above -12 dBm. The fitted cubic terms of the IF port and of the buffer grew (-0.057 to -3.05 per V² and -3.1e4 to -5.4e4 per A² at tt, model_params of the same run against the earlier defaults), but which of them sets the drop was not separated. The LO now draws 3.1 mA at tt (current_budget), because the header's surplus goes through the clamp.


## Model and noise

**The first switching-efficiency fit made the model's gain a copy of the transistor gain.** The efficiency was fitted to a running block run of the whole signal path at -30 dBm, so the model reproduced that gain by construction, and model_gain compared a figure with itself. The fit now drives the stack alone: the RF pins are quiet, and a bench current of 57.5 uA a side, about that of -30 dBm at the pins, comes into the transconductor's drains through 100 kohm. The efficiency comes from that transimpedance and the transconductor's gm from its own operating-point run, so the model's gain tests the split into transconductor and stack (model bench, 0.0004 dB at tt and 0.026 dB at ss_cold, commit 82d5e42).

**The model's top disagreed with its signal path on defaults.** The self-checking bench's defaults check failed because `model/giefoldmixer_model.sv` held defaults of its own (gm 9.18 mS, current gain 0.8, no cubic term). The top now carries the signal path's defaults, which are the tt extraction (commit 0ff6387).

**KLU gave wrong `.noise` results in the noise bench.** The bench uses the sparse solver instead (`.options sparse`).

**Gmin stepping knocked the test word's always-on flip-flop into reset.** The noise bench needs the flip-flop set so that the hold bits act, but after a `.nodeset` is released gmin stepping loads every node with 1 mS, which drops the bistable flip-flop into its reset state. The operating point comes from ngspice's transient operating point (`optran`) started from initial conditions instead, and the bench checks the flip-flop's state and that a run twice as long gives the same supply current.

**The planted narrow sink was not caught by the iip3 row (clean-clone `.ci/run` of commit cb66f95).** With the sink at a tenth of its width the model's clip level fell to 0.04 mA, the IM3 products rose 3.97 dB for each dB of input, and the model bench stopped with an error, because its IIP3 fit refused a slope outside 2.7 to 3.3. A row that gives no value is not a row that fails, so the fault check saw no row go from met to missed. The fit now returns the slope beside the IIP3 at the top level, the bench prints both, and the project's own row im3_slope holds the slope to 2.7 to 3.3, so a clipping stack now reads as a low IIP3 and a missed slope row.

**The planted narrow sink still went uncaught at ss_hot (clean-clone `.ci/run` of commit e9a7138).** Three corners now read an IIP3 of -21.4 to -22.0 dBm, but at ss_hot the IF-port fit stopped, because the positive side of the sweep never compressed by 1 dB, and one run without a value leaves the row unjudged. A side that stays within 1 dB over the whole sweep compresses beyond it, so the other side sets the swing limit. At ss_hot under the fault neither side compressed, because the starved port's resistance rises with current, from 295 ohm a side in the small-signal fit to about 540 ohm at 0.6 mA, and is still 331 ohm at the sweep's end (1.6 mA), so the fit now takes the sweep's largest voltage (0.53 V a side) as a lower bound of the limit and the model bench prints a note. The fault then reads -19.6 dBm at ss_hot with a slope of 4.0 (`signoff sim ... model --corner ss_hot` on a patched copy), and the unpatched circuit compresses on both sides at every corner, so its figures do not move.

**The noise estimate misses the 14 dB stretch goal at ss_hot (noise bench, clean-clone `.ci/run` of commit 1a307ee).** It reads 14.10 dB there against 13.08 to 13.14 dB at the other corners. The PMOS current sources of the IF load give most of it (nf_part_if_load 21.1 at ss_hot against 16.7 at tt). Nothing was changed, because a quieter load needs longer or lower-current devices, which the IF common-mode loop's margin did not allow (see Monitor above). It is listed as a missed stretch row.

**The running IF common mode spread widely under mismatch (make monitor-samples, commit 9ef2f1e).** Over 30 samples at tt it sat at -24.9 mV from 0.6 V with a sigma of 36.2 mV and a worst case of -114.6 mV. Sixteen samples of a scratch copy of opcheck at tt that also read vref put 21.9 mV of the 22.9 mV sigma in vref itself and 6.3 mV in the loop's own input. Runs of bias_block with 12 samples, with the mismatch of one group of devices switched off at a time (mm_ok=0 in a scratch copy), traced the 27 mV sigma of vref first to the constant-gm core, whose 0.6 um by 0.13 um pair has about 15 mV of threshold offset and moves the constant-gm share of vref and the current of xm11 into the threshold reference, and then in about equal parts to xm22 and xm23, xm12, xm14 and xm15, and xm3 with xm11. The resistors are not the cause (0.3% at one sigma for a 0.5 um rppd, 40 draws of a scratch deck). The core pair, the pg mirror with its copies and xm12 now have four times their gate area at the same W/L, and xr3, xm22, xm23 and xr4 were reset so that the currents and vref keep their corner values. vref now spreads by 13 mV (bias_block, 12 samples), the IF common mode of the same 16 opcheck samples by 10.3 mV, and make monitor-samples (commit 672ba37) gives a sigma of 15.9 mV and a worst case of -64.6 mV, with a gain sigma of 0.49 dB instead of 0.67 dB and a worst monitor error of 1.05 dB instead of 1.30 dB. Widening the z mirror as well (every copy of xm14 at 1 um) lowered the sigma a little more but slowed the bias wake-up from 24 to 71 ns, so it was not kept.

**The longer constant-gm core moved vref at the crossings (make crossings, commit 672ba37).** A core of 0.52 um devices no longer rises at ff as the 0.13 um core did, so its share no longer offsets the fall of the threshold share at ff. With the two shares set at the four corners, vref runs from 0.565 V at ff, 1.32 V, -40 C to 0.631 V at ss, 1.08 V, -40 C with low-end passives (0.562 to 0.626 V before), the running IF common mode at ff, 1.32 V, -40 C reads -45.7 mV (listed), and the miss at ff, 1.08 V, 85 C is mended (-19.3 mV). A fit of the two shares to all nine conditions, computed from bias_block runs, leaves at least 27 mV either side of 0.6 V, and a third share from the supply (a 750 kohm rppd from VDD) brings that to 22 mV. Neither was kept, because the common-mode loop's own offset spans -27 to +14 mV over the same conditions and is as large.

**The model drove MON with the transconductor off and left the bias off in the LO-only states (make logic, commit 876d86f).** The model's enables followed the test word's table rather than the top netlist: mon_run followed mon_en alone, while the monitor's replica takes its cascode gate from the transconductor's vcas, which is low while the transconductor is off, so in the circuit MON stays near 0 V with word 0x01 and EN low; and bias_run left out the LO chain's enable, which the enable cells include since the F5 change. The model now runs the monitor on mon_en with the transconductor's enable and the bias on any block, and the logic bench expects MON at 0 V with mon_en and the transconductor off.
