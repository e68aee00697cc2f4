vitalsample-receiver datasheet
==============================

vitalsample-receiver is a 10 Gb/s NRZ receiver lane in IHP SG13G2. Its analog lane takes
the line at its pads and delivers 32-bit words at 312.5 MHz, with the half-word clock and
the ÷4 divider's Gray state, to the training logic, whose last 1:2 makes the 64-bit word
at 156.25 MHz. The CML data and clock path runs on vcc, and the CMOS bias, DACs, detector
and deserializer bank on vdd. No block is drawn yet, so every figure of the lane comes
from schematics with junction areas and estimated wire loads.

Supplies and conditions
-----------------------

=========  =========  =================  ======================================
supply     nominal    range              use
=========  =========  =================  ======================================
vcc        2.5 V      2.375 to 2.625 V   npn13G2 CML data and clock path
vdd        1.2 V      1.14 to 1.26 V     sg13_lv bias, DACs, detector, CMOS bank
iref       50 uA      into ``iref``      reference of every tail current
=========  =========  =================  ======================================

The junction range is -20 to 105 °C. The corners are tt, slow (ss, wcs, 105 °C, low
supplies), fast (ff, bcs, -20 °C, high supplies) and cold (ss, wcs, -20 °C, low supplies).
Each block was also run once, outside the sign-off, at four crossings of that range:
fast devices and passives at 105 °C with both supplies low, slow devices with fast
passives at 105 °C and at -20 °C, and fast devices with slow passives at -20 °C (run
xc-1, schematic). There the CTLE's peaking leaves 8 to 10 dB, the delay line spans 31.4
to 33.1 ps with fast passives, the latch bench gives no figure, and with slow devices
and fast passives the CMOS bank's clock divider skips edges at the lane's 1.25 GHz. The
block notes give every figure, and ``signoff/pending`` the items still open.

Ports
-----

=======================  =========  ======  =====================================================
port                     direction  level   function
=======================  =========  ======  =====================================================
rx_p, rx_n               in         line    data from the channel, 100 ohm differential
iref                     in         50 uA   bias reference current
pd                       in         cmos    power down: tails off, converters and divider parked
cal_zero                 in         cmos    CTLE inputs replaced by its zero-input pair
cal_a, cal_b             in         cmos    mux forced to latch A or B (never both)
trim_a0..5, trim_b0..5   in         cmos    offset trim of latch A and B, offset binary
h1_0..5                  in         cmos    first DFE tap, binary from zero
h1_sign                  in         cmos    sign of the first DFE tap, high for a negative h1
band0..6                 in         cmos    ring band, frequency rises with the code
vi_enable                in         cmos    V/I on; low holds the loop filter
vi_gain0..1              in         cmos    V/I gain code
pump_up, pump_down       in         cmos    with vi_enable low, full V/I current into the filter
preset                   in         cmos    loop filter to mid-scale
quad0..1                 in         cmos    retiming phase: 00 I, 01 Q, 10 /I, 11 /Q
delay0..4                in         cmos    retiming delay line code, delay rises with the code
bus0..31                 out        cmos    received word, bus0 first in time
clk4                     out        cmos    312.5 MHz half-word clock; sample the bus on its fall
gray0..1                 out        cmos    Gray state of the ÷4 divider
vcc, vdd, gnd            supply
=======================  =========  ======  =====================================================

Word order
----------

Within each 32-bit word, ``bus n`` carries the nth received bit. The word boundary falls
on an arbitrary bit after each start of the dividers, and the logic aligns it. The bus
lines change at their own times within each word and are read on the falling edge of
``clk4``. Their setup and hold at every corner are given in the deserializer notes
(Results).

Performance
-----------

The lane's figures at every corner, with their limits and the run behind each, are given
once in the README's results (run CI-11). Rows still open stand in ``signoff/pending``.
Two rows measured on the transistors are not met. The latch bench voids every residual
offset, because the master keeps a memory of its last decision (design review, R37), and
the detector locks late at every corner, because its window neither opens at the gate
crossing nor ends (design review, R53).

The eye and energy are read over the compared bits of each corner's 60 ns lane, from the
time its sampling phase settled. The lane bench sends its data to meet the lock point at
the closing, so acquisition from an arbitrary phase is not covered by a transistor run.

Highest clock rates
-------------------

``cml_to_cmos`` and ``cmos_div4`` divide correctly at 1.4 GHz at every corner and fail at
1.6 GHz at slow and cold (deserializer notes, Highest toggle rates). The band search must
therefore keep the ring at or below 11.2 GHz, which puts ring/8 at 1.4 GHz (design
review, R52).

Blocks
------

The design of each group of blocks, with its own figures, is kept in ``doc/blocks``:
front end, channel and transmitter of the testbench, DFE, detector, clock and
deserializer.

