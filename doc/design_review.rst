Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and
worked from the requirements and the plan alone. Each finding below is a failing case
that they could show, with its severity, the change made to the plan, and the test or
run that covers it now. A second reading of the plan added R11 to R14, and the review
after the first lane added R15 to R29. The review after the lane ran in CI added R30 to
R41, a reading of the plan it changed added R42 to R46, and the reviewers' repeat of the
tt lane bench added R47. The review before the logic and the model added R48 to R55: a
reading of the logic, model and budgets against the lane of run CI-11, a detector bench
run at tt, and one whole lane at tt on a channel shorter than the bench channel (R54).
Figures in those rows come from the reviewers' own schematic runs at tt unless a corner
or a run is named. Where a row says "not covered yet", no test exercises the case in
this release, and "open" marks a fix whose covering test or run is not in this release.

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
       the interface cells are not built yet and stand in the pending list. With ``pd``
       high a tail device of the CML 1:8 exceeds 1.32 V at the slow corner with both
       supplies high (``supply_crossings``).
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
       full rate everywhere (Clock cells). At slow the dc operating point fails
       with Q, /I or /Q selected, and such a run starts again from a transient operating
       point: the twelve paths of the table at band 112 then gave full rate (interval
       errors at most 1.2 %, run slowtable-1, design notes).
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
     - The h1 DAC's switches are weighted with their bits and its fixed sink is 63 unit
       cells behind a switch of 63 units. The trim switches and the master's degeneration
       are not changed yet.
     - ``make h1sweep`` prints the h1 DAC's step, its threshold at code 0 and its full
       scale at each sign and corner: within 3 uV at code 0 (run h1dac-3). The trim DAC's
       DNL is not measured.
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
       10.8 mV (run vi-2, loop notes).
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
       17 to 23 MHz at density 0.5 (loop notes).
     - ``benches/vi_stage.sp`` and ``rxlane.loop``; the model's pull-in is not built yet.
   * - R27
     - major
     - R·C1 of 20 ns gives damping of 0.36 to 0.46 at density 0.25.
     - R·C1 of 25 to 40 ns over corners, damping 0.76 to 0.96 at density 0.25 with the gain code from the band.
     - ``rxlane.loop`` with the V/I bench and detector bench figures (loop notes).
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
   * - R30
     - critical
     - The switch drivers are still plain inverters. Both ground-switch gates stay above
       0.40 V for 18.6 ps at each edge and fall in 39 ps, so the tail capacitor's plates are
       shorted rather than flipped. ``plate_b`` never passes -6 mV, and the tail falls from
       0.434 V only to 0.146 V, 35 ps after the gate crossing, against about -0.17 V for a
       clean flip (48 %).
     - At least 5 ps of non-overlap between any two switches that could short a plate, at
       every corner, and a flip with no reverse conduction, as fast as the switches allow.
     - The ring-driven detector bench prints the non-overlap, flip depth and reverse current
       at every corner. The switches still overlap by 19.8 to 29.2 ps at 0.4 V and the flip
       is 0.17 to 0.23 V deep (runs pdring-tt to pdring-cold). Not met. The overlap carries
       about 2.3 fC of the about 66 fC of an edge, so the lock error is set by the slow flip
       and the window that never ends (R53) rather than by the overlap.
       ``detector_drivers`` stands in ``signoff/pending``.
   * - R31
     - critical
     - Nothing ends the detector's pulse. The pair refills the capacitor with a fading
       current, so half of each edge's 38 to 82 fC arrives within 70 ps and the rest over
       the following bits. The net charge per edge is +2.4 fC when the next edge comes one
       bit later and -2.7 fC five bits later, about ±7 ps of lock point against a signal of
       0.3 fC/ps. From density 0.5 to 0.25 Kpd falls from 0.731 to 0.480 V/UI and the width
       grows from 58 to 78 ps, and the lock point follows the pair's strength (+6 to +24 ps
       over corners).
     - A window that ends by itself (a reset half a UI after the edge, or a recharge that
       completes), at least 95 % of the charge inside it, and a net charge at lock
       independent of run length within 0.1 fC, which R44 restates. The detector bench
       drives the pair with the ring's I phase through the level shifter instead of a
       trapezoid clock.
     - No reset is in the product. At tt the pair's current stays above a tenth of its peak
       past the next edge in 35 of 54 windows, and the net charge after the windows that
       close spreads over 2.64 fC between run lengths (ring-driven bench, run pdring-tt).
       Two trial cells whose window a cut ends met the lock error at tt but lost single
       bits at slow and cold (design notes, Window cut trials). ``detector_window`` and
       ``lock_point`` stand in ``signoff/pending``.
   * - R32
     - critical
     - The V/I's tails run 14 uA for 10.1 uS (I/Gm of 1.39 V) from 0.5 um slices, which
       gives an input offset near 50 mV σ, about 7 ps σ of lock point. That matches the
       spread of -5.1 to +35.7 ps over the 10 samples at tt. Without mismatch the offset
       moves 4.4 mV between input common modes of 0.55 and 0.65 V.
     - Not built yet. An input offset of at most 2.5 mV σ at every gain code, and within 1
       mV over the detector's common-mode range, was asked first. R42 replaces the figure.
     - The ``detector`` bench with its 10 samples at every corner. The ``lock_point`` row
       stays in ``signoff/pending``. The V/I block run over input common mode is not written
       yet.
   * - R33
     - major
     - The detector's output common mode follows transition density. The pair's mean current
       is 267 uA at density 0.5 and 189 uA at 0.25, and the common mode moves from 0.51 to
       0.71 V within 0.5 ns at a fixed phase, over which the V/I's Gm changes from 11.5 to
       9.4 uS. A 1 % imbalance turns that into about 3 mV, or 0.4 ps, that follows density.
     - Output common mode within ±20 mV over densities 0.1 to 0.5, by a common-mode loop or
       current-source loads.
     - The ring-driven bench reads a span of 153 to 258 mV over the 0.5 ns bins of both
       densities at each corner (runs pdring-tt to pdring-cold). ``detector_common_mode``
       stands in ``signoff/pending``.
   * - R34
     - critical
     - The loop cannot capture the ring it is given. Its lock-in range is about 10, 13, 17
       and 40 MHz at gain codes 0 to 3 at tt, while the ring comes to the closing 24 to 35
       MHz fast, and a drift of 1.5 MHz/ns leaves a tracking error of 0.74, 0.57, 0.44 and
       0.19 UI. The level shifter's bias coupling (19.8 kohm with about 168 fF, 3.3 ns)
       would leave 24° of phase margin at code 3 if it acts in the loop.
     - The loop closes at its highest gain code and steps down once settled. The frequency
       error at the closing is at most half the acquisition code's lock-in at every corner
       (R45 sets the pull and the lock-in), the drift after the closing is at most 0.2
       MHz/ns, and the level shifter's bias pole lies at least ten times above the
       crossover.
     - The lane bench prints lock-in, crossover and phase margin at the acquisition and
       operating codes from its block runs, the margin counting the measured phase of the
       detector's output node and the V/I (``rxlane.blocks.loop_path``), and the closing
       error over half the lock-in. In run CI-9 code 3 kept 38.8° at tt and 23.0° at fast,
       with a lock-in of 72.6 MHz at tt but 30.2 MHz at slow. The V/I's mirrors had put
       -48.5° at 30 MHz into the loop, which caused the limit cycle of run tr-1 (design
       notes). ``make slip`` gives a lag of 0.569 ns at tt (run slip-4). The level shifter's
       bias pole lies at 39 to 59 MHz (run ls-1). ``detector_lag``,
       ``level_shift_bias_pole``, ``acquisition_lock_in`` and ``acquisition_phase_margin``
       stand in ``signoff/pending``.
   * - R35
     - critical
     - ngspice's VBIC raises any thermal capacitance below 1 pF to 1 pF, so an Nx=1 npn13G2
       has an 11.35 ns thermal time constant, and the 10 ns transient operating point hands
       over the ring's pair at 5.13 K against 10.41 K settled. ``.ic`` on a thermal node
       holds only after a DC operating point. With every thermal node held at its settled
       rise, the ring still ran 25 MHz fast 2 to 4 ns after the warm-up and drifted 6.6 MHz
       in 10 ns, so another slow node is left. The bench covers the drift at every corner
       with a constant fitted at tt (1.3).
     - The lane starts thermally settled from block runs of the same bench, the other slow
       node is found and settled, and the fitted constant is removed, so that the ring is
       within 2 MHz of settled at the closing.
     - The lane bench holds every npn13G2 thermal net at the settled rise read from its
       loop-open runs and prints ``ring_before_close_mhz`` and ``ring_drift_mhz_per_ns``
       (``tests/test_lanerun.py`` and ``tests/test_waves.py`` cover the estimate and the
       holds). The other slow states were the bench channel's t lines and then
       ``vbn_core`` (design notes). In run CI-9 the loop-open ring came 9.1 MHz
       (tt) to 18.5 MHz (cold) from the bit rate at the closing and drifted 0.08 MHz/ns at
       tt and -0.61 MHz/ns at cold after it. The lane starts its filter on the bit rate from
       that run, which left its ring 1.7 to 4.2 MHz off. ``ring_start`` stands in
       ``signoff/pending``.
   * - R36
     - critical
     - The ``eye_height`` row counted as met at every corner, but each eye was read over the
       last PRBS7 period of a lane whose sampling phase was still moving, about a latch
       clock that had not locked. The same slow lane of run pre-1 gave 170.3 mV (clock 22 ps
       late) over the last period of 75 ns and 84.7 mV (30 ps late) over that of 70 ns. The
       sent-bit alignment had been widened to ±50 ps so that a slipped clock still got an
       eye, and that branch had no test.
     - The lane bench prints ``eye_height_mv``, ``sample_offset_ps``, ``bit_errors`` and a
       ``bits_compared`` above zero only from a lane that has settled and compares bits. Its
       eye is then read at the latch clock from settling on, which holds every compared bit.
       A lane that compares no bits prints ``bits_compared = 0`` and no ``bit_errors``, and
       its eye over the last PRBS7 period as ``unsettled_eye_mv`` and
       ``unsettled_sample_offset_ps``. In both the sent bits are looked for up to ±50 ps
       about the clock, and the eye is read at the clock.
     - ``tests/test_analyse.py`` checks that a settled lane gives its eye over the settled
       bits, not over the last period or the whole run, that an unsettled one gives no
       ``eye_height_mv``, no ``bit_errors`` and no compared bits, and that a settled clock
       on the crossings reads a closed eye. In run CI-9 every corner settled and compared
       bits, and ``eye_height`` passed at each over its compared bits (214.2 to 289.3 mV).
   * - R37
     - critical
     - The latches' memory is the slave's kick into the master through its input pair's
       base-collector capacitance (about 2.1 fF at wcs), made again at every hold edge. It
       gives ±12 mV of hysteresis at the input at slow in both latches, against 0.02 mV from
       self-heating. It voids every offset sample, costs about 24 mV of eye at slow, and
       would make the shorted-input calibration stick on its last decision.
     - Not built yet. Cancelling the kick (cross-coupled neutralisation of about 2.1 fF, or
       another cure) for a hysteresis of at most 1 mV at the input at every corner is
       planned.
     - The ``latch`` bench's memory test voids its runs. It does not print the trip points
       after a 1 and after a 0 yet. The ``latch_offset`` row and ``latch_memory`` stay in
       ``signoff/pending``.
   * - R38
     - major
     - The latch bench's bisection takes the sign of the forced edge before each trial, so
       the -5.5 and +5.5 mV it gave at slow are where that alternation ends, not offsets.
       The trip points are about -13 and +10 mV. The trims are right only by coincidence,
       and the lane takes its codes from a voided run.
     - Not built yet. Two bisections, each with a fixed history, giving the offset as the
       mean of the two trip points and the hysteresis as half their difference, and no lane
       code from a voided run, are planned.
     - Not covered yet. The known-answer cases with a set offset and hysteresis in both
       orders, and with none, are not written. The ``latch_offset`` row stays in
       ``signoff/pending``.
   * - R39
     - major
     - R18 was not applied. The master's track gain is 0.535 at slow (309 ohm of
       degeneration), the h1 DAC's fixed sink sits at 131.5 mV and sets 14.6 mV of threshold
       at code 0 (opposite in B), the trim range is about ±40 mV against ±50 mV, and the
       switches are not weighted.
     - As R18, built for the h1 DAC only.
     - The h1 DAC as R18. The trim DAC's sweep and the track gain at every corner are not
       written. The ``latch_offset`` row stays in ``signoff/pending``.
   * - R40
     - moderate
     - The DAC cascodes reach a Vce of 1.65 to 1.71 V at slow against the model's vce_max of
       1.6 V, which ngspice does not flag by default, and the bench's code steps with no
       rise time drive lv inverters to 1.496 V and -0.336 V.
     - Not built yet. Vce within vce_max and code edges of at least 20 ps are planned.
     - Not covered yet. No run has ``.option warn=1``.
   * - R41
     - major
     - CI took 87 to 89 minutes on 8 cores, and the fast lane bench 85 to 87 of its 90
       minutes, so a slower machine turns an open row into a time-out.
     - The lane bench takes at most 60 minutes a corner in CI and CI at most 75 minutes. The
       thermally settled start removes the warmed-ring run and shortens the loop-open runs.
     - The lane bench prints its CPU minutes by part, and the README gives the CI wall time
       of each release. ``lane_cpu`` stands in ``signoff/pending``.
   * - R42
     - critical
     - The V/I's lock-point spread is its current mismatch times reach over lock-in,
       whatever the detector gain. A 60 MHz reach at the lowest code (11.5 uA at 0.30 GHz/V)
       with that code inside 45 MHz at fast (Gm at most 26.6 uS) forces an I/Gm of at least
       0.43 V, about 10.8 mV σ or 1.9 ps σ at 0.37 V/UI, against ±1.5 ps for the pair and
       V/I together. The 2.5 mV σ of R32 was itself 0.68 ps σ at the lowest detector gain.
     - Not built yet. Reach is asked at the acquisition code, at least twice the error left
       at the closing (about 44 MHz), and the V/I offset is at most 0.35 ps σ of lock point
       at the operating codes and the lowest detector gain (about 1.3 mV at 0.37 V/UI).
     - The ``detector`` bench's samples at every corner. The ``lock_point`` row stays in
       ``signoff/pending``. The V/I block run that prints full scale, Gm and offset at each
       code is not written yet.
   * - R43
     - major
     - The window cannot open at the reference edge. A flip that just meets 90 % in 10 ps
       has a 4.3 ps time constant, and the pair conducts about one time constant later, so a
       reset half a UI after the edge leaves a window of 0.41 to 0.46 UI centred 27 to 30 ps
       after it, outside the pulse width of 0.50 ± 0.03 UI and the design lock point of 25.0
       ps.
     - The reference edge is the closing switches' gate crossing. The window's centre, half
       way between the pair's first conduction and the reset, lies 25.0 ± 1.5 ps after it at
       every corner and density, with a width of 0.40 to 0.50 UI, so the pair must start to
       conduct within about 5 ps of the crossing, and the reset is timed from the same edge.
       A 90 % flip within 5 ps is out of reach (a 6 um sg13_lv switch has 413 ohm with its
       source at the 0.43 V tail, so 2·R_on·C_P is near 18 ps with 35 fF), and the window
       opens early only if the pair sits near its threshold at the tail's rest level.
     - The ring-driven bench prints the window's opening, end and centre against the gate
       crossing. With no reset most windows stay open to the next edge (run pdring-tt). In
       the drain-path trial the window opened 3.0 ps after the crossing and was centred
       42.5 ps after it at tt (run pdc-ring-tt). ``detector_window`` stands in
       ``signoff/pending``.
   * - R44
     - critical
     - A rule of 95 % of the charge inside the window leaves 1.9 to 4.1 fC after it, steered
       almost wholly to one side because the window ends at I's peak. That is 4.5 to 9.8 ps
       of lock shift, 14 to 29 times the 0.1 fC aimed at. A recharge that completes through
       the pair ends in weak inversion with a 1/t current and carries 1.1 to 2.4 fC into the
       next half period, which is R31 again.
     - The net differential charge after the window is at most 0.1 fC for run lengths 1 to 7
       at every corner, and the window ends by a reset that cuts the pair's current.
     - The ring-driven bench prints the net charge after the window by run length. It
       reaches 1.86 fC at tt with the present cell (run pdring-tt) and stayed within -0.36
       to +0.06 fC for run lengths 1 to 6 in the drain-path trial (run pdc-ring-tt).
       ``detector_window`` stands in ``signoff/pending``.
   * - R45
     - major
     - A count over 128 ref_clk cycles is 9.77 MHz, so ±1 count leaves 19.5 MHz, and 100 ppm
       between reference and data adds 1 MHz, against half of a 40 MHz lock-in. Pumping the
       V/I's full current moves the ring 29.4 MHz (3 counts) in 6.4 ns at fast, so the pull
       can step back and forth across its target and miss the cold-start limit about once in
       16 starts.
     - The pull gets a pump current of its own, at most two counts in 6.4 ns at fast (about
       7.6 uA), and the acquisition lock-in is at least 50 MHz at every corner, which also
       covers about 2 K of drift across a long idle.
     - ``blocks.vi_gains`` and ``rxlane.loop`` give code 3 a lock-in of 122.5, 53.9, 198
       and 83.7 MHz at tt, slow, fast and cold (run vg-3), but 44.7 MHz at slow from the
       V/I's real current at the detector's peak (run pk-1). No pump of its own is built.
       ``acquisition_lock_in`` and ``pull_pump`` stand in ``signoff/pending``.
   * - R46
     - major
     - At 30 CPU s/ns a corner needs a 1100 CPU s warm-up and 75 ns of lane (56 minutes),
       and a loop-open placement run of the same deck and warm-up adds 18 minutes, 74
       minutes before the block runs against a corner of 60 minutes.
     - A corner is one thermally settled 10 ns warm-up, the closing 3 ns later at the
       acquisition code, 50 ns of settling and step-down, two PRBS7 periods of settling
       test, the latency and 127 bits, about 100 ns at 20 CPU s/ns plus 15 CPU minutes of
       block runs. The loop acquires from any phase, and a placement run stays only if the
       corner fits.
     - The lane bench closes its loop 3 ns after one thermally settled warm-up at code 3,
       steps down at 23 ns, runs 60 ns and prints its CPU minutes by part. It places the
       data at the lock point from its existing loop-open run rather than a run of its own.
       In run CI-11 the corners took 54.6 (tt), 56.5 (slow), 69.6 (fast) and 65.3 (cold) CPU
       minutes and the whole CI 72.0 minutes, against 60 and 75. Acquisition from an
       arbitrary phase did not settle within 60 ns (run tr-3). ``lane_cpu`` and
       ``acquisition_any_phase`` stand in ``signoff/pending``.
   * - R47
     - critical
     - In the reviewers' repeat of the tt lane bench (55.7 CPU minutes, 700 bits simulated,
       none compared) the data placement worked. At the closing the I crossing at the pair
       came 37.8 ps after the switch gates' crossing, against the bench's lock point of 38.8
       ps. The detector's output was +13 mV there, however, and +22 to +94 mV while the
       crossing moved to 2 ps and round to 69 ps (12 to 52 ns), the wrong sign over most of
       a UI, so the loop sped up a ring that was already 10 to 30 MHz fast. From 60 to 72 ns
       the same detector crossed zero near 41 ps with 5.4 mV/ps, close to its bench. Its
       output common mode fell from 0.855 V to about 0.6 V over the first 30 ns of data
       (0.77 V at the closing), as slowly as the pd_converter's 10 ns coupling and the
       density swings, so the detector path had not settled when the loop closed at 10 ns.
     - The detector path (pd_converter coupling, switch-driver trip point, output common
       mode, level-shifter bias) is settled at the closing. Each of its time constants is
       short enough to settle within the warm-up under data, or the data run through the
       warm-up.
     - The lane bench holds the detector path's slow nets at their values from its loop-open
       run and prints ``pdo_cm_before_close_v``: 0.762 to 0.791 V over the corners against
       about 0.58 V under data (run CI-9). The lane still settled at every corner there. A 2 ns pd_converter coupling was tried and not kept.
       ``detector_settled`` stands in ``signoff/pending``.

   * - R48
     - critical
     - Started from the model's filter voltage alone, a transistor lane meets the closing
       with the ring as far off as its loop-open run left it (+9.1, +13.6, +9.2 and
       +18.5 MHz at tt, slow, fast and cold in run CI-11), while half of code 3's lock-in
       is 34.2, 12.2, 57.8 and 13.3 MHz there. The closing therefore fails at slow and cold. Without
       the data placement the phase offset decays with R·C1 (31 ns), and run tr-3 (tt,
       0.6 UI from the lock point) compared no bit within 60 ns. The thermal holds, d_pd and
       the level shifter's delay also come from the loop-open runs alone.
     - Bench ``lane`` runs the model after its loop-open runs, with that run's ring
       frequency, d_pd and level-shifter delay as parameters, so the filter voltage that
       the model finds is already corrected. The data placement stays as a stated
       stimulus, and the model shows acquisition from an arbitrary phase.
     - Open. Neither the model run inside the lane bench, printing the model's band, codes
       and filter voltage beside the loop-open run's, nor the model's pull-in time from an
       arbitrary phase is built yet. ``ring_start`` and
       ``acquisition_any_phase`` stand in ``signoff/pending``.
   * - R49
     - critical
     - Offset calibration runs with the h1 DAC at code 0, so the trims also cancel that
       DAC's own threshold at code 0 (-7.0 mV at tt, run th-lane-2). The lane bench then
       reads h1 as the code times the step plus that zero, which turns negative at small
       codes (code 2 at 2.5 mV a step gives -2.0 mV), and the eye measure refuses it and
       stops the bench. Where h1 stays positive, the eye is read against thresholds off by
       up to twice the zero (10 to 32 mV over corners). The present lane counts the zero
       twice. The latch bench trims with the DAC in the slice at code 0, and the lane bench
       then picks code 5 from (4.81 + 7.01)/2.49 mV, which sets the latches near 12.4 mV
       for a cursor of 4.8 mV while the eye is read at 5.4 mV.
     - One threshold convention for the model, the lane bench and the eye measure. After
       trim a latch's threshold is its h1 code times the step plus the residual offset,
       and the lane bench reads both latches' thresholds at the final codes from a DC run.
     - Known-answer tests of the threshold convention, with a DAC zero of either sign, and
       the DC thresholds that the lane bench prints at the final codes.
   * - R50
     - major
     - At the rates of run CI-11 (lane deck 23 to 31 CPU s a simulated ns, warm-up 5.7 to
       7.7 CPU minutes, loop-open runs 13.7 to 19.2, block runs 9.9 to 14.2), a 100 ns lane
       that acquires from an arbitrary phase would take 85 to 90 CPU minutes at fast and
       cold. CI-11 already took 72 of its 75 minutes, with the fast lane as its critical
       path. A bench ``model`` that repeats every block run adds 47 CPU minutes, and a
       fault that moves a model row reruns it at every corner.
     - The lane stays at about 60 ns with its data placed. Bench ``model`` keeps its block
       runs within 5 CPU minutes a corner, figures that the lane does not use move to a
       block bench, and CI stays within 75 minutes on 8 cores.
     - Open. Bench ``model`` and the move of the band span runs out of the lane bench are
       not built yet. The lane bench prints its CPU minutes by part, and the
       README gives the CI wall time of each release. ``lane_cpu`` stands in
       ``signoff/pending``.
   * - R51
     - critical
     - The logic bench has no corners and no legal source of model parameters. It may not
       read a file of another bench or of an earlier run, and bench ``model``, which
       writes parameters, comes later, so on a clean clone the logic rows cannot run.
     - The logic bench keeps its own parameter cases in ``tests/cases/``, typed from named
       tt runs and varied for each case. It judges the logic, while benches ``model`` and
       ``lane`` judge the model's fidelity.
     - Logic bench cases in ``tests/cases/logic``, each naming the runs its figures come
       from.
   * - R52
     - major
     - A binary search over the 7 band bits starts at band 64, about 12.6 GHz at fast, and
       reaches about 11.6 GHz at band 96 at tt (fitted to the band table). Ring/8 then runs
       at 1.57 and 1.45 GHz into a converter and divider verified only to 1.4 GHz, which
       fail 1.6 GHz at slow and cold, and the crossed corner (slow CMOS, fast passives)
       meets that case. Nothing in CI runs a band search on transistors.
     - The search counts the slowest band first, predicts the target from the band table
       and tries only bands that keep the ring at or below 11.2 GHz. The model asserts the
       converter's verified rate, and the flow is constrained at the fastest clock that
       the bounded search can reach.
     - A logic bench case with a fast ring, and the model's assertion on the converter
       rate.
   * - R53
     - critical
     - The lock point is late because the window neither opens fast nor ends. Two 6 um
       switches of about 410 ohm each discharge about 80 fF with 40 fF of tail (τ near
       22 ps), so the tail bottoms 27 to 35 ps after the gate crossing at tt. From there
       only the pair recharges the tail, towards its own cut-off in weak inversion, with a
       current near 4 fC/t that never stops (600 uA at 50 ps, 174 uA at 100 ps, 27 uA at
       300 ps), and only 26 of about 66 fC arrive within half a bit. Over the corners the
       lock error follows the tail-minimum delay at 0.5 ps/ps less 6 ps (35.1 ps gives
       +11.7 ps, 50.9 ps gives +20.3 ps). A uniform resize keeps the corner ratio of about
       2.3, and doubling the driver pmos moved tt only to +9.0 ps. The drivers' overlap
       carries about 2.3 fC an edge, so it is not the main cause. The detector of "A
       10-Gb/s 275-fsec Jitter Cryo-CMOS Charge-Sampling CDR for Quantum Computing
       Application" (40 nm CMOS) works the same way at 300 K and 4.2 K, with its pulse width
       set by the pair's strength and the tail capacitor, so temperature alone does not
       explain this cell's long tail.
     - A cut that ends the pair's current at a fixed time after the closing switches' gate
       crossing (near 37 ps), on the rising part of the pulse, with no stage added in the
       switch-gate path. The cut is timed by an edge that tracks the ring over corners (a
       replica of the ring's stage on its band code and tail), because inverter delays
       spread ±25 % and the lock point moves by half the cut's spread. The V/I's gain
       follows Kpd, which falls to about a quarter. The cut is scheduled after the rest of
       the specification is built, because ``lock_point`` already has three recorded
       attempts.
     - Open. The detector bench does not yet print the window's opening, cut and centre
       against the gate crossing, nor the charge after the cut by run length, at every
       corner and density. ``lock_point`` and ``detector_window`` stand in
       ``signoff/pending``.
   * - R54
     - major
     - A channel with about half the bench channel's loss at 5 GHz, run through the whole
       lane at tt (a channel that the project did not contain), is over-equalised by the
       fixed CTLE, and its first post-cursor at the latch inputs comes out negative, about
       a tenth of the main cursor. The h1 DAC serves only a positive h1 and the eye measure
       refuses a negative one, so the lane bench stops and reports nothing on a channel
       that short twinax gives.
     - The h1 DAC gets a sign bit that swaps its outputs between the two latches, static
       and outside the decision loop. The margin scan searches both signs, the model and
       the lane bench carry the sign, and a negative cursor never stops a bench.
     - The h1 DAC's sign bit, and the lane bench on the short channel case.
   * - R55
     - minor
     - The cold start is tight rather than shown to fit. A margin scan over a grid of about
       85 to 100 points at 8 words a point takes 4.3 to 5.1 us against its 3.5 us, and a
       frequency pull with one fixed pulse gain takes 2.05 to 2.5 us against 1.8 us,
       because the pump's effect on the ring spreads about 4 times over corners. The total
       reaches 14.2 to 14.9 us against the 15 us row.
     - The margin scan is two one-dimensional sweeps of at most 68 points, delay at the
       trained threshold and then threshold at the chosen delay. The pull scales its pulses
       by the ring's measured response to the first one.
     - Open. Bench ``model`` does not yet print each step's time at every corner beside its
       budget.
   * - R56
     - minor
     - As placed, the delay line spans 33.6 to 34.5 ps at slow, fast and fast 105 °C.
     - Its bench runs it as placed. Three repairs met the rows, but the slow or the cold
       lane then did not settle.
     - Open after three attempts. The delay rows stand in ``signoff/pending``.
   * - R57
     - minor
     - The documents kept lv devices within 1.32 V with ``pd`` high, held the filter's
       common mode at cold, and gave the lane bench's gain codes as the sequencer's.
     - Statements narrowed to what holds.
     - ``supply_crossings`` pending.
