Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete cases by
hand and reported only faults that they could show. Each finding below is fixed in the architecture, and the
last column names the bench, row or test of ``signoff/sante.toml`` that now covers it. A second reading of the
plan and the specification added the cases C1 and C2.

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
     - ``loop`` bench, rows ``bandwidth`` and ``phase_margin``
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
     - Sense with ten of MNO's unit fingers against 10·IREF, round the search with half an LSB of offset, and
       hold temperature drift to 10 %.
     - ``iq`` bench, row ``iq_trimmed`` at every corner with six mismatch samples
   * - R7
     - Sine at ss_hot, VBAT 4.2 V: the follower's inductive output impedance divides the LX square wave into 115
       to 257 mV peak to peak at VOUT.
     - Serious
     - Loop budgeted at the in-service point, for at most 60 mV peak to peak. As built, cascoded compensation
       brings the output impedance near Iq to 0.12 uH at tt and 0.20 uH at ss_hot. The start-up row is still
       missed at ss_hot (``signoff/pending``).
     - ``startup`` (row ``startup``), ``sine`` (``ripple_mv``, rows ``tracking``)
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
     - The model is not built yet (``model`` in ``signoff/pending``)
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
     - The rail back-feeds the battery through MPH when VBAT is below VOUT by more than a threshold.
     - Serious
     - GP's off level is the switched well, max(VBAT, LX), and the reverse-current sense pair sits in that well.
     - ``backfeed`` bench, project rows ``backfeed_flat``, ``backfeed_low``, ``backfeed_flat_rail``,
       ``backfeed_low_rail``
   * - R10
     - The level shifters hold their last state when VCCD is lost.
     - Serious
     - Each shifter carries a VCCD-loss reset that pulls its latch to OUT low.
     - ``lvlshift`` bench, project row ``shifter_lost``
   * - R11
     - RAIL_OK has no hysteresis, and a disable opens both switches at once.
     - Serious
     - RAIL_OK has about 130 mV of hysteresis. Every disable source leaves the last cycle to the zero-current
       detector.
     - ``rail_monitor`` bench (rows ``rail_ok_edges``, ``rail_ok_hysteresis``), ``buck_off`` bench
       (row ``buck_off_lx``)
