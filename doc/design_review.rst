Design review
=============

The plan was reviewed before design work began, by hand calculation and reading only. Each finding below was worked as a concrete failing case at the worst corner, and the plan was changed before any circuit was drawn. A second reading of the plan later added case S1, a review of the first working circuit added cases F1 to F5, and the behavioural model and its fits added cases M1 to M5. A review of the drawn core, the model and the datasheet added cases G1 to G4, later runs of the core biased from the bias tree added case G5, and a review of the planned clock duty correction added cases C4, C5 and C7. That review's other cases concern the centre calibration, which is not built yet. The last column names the test or run of this project that covers each finding.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 30 32

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The centre taken as the maximum of abs(H) on a maximally flat top is ill-conditioned. After predistortion the maxima of two neighbouring codes sit at -4.6 % and +4.8 %, and a 0.5 % damping imbalance moves the maximum by 2 to 3 %.
     - serious
     - The centre is the midpoint of the two -3 dB frequencies of abs(H(f)) for f > 0.
     - ``tests/test_trim.py`` (flat top with 0.5 % damping imbalance found within 0.2 %, maximum off by more than 1 %); trim bench at every corner.
   * - R2
     - The divider has an exact symmetric solution with both latches at mid-rail, which ngspice, having no noise, may never leave. All switches then sit half on and every figure is garbage.
     - serious
     - A small deliberate asymmetry in one latch sets the power-up state, and its quadrature cost is counted. Every transient bench checks that the LO toggles in quadrature through its window and fails the run otherwise.
     - ``iceiq.lo.differential_quadrature`` in the downconvert, mismatch and core_quadrature benches and ``iceiq.lo.quadrature_error`` in the startup bench; ``tests/test_lo.py`` (stuck and in-phase LO fail); startup bench from all-zero nodes. One keeper of the divider is 25 % wider than its twin, and its cost is inside the measured quadrature error: +0.037 deg in the downconvert bench at tt and at most 0.17 deg over the 30 mismatch samples.
   * - R3
     - The PMOS-input OTAs have a second stable state with every output at VDD, virtual grounds near 0.83 V and input pairs off. A CMFB acting on the first-stage loads cannot leave it at slow_cold.
     - serious
     - VCM is 0.30 V, the input pair is long-channel, and the CMFB acts on the second-stage current sources.
     - Startup bench, which also starts from every OTA output preset at VDD and prints the worse settling time.
   * - R4
     - A switch length chosen for the lowest threshold and a 2.5 % Ron target cost 0.5 to 2.7 mA in the LO path against 0.2 mA.
     - serious
     - The switch length gives the lowest Ron times gate capacitance at slow_cold. Ron is about 6 % of the section-1 input resistor, since only its I/Q mismatch matters. Divider and drivers are budgeted at 0.6 mA.
     - Ron bench of the switch (``benches/ron.sp``) at slow_cold, recorded in doc/runs.md, which moved the switch to 0.13 um; ``lo_current_ma`` printed by the downconvert bench.
   * - R5
     - The noise budget left out section 2 and the OTAs, about 30 nV/rtHz in all against the 20 nV/rtHz stretch row.
     - serious (stretch row)
     - The budget is restated. The path to 20 nV/rtHz is taken only once every binding row holds, and until then the stretch row is printed as unmet.
     - ``input_noise_nv`` of the downconvert bench at every corner.
   * - R6
     - The downconvert command can exceed the 30 min time-out of signoff: two long transients with PSP devices, doubled by gear integration.
     - serious (schedule)
     - minutes = 60 on that bench, settling cut to about five time constants with a second window as its check, and planted faults aimed at short benches.
     - Run times recorded in doc/runs.md; the downconvert bench fails when gain moves by more than 0.1 dB between its final window and the one half a window earlier.
   * - R7
     - Filter values ignored the OTA's excess phase. At 50 MHz in-place GBW the conversion gain reaches 12.2 dB and fails the gain row.
     - minor
     - R_d and R_x are predistorted for the in-place GBW, which must be at least 65 MHz at every corner.
     - ``make predistort`` (``iceiq.predistort``) fits the in-place poles at code 011, tt; the stability bench prints each OTA's in-place GBW; gain row at every corner. Since the third OTA attempt every in-place GBW is 95 MHz or more at the sign-off corners (stability bench, schematic) and 83 MHz or more at the crossings.
   * - R8
     - The trim residue at fast_hot leaves almost nothing for peak finding, and a sweep of 100 points a decade errs by up to 1.15 %.
     - minor
     - Code 011 sits on target at typical, and the sweep is linear with steps of 5 kHz or finer near the band, with interpolated crossings. S1 later changed the code law to equal ratios.
     - ``tests/test_trim.py`` (centre between sweep points; a sweep coarser than 5 kHz fails).
   * - R9
     - The production trim accepted some bad sweeps: a band edge at the sweep's end, a sweep holding nan, and no code within 4 % passed silently.
     - minor
     - Such sweeps are errors, and a best residue over 4 % is reported as a miss with its code.
     - ``tests/test_trim.py`` (band edge outside, nan, missing, short, garbled, wrong columns, ties in both orders, miss flag).
   * - S1
     - Every bench trimmed again at its own temperature, although a production part keeps one code. A part 17.6 % high at 27 C takes code 001 (+3.5 %). At -40 C rppd falls by 1.1 % and the centre error reaches +4.7 %, so the 4 % row fails. With linear steps the worst residue (3.7 %) left no room for that drift.
     - serious
     - Every bench chooses the code at 27 C with the corner's process, resistor and capacitor models, then holds it at the corner's temperature. The codes follow ratios of about 6.5 %, so the worst residue at 27 C is about half a step everywhere in the range. Every array segment carries 12 % of its value in rhigh, whose negative temperature coefficient cancels the rppd drift and part of the OTAs'.
     - Trim, downconvert and mismatch benches (``iceiq.bench.filter_ac.production_trim``). The project's row centre_held_worst takes the trim bench's sweeps at 27 C and at the corner temperature and finds the worst held error of a part anywhere in the trim range. After the third attempt (F1) it is met at every sign-off corner, 3.91 % at slow_cold and 3.90 % at fast_hot.
   * - F1
     - At a held code the centre drifted by up to 1.2 % when hot, most of it from the OTAs. A section-1 OTA's loop gain at the centre was 13.8 at 27 C and 9.6 at 85 C, so the worst held error reached 4.13 % (slow_cold) and 4.20 % (fast_hot).
     - serious (own row)
     - The split was measured first. The first stage runs at 160 uA and the output device at 2.5 times its load, and the rhigh share is 9.8 %.
     - Trim bench, row centre_held_worst: 3.91 % and 3.90 %, third attempt recorded in doc/runs.md. The crossing fast_hot_low still gives 4.06 % and is listed in signoff/pending.
   * - F2
     - At fast_hot the first stage's NMOS cascode had 0.13 V across it and its load 0.15 V, about four thermal voltages, and the DC loop gain fell from 2104 to 838.
     - moderate
     - Loads at twice the current density raise the output device's gate, and a 32/1 um cascode keeps 0.18 V (5.9 thermal voltages at 85 C).
     - Operating points at fast_hot in doc/runs.md (Trim and temperature drift); stability and trim benches at every corner and crossing.
   * - F3
     - The quadrature error came from the pulse centres of LO_I and LO_Q alone, while each quad switches on LO_I - LO_IB and LO_Q - LO_QB. A skew of a complementary phase was not seen.
     - moderate
     - The error is taken from the crossings of the differential gate pairs, with the duty error of each pair printed beside it.
     - ``tests/test_lo.py`` and ``tests/test_bench_lo.py`` (a 3 deg skew of LO_IB is seen, a swapped pair fails); mismatch bench and the core's own row quadrature_error on the extracted core.
   * - F4
     - The startup bench ran 14 min a corner, the longest path of CI, for starts that settle within 0.3 us.
     - minor (schedule)
     - The two starts run side by side as separate simulations and stop at 3.0 us once every output has settled with a confirmed slope, and run to 7.0 us only otherwise.
     - ``tests/test_startup.py``; run times in doc/runs.md (2.6 to 2.9 min a corner).
   * - F5
     - Code 000 left the fast_hot part +4.24 % off at 27 C, and +3.99 % at fast process with low-RC passives at 1.08 V.
     - minor
     - The smaller OTA drift allowed 9.8 % rhigh in place of 12 %, and the two lowest steps are equal.
     - Trim bench at every corner and crossing: code 000 now leaves +3.69 % at fast_hot. No row judges this figure.
   * - M1
     - The model's filter parameters fitted per code from a symmetric two-pole form could hide a section that rotates the wrong way (cross-coupling taken from the other channel's opposite outputs), if the fit forced its poles to positive frequency.
     - serious
     - Each section is fitted on its own as one complex pole over both signs of frequency, section 2 as the whole filter over section 1, and the pole's sign is never forced. One section on the wrong side gives an image rejection near 0 dB (+0.33 dB in closed form), not a negative one.
     - ``tests/test_fit.py`` (synthetic poles recovered, swapped section reported on the image side), ``tests/test_model.py`` (the model against its closed form with w2 and with both poles negated); the planted fault filter_section2_rotation fails the row model_irr_trimmed.
   * - M2
     - A cubic fitted over the whole swing of section 1's OTA (to 0.44 V, where the output device leaves saturation) came out expanding, +0.51 /V2 at tt, and a sweep to 0.3 V still gave +0.54 /V2 at slow_cold, whose knee lies near 0.27 V.
     - moderate
     - The sweep stops near 0.15 V differential at the output, so the fit gives the small-signal cubic at every corner.
     - ``tests/test_fit.py`` (cubic recovered with a quintic present); the model fit lines of the downconvert bench at every corner.
   * - M3
     - The cubic terms come from each OTA's DC transfer in its closed loop, while the loop gain at 1.6 MHz is much lower, and the quads' own nonlinearity is not modelled. The two-tone intercept of the model therefore overstates the transistors'.
     - minor
     - None in the model, whose cubic term is the OTAs' as planned. The record and the datasheet state that the intercept is an upper bound.
     - doc/records.md, In-band two-tone test.
   * - M4
     - The model compared with the transistors could be fitted from the same whole-chain transient that it is compared with, which would make the comparison circular.
     - serious
     - The fits use block runs only: the filter's AC response, a transient of iq_core into resistors, and the OTAs' DC sweeps, at the same corner in the same bench.
     - Downconvert bench (``iceiq.bench.blocks.fit_model``), row model_gain at every corner.
   * - M5
     - The model's LO runs free at flo and its filter parameters belong to one code, so a user who changes the trim pins or the clock of the model sees no change.
     - minor
     - The datasheet says so. A bench that models another code fits that code's filter and passes its parameters.
     - doc/datasheet.md, Behavioural model; ``iceiq.bench.records`` fits all eight codes.
   * - G1
     - The LO's quadrature rests on the clock's duty, because the divider's latches are transparent on opposite phases. On the extracted core at tt a complementary clock of 52/48 % gave 3.6 deg of quadrature error, and the whole chain at 51/49 % gave 35.25 dB of image rejection against 41.37 dB at 50 %. A CMOS clock buffer spreads well beyond 1 %.
     - serious
     - A clock receiver with duty-cycle correction is placed in the drawn core between the clock pins and the divider. Two equal RC low-passes sense the duty of the internal clocks, and an integrator drives both receivers in opposite senses.
     - Rows quadrature_error and quadrature_error_duty of the core's configuration (core_quadrature bench on the extracted core, clock at 45, 50 and 55 % duty, every corner, after the loop has settled); the same bench at 45 and 55 % at the crossings (``make crossings``); the downconvert bench at 45 and 55 % at tt (``make duty-chain``, generated into Recorded runs, Clock duty on the whole chain); the mismatch bench with the loop in the LO path.
   * - G2
     - The datasheet said that a skew between CLK_P and CLK_N appears as quadrature error. It is the duty of the differential clock that does, and CLK_N 50 ps late gave only 0.14 deg.
     - minor
     - The pin description is corrected, and the operating conditions state the clock's duty range (45 to 55 %), skew, source impedance and edges.
     - Datasheet, sections Pins, Operating conditions and Clock.
   * - G3
     - ``iceiq.bench.blocks`` and ``iceiq.bench.downconvert`` imported each other, the stimulus one way and the model fit the other, and the startup and core benches kept their own clocks.
     - minor
     - The clock with its duty and skew settings, the tone, AC and idle sources with their source networks, the transient options, the sampler and its holds, and the core's surroundings are in ``iceiq.bench.stimulus``, which imports no bench. The downconvert bench imports the model fit, and the fit imports no bench.
     - ``tests/test_stimulus.py`` (no bench but the stimulus module writes a clock or tone source, the fit imports no bench, duty and skew settings missing, garbled and out of range, high time, skew and first phase of the clock).
   * - G4
     - The core bench loaded each quad output with 1.7 kohm, while the filter's section-1 input resistor at code 011 is 1.5 kohm.
     - minor
     - The core bench loads each quad output with 1.5 kohm, as the filter does at code 011.
     - core_quadrature bench, rows quadrature_error and quadrature_error_duty.
   * - G5
     - The datasheet's quadrature bounds at 45 and 55 % duty and with skew held only for the core bench's ideal 10 uA bias; the bias tree's lower current gives more error.
     - minor
     - The datasheet names that bias.
     - Datasheet, Clock.
   * - C4
     - A duty loop that settles in 3 us would make every core and mismatch transient about ten times longer (about 110 CPU-minutes more) and CI 35 to 40 min.
     - serious (schedule)
     - The loop settles from either rail within about 0.5 us. The model's quad fit starts its window 1.5 us after the clock and fails when the quadrature error of the window's two halves differs by more than 0.1 deg.
     - Rows loop_settling and loop_phase_margin (core_loop bench, settling from both rails at every corner); ``tests/test_stimulus.py`` (a quadrature error drifting by 0.6 deg across the fit window fails, in both directions); run times and CI time in Recorded runs, Run times.
   * - C5
     - lo_hold fought the drivers' cross-coupled align pair, with 0.2 to 0.3 mA per chain, 1 to 1.4 mW in all, and a held node 0.2 V off the rail.
     - serious
     - The first driver stage is a NOR, and lo_hold cuts the pull-up of the align pair.
     - Rows lo_hold_time and hold_current (core_hold bench) and core_current, at every corner.
   * - C7
     - One control voltage on both the NMOS and PMOS current limits of the receiver leaves no window at slow_cold, where the NMOS needs above about 0.6 V and the PMOS below about 0.48 V.
     - minor
     - Both limits are derived through a voltage-to-current stage and mirrors.
     - Row quadrature_error_duty at slow_cold and at the crossings, with the clock at 45 and 55 % duty.
