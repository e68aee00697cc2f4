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

``delay_line`` is six CML stages on npn cascode tails. The first five stages run at
1.0 mA on 400 ohm loads (400 mV swing) and carry a 5-bit bank of switched cap_cmim on
each load node. Bit 0 is the smallest cap_cmim (1.14 um square). Bits 1 to 4 (1.55,
2.21, 3.07 and 4.37 um square) sit below binary area, sized from the measured carry
steps. The last stage carries no bank and runs at 0.9 mA on 333 ohm loads, so it
delivers the cml class at every code. Its plates carry the same rhigh keepers as the
ring's. A set code bit closes its switches and adds delay.

Codes
-----

==============  ==========================================================
code            effect
==============  ==========================================================
band0..band6    frequency rises with the code (see the tables below)
quad1, quad0    00 selects I, 01 Q, 10 /I, 11 /Q, each a quarter period later
code0..code4    delay rises with the code, 1.17 ps a step on average at tt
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

Delay line (``benches/delay_line.sp``), as placed in ``lane_core``: the ring at the band
for 10 GHz that the deck finds with both control inputs at 0.59 V, the level shifter with
the detector behind it, the quadrant select on Q, and ``rt`` loaded by the divider's
clock buffer and the DFE's three with their wire loads, latches behind two of them.
Codes 0 to 31 are stepped in one run, 0.7 ns each after 2 ns at code 0, at a 1 ps
largest time step. Each code's delay runs from the ring's rising Q crossing to the next
rising crossing of ``rt``, averaged over three periods in the last 0.4 ns of its slot, so
the quadrant select's own delay is common to every code and cancels in the range. The
swing is the peak-to-peak of ``rt_p``. Results from ``signoff sim signoff/lane.toml
delay_line`` at each corner (run dlp-old, schematic). The last row is the project's own
row at the fast corner with 105 °C. The range misses 35 ps at slow, fast and fast with
105 °C (``signoff/pending``):

==============  ====  ========  =======  ================  ============  ==============
corner          band  range_ps  step_ps  smallest_step_ps  code 0 delay  lowest swing
==============  ====  ========  =======  ================  ============  ==============
tt              69    36.4      1.63     0.73              56.3 ps       281 mV
slow            116   34.2      1.73     0.59              69.2 ps       237 mV
fast            12    34.5      1.39     0.52              46.7 ps       300 mV
cold            95    36.9      2.19     0.65              62.7 ps       253 mV
fast, 105 °C    40    33.6      1.37     0.52              51.4 ps       303 mV
==============  ====  ========  =======  ================  ============  ==============

Retiming paths
--------------

The lane bench's clock runs (``rxlane.blocks.clock_run``) simulate the ring with the
level shifter, the quadrant select and the delay line. The delay line output ``rt``
carries four clock buffers as in ``lane_core``, with latches behind two of them, and the
latch clock is read behind the first. Each run lasts 3 ns at a 3 ps largest step under
KLU, the step that the lane runs at. The band search and ring gain use the same runs
over 4 ns, with the ring started by the lane's kick, and read the ring over their second
half (run dclong-1 in ``doc/design_notes.rst``). A path passes when every interval
between rising crossings of the latch clock over the last 3/8 of the run (from
1.875 ns), and the gaps at both ends of that window, lie within 2 % of the ring's
interval at the same time. The ring's local interval is used rather than its mean
because the low bands at slow and cold still drift there. A half-rate, stopped or
static clock, or one with a missing edge, fails, and ``path_table`` raises an error on
any failing path, which fails the lane bench run.

The sweep below was run without make, from the project folder, one ngspice at a time.
It finds the band for 10 GHz at the corner and then runs every quadrant at the codes
given, here all 32 at tt:

.. code-block:: sh

   python3 -c 'import sys; from concurrent.futures import ThreadPoolExecutor; from rxlane import blocks; from rxlane.context import Context; corner, jobs, codes = sys.argv[1], int(sys.argv[2]), [int(code) for code in sys.argv[3].split(",")]; context = Context(corner, f"build/work/paths/sweep_{corner}"); band, frequency, _ = blocks.band_search(context); runs = blocks.path_runs(context, band, codes, mapper=ThreadPoolExecutor(jobs).map); print(blocks.path_summary(band, runs, 1e12 / frequency))' tt 1 $(seq -s, 0 31)

