vitalsample-receiver datasheet
==============================

vitalsample-receiver is a 10 Gb/s NRZ receiver lane in IHP SG13G2. It takes the line at
its pads and delivers 32-bit words at 312.5 MHz, with the half-word clock and the ÷4
divider's Gray state for the training logic. The CML data and clock path runs on vcc and
the CMOS bias, DACs, detector and deserializer bank on vdd. Every figure below names the
run that produced it. All are from schematics with junction areas and estimated wire
loads. No block is drawn yet.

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
``clk4``: they settle 1.0 to 1.2 ns before it and hold 0.85 to 0.91 ns after it at every
corner (deser bench, schematic, ``doc/blocks/deser.rst``).

Performance
-----------

Figures from schematics, all from run CI-11, a local CI run of this release on a clean clone
(the README's results give the lane bench's figures at each corner). Rows still open stand
in ``signoff/pending``.

=============================================  ===============  ==================================
figure                                         limit            result
=============================================  ===============  ==================================
bench channel loss at 5 GHz                    14 to 14.5 dB    14.21 dB
differential return loss to 5 GHz              at least 10 dB   13.69 to 15.08 dB (four corners)
delay line range                               at least 35 ps   37.6 (fast) to 47.2 ps (slow)
delay line largest step                        at most 2.5 ps   1.51 (fast) to 2.32 ps (slow)
latch residual offset after trim               at most 6 mV     voided by the memory test: not met
detector lock point, 10 mismatch samples       -4 to +4 ps      -42.0 to 64.3 ps: not met
PRBS7 bits compared, whole lane                at least 127     224 (slow) to 480 (fast), no error
eye at the latch inputs, whole lane            at least 50 mV   214.1 (fast) to 281.0 mV (cold)
energy per bit, whole lane, tt                 at most 25 pJ    17.99 pJ/bit
d_pd, whole lane                                                45.9 (fast) to 71.8 ps (slow)
lane settled after the loop closed                              0.04 (tt) to 25.4 ns (slow)
code 3 lock-in, small signal                   at least 50 MHz  24.4 (slow) to 115.6 MHz (fast)
=============================================  ===============  ==================================

The eye and energy are read over the compared bits of each corner's 60 ns lane, from the
time its sampling phase settled. The lane bench sends its data to meet the lock point at
the closing, so acquisition from an arbitrary phase is not covered. The latch bench voids a
run when a decision 1 mV from its result follows the decision before it, because the master
keeps a memory of more than 5 mV at slow, fast and cold. The detector's drivers still overlap
and no reset ends its window (``doc/design_review.rst``, R30 and R31), and its ring-driven
bench voided one of the 40 mismatch samples (cold, sample 3). At one edge the pair's
current was largest 1.6 ps after the flip, so that edge's window opening was not found.

Highest clock rates
-------------------

From block runs of the schematics (``doc/blocks/deser.rst``, Highest toggle rates). A rate
passes when the divider's output period is exactly two or four input periods.

==========================  =================  =================  ==============
divider                     slow               fast               tt
==========================  =================  =================  ==============
cml_div2 (input)            15.3 GHz passes    30 GHz passes      10 GHz passes
cml_to_cmos and cmos_div4   1.4 GHz passes,    1.4 GHz passes     1.4 GHz passes
(input)                     1.6 GHz fails      (not run higher)   (not run higher)
==========================  =================  =================  ==============

The cml_to_cmos and cmos_div4 rows come from ``benches/clock_rate.sp``, which drives the
whole CMOS bank at 1.4 GHz (schematic, run at every corner, and at 1.6 GHz at slow and cold,
where the divider divides by five). At cold, 1.4 GHz passes too. A band search that tries
bands near 12 GHz drives the CMOS clock at 1.5 GHz, beyond what slow and cold pass, so the
training logic must reset to the slowest band and keep its trials below that rate
(``doc/interfaces.rst``, Rules for the training logic).

Blocks
------

The design of each group of blocks, with its own figures, is kept in ``doc/blocks``:
front end, channel and transmitter of the testbench, DFE, detector, clock and
deserializer.
