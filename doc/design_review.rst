Design review
=============

The plan was reviewed before any circuit existed, by reviewers who saw only the
specification and the plan and worked concrete cases through it by hand. A
second reading of the plan added the cases S1 to S3. Each row gives the failing
case, its severity, what the design does about it, and the test or run in this
project that covers it. Where that part is not built yet, the row names the part
that will bring it, and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A transformer sized on the bare drain capacitance (30 to 40 fF) needs
       hundreds of nH a winding, so the primary drops 0.3 to 0.45 V at 1 mA and
       the cascode and sink leave saturation at 1.08 V, slow.
     - serious
     - A 0.36 pF MIM capacitor on each drain brings the total near 0.41 pF. The
       sizing routine includes the loaded secondary, prints A_i, drops and
       swing, and refuses a primary half-winding drop above 30 mV.
     - ``tests/test_transformer.tcl`` (0.4 pF into 250 ohm, refused 30 fF case,
       open and shorted secondary, factor of two in C); ``make opcheck
       CORNER=ss_cold`` prints sink and buffer VDS minus VDSAT and the lowest
       transconductor drain voltage.
   * - R2
     - At 0.4 mA a buffer side the buffer clips near -13 dBm at typical and
       -15 to -17.5 dBm at slow and cold, where a constant-gm sink current
       falls. The model had no output limit.
     - serious
     - The sink carries 1.2 mA from a reference that does not fall at cold. The
       model carries the buffer clip and the IF swing limit.
     - ``bias_block`` prints the sink reference at every corner. The ``model``
       bench prints the clip level, the swing limit, the IM3 slope and iip3 at
       every corner, with the project's row ``im3_slope`` on the slope, and
       ``make two-tone`` records a transistor two-tone run at tt beside the
       model (doc/two_tone.md). The planted fault ``buffer_sink_width`` (the
       sink at a tenth of its width) must make the iip3 row miss.
   * - R3
     - Wake-up parts of 60, 50 and 40 ns add up to 150 ns at typical and about
       175 ns at the slow corners, and a measurement at the last peak outside
       1 dB reads up to 20 ns early.
     - serious
     - Fast-start bypass of the gate feeds, settling time constants of 10 ns or
       less, and a wake-up time taken at the interpolated entry into the 1 dB
       band for good.
     - ``tests/test_measure.tcl`` (rising and falling envelopes of known
       crossing); ``wakeup`` at ss_cold and ss_hot, recorded in the design
       notes.
   * - R4
     - At 1.32 V, 85 C, fast, the test word's flip-flops leak a large share of
       the 2 uA limit, and a lone device across the supply adds up to 1 uA.
     - serious
     - The test word runs from VDDT behind a PMOS header that TRSTN turns off.
       Cascode and buffer gates go to VSS in power-down, so every path holds two
       off devices.
     - ``powerdown`` at ff_hot with the synthesised test word and the header;
       ``pd_blocks`` at ff_hot records each block's current.
   * - R5
     - A start-up figure of "within 5% of final" passes a core stuck at zero and
       a start-up that never lets go.
     - serious
     - ``bias_start`` judges the core against a forced start at the same corner
       and fails while the start-up branch carries over 1% of the core current,
       over an EN step, supply ramps of 100 ns and 100 us, a dip to 0.5 V and ten
       EN cycles.
     - ``bias_start`` at every corner, and the planted fault
       ``bias_startup_removed``, which removes the start-up and must fail
       ``bias_startup``.
   * - R6
     - At an operating point the self-biased LO buffers put the quad gates at
       mid-rail, so the stack current collapses and a loop margin read there is
       too optimistic. Breaking the loop unloads the amplifier.
     - serious
     - The LO buffers hold the quad in state A or B. A double-injection probe
       keeps the loading. The margin is printed only when the held stack current
       is within 10% of the running average.
     - ``cmfb_loop`` in both hold states; a common-mode step in transient
       (``cmfb_step``).
   * - R7
     - Open test pins float near mid-rail at the first gates and draw current.
     - moderate
     - Weak pull-downs on TCK, TDI, TLE and TRSTN. The first gates sit on VDDT,
       which is off while TRSTN is low.
     - ``powerdown`` at ff_hot with the test pins open.
   * - R8
     - CI time rests on the run time of whole-circuit transients, which was not
       known.
     - moderate
     - Each whole-circuit run stays under about 5 core-minutes, and benches save
       only the nodes they measure.
     - The CPU time of each bench at typical, in the README.
   * - R9
     - No failing case, but the monitor cannot see transformer detuning or
       replica mismatch.
     - moderate
     - Replica at 1:4, a two-reading predictor, and the error budget written
       down.
     - ``monitor`` at every corner and ``monitor_mismatch`` with 10 samples.
   * - S1
     - Wake-up judged against the tail of its own run passes slow settling: a
       bias filter settling with 1 us leaves the gain 2.2 dB low at the end of a
       400 ns run and 2.8 dB low at 150 ns, which reads as settled.
     - serious
     - The wakeup bench takes its final amplitude from a run of the same circuit
       at the same corner and RF level that starts from its operating point. The
       fast-start pulse ends after the bias is valid.
     - ``wakeup`` (reference run and wake run in one deck).
   * - S2
     - The IIP3 row can miss the distortion of buffer and load, because a clip
       level and a swing limit add no third-order product at -30 dBm.
     - serious
     - The model must take small-signal third-order coefficients of the buffer
       with quad and of the IF load from block simulations at each corner.
     - The ``model`` bench: the third-order terms come from a held-quad run at
       two RF levels (buffer with quad) and a DC sweep of the IF port (load),
       and iip3 is taken from the model with both terms at every corner.
   * - S3
     - TRSTN removes the test word's power, so its reset releases before VDDT is
       up and the register can power up with gm_off or sw_off set.
     - serious
     - The test word's reset is VDDT delayed by an RC and buffered from VDDT
       itself, so it stays low until VDDT is up, whatever the edge rate of
       TRSTN. An NMOS clamp holds VDDT at VSS while TRSTN is low.
     - ``trstn_powerup`` on the synthesised netlist with the header, with a
       1 ns and an 80 ns TRSTN edge, judged by the project row
       ``powerup_word`` at tt and ff_hot.