Results of the sweep, schematic runs in ``build/work/paths/sweep_CORNER`` with the
current cells. Full rate counts the codes whose latch clock passes the check. The delays
run from the ring's rising I crossing to the latch clock's, unwrapped along the codes,
at the lowest and the highest code listed, and the largest step is taken between
adjacent codes. The worst error is the largest interval error of the quadrant's paths.
The tt and fast sweeps ran before the check took the ring's local interval and the last
3/8 of each run, so their rows were computed again with the final check from the same
simulated waveforms. The clock runs' band search found band 70 at 10.010 GHz at tt, with
band 69 at 9.956 GHz. At slow the band search stopped on its first trial (see the open
items), so the slow paths were run at band 114, the ring bench's band for 10 GHz there,
where the clock runs' ring ran at 101.8 ps. With Q selected at slow the operating point
failed at codes 0, 10 and 20 under KLU, and at code 0 under SPARSE too, so quadrant 1
has no result there and quadrants 2 and 3 were not run.

======  ====  ========  =============  =========  =============  ============  ===========  =============
corner  band  quadrant  codes          full rate  first code ps  last code ps  max step ps  worst error %
======  ====  ========  =============  =========  =============  ============  ===========  =============
tt      70    0         0 to 31        32/32      62.76          98.47         1.62         0.08
tt      70    1         0 to 31        32/32      85.49          121.06        1.61         0.09
tt      70    2         0 to 31        32/32      12.75          48.48         1.62         0.08
tt      70    3         0 to 31        32/32      35.52          70.99         1.60         0.08
slow    114   0         0, 10, 20, 31  4/4        78.06          112.74        -            0.10
slow    114   1         0, 10, 20      0/3        -              -             -            -
slow    114   2         not run        -          -              -             -            -
slow    114   3         not run        -          -              -             -            -
fast    13    0         0, 10, 20, 31  4/4        51.71          85.87         -            0.12
fast    13    1         0, 10, 20, 31  4/4        74.35          108.52        -            0.10
fast    13    2         0, 10, 20, 31  4/4        1.71           35.95         -            0.12
fast    13    3         0, 10, 20, 31  4/4        24.40          58.59         -            0.10
cold    95    0         0, 10, 20, 31  4/4        70.13          106.59        -            0.05
cold    95    1         0, 10, 20, 31  4/4        92.88          129.37        -            0.05
cold    95    2         0, 10, 20, 31  4/4        19.80          56.34         -            0.05
cold    95    3         0, 10, 20, 31  4/4        42.60          79.08         -            0.06
======  ====  ========  =============  =========  =============  ============  ===========  =============

Supply current at tt (operating point, ``ctl`` at 0.6 V):

=================  ========  ========
cell               vcc       vdd
=================  ========  ========
ring_vco           8.2 mA    0
quadrant_select    1.53 mA   0
delay_line         5.93 mA   0
=================  ========  ========

The quadrant select and delay line figures come from an operating point of the two
cells alone with DC inputs (run ``build/work/paths/current_v7_tt``). That deck runs on
ngspice's SPARSE solver, because its operating point fails under KLU.

Crossings
---------

The ring and delay line decks ran once at each crossing of ``benches/crossings.toml`` by
``make crossings`` (run xc-1, ``rxlane.sim`` with no mismatch, schematic).

==========================  ========  =========  ====  ========  ========  ====  ========  ==========
crossing                    f low     f high     span  max step  min step  band  residual  Kvco
==========================  ========  =========  ====  ========  ========  ====  ========  ==========
fast, 105 °C, low supplies  8.06 GHz  15.48 GHz  1.92  0.97 %    0.37 %    48    -0.08 %   0.47 GHz/V
slow, fast passives         6.65 GHz  12.34 GHz  1.85  2.14 %    -0.67 %   91    -0.04 %   0.36 GHz/V
cold, fast passives         7.46 GHz  14.42 GHz  1.93  1.10 %    0.36 %    64    -0.06 %   0.54 GHz/V
fast, slow passives         7.11 GHz  16.47 GHz  2.32  1.40 %    0.49 %    57    -0.24 %   0.61 GHz/V
==========================  ========  =========  ====  ========  ========  ====  ========  ==========

