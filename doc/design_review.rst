Design review
=============

The plan of the channel was reviewed before design work by reviewers who had no part in it.
They worked concrete cases through it at the worst corners and reported faults that they could
show. A second reading of the plan, also without simulation, added the cases C1 to C5, and a
reading of the first cut with its search traced at tt, ss_cold and ff_hot added R11 to R18. A
review of the signed-off channel added R19 to R25, and a review of the changed plan (the
calibration source's pin stage and the drawn cells) R26 to R30. The table keeps each fault, its
severity, the fix, and the test or run that covers it now. Where a later fix replaced an
earlier one, the earlier row says so and gives the final value. A fault whose
test belongs to a part that is not built yet says so; such parts are on the pending list
(``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - IREF pushed into the PMOS diode of ``cal_isrc`` forward-biases its drain; the mirror
       gives nothing and every search step clears its bit.
     - fatal
     - The bench draws 40 nA from ``iref`` to ground through a high-impedance sink.
     - ``cal_isrc_block`` (40 nA within 1 % at VCM, from 1.5 to 2.1 V); ``channel`` code between
       1 and 30.
   * - R2
     - T_int was the high time of INTEGRATE, with unequal latency at its two ends, so a 100 us
       integration lasted 98 to 99 us.
     - serious
     - Clamp and sample each open one edge after the edge that sees INTEGRATE change; the
       benches divide by the clamp-to-sample interval measured on the switch waveforms.
     - ``make test-rtl`` (T_int of 1, 2, 3, 5 and 100 cycles); ``channel`` prints t_int_us.
   * - R3
     - One settle cycle left 0.5 to 1.2 % of the calibration step unsettled at the compare.
     - serious
     - Three settle cycles and a separate sample cycle; 15 cycles a step. Superseded by R12:
       six settle cycles, 18 cycles a step.
     - ``channel`` at every corner; ``model`` compares the model's code and gain with the
       transistors' at every corner.
   * - R4
     - The sample switch stayed closed during the search, so its pedestal was never trimmed.
     - serious
     - The sample switch opens before each strobe and the comparator judges the held value.
       The switch is a minimum NMOS on 40 fF, so its pedestal is 15 to 26 mV over the swing
       in ``cds_block`` and about 7 mV at the compare in ``channel``; VREF carries an
       estimate of it. Superseded by R13 (a slow turn-off leaves 6 to 10 mV, changing by at
       most 2.3 mV over the swing) and R20 (VREF placed by the model).
     - ``cds_block`` (pedestal at three levels); ``pretrim`` against ``channel``.
   * - R5
     - A 10 x 10 um mirror pair at 40 nA is in weak inversion; its 1.5 % sigma fails the frame
       and mismatch rows.
     - serious
     - Thirteen 4 x 10 um devices in series per side (520 um2, gm/I near 6), a self-biased
       cascode inside the cell, and IREF flowing whenever VDD is up.
     - ``gain_error_mismatch`` (8 seeded samples at tt); ``cal_isrc_block`` at ss_cold;
       ``frame`` measures the mirror's sigma on 40 instances at every corner, and its planted
       fault (small stack units) must fail ``frame_spread``.
   * - R6
     - The integration-mode ``loop`` and ``noise`` benches had no DC path from ``out`` to
       ``inn``, so the OTA sat saturated.
     - serious
     - A noiseless bench resistor from the CTIA output to ``inn`` in those two decks, 100 GOhm
       in ``noise`` and 1 GOhm in ``loop`` (its zero near 1 kHz, two decades below the
       crossover), where 100 GOhm failed the operating point at ss_cold; each fails when the
       output sits more than 0.2 V from VCM, or when the operating point falls back to a
       transient one.
     - ``loop`` and ``noise`` print out_op_v; the planted compensation fault fails ``loop``.
   * - R7
     - VREF was moved by 12 mV without a sign, and the rounding and comparator errors summed
       past 3 %.
     - serious
     - VREF = VCLAMP - 1.2 V / g_sf + 12 mV, less the sample pedestal at the compare level.
       Superseded: VREF was later centred on the codes at tt (0.293 V, R13), and is now
       0.303 V, placed with the model over every corner and skew in the dark (R20).
     - ``gain_error`` at every corner and skew; ``gain_error_mismatch`` at tt.
   * - R8
     - With 36 fixed units the target at cap wcs and +15 % sat 0.26 of a step above code 0.
     - minor
     - 35 fixed units in the plan; with the drawn core's wiring counted in each unit, 30 fixed
       units (71.2 fF extracted at tt), and code 12 gives 99.9 fF (see C2).
     - ``channel`` code at the slow corners with cf_skew = +15, on the extracted core.
   * - R9
     - A 1.4 V swing at OUT needs the CTIA output down to 0.23 V from VCM = 1.7 V.
     - minor
     - VCM = 1.8 V.
     - ``inl`` at ss_cold.
   * - R10
     - The replica follower had no enable and stayed on in integration.
     - minor
     - A twelfth level shifter (``cmp_en``) enables it during the search only.
     - ``power`` at tt.
   * - C1
     - The gain was taken at ``hold``, ahead of the follower whose gain is not trimmed, so a
       low follower gain at ss_cold would pass at ``hold`` and fail at OUT.
     - serious
     - ``channel`` and ``pretrim`` take the gain at OUT, with its column load, as the
       difference of the held signal and dark integrations. VREF is one fixed value at every
       corner. The follower's body is tied to its source, so its gain is 0.999 at tt
       (``colbuf_block``).
     - ``channel`` and ``pretrim`` at every corner.
   * - C2
     - The wiring of 35 fixed units adds about 10 fF between ``inn`` and ``out`` outside the
       MIMs, beyond the 0.5 fF allowed, so the trim range runs out at cap wcs and +15 %.
     - serious
     - The drawn core's wiring is matched, about 0.22 fF a unit, so it is counted as part of
       the unit (2.39 fF at tt, extracted). The fixed part is 30 units, 71.2 fF extracted at tt,
       so code 12 gives 99.9 fF, and VREF's half step is 14.5 mV. The inn-to-out capacitance
       beyond the units' own wiring is near zero, within the 0.5 fF.
     - ``ctia_core_caps`` of ``signoff/core.toml`` (extracted fixed capacitance and bit steps);
       ``channel`` codes at cap wcs with +15 % (3 at ss_cold and ss_hot) and at cap bcs with
       -15 % (19 at ff_cold and ff_hot).
   * - C3
     - An INL bench with the sample switch closed misses the signal dependence of the pedestal.
     - serious
     - ``inl`` reads the held OUT of eight separate integrations across the 1.4 V swing, each
       after the sample switch opens. The sample switch is an NMOS alone, so no PMOS starts to
       conduct within the swing.
     - ``inl`` at every corner.
   * - C4
     - Photocurrent during calibration adds to the 120 fC reference; 140 pA adds 0.8 % and a
       1 nA background after excitation adds 6 %.
     - serious
     - Interface rule: excitation is off and the photodiode current is at most 50 pA from EN
       until cal_done rises. ``channel`` calibrates with 50 pA on ``inn``, which trims the gain
       0.3 % low; this is inside the systematic budget. Superseded by R21: ``channel``
       calibrates in the dark, and the light allowed is 20 pA.
     - ``channel`` at every corner.
   * - C5
     - The only configuration simulates the schematic core, so the rows for the extracted core
       pass without it, and nothing holds the core to DRC and LVS.
     - serious
     - ``signoff/core.toml`` (kind analog) holds ``ctia_core`` to zero DRC errors, an LVS match
       and its OTA's DC gain on the extracted netlist, and ``signoff/betsi.toml`` gives the core
       its layout, so every channel bench simulates the extracted core.
     - ``signoff run signoff/core.toml``; ``channel`` and ``noise`` on the extracted core.
   * - R11
     - The calibration reference was still settling during the search. Its 3.5 pF gate node
       was charged by the 40 nA diode alone (about 17 us), so at ff_hot with cf_skew = -15 the
       second trial took 4 % more charge and the search ended at code 24 (-3.72 %).
     - serious
     - The mirror gates are driven by a PMOS follower from the diode's drain, loaded by one
       more stack unit at the stack's own VSG. IREF then charges only the pin's 1 pF, and the
       follower works from the moment VDD is up. This changes the architecture, which had the
       gate settle through the diode alone.
     - ``cal_isrc_block`` from power-up at every corner, as the row ``reference_settled``
       (within 0.1 % at the first trial). ``channel`` enables 2.5 us into its run, but starts the
       source's gate near its level, because ngspice stalled in some starts from zero.
       Superseded by R19: the pin is isolated from the follower loop, and ``channel`` starts
       the source from zero.
   * - R12
     - The calibration step had not settled when the sample switch opened at the slow
       corners, so the code-12 trial at ss_hot, -15 lost by 0.35 mV.
     - serious
     - Six settle cycles in place of three, so a search step is 18 cycles and calibration
       ends 122 cycles after the synchronised EN.
     - ``channel`` prints settle_mv, the change at the CTIA output over the 2 us after the last
       trial's sample opens, at every corner.
   * - R13
     - The sample pedestal changed by 13.5 mV over the swing at ff_hot, and VREF carried one
       typical estimate of it, so the rounding was not centred.
     - serious
     - The sample switch turns off slowly (a local inverter pulled down by a 1 uA bias unit
       onto about 10 fF), which leaves a pedestal of 6 to 10 mV that changes by at most
       1.7 mV over the swing at the five corners and 2.3 mV at the crossed ones. VREF was
       centred on the codes that ``channel`` measured at tt; it is now placed by the model
       (R20).
     - ``cds_block`` at four levels; ``channel`` at tt at the three skews; ``gain_error`` at
       every corner.
   * - R14
     - The comparator read a -2 mV input high right after a +2 mV decision at ff_hot.
     - serious
     - The cause was unequal kickback onto OUT and the replica output. A preamplifier that is
       on while the comparator is enabled takes the latch's kickback, the dummies and the done
       detector are gone, and every latch node is reset while the strobe is low. A small latch
       pair and 100 fF on each preamplifier output keep the kick below the preamplifier's swing,
       so large inputs are read right too.
     - ``comparator_block`` at every corner (both orders at 1 and 2 mV, after -250 or +500 mV,
       those large inputs themselves, and a 0.5 mV staircase), as the row
       ``comparator_memory``.
   * - R15
     - EN and INTEGRATE changed exactly on rising clock edges, so each run resolved a race in
       the cosimulation.
     - minor
     - The bench clock rises at whole microseconds, and the array controller's edges come at
       the half microsecond.
     - ``channel``, ``pretrim`` and ``power`` decks.
   * - R16
     - Copies made with m share one mismatch draw, so the array units and matched pairs
       mismatched as one device.
     - minor
     - Every unit of the feedback and trim array, the OTA's tail, mirror and load units, the
       comparator's pairs, its replica's load and the column buffer's load are separate
       instances, as drawn.
     - ``gain_error_mismatch`` (8 seeded samples at tt).
   * - R17
     - The ``noise`` and ``loop`` decks left out the wire loads and the calibration source,
       ``noise`` left out the dark current's shot noise, and ``inl`` reached its operating
       point only by the transient fallback.
     - minor
     - Both decks carry the CDS wire loads and the extracted core, ``loop`` carries the
       calibration source (off), ``noise`` adds 2qI of the dark current as a resistor of
       2kT/(qI) from ``inn`` to VCM, and ``inl`` starts from zero as ``channel`` does. The
       ``noise`` deck leaves the calibration source out: its follower loop has a state with no
       current, and with it the deck's operating point failed at tt. Off, the source loads
       ``inn`` with the drain of one 0.5 um switch beside the 0.5 pF photodiode.
     - ``noise``, ``loop`` and ``inl`` at every corner.
   * - R18
     - ``phase_margin.tcl`` folded the margin, so a phase past -360 deg read as a large
       margin, and a real loop gain read 180 deg. ``noise.tcl`` gave 0 mV for an all-zero
       spectrum and never read its column names.
     - serious
     - The phase is tracked continuously from the lowest frequency, which must be within
       150 deg of zero, and a loop gain with no imaginary part is refused. The noise script
       refuses an all-zero spectrum and any column but frequency and an output noise density.
     - ``make test-meas`` (cases pm-2.7, pm-3.8, pm-3.9, noise-2.9 and noise-2.10).
   * - R19
     - The calibration source's follower loop had its dominant pole on the ``iref`` pin, so it
       worked only near the bench's 1 pF: 3 pF took 22.8 % more current at the first trial at
       tt, and 0.2 pF rang through the whole search. ``channel`` preset the source's gate and
       pin.
     - fatal
     - The pin is the source of an NMOS common-gate device whose gate a low-gain regulator
       drives (R26), the follower senses the reference drain ``d`` instead, which carries a
       1 pF MIM (R27), and the pin stage is biased whenever VDD is up (R28). ``channel``
       starts the source from zero, its stacks carrying their estimated strap wiring (Design
       notes, Calibration source and the reference pin's capacitance). This changes the architecture: the cell and the bias cell gain the port
       ``ibias_on``, and the pin sits one VGS above ground (R29).
     - ``reference_settled`` (``cal_isrc_block`` with 0.2 and 10 pF on the pin, from power-up
       and after an EN cycle, every corner, step overshoot printed); ``channel`` at every
       corner with the source from zero.
   * - R20
     - The search's threshold was not centred between codes at the slow and fast corners:
       ``channel`` at ss_cold, cf_skew 0 ended on code 7 at +2.19 %, where code 8 gives about
       -0.4 %, and 14 of 15 points read positive.
     - serious
     - The model's equations gave each term of the threshold at each corner (Design notes,
       Search centred in the dark). No term separates the slow and fast corners; the half step
       moves with the capacitor corner, and VREF had been centred on the codes at tt under
       light. The model's skew had scaled the corner's own fixed capacitor where the benches
       add 71.2 fF times cf_skew; it now does as the benches do. ``model/vref_window.tcl``
       places VREF on the model; in the dark VREF is 0.303 V, one value, where the model and
       the transistors end on the same code at every corner. The three attempts at the stretch
       limit are in the design notes: at 0.307 V every point was within 1.5 % but the model
       and the transistors parted at ff_hot.
     - ``gain_error`` and ``gain_error_stretch`` at every corner and skew (``channel``);
       ``model_match`` at every corner; ``make test-meas`` (cases model-4.1 to model-4.4).
   * - R21
     - Every gain figure was taken with 50 pA of light during the search, the most favourable
       end of what the interface allowed.
     - serious
     - ``channel`` and the model calibrate in the dark. Light during calibration moves the
       threshold as a gain 0.0083 % lower would for each pA, about 0.1 mV of VREF, and the
       interface allows 20 pA.
     - ``channel`` in the dark at every corner; one recorded run at the allowed light at the
       worst point, ss_hot with +15 % (code 4, -0.65 %, against code 3, +1.82 %, in the dark;
       datasheet, Calibration).
   * - R22
     - The trim step is 2.45 fF where the specification has 2 fF, so the rounding is +-1.22 %
       of the gain in place of +-1.0 %.
     - serious
     - No single MIM of the kit gives 2 fF, and a unit of two MIMs in series leaves a floating
       node in every unit. The step stays, and its cost is in the gain budget (Design notes,
       Trim step of 2 fF; datasheet, Gain error budget).
     - ``ctia_core_caps`` step at tt (2.45 fF); ``gain_error`` at every corner.
   * - R23
     - A DC bench read 2.94 pA sourced by the core into the summing node at tt.
     - minor
     - The figure was the rounding of the probe current through the 61 MIM units' series
       resistors with ``inn`` at 1.8 V, not a current. The leakage bench holds ``inn`` at 0 V
       against its own ground; the real leakage is the reset PMOS's junction, at most 0.23 pA
       (ff_hot).
     - ``inn_leakage`` (``ctia_core_leak``, extracted core, every corner), reported in the
       datasheet.
   * - R24
     - ``make cal CF_SKEW=abc`` and ``make model CORNER=nokit`` deleted the last results before
       failing, ``make cal CF_SKEW=40`` railed the code at 0 and passed the row, and runs were
       silent for over a minute.
     - minor
     - Every make variable is checked before anything runs (``benches/check_args.tcl``), each
       run has a folder of its own under ``build/`` named by its start time, the logic reports
       each phase of the run and ``benches/progress.tcl`` prints it, and a code of 0 or 31
       fails the make target and the row ``trim_in_range``.
     - ``make test-meas`` (cases args-1.1 to progress-1.4); the three commands, tried.
   * - R25
     - The documents disagreed with the design (R3, R4, R7 and R13 here, a budget that did
       not exist, missing datasheet rows).
     - minor
     - Superseded fixes say so with their final values; the datasheet has the gain, noise and
       power budget by block, supply currents at every corner, full-scale charge and input
       range, OUT's settling after the sample, the summing node's leakage and the pin's
       capacitance.
     - Reading doc/.
   * - R26
     - A common-gate input at the pin carries only 40 nA, so 10 pF settles with 6.5 to 7.7 us
       a time constant; a high-gain regulated cascode compensated for 10 pF crosses near
       12 kHz.
     - serious
     - The regulator is an NMOS common-source stage loaded by a stack of two NMOS diodes, so
       its gain, 3.4 to 3.8, is set by a device ratio. Its output pole lies far above the pin
       loop's crossover (2.9 to 4.3 MHz at 0.2 pF).
     - ``pin_loop_margin`` (``cal_isrc_loops``, 0.2 pF, every corner, at least 60 deg);
       ``reference_settled`` with 10 pF.
   * - R27
     - With the pin out of the loop, the follower's sensed node holds only 20 to 40 fF, and the
       follower loop would ring.
     - serious
     - A 1 pF MIM (25.8 um square) on ``d`` inside the cell, to ground.
     - ``follower_loop_margin`` (``cal_isrc_loops``, the worse of 0.2 and 10 pF, every corner,
       at least 60 deg); step overshoot in ``cal_isrc_block``.
   * - R28
     - The pin stage would be unbiased whenever EN is low, so the reference would restart from
       zero at every enable.
     - serious
     - ``bias`` taps IBIAS ahead of its enable (0.28 uA on ``ibias_on``), and ``cal_isrc``
       mirrors it into the regulator; the pin stage draws about 0.8 uA from VDD at all times.
     - ``reference_settled`` from power-up and after an EN cycle; ``channel`` with the source
       from zero.
   * - R29
     - With an NMOS regulated cascode the pin sits about one VGS above ground, outside the
       1.2 to 2.2 V that the interface gave.
     - minor
     - The interface gives the pin at 0.49 to 0.66 V, and the reference sink must comply down
       to 0.45 V.
     - The datasheet's pin table; ``cal_isrc_block`` prints iref_pin_v at every corner.
   * - R30
     - The drawn cells' area aims left out the logic and the routes between cells.
     - minor
     - The channel's aim counts the logic and the routes (25,000 um2 in all). Until the channel
       is assembled, the routes between drawn cells keep estimated loads at the top.
     - Every cell drawn; each cell's own estimates left the top, the routes keep 3 fF on
       ``hold`` and 20 fF on ``vbp`` and ``vbc`` (``top/betsi_channel.spice``). The README and
       the datasheet give each cell's area and the total with the logic, 24,153 um2 before the
       routes (signoff's CELL.area_um2, clean-clone run on 1675cb4). The assembly itself is on
       the pending list (channel_assembly).
   * - R31
     - Datasheet gave the calibrated gain within half a step; the search keeps the code below
       its threshold, a one-step window.
     - minor
     - Datasheet's Limitations and gain error budget give that window.
     - ``gain_error`` (``channel``, fifteen points, clean-clone run on 0eb495a).