Review of the first circuit
---------------------------

The first whole circuit was reviewed by reading its netlists, benches and
measurement code and by short runs of copies with probes added. The findings
D1 to D9 and their fixes follow. The figures are from the extracted core within
the whole circuit unless the row says otherwise; the runs that made them are
named in the README.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The quad's common source follows the LO high level less the switch's
       VGS, so with 8 um switches the buffer had under 0.1 V of VDS at ss_cold
       and its input resistance rose.
     - serious
     - A 48 um quad, a 40 um buffer pair and a 320 um sink, with the buffer
       gate biased from a replica of the quad source (``cells/stack_bias.spice``)
       beside the threshold-referenced part.
     - Project row ``stack_headroom``: VDS less vdss of the sink and each buffer
       device at the LO peak, at every corner (11.4 to 36.5 mV on the
       schematic with lo_supply, commit f247928).
   * - D2
     - The constant-gm core did not hold the input pair's gm, which fell 2.3 and
       2.7 dB at ss_cold and ss_hot.
     - serious
     - A replica loop in the bias holds the gm of two 1:16 copies of the input
       device with its cascode at a target set by rppd and the
       threshold-referenced current. Input devices are 48 um in moderate
       inversion.
     - Project rows ``gm_hold`` (``gm_block``, at least the tt figure less 1 dB,
       every corner) and ``bias_loop_stability`` (``bias_loop``, both bias
       loops).
   * - D3
     - The LO buffer's three-inversion bias loop rang at 195 MHz without LO and
       divided the LO at 0.2 V peak at ss_cold.
     - serious
     - One two-phase LO buffer with a split-gate first stage whose NMOS and PMOS
       gates are biased apart, an AC-coupled second stage biased from its own
       output, and a weak cross-coupled pair that holds the phases in antiphase.
     - Project rows ``lo_divide``, ``lo_antiphase`` and ``lo_rest``
       (``lo_buffer_block`` with 0.15 V peak LO) and ``lo_loop_stability``
       (``lo_loop``), every corner. The whole-circuit gain with 0.15 V peak LO
       at ss_cold was run once on the schematic (9.89 dB).
   * - D4
     - The monitor follows the square root of the replica current over R_mon,
       so it missed the gain at ss_hot.
     - moderate
     - The predictor now uses 1/R_mon, which the replica loop makes track the
       transconductor's gm. The stack's current gain, which the monitor cannot
       see, spread the gain from 8.5 to 12.7 dB and left the monitor row
       missed until the LO drivers moved to lo_supply, whose rail keeps the
       switches saturated (review of the LO driver supply). The row is now
       met at every corner (0.59 dB at most).
     - ``monitor`` at every corner, ``monitor_mismatch`` with 10 samples;
       ``tests/test_measure.tcl`` with a changing replica current; the
       30-sample run (``make monitor-samples``, commit f247928, worst error
       1.06 dB).
   * - D5
     - The running IF common mode sat up to 74 mV below vref, because the loop
       gain was 14 to 19 dB.
     - moderate
     - Half the degeneration in the error pair and longer PMOS loads gave 23
       to 25 dB of loop gain at 46 to 49 deg. With lo_supply the saturated
       switches raise the IF node's resistance, and 3.5 kohm of degeneration
       gives 21 to 26 dB at 51 to 58 deg.
     - Project row ``if_cm`` (conversion, running IF common mode within 30 mV
       of 0.6 V, every corner); ``cmfb_stability`` in both held states. Under
       mismatch the monitor samples print it, and it misses there (30 samples
       of ``make monitor-samples``, commit f247928, worst -51.2 mV, listed;
       -114.6 mV before the bias's reference devices were enlarged).
   * - D6
     - ``cmfb_loop`` printed only a message for a held state without a margin,
       so the row was judged on the other state.
     - moderate
     - Such a state prints its reason and then a margin of 0.
     - ``tests/test_cmfb_loop.tcl`` runs the deck's own reporting section on a
       state with no crossing and on one away from the running stack current.
   * - D7
     - The transformer was sized for 170 ohm while the buffer presents more, and
       its halves were not coupled, so the common mode met the differential
       tank.
     - moderate
     - Sized for the 245 ohm that the wider buffer presents, with every half
       winding coupled to the other three (halves at kh = 0.5, assumed). The
       tank is sized at the typical total drain capacitance, midway between the
       MIM corners.
     - ``tests/test_transformer.tcl``; ``rf_common_mode`` at tt (drain common
       mode 4.7 mV against 33.9 mV with the old model).
   * - D8
     - Measurement code took swapped columns, a cut last line, a 25 ns reference
       run and a capacitance typed in picofarads, and ``make BENCH
       CORNER=nokit`` emptied earlier results.
     - moderate
     - Columns by name, files that end with a full line, a reference of at
       least 120 ns, ranges on every sizing input, and a corner check in the
       Makefile before signoff runs.
     - ``tests/test_bench_post.tcl``, ``tests/test_measure.tcl``,
       ``tests/test_transformer.tcl``, ``tests/test_make.tcl``.
   * - D9
     - The README claimed ``ctrl_errors = 0`` at every corner while only tt had
       been run, and lacked a getting-started block.
     - moderate
     - ``ctrl_cosim`` and ``ctrl_gates`` were run at all four corners (0 errors
       in each), and the README gained the missing parts.
     - The README, read once more from the top as a new user would.

Review of the architecture changes
----------------------------------

The new gm replica loop of the bias, the two-phase LO buffer and the stack
bias were reviewed by a reviewer who saw only the specification, the plan and
those three cells, by reading and hand calculation, with no simulation. A1
and A2 are fixed. A3 is open and stands in ``signoff/pending``, and A4 and A5
were left as they are, for the reasons given.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - The replica pair's threshold mismatch (about 8.8 mV of sigma for two
       3 um by 0.13 um devices) is 27% of the 32.8 mV across the string, so gm
       moves by about -2.1 and +2.7 dB at one sigma, computed.
     - serious
     - 217 mV across the string, its current and the target from one
       threshold-referenced mirror, and larger reference devices. The
       replicas stay one 3 um finger each, placed side by side with a dummy
       at each end, because in the kit's mismatch model a second finger a
       side narrowed the gm spread only from 0.52 to 0.39 dB at 0.18 mA more.
       A scratch Monte Carlo of gm_block (seeds 1 to 20, tt, not committed)
       gave a gm spread of 0.52 dB at one sigma against 2.53 dB before.
     - ``monitor_mismatch`` (10 samples at tt, worst error 1.26 dB on commit
       8604ee0) and ``make monitor-samples`` (30 samples).
   * - A2
     - The string current comes from the constant-gm core and the target from
       the threshold reference, so the gm target drifts with temperature by
       about +2.3 and -2.0 dB at -40 and 85 C at tt, computed.
     - moderate
     - Fixed with A1: string and target come from one reference, so gm
       moves +0.08 and -0.05 dB from 27 C at -40 and 85 C at tt
       (``gm_block --at temp=-40,27,85``; before +0.54 and -0.56 dB).
     - ``gm_hold`` at every corner (8.32 to 10.36 mS against 8.03 mS on the
       schematic).
   * - A3
     - The quad-source replica's drain follows VDD while the real switch's
       drain sits at 0.6 V, so above about 1.15 V the buffer gate rises more
       than the stack has room for, computed.
     - moderate
     - Not made yet: hold the replica drain at vref.
     - ``stack_headroom`` at every corner (11.5 mV at ff_hot on the
       schematic, with the LO drivers on lo_supply).
   * - A4
     - In power-down several LO-buffer paths hold one off PMOS alone across
       1.32 V (about 115 um of minimum-length devices), computed.
     - moderate
     - Not made, because the paths are the output drivers (40 um PMOS and
       20 um NMOS a phase), which would need series devices as wide as
       themselves in the path that drives the quad gates at 2.44 GHz. Both
       LO buffers leak 437 nA at ff_hot (``pd_blocks``), and the whole circuit
       0.78 uA against 2 uA (``powerdown``, commit 8bafb32).
     - ``powerdown`` and ``pd_blocks`` at ff_hot.
   * - A5
     - Long-channel PMOS devices in the bias stand alone across the supply in
       power-down.
     - minor
     - Not made, because the bias leaks 59 nA at ff_hot (``pd_blocks``,
       commit 8bafb32), under a tenth of the whole circuit's 0.78 uA.
     - ``powerdown`` and ``pd_blocks`` at ff_hot.