Registers
---------

The training logic (``rtl/``, top ``rx_logic``) is reached through a register port of
6-bit address and 16-bit data in the ``word_clk`` domain. ``reg_rdata`` follows
``reg_addr`` without a clock, and a write takes effect on the rising ``word_clk`` edge
with ``reg_write`` high. Registers marked both are read and written. A write to a code
register sets the code at once. A training step that runs later sets it again, so an
override holds once the logic is trained or has failed. Unused bits and addresses above
0x0b read as zero.

=======  ==========  ======  =====================================================================
address  name        access  bits
=======  ==========  ======  =====================================================================
0x00     status      read    0 locked, 1 trained, 2 train_fail, 6:3 fail cause, 10:7 sequencer
                             state, 11 PRBS7 checker locked, 12 PRBS31 checker locked, 13 PRBS31
                             checker serves the scan and the clean check
0x01     trim        both    5:0 ``trim_a``, 13:8 ``trim_b``
0x02     h1          both    5:0 ``h1``, 8 ``h1_sign``
0x03     band        both    6:0 ``band``, 9:8 ``vi_gain``
0x04     phase       both    4:0 ``delay``, 9:8 ``quad``
0x05     slip        both    5:0 bit slip (0 to 63, reset 0), by which ``word`` starts later in the
                             stream
0x06     errors7     read    PRBS7 error count, saturating at 0xffff and cleared by a write
0x07     errors31    read    PRBS31 error count, saturating at 0xffff and cleared by a write
0x08     spans       read    6:0 width of the error-free delay span in codes, 14:8 width of the
                             error-free h1 span in codes
0x09     pump        read    net pump time of the last frequency pull in ref_clk cycles, signed
                             (positive is pump_up)
0x0a     band count  read    11:0 ring/8 count of the chosen band over 64 ref_clk cycles
0x0b     pull count  read    11:0 last ring/8 count of the frequency pull
=======  ==========  ======  =====================================================================

The status bits of address 0x00 are those of the sequencer on ``word_clk``. The ``locked``, ``trained``, ``train_fail`` and
``fail_cause`` ports are their ref_clk copies, which stay valid with no word clock and
also carry causes 9 and 10, raised on ref_clk.

Sequencer states
~~~~~~~~~~~~~~~~

The state is ``seq_state_t`` of package ``rx_pkg``, the signal ``state`` inside
``rx_logic``, and ``rx_pkg::seq_state_name`` prints it.

=====  ==========  =====  ==========
code   state       code   state
=====  ==========  =====  ==========
0      start       7      scan_delay
1      offset_a    8      scan_h1
2      offset_b    9      clean
3      band        10     trained
4      pull        11     idle
5      settle      12     wake
6      align       13     fail
=====  ==========  =====  ==========

Training
~~~~~~~~

Training starts when ``rst_n`` rises. Each step has a time-out in words and ends with
``train_fail`` and its cause at the first failure. The logic then stays failed until
``rst_n`` falls again.

==========  ========  ==================================================================
step        time-out  method
==========  ========  ==================================================================
offset_a,   256       successive approximation of the trim code on the majority of 128
offset_b              bits (two pairs of bus words), read 3 words after each code (6 after
                      ``cal_zero`` is set), then a flip between the found code and the
                      neighbour its decision points to, with one more code tried if that
                      neighbour reads the same. The code nearer an even split is kept,
                      and with no flip the code returns to 32.
band        1024      count of band 0, then trials predicted from the band counted last,
                      at most nine counts of 64 ref_clk cycles (target 512, bound 573)
pull        1536      pulses of ``|error| * gain`` ref_clk cycles (gain 1 cycle a count of
                      1024 at first, ``PULL_GAIN``), the gain rescaled after the first
                      pulse from the counts it moved. The band's own count sets the first
                      pulse. A pulse is followed by a 128-cycle count when the error
                      before it was 8 counts of 1024 or less, and by a 64-cycle count
                      otherwise. A 64-cycle count of exactly 512 is confirmed over 128
                      cycles, and the pull ends at a 128-cycle count within one of 1024,
                      after at most 8 pulses.
settle      512       ``vi_gain`` 3 for 64 words, the band's code for 32, then up to 64
                      words for a checker to lock, in each quadrant in turn
align       512       ``align`` integrated to ±4 per delay step, converged after three
                      reversals of the step direction (its own limit is 400 words)
scan_delay  1024      delay sweep at h1 code 0 (see below)
scan_h1     1024      h1 sweep of either sign at the chosen delay
clean       64        4 words in a row with no error from the serving checker
wake        256       ``vi_gain`` 3 for 32 words, the band's code, then a lock within 64
                      words, followed by the clean step
==========  ========  ==================================================================

