Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete cases by
hand and reported only faults that they could show. Each finding below is fixed in the architecture, and the
last column names the bench, row or test of ``signoff/sante.toml`` that now covers it. A second reading of the
plan and the specification added the cases C1 and C2, a review of the first landing added R9 to R11 and its minor
findings, and a review of the corners-and-layout landing added R12 to R15, its minor findings and the sign-off
cost, and a review of the plan beyond the specification added R16 to R20 and its minor findings. Every bench, row
and fault named in the last column ran in the full run on e9f4db9 (``.ci/run`` in a fresh clone, 50.0 minutes on 8
cores), whose figures the README and the datasheet give; the tests named there run in the same CI. Every covering
row passed in that run except ``lx_overshoot``, which stands in ``signoff/pending``, and ``backfeed_low`` (R9),
which read -0.1001 mA at ff_cold and was mended after that run (design notes, Peak limit, idle and standby of the
buck); the full run was not repeated on the mended design.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 30 18

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Idle, load off, VOUT 2.5 V at tt: a two-state buck hunts between about -16 and +13 mA and the linear
       stage sources the negative part from the rail, 6.5 to 7.3 mA against 4 mA.
     - Serious
     - Discontinuous mode. A zero-current detector opens MNL, and both switches stay open until the linear
       stage sources more than I_H again.
     - ``idle`` bench, row ``rail_current`` (prints ``edges`` too)
   * - R2
     - ENV held at 3.5 V from a 3.0 V battery at the slow corners: MPH stays closed, the inductor current
       reverses into the battery and VOUT collapses near 3.1 V.
     - Serious
     - MPH opens when its current would reverse (LX above VBAT), and its n-well follows the higher of VBAT and
       LX.
     - ``ripple`` at 3.5 V at every corner (row ``psrr``), ``sine`` at VBAT 3.0 V (rows ``efficiency``,
       ``tracking``)
   * - R3
     - EN, BUCK_EN and TRIM at VCCD 1.6 V, ss_cold: 5 V gates read a high input as low, so the buck stays off
       and the trim DAC's switches stay open.
     - Serious
     - The ``lvlshift`` cell, VCCD to VRAIL and VCCD to VBAT, flipping at 1.6 V at ss_cold.
     - ``sine`` at ss_cold (rows ``efficiency``, ``tracking``), ``iq`` at ss_cold (row ``iq_trimmed``)
   * - R4
     - Buck disabled: L with 8 to 12 pF on LX resonates at 14 to 20 MHz near the loop's crossover, cutting
       bandwidth and phase margin.
     - Serious
     - A damping switch of about 1 kOhm from LX to VOUT closed while both switches are open, and a loop bench
       of the whole circuit with the inductor and LX parasitics, 1000 points a decade.
     - ``loop`` bench on the extracted linamp, rows ``bandwidth`` and ``phase_margin``
   * - R5
     - VRAIL ramping from zero with BUCK_EN high and a 4.2 V battery: a non-overlap gate always closes one
       switch, and MPO's drain diode feeds the rail from the battery.
     - Serious
     - One buck enable in the battery domain (BUCK_EN, EN, RAIL_OK and a battery undervoltage lock) that holds
       both switches open when its inputs are unpowered.
     - ``startup`` bench, rows ``startup`` and ``startup_peak``
   * - R6
     - Iq row, six samples: a 1:100 sense device of a few um of gate has a ratio sigma of 4 to 8 %, and a
       one-sided search leaves up to one LSB. The budget came to 27 to 35 % against 25 %.
     - Serious
     - Sense with ten of MNO's unit fingers against 10·IREF, offset trimcomp's trip by 1.5 uA of Iq/10, and
       hold temperature drift to 10 %.
     - ``iq`` bench, row ``iq_trimmed`` at every corner with six mismatch samples
   * - R7
     - Sine at ss_hot, VBAT 4.2 V: the follower's inductive output impedance divides the LX square wave into 115
       to 257 mV peak to peak at VOUT.
     - Serious
     - Loop budgeted at the in-service point, for at most 60 mV peak to peak. As built, cascoded compensation,
       an input pair of six native fingers a side and cascodes kept saturated at 125 C bring the output
       inductance near Iq to 0.056 uH at tt, 0.092 uH at ss_hot and 0.036 uH at ff_cold on the extracted linamp,
       and to 0.088 to 0.092 uH at the hot crossed corners.
     - ``linamp_block`` (rows ``lout_slow``, ``lout_fast``), ``startup`` (row ``startup``), ``sine``
       (``ripple_mv``, rows ``tracking``)
   * - R8
     - The locked rows need about 38 whole-circuit transients, 24 trim runs and 12 loop sweeps, about 230 CPU
       minutes at the plan's first rate.
     - Serious
     - Hann-windowed DFT over four ripple periods, transients started from ``.ic`` values, at most 10 CPU s per
       simulated us.
     - CPU time of each bench in the README, from the CI run
   * - Minor
     - hyscomp's inputs reach 3.5 V above a 3.0 V battery.
     - Minor
     - hyscomp runs on VRAIL with an NMOS pair.
     - ``ripple`` at 3.5 V, ``sine`` at VBAT 3.0 V
   * - Minor
     - The power budget assumed a buck that follows the envelope.
     - Minor
     - Budget counts a slew-limited buck (5 mA of linear sourcing at tt, 14 mA at ss_hot).
     - ``sine``, row ``efficiency``
   * - Minor
     - The model's loop parameters were taken with the buck off.
     - Minor
     - Taken at the in-service point, with a Thevenin load at VOUT's level.
     - ``model`` and ``agreement`` benches, which take the bandwidth from linamp_block into 50 Ohm returned to the
       output's level (rows ``tracking_error``, ``model_agreement``, ``efficiency_model``)
   * - Minor
     - MPO left saturation at 80 mA and 3.5 V from a 4.75 V rail.
     - Minor
     - MPO sized to stay saturated there.
     - ``ripple`` at 3.5 V at ss_cold and ss_hot (row ``psrr``)
   * - Minor
     - A slow start-up ramp could give a negative settling time.
     - Minor
     - ``startup`` prints max(0, t), and no value when the output ends outside the band.
     - ``tests/test_measures.py`` (settling cases)
   * - Minor
     - Repeating the search at every temperature would trim each point apart.
     - Minor
     - ``iq`` drops TEST and forces the found code on TRIM_PIN for the six points.
     - ``iq`` bench
   * - Minor
     - BUCK_EN falling with current in the inductor.
     - Minor
     - The zero-current detector turns the buck off.
     - ``buck_off`` bench, project row ``buck_off_lx``
   * - Minor
     - The input pair in weak inversion cannot slew 30 V/us at a 25 MHz unity-gain frequency.
     - Minor
     - The input pair is biased above weak inversion or degenerated.
     - ``sine`` (row ``tracking``)
   * - Minor
     - The quiescent figures of the power and idle budgets disagreed.
     - Minor
     - Both use 2.7 mA.
     - ``idle``, row ``rail_current``
   * - C1
     - VBAT 3.0 V, ENV held at 3.5 V: MPH opens at its reverse-current stop. If that stop is latched until COMP
       changes, MPH never closes again when ENV drops to 2.5 V, and the rail carries the whole load.
     - Serious
     - The stop is held until COMP ends the request or the detector has been clear for about 200 ns, so it
       clears once the damping switch brings LX below VBAT with VOUT below VBAT.
     - ``resume`` bench, project row ``resume_switching`` (inductor current after the drop)
   * - C2
     - The trim reads Iq from MNO, which carries Iq only at zero output current. Trimmed with the load connected,
       the search ends high and Iq lands above 1.25 mA.
     - Serious
     - One trim condition for the bench and the datasheet: load disconnected, BUCK_EN low, ENV at 2.5 V.
     - ``iq`` bench (its deck sets that condition), README trim procedure
   * - R9
     - Battery connected last (VBAT at 0 V) with VRAIL, VCCD, EN and BUCK_EN up, ENV 2.5 V at tt: GP sits near
       0 V while the switched well follows LX at VOUT, so MPH conducts from LX into the battery. 367 mA from the
       rail and 316 mA into the VBAT pin; a 2.0 V cell with ENV at 3.5 V is charged the same way.
     - Serious
     - GP's off level is taken from the switched well, max(VBAT, LX), so MPH is held off whenever LX is above
       VBAT, powered or not. The reverse-current sense pair sits in the same well.
     - ``backfeed`` bench at 0 V and 2.0 V, rows ``backfeed_flat``, ``backfeed_low`` (battery current) and
       ``backfeed_flat_rail``, ``backfeed_low_rail`` (rail draw)
   * - R10
     - VCCD lost while EN and BUCK_EN are high, VRAIL and VBAT up: the input inverter dies with VCCD, neither
       pull-down is on, and the latch keeps OUT at 5.0 V.
     - Serious
     - Every level shifter carries a VCCD-loss reset that pulls its latch to OUT low.
     - ``lvlshift`` bench with VCCD and the input removed, row ``shifter_lost``
   * - R11
     - VRAIL ramping slowly with its 20 mV ripple through the RAIL_OK trip: a comparator without hysteresis follows
       the ripple and toggles the buck's enable. Each fall opens both switches at once, and the inductor current
       freewheels through MNL's body diode.
     - Serious
     - About 130 mV of hysteresis on RAIL_OK, and every disable source lets the zero-current detector end the
       last cycle before both switches open.
     - ``rail_monitor`` bench, rows ``rail_ok_edges`` and ``rail_ok_hysteresis``; ``buck_off`` bench (BUCK_EN
       falling with the low side on), row ``buck_off_lx``
   * - Minor
     - The battery lockout's hysteresis switch, a PMOS across the middle divider resistor, sees too little gate
       drive to close, so the hysteresis is near zero.
     - Minor
     - The hysteresis resistor is at the bottom of the divider, shorted by an NMOS.
     - ``drivers`` bench (prints ``uvlo_rise_v`` and ``uvlo_fall_v``)
   * - Minor
     - After a zero-current stop LX rings towards twice VOUT for the 20 ns before the damping switch closes.
     - Minor
     - The damping switch closes at once after a zero-current or reverse-current stop, and 20 ns after a dead
       time.
     - ``sine`` at ss_hot with VBAT 3.0 V, row ``lx_overshoot_sine``; ``resume`` at every corner, row
       ``lx_overshoot``
   * - Minor
     - No bench held the detectors' trips with mismatch; the zero-current trip sits within a sigma or two of
       zero.
     - Minor
     - The drivers bench carries fixed-seed mismatch samples on both detectors.
     - ``drivers`` bench, rows ``reverse_current_trip`` and ``zero_current_left`` (eight samples)
   * - Minor
     - The switching benches started with 0.4 to 0.65 A in the inductor, because ``.ic`` forced VOUT while the
       buck was enabled at the operating point.
     - Minor
     - BUCK_EN rises 20 ns after t = 0 in sine, ripple, idle and resume.
     - Those benches (design notes, first microsecond of the sine bench at tt)
   * - Minor
     - ``trim_ctrl`` can take its first decision within 1 us of TEST rising while trimcomp needs about 2 us to
       start.
     - Minor
     - Wait at least six clocks after TEST rises before the first decision.
     - ``trim_logic`` bench (rows ``logic_bench`` and ``logic_reset``), whose searches raise TEST with RST_N
       high; ``iq`` bench, which raises TEST 0.2 us after its power-on reset (row ``iq_trimmed``)
   * - R12
     - rail_monitor at ss_cold with twelve samples: the rising trip of RAIL_OK is 4.701 V nominal and 4.612 to
       4.802 V over the samples, so two samples never enable the buck on a 4.75 V rail. With the buck held off
       the sine bench reads 54.91 % at ss_cold, VBAT 3.0 V, VRAIL 4.75 V.
     - Serious
     - A trip set by a bandgap's VREF against the rail divided by equal units, near 4.34 V, and a comparator pair
       sized for a few mV of offset. The first fix, IREF into a kit resistor, moved with the resistor corner and
       missed at the crossed passive corners.
     - ``rail_monitor`` bench, rows ``rail_ok_rise`` (every corner) and ``rail_ok_rise_mismatch`` (eight samples
       at every corner), now 4.15 to 4.45 V; ``make crossed`` (``doc/crossed_corners.md``) at every crossed
       corner
   * - R13
     - The drivers bench ramps the low side's current at 0.15 A/us, against VOUT/L, up to 0.35 A/us, in service.
       At 0.375 A/us and ss_cold the zero-current stop leaves -16.9 mA nominal and -15.6 to -19.4 mA over eight
       samples, against the row's -15 mA.
     - Serious
     - The bench at the steepest service slope, and a detector that meets the row there.
     - ``drivers`` bench at 0.375 A/us, rows ``zero_current_left`` (eight samples) and
       ``zero_current_left_corners``; row ``zero_current_left_gentle`` at 0.15 A/us
   * - R14
     - The layout pairs the translinear references, the replicas and the trim DAC's units with the wrong devices
       or none. The replica's narrow fingers alone give ratio errors of +6 % at +10 mA, -8 % at -10 mA and +27 %
       at +2 mA on the schematic at tt, which no row sees.
     - Serious
     - Translinear units and replicas inside the output arrays, the DAC in common centroid with dummies, and rows
       on hyscomp's thresholds measured through the real replica.
     - ``layout/linamp.tcl`` (xmtlpa and xmtlna inside MPO's and MNO's arrays, xmtlpb and xmtlnb beside xmabp
       and xmabn, each replica one unit finger inside its array for a 1:100 ratio with hyscomp's sense at
       1 kOhm, the DAC's 31 units in common centroid between dummies), LVS and DRC of ``signoff/linamp.toml``
       with the fault ``gndo_substrate_tap``; ``threshold`` bench, rows ``output_threshold_rise`` and
       ``output_threshold_fall`` (eight samples at tt) and their ``_corners`` rows
   * - R15
     - Loop bench at ss_hot and 2.5 V on the extracted linamp: the loop gain stays between -2 and -6 dB from
       its first crossing to about 200 MHz, so the gain margin with the load disconnected is 5.0 to 6.1 dB and
       the closed loop peaks +1.6 dB at 166 MHz.
     - Serious
     - A loop whose gain keeps falling through crossover, at least 10 dB of gain margin and at most 1 dB of
       closed-loop peaking, loaded and unloaded.
     - ``loop`` bench, rows ``gain_margin``, ``gain_margin_unloaded``, ``peaking`` and ``peaking_unloaded`` at
       every corner and level; ``linamp_loop`` rows ``linamp_gain_margin`` and ``linamp_peaking`` of
       ``signoff/linamp.toml`` (a series RC on VOUT and four compensation plates a side; design notes, Gain margin
       and peaking of the linear loop)
   * - Minor
     - ``trim_ctrl`` samples TRIM_CMP, an analog comparator's output with no timing relation to CLK, with no
       synchroniser, and takes its first decision before trimcomp starts when TEST rises with RST_N high.
     - Minor
     - Two-flop synchronisers on TEST and TRIM_CMP, four clocks a bit and a six-clock wait after TEST.
     - ``trim_logic`` bench (rows ``logic_bench`` and ``logic_reset``), ``trim_flow`` bench (rows
       ``logic_setup_slack``, ``logic_hold_slack`` and ``logic_route_violations``)
   * - Minor
     - buck_off prints il_off_ma and gn_off_v under no row, and at ff_cold the low side is already open when
       BUCK_EN falls, so buck_off_lx passes without testing its case.
     - Minor
     - Time the fall into a low-side interval at every corner, under a row on il_off_ma.
     - ``buck_off`` bench, which lowers BUCK_EN 100 ns into the low side's interval, row ``buck_off_current``
       (at least 10 mA, every corner)
   * - Minor
     - dead_time has 0.1 ns of margin at ss_hot and no mismatch samples.
     - Minor
     - A dead-time row with eight samples at ss_hot.
     - ``drivers`` bench, row ``dead_time_samples`` (the delay stages shortened to L = 1.5 um)
   * - Minor
     - The replica reads 53 mA at 80 mA of output current (3.5 V out, 4.75 V rail, ss_hot), because its drain
       rides 0.53 V up on hyscomp's 10 kOhm.
     - Minor
     - None needed: the error lies above the threshold.
     - None. With the 1:100 replica and 1 kOhm (R14) the drain would ride about 0.8 V up at 80 mA by the
       ratio alone (worked, not simulated), still above the threshold
   * - R16
     - ripple at ss_hot, VBAT 3.0 V, VRAIL 4.75 V, ENV 2.5 V: the buck's own line near 0.9 to 1.05 MHz, 5 to 6 mV
       at VOUT, leaks 0.12 to 1.8 mV into a one-run Hann window of four 680 kHz periods, against the 0.10 to 0.18
       mV that the rail causes.
     - Serious
     - Keep the difference of two runs, with and without the rail's ripple.
     - ``ripple`` bench as it is (two runs a level), row ``psrr``; its known-answer case in
       ``tests/test_measures.py``
   * - R17
     - The short bench at any corner: with VOUT shorted the replica holds COMP high, so a peak-limit stop that
       opened MPH alone would leave 0.3 to 0.6 A decaying through MNL's body diode for microseconds, and before
       any limit the inductor rose to 0.66 A with MPH closed throughout.
     - Serious
     - A peak limit on a sense finger of MPH, blanked after turn-on, that reads the comparator as low as a
       disable does, so MNL takes the current after the dead time and the zero-current stop re-arms it. The buck
       also idles while VOUT is below about 0.8 V, so a short finds the high side open.
     - ``peak_limit`` bench, rows ``peak_limit`` (every corner), ``peak_limit_samples`` (eight samples at ss_hot
       and ff_cold), ``peak_limit_blanking``, ``peak_limit_handover``, ``buck_idle_short`` and
       ``buck_idle_release``; ``short`` bench at ss_hot and ff_cold, rows ``short_inductor_peak``,
       ``short_lx_low`` and ``short_resume_switching``; ``sine`` bench, row ``sine_no_buck_limit``
   * - R18
     - VOUT shorted and left so at ss_hot or ff_cold: MPO carries 120 to 250 mA with the whole rail across it,
       0.6 to 1.3 W. The landed macro at tt gave 0.57 A from the rail for the whole short.
     - Serious
     - A source limit in linamp that folds back with VOUT, at most 40 mA at 0 V and at least 1.25 x VOUT/50 Ohm
       + 10 mA up to 3.5 V, and a buck that holds its share small.
     - ``linamp_block`` bench, rows ``source_limit_short`` and ``source_limit_margin`` at every corner; ``short``
       bench at ss_hot and ff_cold, rows ``short_rail_peak``, ``short_dissipation``, ``short_release_peak`` and
       ``short_recovery``; ``sine`` bench, row ``sine_no_source_limit``
   * - R19
     - EN low at tt, VBAT 4.2 V, VRAIL 5.25 V: 223 uA from VBAT into gatedrv's bias and lockout divider, and
       119 uA from VRAIL.
     - Serious
     - Cut gatedrv's bias and lockout divider once EN is low and the last cycle has ended, tie every node that
       then floats, and power hyscomp down with ENR. The rail's 119 uA was hyscomp's second stage and output
       inverter, left floating by the stopped bias and moved by the envelope.
     - ``standby`` bench, EN falling from a running macro, rows ``standby_battery``, ``standby_rail`` and
       ``standby_vccd`` at every corner; ``wake`` bench, rows ``wake_settle`` and ``wake_peak`` at every corner
   * - R20
     - A 33 us short bench at the start-up bench's rate would add about 50 minutes of ngspice time at four
       corners, and each drawn block adds DRC, LVS and extraction.
     - Serious
     - Cost each new bench at one corner before it lands, run the short bench for 2 us of short at the two
       corners that bound the limits, and keep CI within 45 minutes on 8 cores.
     - The run-time table of the README, from the CI run named there; ``ci:ngspice_time`` in
       ``signoff/pending``
   * - Minor
     - After a short is released the inductor's current and the linear stage's limit meet about 60 pF and 50 Ohm,
       which could lift VOUT above the rail.
     - Minor
     - The buck idles while VOUT is low, so it adds nothing to the inductor during a short.
     - ``short`` bench, rows ``short_release_peak`` and ``short_recovery``
   * - Minor
     - The rig's 2.09 Ohm for the inductor's Q drains it about ten times faster than its DC resistance would.
     - Minor
     - The short bench sets the inductor to its DC resistance, 0.15 Ohm.
     - ``short`` bench
   * - Minor
     - A bandgap stuck at zero still lets RAIL_OK rise on the comparator pair's own threshold.
     - Minor
     - A row on VREF itself at the end of the start-up ramp, and a start-up kick that holds VREF at the rail
       until the bandgap runs.
     - ``startup`` bench, row ``vref_startup``; ``rail_monitor`` bench, rows ``vref`` and ``vref_mismatch``
   * - Minor
     - The boost's start-up from a dead rail, its 30 mA budget and its reference before VRAIL exists.
     - Minor
     - Left to the boost's own review.
     - None: the boost is not built
   * - Cost
     - The corners-and-layout run took 273 minutes of ngspice time, 39.7 minutes on 8 cores, and would take more
       than two hours on two cores, past CI's 120 minutes.
     - Serious
     - Cheaper loop, ripple and drivers benches that keep every row, corner and sample.
     - Partly: loop sweeps at 100 points a decade, the KLU solver outside the ripple deck and the drivers bench
       without its battery sweep brought the whole CI to 82 % of the starting run's ngspice time, not two thirds;
       with the threshold bench and the larger linamp of R14 and R15 it is 86 % in the run on 193b25c, and
       ``ci:ngspice_time`` stands in ``signoff/pending`` (design notes, Sign-off cost; README, run times)
   * - Minor
     - Near trimmed codes the 1.5 uA offset is three quarters of a code of Iq/10, so the search may end beside
       the nearest.
     - Minor
     - Documents claim only the nearest code or the next.
     - ``iq`` bench, row ``iq_trimmed``