Review of the LO driver supply
------------------------------

The LO driver supply (lo_supply, with the new ports of lo_buffer, stack_bias
and bias) was reviewed on its first cut by one reviewer who saw only the
specification, the plan and the changed cells, by reading and hand
calculation, with no simulation. C1 to C3, C5, C7 and C8 are fixed, and the rest stand in
``signoff/pending`` or are left as they are, for the reasons given.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The clamp's 50 kohm and 0.5 pF filter, behind the 48 kohm of vref,
       settles in about 54 ns, so the rail is late at wake-up, computed.
     - high
     - The filter is gone, and the clamp's gate is on vref.
     - ``wakeup`` at every corner.
   * - C2
     - In power-down the clamp holds the rail low, so the header stands
       alone across 1.32 V, computed at 1.2 to 4 uA.
     - high
     - Shown first (1.89 uA at ff_hot, ``powerdown``). A footer under the
       clamp lets the rail float up, so the header has no drop.
     - ``powerdown`` and ``pd_blocks`` at ff_hot.
   * - C3
     - At 1.08 V the header drops 40 to 50 mV and the rail sags over each
       edge, which the stack's headroom cannot spare, computed.
     - high
     - The header is 600 um wide (2.4 mA in saturation).
     - ``stack_headroom`` at every corner.
   * - C4
     - The drivers' PMOS sees about 1.05 V of drive and their NMOS the whole
       supply, so the phases cross low.
     - moderate
     - The block bench now runs the drivers from lo_supply, and the driver
       NMOS is 16.5 um against the 40 um PMOS: 3.6, 4.7, 7.5 and 8.4 deg
       at tt, ss_cold, ss_hot and ff_hot (commit 8770c2f). The whole
       circuit crosses lower than the block bench, and two fast crossings
       miss (listed).
     - ``lo_antiphase`` at every corner (``lo_buffer_block``); the monitor
       bench's ``lo_phase_error_deg``.
   * - C5
     - The rail needs the bias, which the test word's LO-only states do not
       enable, so the drivers then run into a dead rail. With the LO static
       the clamp takes the whole header current.
     - moderate
     - The bias and lo_supply follow the LO chain's enable (F5), and the
       clamp is gone.
     - ``lo_states`` at every corner.
   * - C6
     - The switches' drive is an NMOS threshold against a PMOS one, which
       the monitor's NMOS replica cannot see, and the rail has no test access.
     - moderate
     - Not made. The monitor row holds at every corner and in the mismatch
       samples. The test word's state with lo_on alone isolates the LO
       chain's supply current, which ``lo_states`` prints, but the rail has
       no access of its own (listed).
     - ``monitor`` at every corner, ``monitor_mismatch`` and
       ``make monitor-samples``.
   * - C7
     - The clamp is one follower, not a feedback amplifier, but no bench
       shows the rail's recovery.
     - low
     - The rail is now a feedback loop, and its bench prints the droop and
       the settling after the LO starts and after a hold release.
     - ``lo_rail`` and ``rail_loop`` at every corner.
   * - C8
     - The rail's ripple reaches vref through the clamp's gate, and the
       filter that C1 removed made that path weaker.
     - low
     - The clamp is gone. vref now drives the rail amplifier's input, and
       moves 1.4 to 1.9 mV peak-to-peak with the rail's ripple at ss,
       -40 C (``make supply-cold``, commit 8770c2f).
     - ``lo_rail`` (vref_ripple_mv) and ``if_cm`` at every corner.
   * - C9
     - The plan's block list, budgets and headroom section do not know the
       new block.
     - low
     - The README and the datasheet describe lo_supply, its current and its
       effect on the headroom. The plan itself is not part of the project.
     - The README and the datasheet.

