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
