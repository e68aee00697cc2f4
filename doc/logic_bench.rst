Logic bench
===========

The logic bench closes the training logic's loops around the real-number lane model. The
testbench ``benches/logic/logic_tb.sv`` places ``rx_logic`` and ``lane_model`` side by side,
drives ref_clk at 156.25 MHz and releases reset 100 ns after time zero. Each case sets the model's parameters, the events the testbench applies and the
outcome it must reach. The testbench judges the case itself and prints one result line. It
runs in Verilator, because one build serves every case through plusargs and the nominal case
takes about 0.3 CPU s there against 37 CPU s in Icarus.

``benches/logic.py`` is bench ``logic`` of the sign-off configuration. It builds the
testbench, runs every case two at a time, runs the reset test of the logic (``make
reset-test``, in Icarus) and prints the figures below. A case that cannot run (a case file it
cannot read, a failed build, a crash, a missing result line) counts as failed and is named. A
missing tool stops the bench with a non-zero exit. ``make logic`` runs the same command.

============================  =====================================================================
figure                        meaning
============================  =====================================================================
failed_cases                  cases whose outcome was not met
cases                         cases run
unreachable_offset_flagged    1 when every case with an offset beyond the trim's reach ends in its
                              train_fail cause
reset_unknown_outputs         output bits left unknown after reset with only ref_clk running
cold_start_us                 reset release to ``trained`` in case nominal_prbs7 (model)
cpu_minutes                   CPU time of the bench and everything it started
============================  =====================================================================

A line ``case NAME: pass`` or ``case NAME: FAIL (reasons)`` follows for each case.

Case files
----------

Cases live in ``tests/cases/logic``, one ``NAME.case`` a case. The base parameters
``nominal.params`` belong to the model and are typed from named tt runs. A case names that
base, the runs behind it, its changes and its expected outcome. Any line that is not
understood fails the case.

==================================  ===========================================================
line                                meaning
==================================  ===========================================================
``base FILE``                       parameter file the case starts from
``runs RUN, RUN``                   tt runs the base figures were typed from
``param NAME [INDEX] VALUE``        model parameter replaced in place, or added
``expect trained``                  training must end in ``trained``
``expect fail CAUSE``               training must end in ``train_fail`` with this fail_cause
``prbs 7`` or ``prbs 31``           pattern the word stream is checked against
``words N``                         words checked after training (256 unless given)
``code NAME MIN MAX``               range of a trained code (trim_a, trim_b, h1, h1_sign, band,
                                    vi_gain, quad, delay)
``idle STATE NS [DELAY_NS]``        idle of NS requested DELAY_NS after the sequencer enters STATE
                                    (a name of ``seq_state_t``) or after ``trained``, at most one
                                    of each kind
``wake_ns N``                       longest wake after an idle that follows training (500)
``pull_within_mhz N``               largest ring error against the bit rate when vi_enable first
                                    rises, and again after a wake
``clk4_delay_ps N``                 clk4 into the logic this late against gray and the bus
``ref_phase_ps N``                  delay of ref_clk's first edge
``limit_us N``                      simulated time allowed (40)
==================================  ===========================================================

Checks
------

Every case is held to these rules, whatever its outcome:

* the ring never runs above 11.2 GHz and no model assertion fails,
* no word_clk phase is shorter than 0.9 of the clk4 periods on either side of it,
* before pd rises, vi_enable has been low for a ref_clk cycle and word_clk has stopped low,
* while idle and pd are high, no code changes and vi_enable, the pumps and preset stay low.

A case that trains must reach ``trained`` within its limit. Its word stream is then checked
bit by bit with the self-synchronising PRBS recurrence, word[0] first in time, and an
all-zero word counts as wholly wrong. The model's own bit check (``check_word``) runs over
the same words. The error counter of the logic's own checker is cleared through the register
port once trained and must read zero after those words, and the status, trim, h1, band and
phase registers must agree with the status and code outputs. After an idle that follows
training, wake must bring back ``trained`` and ``locked`` and four clean words within
``wake_ns``, with every code as it was at idle entry. A case that must fail has to raise
``train_fail`` with its cause, never ``trained``, and hold both for 2 us.

Cases
-----

Outcomes are from run lb-1 (the logic bench at tt, model, 35 cases). Every case starts from
``nominal.params`` (runs CI-11, pdring-tt, th-lane-2, vi-3 and vg-3).

===================================  ==============================================  =========
case                                 variation and expected outcome                  lb-1
===================================  ==============================================  =========
nominal_prbs7                        tt lane, PRBS7, band 70                         pass
nominal_prbs31                       PRBS31                                          pass
offsets_a_high_b_low                 A +12 mV, B -5 mV after the h1 zero, trims      pass
                                     near 22 and 36 (R5)
offsets_a_low_b_high                 the same in the other order                     pass
offset_a_unreachable                 A 53 mV high, cause 1                           pass
offset_b_unreachable                 B 53 mV low, cause 2                            pass
ring_never_starts                    cause 9 (R7)                                    pass
ring_stops_in_training               ring stops at 3 us, cause 9 (R7)                pass
idle_in_start to idle_in_clean       1 us idle in each training state, trained       pass
idle_when_trained                    2 us idle after training, wake within 500 ns    pass
                                     on the kept filter voltage
idle_in_wake                         a second idle as the first wake starts          pass
idle_in_fail                         idle after cause 1, which must stand            pass
long_idle_replay                     150 us idle past the hold time, filter          pass
                                     leaking to the end of its range, pump time
                                     replayed (R28)
band_low_end                         band 0 nearest 10 GHz                           pass
band_high_end                        band 127 nearest 10 GHz                         pass
band_between_upper_nearer            band 71 nearer than band 70                     pass
band_slowest_too_fast                band 0 at 10.2 GHz, cause 3                     pass
band_none_reaches                    band 127 at 8.36 GHz, cause 3                   pass
count_with_clock_delay_phase_0 to    clk4 400 ps late into the logic, first          pass
count_with_clock_delay_phase_4800    ref_clk edge at 0, 1600, 3200 or 4800 ps (R13)
pull_residual_1p5_counts             band 1.5 counts high, data 100 ppm slow (R45)   pass
fast_ring_rate_bound                 band 0 at 9.32 GHz, band 12 (R52)               pass
band_steps_one_percent               1 % band steps from 7.0 GHz, band 36 (R20,      fail
                                     R52)
negative_h1                          first post-cursor negative, h1_sign 1 (R54)     pass
===================================  ==============================================  =========

band_steps_one_percent is a listed miss. The band search predicts its next band with the tt
ring's step of 0.58 %, so on a ring with 1 % steps its first trial runs the ring at 12.97 GHz.

The clock-delay cases were also run on a copy of the logic whose count capture takes the
rising-edge count in every divider state (run lb-2). The cases at 0 and 3200 ps kept band 69
and band 71 there, and those at 1600 and 4800 ps trained on band 70, so whether such a capture
is caught depends on where the count windows fall against the divider.

Fault
-----

``tests/faults/trim_keeps_last_code.patch`` makes the offset search keep its last code and
report it good when its range ends without the decision flipping. Applied to a copy, both
unreachable-offset cases train instead of failing, so ``unreachable_offset_flagged`` falls to
0 and row logic_unreachable_offset fails.