Review of the signed-off circuit
--------------------------------

The signed-off circuit was reviewed by reading its netlists, benches and
documents and by short schematic runs with probes at the rail's header and
clamp, a top-level operating point from a new user's deck, and transients on
the extracted core at the crossings. What is still open stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - The LO drivers' rail is not regulated. The header runs in triode and
       the clamp is off at 1.08 V, so the rail follows VDD (1.042, 1.144 and
       1.200 V at ss, -40 C for 1.08, 1.2 and 1.32 V) and the gain moves with
       it (12.30, 12.05 and 11.77 dB).
     - serious
     - lo_supply holds the rail at 7/4 of vref with an error amplifier and a
       PMOS pass device, in a stated window of 1.00 to 1.15 V. At ss and
       1.08 V the rail sits in dropout at the supply less the pass device's
       drop. At ss, -40 C the running rail is 1.063, 1.105 and 1.122 V and
       the gain 11.53, 11.61 and 11.82 dB for 1.08, 1.2 and 1.32 V (0.28 dB
       of spread, schematic, ``make supply-cold``, commit 8770c2f). The
       rail follows vref, which misses the window at three fast crossings
       and reaches its top at ss, 1.32 V, -40 C (listed, G1).
     - ``lo_rail`` (rail_window_low, rail_window_high) at every corner;
       ``make supply-cold``; ``make crossings`` with ss and tt at 1.32 V,
       -40 C.
   * - E2
     - The LO chain dumps current through the clamp: 1.73 mA at ff_hot, where
       the whole circuit draws about 11.8 mW, and the power row is judged at
       tt only.
     - serious
     - The pass device carries the drivers' current and the 50 uA shunt, and
       the clamp is gone. The LO chain still exceeds the plan's 1.6 mA,
       because drivers and predrivers alone take more (listed as
       ``lo_current``, with the C V f calculation and three attempts). The
       project row ``power_ff_hot`` holds the active power at ff_hot to
       12.5 mW.
     - ``current_budget`` at every corner (first stages, predrivers, pass
       device, drivers and the rest of lo_supply apart); ``power_ff_hot``.
   * - E3
     - The top level's operating point with EN high is the LO latch's middle
       solution: both quad gates at 0.05 V, the IF at VDD and 4.95 mA. A rest
       state with both phases low would pass ``lo_rest``.
     - serious
     - ``lo_rest`` counts every sample from 60 to 100 ns in which both phases
       sit on one side of mid-rail. DC and small-signal analyses hold the
       quad with the test word's hold bits and take a transient operating
       point (README), because a ``.nodeset`` on the latch alone does not
       move the middle solution (design notes).
     - ``top_op`` at every corner (both quad gates, the IF common mode and
       the supply current); ``lo_rest`` at every corner
       (``lo_buffer_block``).
   * - E4
     - Quad, buffer and common-mode loop draw 1.35 mA at tt against the
       specification's 1.0 mA, and no table shows the plan's figure beside
       the specification's.
     - moderate
     - The README's budget table gives the specification's share, the
       plan's figure and the measured current at every corner, with the
       reason for each difference.
     - ``current_budget`` at every corner.
   * - E5
     - Statements false against the netlist: the header's "about 2.4 mA",
       "the header feeds more than the LO drivers draw", "near 1.05 V", the
       loop gain of the common-mode loop, and the IF shunt taken with the LO
       held.
     - moderate
     - The header and clamp are gone with their comments. The common-mode
       loop's comment no longer gives a loop gain beside the offset, and the
       README names the runs of its rail, loop-gain and IF shunt figures.
     - Read once more against the netlists; ``cmfb_loop``,
       ``if_impedance`` and ``lo_rail`` at every corner.