A word is one ``word_clk`` cycle. Offset calibration runs at band 0, whose word clock runs
at 53 (slow) to 93 % (fast) of the trained rate, so its words are longer. The band's
``vi_gain`` code comes from the sequencer's ``GAIN_TABLE``: code 0 for bands 0 to 31, 1 for
32 to 95 and 2 for 96 to 127.

The band table is the parameter ``BAND_RATIO`` of ``rx_logic``, the frequency ratio between
neighbouring bands with 14 fractional bits (16479, that is 1.0058, the mean step of the
ring's band tables at every corner). The predicted count of band b, from a band c counted
at n, is n times the ratio raised to b - c. No band is tried whose count predicted from band
0 exceeds 573 (ring/8 at 1.4 GHz). The first two trials are the bands that the table
predicts. Each later trial is kept close enough to the middle of the bracket that halving
the rest still fits nine counts, and the ninth count ends the search. Cause 3 is given when
band 0 counts above 512, or when no band under the bound counts 512 or more. Of the two
bands that bracket 512 the nearer is kept. Every count opens its window 4 ref_clk cycles
after the command arrives, so that the ring settles after a band switch or a pulse.

The margin scan holds each point for 10 words and counts the serving checker's errors over
words 5 to 12 after the code changes, so the error count of a point is that of 8 words
with two words of slack for the data's latency. The delay sweep steps one delay code at a
time from the phase that the alignment integrator found, with a carry into the next
quadrant at either end of the delay line (``QUADRANT_CODES``, 20 codes for the 25 ps of a
quadrant, chosen for lines of 36 to 47 ps over 31 codes). As placed the line spans 33.6 to
36.9 ps (run dlp-old), which would call for 21 to 23 codes, and the count is kept while
the line's repair is open. Its steps shrink toward the top codes, so the upward carry
moves the clock 4.2 to 6.6 ps later and the downward carry between 1.4 ps earlier and
3.1 ps later, against one step (``quadrant_carry`` in ``signoff/pending``). The delay
sweep goes up for at most 52 points and stops when an error-free span that opened after
its first point closes. When its first point is error-free it goes up until an error or
24 points, and then down from one code below the start until an error, for at most 24
points when the upward leg was cut and for the rest of the 68 otherwise. The h1 sweep
does the same on the signed h1 code from 0, with at most 44 points up and a cut at 34.
The final codes are the centre of the span found, rounded down. A span cut on both sides
puts the code near the start, with at least the cut's width of margin either way. Cause 7
is given when no point is error-free.

The checkers are self-synchronising and count one error flag for each received bit that
differs from the XOR of its two taps (x^7 + x^6 + 1 and x^31 + x^28 + 1), so one line
error gives three flags. A word of all zeros counts 64 flags. A checker locks after 4
clean words in a row and unlocks after 4 errored words in a row, and it counts errors
only while locked.

Idle, wake and the watchdog
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Idle enters in order: the sequencer drops ``vi_enable`` and acknowledges, the ``word_clk``
divider stops after a whole high phase, and then ``pd`` rises. Each handshake gives up
after 16 ref_clk cycles, so a dead word clock cannot hold the entry, and ``vi_enable`` is
also held low from ref_clk. No code is changed and the filter is not preset at entry.

On wake ``pd`` falls, the logic waits 8 ref_clk cycles for the bias and 2 for the ring,
and releases the clock 4 ref_clk cycles later. After an idle longer than
``FILTER_HOLD_CYCLES`` ref_clk cycles (15625, that is 100 us, which keeps the filter's
leakage drift below about 1 MHz of ring frequency at 1 nA on 50 pF), ``preset`` is raised
for 2 cycles first and the net pump time of the last pull is replayed on ``pump_up`` or
``pump_down`` with no count. A lane that was trained then relocks (state wake) and checks
4 clean words. Training interrupted by idle restarts from offset calibration with its codes
reset, and a failed lane stays failed.

The watchdog gives cause 9 after ``WATCHDOG_CYCLES`` (32) ref_clk cycles with no change of
a toggle flop on ``word_clk``, counted from reset, which covers a ring that never starts.
The overall time-out gives cause 10 after ``OVERALL_CYCLES`` (3125, 20 us) ref_clk cycles
without ``trained``. Neither counts during idle, and the overall time-out starts again
at each wake.

The band count reads ring/8 as four times a Gray count of rising ``clk4`` edges plus the
÷4 state, with a copy of that count taken on the falling edge. Both counts and the Gray
state are synchronised on the same ref_clk edge. In states 1 and 2 the rising count is
used, and in states 3 and 0 the copy, which changed half a ``clk4`` period earlier. This
relies on the divider's order in the deserializer notes: ``clk4`` rises as the state
wraps from 3 to 0 and falls as it enters 2.