The ring covers 10 GHz at every crossing with at least 23 % to spare at the top (slow
devices with fast passives) and 19 % at the bottom (fast devices at 105 °C). Its carries
at codes 63, 71, 79, 87, 95, 103 and 111 step by more than 1 % with passives away from
their devices' corner, up to 1.40 % at code 95 with slow passives beside fast devices. The
steps of slow devices with fast passives at codes 3 to 9 come from a ring that has not
settled 4 ns into its run. Codes 2 to 11 run 16 ns and read 10 ns later step by 0.31 to
0.67 % there, and every step is positive (run xc-ring-low).

==========================  ========  =========  ===================
crossing                    I to out  Q after I  steps between codes
==========================  ========  =========  ===================
fast, 105 °C, low supplies  6.0 ps    22.8 ps    22.7 to 27.3 ps
slow, fast passives         7.5 ps    22.9 ps    22.7 to 27.3 ps
cold, fast passives         6.8 ps    22.8 ps    22.6 to 27.4 ps
fast, slow passives         5.7 ps    22.7 ps    22.6 to 27.6 ps
==========================  ========  =========  ===================

==========================  ====  ========  =======  ================  ============  ============
crossing                    band  range_ps  step_ps  smallest_step_ps  code 0 delay  lowest swing
==========================  ====  ========  =======  ================  ============  ============
fast, 105 °C, low supplies  48    33.1      1.38     0.46              52.1 ps       280 mV
slow, fast passives         90    31.4      1.42     0.65              62.0 ps       226 mV
cold, fast passives         64    33.0      1.40     0.53              55.6 ps       232 mV
fast, slow passives         57    39.6      1.88     0.17              53.7 ps       334 mV
==========================  ====  ========  =======  ================  ============  ============

With slow devices and fast passives the deck's operating point fails under KLU and under
SPARSE. Every DC aid tried (gmin factors, node sets, gshunt, source stepping) either
left it failing or broke the start at another corner. That row comes from the same deck
started by a 10 ns transient operating point (run dl_ot10_slow_fast_passives), which at
the four locked corners moves the range by up to 0.19 ps and the smallest step from 0.52
to 0.73 ps to 0.32 to 0.68 ps, so the bench keeps its DC start. The delay line misses 35
ps with fast passives at both ends of the temperature range, by the most (31.4 ps) with
slow devices, as it does at the locked slow and fast corners.

Open items
----------

- The band steps reach 0.74 to 0.89 % against the 0.4 % asked for. A binary
  switched-capacitor bank changes the period linearly, so its relative steps shrink
  as the load grows. With 127 steps and a span of 1.65 the steps must stay within
  about 1 % of one another, which only a bank with exponential weights (thermometer
  segments sized one by one) can reach. The span also had to grow past 2 because the
  ring's frequency moves by a factor of 1.7 between the slow and fast corners. Half
  the largest step bounds the band search residual at 0.47 %.
- The ring draws 8.2 mA including its buffers.
- At the slow corner the delay line output swing falls to 237 mV at code 31, under
  the 250 mV of the cml class. The clock buffer must switch fully from that level, and
  the clock runs show that it does with I selected at codes 0, 10, 20 and 31.
- At slow the clock runs' band search fails the path check on its first trial (band
  64). In its 2 ns run the ring holds 125.8 ps up to 1.2 ns and then slows to 138.6 ps by
  1.9 ns, and the path's delay moves with it, so the latch clock's intervals differ from
  the ring's by more than 2 %. The runs are too short for the low bands at slow, which
  also leaves the band search reading a drifting ring there.
- At slow the operating point of the clock run fails with Q selected (band 114, codes
  0, 10 and 20 under KLU, code 0 under SPARSE), in dynamic and true gmin stepping,
  source stepping and the transient operating point. The Q and /Q paths at slow are
  therefore unproven.
- As placed the delay line misses its range at slow, fast and fast with 105 °C. Each
  stage's delay at 10 GHz grows less than linearly with its load, so the steps shrink
  from about 1.5 ps at the bottom codes to 0.6 to 0.9 ps at the top (run dlp-old).
- At the cold corner the band search leaves 0.34 % (band 95), above the 0.3 % that the
  loop's pull-in is budgeted for.
- Kvco spreads from 0.30 GHz/V (slow) to 0.72 GHz/V (fast).
- The ring runs at slow and fast used the earlier netlist of ``bias`` (a diode-fed
  vbn). The tt and cold ring runs and every delay line run used the current one.

Not run: mismatch, supply crossings, the ring's phase noise, the ring bench with the
real level shifter and divider (their input devices stand in), and the retiming paths
at every delay code at slow, fast and cold (codes 0, 10, 20 and 31 only).