Review of the revised plan
--------------------------

The plan's new parts (the regulated rail and its budget, the rest state, the
drawn cells' configurations and the macro) were reviewed by hand calculation,
with no simulation.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - A pass device that carries only the drivers' current has about 1 uA
       in it while the LO is held, so a compensated loop rings in hold, and
       the droop at LO start (about 48 mV at 1.32 V) exceeds the stack's
       margin.
     - serious
     - A divider of about 21 kohm is the 50 uA standing shunt, and a 2 kohm
       zero resistor with the 1 pF Miller capacitor gives 60 to 67 deg with
       the LO held and 90 to 97 deg running where the loop regulates. The
       droop when the LO starts stays 52 to 180 mV, because the pass
       device's gate must move about 90 mV before it carries the drivers'
       current (listed as the missed row ``rail_droop``, three attempts in
       the design notes).
     - ``rail_loop`` (rail_stability, held and running) and ``lo_rail``
       (droop and settling after the LO starts and after a hold release) at
       every corner; ``powerdown`` at ff_hot.
   * - F2
     - Six drawn cells' configurations each carrying a whole-circuit gain
       row would add about 350 CPU-minutes.
     - serious
     - Each drawn cell's configuration will hold one row from a short bench
       of that cell alone. ``make signoff`` starts the core's configuration
       once the models run has printed its rows, in the cores that its fault
       phase leaves idle.
     - CI's wall and CPU time in the README.
   * - F3
     - One flat macro would simulate the test word's kit cells in every gain
       run, and the flow's power grid names VDD where the word runs from
       VDDT.
     - serious
     - Not made yet: the macro is not drawn.
     - None yet.
   * - F4
     - A symmetric latch keeps its middle DC solution under any imbalance
       weaker than itself.
     - moderate
     - The rest state is judged in a transient (``lo_rest``), and DC
       analyses hold the quad with the test word (E3).
     - ``lo_rest`` and ``top_op`` at every corner.
   * - F5
     - The bias and lo_supply follow gm_en, sw_en and mon_en only, so the
       test word's LO-only states run the drivers into a dead rail.
     - moderate
     - The LO chain's enable is on while it runs or holds, the bias is on
       when any block is on, the LO chain included, and lo_supply follows
       the LO chain's enable or the stack's, since the stack's replica takes
       the rail.
     - ``lo_states`` at every corner (LO on alone, hold A, hold B, run);
       ``powerdown`` at ff_hot.

