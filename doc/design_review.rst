Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and
worked from the requirements and the plan alone. Each finding below is a failing case
that they could show, with its severity, the change made to the plan, and the test or
run that covers it now. A second reading of the plan added R11 to R14. Where a row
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
     - The ``lane`` bench measures the delays of the clock path at its corner. With
       ``--whole`` (``make lane-tt``, not in CI) it chooses the quadrant and delay codes
       from the eye of its ring-and-detector run and prints ``acquire_d_pd_ps``,
       ``acquire_offset_ps``, ``phase_code_miss_ps``, ``d_pd_ps`` and
       ``sample_offset_ps``; it has not run to its end. The margin scan in the logic is
       not built yet.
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
     - ``make lane-tt`` compares at least 127 contiguous PRBS7 bits on the 32-bit bus in
       the stated order; it has not run to its end, and CI does not run it, so the case
       is not covered yet. The order after idle and wake is not covered either.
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
     - The ``lane`` bench first runs lane_core with the loop open, measures the ring
       once warm and starts the filter at the voltage that puts it on 10 GHz. A 35 ns
       ring-and-detector run follows, whose loop closes 10 ns after the ring starts and
       whose eye sets the quadrant and delay codes, then the whole lane with the filter
       at the voltage it ended at. Each run warms its devices in a 20 ns transient
       operating point. Bits are compared from 16 ns after the filter and detector
       outputs settle (4 ns means within 2 mV, counted from the loop's closing). It
       prints ``open_loop_ghz``, ``filter_start_mv``, ``acquire_filter_mv``,
       ``acquire_settled_ns``, ``bits_simulated``, ``settled_ns`` and
       ``cpu_s_per_bit``. All of this runs only in ``make lane-tt``; in CI the bench
       stops after its block runs. At tt (lane-2) the filter start put the ring on
       10.000 GHz, but the ring's phase at the closing, set by its start, lay far from
       the lock point, and the loop had not settled 25 ns later; the whole lane did not
       run to its end. The case is still open: the next step is a start at a known
       phase and a detector output pole well above the loop bandwidth
       (``doc/design_notes.rst``).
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
