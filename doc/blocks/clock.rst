Clock cells: ring VCO, quadrant select and delay line
=====================================================

Design
------

``ring_vco`` is a two-stage npn13G2 ring of latch-type stages. Each stage has an
input pair, a cross-coupled pair on the same rppd loads and emitter followers with
rppd pull-downs, and the second stage feeds the first with its outputs crossed. The
input pairs and cross pairs run from the followers, so their tails sit near 0.65 V
and take sg13_lv_nmos units from ``vbn`` directly. Stage a drives the I buffer and
stage b the Q buffer, so Q lags I by a quarter period. The buffers are plain pairs
with 215 ohm loads to vcc and 1.5 mA tails.

The band code switches cap_cmim on the four ring load nodes. Every switch is an
sg13_lv_nmos from the bottom plate to ground, so the lv device never sees a vcc node.
A set bit opens its switches, so a higher code gives a higher frequency. An rhigh keeper
of about 24 kohm (0.5 um by 8 um, about 0.4 fF) holds every plate at ground while its
switch is open. ``band0``
loads stage a only, which gives half a step with the smallest usable cap_cmim, and
``band1`` to ``band6`` load all four nodes with binary multiples of that capacitor.
The upper bits are trimmed below binary because the ring slows faster than linearly
with load.

Fine control steers current between the two pairs of each stage. ``ctl_p`` drives a
degenerated nmos into the input pair tail and ``ctl_n`` one into the cross pair tail,
so a positive ``ctl_p - ctl_n`` raises the frequency. Both gates take any level from
0 to vdd.

``quadrant_select`` has four npn pairs on shared 200 ohm loads, two on I and two on Q,
with their collectors crossed for /I and /Q. Each pair has its own npn cascode, and a
2-to-4 decoder closes one lv switch below the cascodes into a 1.5 mA tail. The cascode
base comes from an rppd and diode branch of about 100 uA.

``delay_line`` is six CML stages on npn cascode tails of 1.2 mA each. The first five
stages carry 333 ohm loads (400 mV swing) and a 5-bit binary bank of switched
cap_cmim on each load node. The last stage carries no bank and 250 ohm loads, so it
delivers the cml class at every code. Its plates carry the same rhigh keepers as the
ring's. A set code bit closes its switches and adds
delay.

Codes
-----

==============  ==========================================================
code            effect
==============  ==========================================================
band0..band6    frequency rises with the code (see the tables below)
quad1, quad0    00 selects I, 01 Q, 10 /I, 11 /Q, each a quarter period later
code0..code4    delay rises with the code, 1.39 ps a step on average at tt
==============  ==========================================================

Start-up
--------

The ring starts from its DC operating point with no ``.ic``. At tt the tenth rising
edge of I comes 0.81 ns after time zero. At the slow corner the lowest bands (below
5.6 GHz) need more than 2 ns to reach their final frequency, so the ring bench
measures from 4 ns onwards.

Figures
-------

All figures are schematic runs with junction areas and estimated wire loads.

Ring (``benches/ring.sp``), all 128 codes at ``ctl_p = ctl_n = 0.6 V``, band search
for 10 GHz on the measured table, gain and quadrants at the chosen band:

=======  ========  =========  =====  ========  ========  ======  ========  ==========
corner   f low     f high     span   max step  min step  band    residual  Kvco
=======  ========  =========  =====  ========  ========  ======  ========  ==========
tt       7.01 GHz  14.62 GHz  2.09   0.83 %    0.43 %    69      -0.12 %   0.49 GHz/V
slow     5.33 GHz  10.97 GHz  2.06   0.89 %    0.40 %    114     +0.25 %   0.30 GHz/V
fast     9.34 GHz  19.15 GHz  2.05   0.74 %    0.39 %    14      -0.18 %   0.72 GHz/V
cold     5.84 GHz  12.67 GHz  2.17   0.94 %    0.43 %    95      +0.34 %   0.48 GHz/V
=======  ========  =========  =====  ========  ========  ======  ========  ==========

Quadrant select at the chosen band (same runs):

=======  ==========  ===========  ===================
corner   I to out    Q after I    steps between codes
=======  ==========  ===========  ===================
tt       6.4 ps      22.8 ps      22.6 to 27.5 ps
slow     7.7 ps      22.6 ps      22.3 to 27.5 ps
fast     5.3 ps      22.8 ps      22.7 to 27.4 ps
cold     7.2 ps      22.6 ps      22.4 to 27.5 ps
=======  ==========  ===========  ===================

Delay line (``benches/delay_line.sp``), 32 codes at 10 GHz:

=======  ========  =======  ================  ============  =====================
corner   range_ps  step_ps  smallest_step_ps  code 0 delay  lowest output swing
=======  ========  =======  ================  ============  =====================
tt       43.2      1.87     1.09              41.4 ps       308 mV
slow     47.6      2.17     1.26              51.1 ps       217 mV
fast     39.1      1.54     1.01              34.2 ps       325 mV
cold     48.1      2.29     1.25              45.9 ps       262 mV
=======  ========  =======  ================  ============  =====================

Supply current at tt (operating point, ``ctl`` at 0.6 V):

=================  ========  ========
cell               vcc       vdd
=================  ========  ========
ring_vco           8.2 mA    0
quadrant_select    1.5 mA    0
delay_line         7.2 mA    0
=================  ========  ========

Open items
----------

- The band steps reach 0.74 to 0.89 % against the 0.4 % asked for. A binary
  switched-capacitor bank changes the period linearly, so its relative steps shrink
  as the load grows. With 127 steps and a span of 1.65 the steps must stay within
  about 1 % of one another, which only a bank with exponential weights (thermometer
  segments sized one by one) can reach. The span also had to grow past 2 because the
  ring's frequency moves by a factor of 1.7 between the slow and fast corners. Half
  the largest step bounds the band search residual at 0.47 %.
- The delay line draws 7.2 mA against a budget of 6 mA, and the ring 8.2 mA including
  its buffers.
- At the slow corner the delay line output swing falls to 217 mV at code 31, under
  the 250 mV of the cml class. The clock buffer must switch fully from that level.
- At the cold corner the band search leaves 0.34 % (band 95), above the 0.3 % that the
  loop's pull-in is budgeted for.
- Kvco spreads from 0.30 GHz/V (slow) to 0.72 GHz/V (fast).
- The ring runs at slow and fast used the earlier netlist of ``bias`` (a diode-fed
  vbn). The tt and cold ring runs and every delay line run used the current one.

Not run: mismatch, supply crossings, the ring's phase noise, the quadrant select and
delay line together with the real clock buffer cell, and the ring with the real level
shifter and divider (their input devices stand in).