Review of the regulated LO rail
-------------------------------

The regulated rail of lo_supply (an NMOS-input error amplifier, a 300 um PMOS
pass device, Miller compensation with a zero resistor, a 3 pF reservoir and a
seven-unit divider as the 50 uA shunt, setting the rail to 7/4 of vref) was
reviewed on its first cut by one reviewer who saw only the specification, the
plan and the cells lo_supply, lo_buffer and giefoldmixer. The reviewer worked
by hand calculation and by short ngspice decks of lo_supply and lo_buffer with
an ideal vref and ib, a linear 130 fF load on each driver output and a
resistor for the running load. Loop stability held in every case the reviewer
ran: 69 and 70 deg with the LO held at tt and ff_hot, 98 to 100 deg running.
None of G1 to G10 is fixed yet. Each open one stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - The rail is 7/4 of vref, so vref's spread of about 40 mV either way
       becomes about 70 mV on the rail. With vref at 0.56 V the running rail
       is 0.990 V at tt and 0.998 V at ff_hot (reviewer's decks), where the
       common-gate buffer leaves saturation at the LO peak, and the ripple's
       trough lies 17 to 20 mV lower.
     - serious
     - Not made (listed). The reviewer proposes to regulate the rail on the
       stack's own need, the quad-source node of the stack_bias replica,
       instead of a fixed ratio of vref.
     - ``stack_headroom`` at every corner with the real vref;
       ``make crossings`` (``lo_rail`` and ``stack_headroom`` at seven
       crossings).
   * - G2
     - At 1.08 V the rail does not regulate at any process corner: with an
       ideal 0.6 V vref the held loop gain is 6.6 dB at tt, -4.9 dB at ff
       and 85 C, 1.9 dB at ss_hot (reviewer's decks). Near 1.08 V the rail
       is VDD less the pass device's drop, and a supply step passes through.
     - serious
     - Stated as the design's behaviour at the low supply (README,
       limitations) and listed with E1. The loop bench reports a loop whose
       gain stays under 0 dB as one that cannot ring.
     - ``rail_loop`` at every corner; ``make supply-cold`` (the rail and its
       loop at ss, -40 C for 1.08, 1.2 and 1.32 V).
   * - G3
     - The amplifier's DC gain is only 33 to 43 dB, and pg must sit near VDD
       while the mirror diode sits at 0.72 V, so fb lies 14 to 24 mV above
       vref and the rail moves 15 to 23 mV between held and running.
     - moderate
     - Not made (listed). A longer xm2 and xl2, or a cascoded output branch.
     - ``lo_rail`` prints the rail held and running at every corner.
   * - G4
     - At EN the pass device stays off until ib arrives while the LO drivers
       already run, so the rail collapses: to 0.50 V at ss_cold with ib
       50 ns late, back within 2 mV of its level about 130 ns after EN
       (reviewer's decks, ib delay assumed); to 0.85 V at tt with ib at EN.
     - serious
     - The wake-up bench judges the gain's settling with the real bias at
       every corner, and the rail bench prints the rail's own start-up.
       A rail-good gate on the LO's run, or a stronger loop during the
       bias's fast-start pulse, is not made (listed).
     - ``wakeup`` at every corner; ``lo_rail`` (rail_start_ns).
   * - G5
     - The rail droops 115 mV at tt and 135 mV at ff_hot when the LO starts
       from a live rail (hold release), below the 0.99 V at which the buffer
       leaves saturation, and recovers in about 30 ns. Holding the droop to
       30 mV would need about 190 pF.
     - moderate
     - Listed as the missed row ``rail_droop``. The plan's claim that the
       droop stays inside the stack's headroom does not hold with a 50 uA
       shunt (design notes).
     - ``lo_rail`` (droop and settling after the LO starts and after a hold
       release) at every corner.
   * - G6
     - The rail's ripple at 2.44 GHz is 37 mV at tt and 45 mV at ff_hot
       peak-to-peak (reviewer's decks), with its trough just after each
       gate's rising edge, and the driver outputs peak above the rail.
     - moderate
     - Not made (listed). A reservoir split beside each driver and about
       twice as large.
     - ``lo_rail`` (rail_ripple_mv) at every corner.
   * - G7
     - The LO chain with lo_supply draws 2.54 mA at tt, 2.93 mA at ff_hot and
       2.19 mA at ss_cold against the plan's 1.6 mA, of which the rail's own
       overhead is about 120 uA.
     - moderate
     - The README's budget table is rewritten from ``current_budget`` and
       the C V f calculation, and the miss stays listed as ``lo_current``.
     - ``current_budget`` at every corner.
   * - G8
     - xpark ties ib to VDD while lo_supply is off. In a state with the bias
       on and the rail off the bias's 20 uA for lo_supply flows from VDD
       through xpark, and unless the bias's ib_lo output has a second off
       device this path holds one.
     - moderate
     - Not made (listed). A stacked switch in the ib line in place of the
       parking device.
     - ``powerdown`` and ``pd_blocks`` at ff_hot.
   * - G9
     - The input pair's random offset is about 3.5 mV at one sigma, 11 mV at
       three sigma on the rail, computed, and the divider's footer adds
       about 3 mV.
     - minor
     - Left as it is. It adds to G1.
     - None.
   * - G10
     - vref, shared with the common-mode loop, sees the rail's ripple
       through xm2's gate capacitance; not quantified by the reviewer.
     - minor
     - Measured: vref moves 1.4 to 1.9 mV peak-to-peak while the LO runs
       at ss, -40 C over the supply range (``make supply-cold``, commit
       8770c2f), so nothing was changed.
     - ``lo_rail`` (vref_ripple_mv) at every corner.
