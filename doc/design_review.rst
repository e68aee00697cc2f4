Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and
worked from the requirements and the plan alone. Each finding below is a failing case
that they could show, with its severity, the change made to the plan, and the test or
run that covers it now. A second reading of the plan added R11 to R14, and the review
after the first lane added R15 to R29. Where a row
says "not covered yet", no test exercises the case in this release.

.. list-table::
   :header-rows: 1
   :widths: 5 9 40 26 20

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R1
     - critical
     - The detector holds I at the data edge seen at its switch gates, which trails the
       latch inputs by the converter and driver delay (d_pd). Quadrature from I then
       samples at edge + 50 ps + d_pd, which is past the next edge at tt (d_pd about
       60 ps) and moves with d_pd over corners. No loop sees d_pd.
     - The retiming phase comes from the quadrant select and the 35 ps delay line,
       which together cover a full UI. The final codes are placed at the centre of the
       horizontal eye. d_pd is kept to two stages and measured at each corner.
     - The ``lane`` bench, in CI at every corner, measures the clock paths, d_pd and the
       eye centre in its loop-open run, chooses the quadrant and delay codes that put the
       latch clock at the eye centre once locked, and prints ``open_d_pd_ps``,
       ``eye_centre_ps``, ``phase_code_miss_ps``, ``d_pd_ps`` and ``sample_offset_ps``
       from the whole lane. The margin scan in the logic is not built yet.
   * - R2
     - critical
     - Six band bits with 0.5 % steps span 1.37 at most, while the ring's R·C moves by
       1.53 or more between the fast and slow corners, so 10 GHz falls outside the
       bands at both ends.
     - Seven band bits, span at least 1.65, steps at most 0.4 %, monotonic, with coarse
       and fine banks allowed.
     - The ring block runs in the ``lane`` bench find the band for 10 GHz and print
       ``band_span`` and ``band_carry_step_max_pct``, the largest of the steps at the
       binary carries 31, 63 and 95, at each corner. The steps miss 0.4 % and stand in
       the pending list.
   * - R3
     - critical
     - The locked slow and fast corners pair low vcc with heat and high vcc with cold,
       so stacked Vbe partly cancels the supply. At 2.375 V and -20 °C a clocked
       latch's tail falls to about 0.47 V and saturates, and vcc and vdd move
       independently.
     - A fourth corner, cold, runs every row. Tails are sg13_lv mirrors that keep their
       current down to 0.25 V. Interface cells are designed for the four supply
       crossings with no lv device above 1.32 V.
     - Every row of ``signoff/lane.toml`` runs at the cold corner. The crossing runs of
       the interface cells are not built yet and stand in the pending list.
   * - R4
     - major
     - The band search counted ring/8, which never reaches the logic; a 1.25 GHz
       counter misses timing at the slow corner; 64 ref_clk cycles of the 312.5 MHz
       clock resolve only 0.78 %; a plain binary search can stop a whole band away
       from the target.
     - Four times the 312.5 MHz count plus the ÷4 divider's Gray state, both
       bracketing bands counted and the nearer kept, no logic clock above 312.5 MHz.
     - ``cmos_div4`` brings out its Gray state. The counting logic and its bench are
       not built yet.
   * - R5
     - major
     - During offset calibration the mux follows the last decision, so with equal and
       opposite offsets the stream sticks and one latch is never observed. The search
       then walks the other code the wrong way.
     - ``cal_a`` and ``cal_b`` force the mux to one latch, and each trim code is
       searched on its own latch through the mux and decision flip-flop.
     - The ``latch`` bench trims through the mux and decision flip-flop on 20 mismatch
       samples at every corner. The logic bench with unequal offsets in both orders is
       not built yet.
   * - R6
     - major
     - Eight CMOS 1:4 cells with dividers of their own start in random states, so the
       32-bit bus mixes bits from windows 8 UI apart.
     - One shared ÷4 divider on one 1.25 GHz cmos clock from a ninth converter, held by
       power_down and released synchronously, with the bit order stated.
     - The ``lane`` bench compares contiguous PRBS7 bits on the 32-bit bus in the stated
       order at every corner in CI (``bits_compared``, ``bit_errors``). The order after
       idle and wake is not covered yet.
   * - R7
     - major
     - The logic's only clock comes from the ring, so a dead ring stops every time-out.
       At idle entry the CML outputs collapse together, the converters chatter and the
       V/I can charge the kept filter voltage.
     - A ref_clk watchdog and overall time-out, status driven from ref_clk, an ordered
       idle entry, and converters and divider parked by power_down.
     - ``cml_to_cmos`` and ``cmos_div4`` hold a fixed state under ``pd``. The logic
       and its bench are not built yet.
   * - R8
     - major
     - A pulse width of 0.4 to 0.6 UI moves the lock point by ±5 ps alone, and the edge
       the lock point is measured from was not defined.
     - The lock point runs from the data edge at the switch gates to the I zero
       crossing at the pair, 25.0 ps by design, with the pulse held to 0.50 ± 0.03 UI.
     - The ``detector`` bench at densities 0.25 and 0.5 on 10 mismatch samples at every
       corner, printing the pulse width beside the lock error.
   * - R9
     - major
     - The detector gain follows transition density, and the loop's other gains spread
       with corners, so no single setting holds bandwidth and damping everywhere.
     - A window of 15 to 45 MHz at density 0.5 with damping of at least 0.5 at 0.25,
       using a 2-bit V/I gain code chosen from the band.
     - The loop figures per corner come from the model, which is not built yet.
   * - R10
     - major
     - A transistor lane started at a random ring phase is still settling after 300
       bits, and pipeline latency and word alignment were not counted.
     - The ring and filter start from a short ring-and-detector run at the same
       corner, bits are compared only after a stated settling test, and the run is
       sized from the measured CPU time a bit.
     - The ``lane`` bench, in CI at every corner, runs lane_core twice with the loop open:
       the first run measures the warm ring and sets the filter start that puts it on
       10 GHz, the second starts there and gives the ring's phase when the loop closes,
       so the transmitter is delayed to put the data edges at the detector's lock point.
       The whole lane then starts from the same state. Bits are compared from
       ``PIPELINE_NS`` after the sampling phase settles over whole PRBS7 periods. It prints
       ``filter_start_mv``, ``open_loop_error_mhz``, ``transmitter_delay_ps``,
       ``settled_ns``, ``bits_simulated``, ``cpu_s_per_bit`` and ``cpu_minutes``.
   * - R11
     - major
     - The loop filter has no defined voltage at band search or after a long idle. With
       1 nA of leakage on 50 pF it moves 200 mV in 10 ms, which puts the ring 100 MHz
       off at 0.5 GHz/V, beyond the ±50 MHz pull-in. After a failed lock the next
       band search starts from an end of the range.
     - ``loop_filter`` takes a ``preset`` input from the logic that sets both nodes to
       mid-scale, held through band search and applied at every wake before
       ``vi_enable``.
     - The filter's preset is simulated in its block bench. The logic that drives it
       and the model case with a long leaking idle are not built yet.
   * - R12
     - major
     - After training, d_pd drifts with temperature and supply while the loop holds I
       fixed to the detector's edge, so the sampling instant moves by the same amount.
       A third of the 40 to 100 ps spread is about 20 ps, most of half an eye, and no
       step runs again after training.
     - A replica of the converter and drivers measured against ref_clk during
       operation, stepping the delay code by its change, and a model case that trains
       at one extreme of temperature and supply and runs at the other.
     - Not built yet, and not covered.
   * - R13
     - major
     - The band count and the ÷4 state do not change together. A ref_clk edge that
       falls between the state's wrap and the count's update reads 4N for 4N + 4, an
       error of 78 MHz on about a third of readings.
     - Gray-coded counts on both edges of the 312.5 MHz clock, captured with the state
       on one ref_clk edge, with the state selecting the count that is not changing.
       Simulated with clock delay.
     - Not built yet, and not covered.
   * - R14
     - major
     - At the fast corner the binary search first tries a band near 12 GHz, which runs
       the half-word clock at 375 MHz, above the 312.5 MHz at which the logic is
       timed.
     - Reset to the slowest band, and constrain the logic and the CMOS dividers to the
       fastest band that the search can try, with slow CMOS and fast ring components.
     - The dividers' highest toggle rates are recorded in the datasheet. The logic
       constraint is not built yet.
   * - R15
     - critical
     - With Q or /Q selected, the latch clock of the path table's clock runs ran at half rate
       at some delay codes and stopped at others, and the table left such paths out.
     - The cause lay in the clock run's testbench: its load latch drove nets named like the
       ring's Q outputs, so the latch's own output clocked it through the path. The run now
       has nets of its own and loads the delay line as lane_core does. Every path table
       run checks each interval of the latch clock against the ring's, and a path off the
       ring's period fails the lane bench.
     - ``tests/test_paths.py`` (a planted half-rate clock, a stopped clock and a missing
       edge fail). The lane bench's path table at codes 0, 16 and 31 of each quadrant.
       A sweep of all 128 paths at tt and of codes 0, 10, 20 and 31 at fast and cold gave
       full rate everywhere (``doc/blocks/clock.rst``). At slow the dc operating point fails
       with Q, /I or /Q selected, and such a run starts again from a transient operating
       point: the twelve paths of the table at band 112 then gave full rate (interval
       errors at most 1.2 %, run slowtable-1, ``doc/design_notes.rst``).
   * - R16
     - critical
     - The whole lane cost 88.6 CPU s a simulated ns, the CMOS 1:4 bank 62 % of it, and each
       run's 20 ns warm-up 1555 CPU s, so CI never ran the lane.
     - KLU in every deck, a 3 ps largest step in the lane and in the clock runs that feed it,
       a CMOS bank of 410 MOSFETs against 1349, and a 10 ns warm-up a run.
     - The lane bench prints ``cpu_s_per_bit``, ``lane_warmup_cpu_s`` and ``cpu_minutes`` at
       each corner in CI.
   * - R17
     - critical
     - The detector's drivers overlap, its tail capacitor never flips, and its pair never
       cuts off, so the lock point falls 5 to 30 ps late over corners.
     - Not built yet. Non-overlapping drivers, a full flip and a flat tail are planned.
     - The ``detector`` bench prints pulse width and lock error at both densities, every corner, 10 samples; the row stays in ``signoff/pending``.
   * - R18
     - major
     - Trim switches of one size give a DNL of -0.8 to -1 LSB where the trim is used, the h1
       DAC's fixed sink sets -7 to -16 mV at code 0, and the master's track gain is 0.54.
     - Not built yet. Bit-weighted switches, a fixed sink of unit cells and master degeneration are planned.
     - The lane bench uses the h1 threshold at code 0 that its own h1 run measures. The static DAC sweep is not written yet.
   * - R19
     - major
     - The trim search read each decision 400 ps after a static-clock operating point, far
       from the running thermal state, so the search stopped at jumps.
     - The latch bench now warms a clocked slice, runs its trials in one transient with a
       balancing edge of the other sign after each decision, and tests the levels 1 mV
       either side of its result. A decision that follows the edge before it voids the
       run: the master keeps more than 5 mV of its last decision for 200 ps at slow, fast
       and cold, which is open.
     - ``latch`` bench at every corner; every run is voided today and the row stays in ``signoff/pending``.
   * - R20
     - major
     - Bands of equal capacitor steps cannot span the ring's spread with steps of at most 0.4 %.
     - Not built yet. Span of at least 1.85 with steps of at most 1 % and a frequency pull in the logic are planned.
     - The lane bench prints ``band_span`` and the carry steps at each corner.
   * - R21
     - major
     - The V/I's full scale of 3 to 5.25 uA pulled the ring at most 16 to 28 MHz, its mirrors
       left 6 mV at the detector output in lock, and the filter zero was 36.6 ns.
     - Degenerated V/I with cascoded outputs and pump inputs, 13.7 uA of full scale at tt,
       offset 0.4 mV over ±150 mV of filter, filter R·C1 of 31.0 ns. In hold its currents run
       into a dump node, so raising ``enable`` moves the filter's common mode by at most
       10.8 mV (run vi-2, ``doc/blocks/loop.rst``).
     - ``benches/vi_stage.sp`` at every corner; the lane bench's settling test (``settled_ns``).
   * - R22
     - major
     - Held latches' operating points fail with self-heating, and dfe_mux's select emitter
       has no DC path while cal_a or cal_b is set.
     - The latch bench takes two operating points with the clock low and runs every trial in
       a transient, so no run is voided by an operating point. The DC path in dfe_mux is
       not built yet.
     - ``latch`` bench at every corner.
   * - R23
     - major
     - The settling test on 4 ns means failed on a locked loop, because PRBS7's density changes along its period.
     - The settling test judges the sampling phase over whole 12.7 ns PRBS7 periods (``waves.settled_phase``).
     - ``tests/test_waves.py`` (a locked periodic signal settles, a drifting one does not); the lane bench prints ``settled_ns``.
   * - R24
     - major
     - Nine of fifteen faults planted in a copy of the measurement code passed the tests.
     - Known-answer tests for each, and for the return-loss and delay-line wrap lines of their decks.
     - ``tests/``: 31 of 32 faults planted in a scratch copy failed the suite; the one that
       passed moves the energy by under 0.01 %. The latch residual and detector correction
       lines of their decks have no known-answer test yet.
   * - R25
     - major
     - The ring at its top band at slow drives the converter and divider to 1.26 GHz, which they did not pass.
     - The clock converter and cmos_div4 pass 1.4 GHz.
     - ``benches/clock_rate.sp``: divides by four at 1.4 GHz at every corner, by five at 1.6 GHz at slow and cold.
   * - R26
     - major
     - The phase loop's reach 2·I_fs·R·K_VCO was 16 MHz, against 39 MHz left by a pull.
     - Full scale and R give 117, 70, 186 and 84 MHz at tt, slow, fast and cold, through the
       pumps (run vi-2). The detector alone drives the V/I to about a fifth of full scale, which pulls
       17 to 23 MHz at density 0.5 (``doc/blocks/loop.rst``).
     - ``benches/vi_stage.sp`` and ``rxlane.loop``; the model's pull-in is not built yet.
   * - R27
     - major
     - R·C1 of 20 ns gives damping of 0.36 to 0.46 at density 0.25.
     - R·C1 of 25 to 40 ns over corners, damping 0.76 to 0.96 at density 0.25 with the gain code from the band.
     - ``rxlane.loop`` with the V/I bench and detector bench figures (``doc/blocks/loop.rst``).
   * - R28
     - major
     - A wake that runs a frequency pull after a long idle takes 762 ns or more.
     - The logic is not built yet. A pump started from hold now delivers 95.7 to 98.8 % of
       the charge of one started with the V/I enabled (run vi-2), against 66 to 77 % before,
       so replayed pump time needs at most a small correction.
     - Not covered yet.
   * - R29
     - major
     - The lane corner did not fit 60 CPU minutes, nor CI 90 minutes on 8 cores.
     - Bank of 410 MOSFETs, 10 ns warm-up, latch and detector runs under 90 CPU s, the lane's
       block runs on the cores that signoff gives it.
     - The lane bench prints ``cpu_minutes``; the CI time is recorded in the README.
