Detector notes
==============

The detector path is the complementary charge-sampling phase detector of "A 10-Gb/s
275-fsec Jitter Cryo-CMOS Charge-Sampling CDR for Quantum Computing Application"
(Section II-A), built from five leaf cells. Every figure below is from the schematic
with estimated wire loads.

Cells
-----

``pd_converter`` takes the CTLE output through npn13G2 emitter followers (rppd tails, so
no lv device sees the 1.5 V emitter level) into an npn13G2 pair with a 1.5 mA tail of vbn
units and 600 ohm rppd loads. Its 0.9 V collector swing is coupled by cap_cmim onto the
trip point of a replica of the switch driver, so ``out_p``/``out_n`` swing about 0.1 V to
1.05 V around that trip point rather than rail to rail. The bias resistors give a 10 ns
coupling time constant.

``phase_detector`` contains the two switch-driver inverters (``phase_a``, ``phase_b``),
four nmos switches that flip the 80 fF tail capacitor between ``tail`` and ground at
every data edge, the pair (2 x 12 um / 0.13 um) on the level-shifted I phase, and
182 fF sampling capacitors (11 um squares). Each output is loaded by an rppd divider
(3.1 k to vdd, 7.8 k to ground), which holds the common mode near 0.85 V without pulses
and about 0.6 V at transition density 0.5. With the divider the output pole lies near
0.45 ns, so that the loop keeps its phase margin at the acquisition code (the capacitors
were 384 fF, about 1 ns, until run CI-9). ``lo_p`` drains into ``out_p``, so ``out_p - out_n``
rises when the I crossing is late.

``vco_level_shift`` couples the ring's I phase through 150 fF cap_cmim onto a bias made
by a diode-connected quarter replica of one pair device at 400 uA (mirrored from one vbn
unit). The bias depends only on vdd and the replica, never on vcc.

``vi_stage`` and ``loop_filter`` are described, with the loop's gains, bandwidth,
damping and reach at every corner, in ``doc/blocks/loop.rst``. The V/I that this page
described before (a weak-inversion pair of about 6 uA, 41.6 to 62.5 uS at tt, and a
filter of 5.47 kohm and 6.70 pF) has been replaced.

Levels for the lane
-------------------

- Filter mid-scale is vdd/2, set by the V/I common-mode loop. ``preset`` leaves the
  filter slightly below it (``loop_filter_preset`` in ``signoff/pending``).
- To start from a given filter voltage, set with ``.ic`` the nodes ``p``, ``n``,
  ``zero_p`` and ``zero_n`` of the ``loop_filter`` instance (``zero_*`` are the series
  capacitor nodes), each side to its own voltage.
- Mean output at lock is zero V/I current. The sampled detector output at lock is the
  V/I's offset seen at its input (Results, sampled output at lock).
- The detector output common mode drops with transition density (about 0.85 V without
  data, 0.6 V at density 0.5).

Results
-------

``benches/detector.sp`` drives the pair with the ring's I phase through the real
``vco_level_shift``. A ``ring_vco`` at mid-scale control is kicked at 10 ps so that its
phase is set before the first data edge. Its band is found with the data held off, by a run
at code 70 and up to three corrections from the band table taken as geometric (0.485 % a
code), and the search stops at a correction of one code. The measured period of the last
code run times the data, which are PRBS7 at the CTLE output level as piecewise-linear
sources whose times scale with that period: density 0.5 up to 7.4 ns of ring time, a
mid-bit where both patterns agree, then PRBS7 with every bit doubled. The data start at
zero differential, so the ``pd_converter``'s outputs start at its trip point, and the
converter keeps its 10 ns coupling.

Three runs of 1.2 ns a third of a period apart place the stable zero from the first
harmonic of the sampled output. Two runs of about 14.4 ns then set the clock 5 ps either
side of it. The data pull the free-running ring towards one phase, so density 0.25 starts
another 5 ps further out on each side. In each window (2.0 to 7.35 ns, 27 edges, density
0.50, and 8.9 to 14.25 ns, 14 edges, density 0.26, both in ring time) the mean V/I output
current of the two runs is regressed on the measured delay from the switch gates'
crossing (``phase_a`` = ``phase_b``) to the next rising I crossing at the pair. The lock
error is that delay at zero current less 25.0 ps, Kpd is the slope of the sampled output
and the sampled output at lock is interpolated to zero current. The run fails when the two
delays at density 0.5 differ by less than 0.5 ps or the slope is not positive. At density
0.25 the same case leaves lock_error_ps unprinted, so the lock_point row fails. The deck
runs under KLU with a 5 ps largest step.

Per edge the bench reads the following, and averages them over the edges and both runs.

=====================  ==================================================================
figure                 definition
=====================  ==================================================================
non-overlap            closing gate through 0.4 V (rising) less the breaking gate through
                       0.4 V (falling), least over all edges, negative while both
                       switches conduct
flip depth             ``tail`` 5 ps before either gate passes 0.4 V, less its lowest
                       point within 60 ps of the crossing (tail floor: the lowest of all)
tail minimum           time of that lowest point after the gates' crossing
reverse current        most negative drain current of the open ground switch on the
                       flipped plate (``xm8`` or ``xm6``)
pulse width            full width at half depth of the ``tail`` dip
window                 opens when the pair's total drain current (``xm9`` plus ``xm10``)
                       rises through a tenth of its peak after the edge, ends when it falls
                       below that level. Where the current left from earlier edges stays
                       above a tenth of the peak, the opening is a tenth of the way up from
                       its lowest point before the peak
window left open       a window not closed 25 ps before the next edge's gates cross, counted
                       and left out of the end, centre, width and charge
charge after window    integral of the pair's differential current from the window's end to
                       the next window's opening, by run length in bits, both runs and
                       densities pooled
output common mode     mean of ``(out_p + out_n)/2`` in 0.5 ns bins over each window
converter level        mean of each converter output less its trip point over each window,
                       and the centre of its swing (half way between its extremes)
=====================  ==================================================================

The figures below are schematic runs with estimated wire loads, of ``signoff sim
signoff/lane.toml detector --corner C -j 1 --samples 0 --out build/signoff/pdring-C``
(runs pdring-tt, pdring-slow, pdring-fast and pdring-cold). CPU times are of one core
while other runs shared the machine. The check that fails a data edge whose gates do not
cross within half a bit came after these runs, and run pdring-tt2 with it repeated every
figure of pdring-tt. The path delay taken from the first edge after 2.5 quiet bits came
later still. The lane bench's own detector runs of CI-11, which have both, read the same
lock error and Kpd at density 0.5 at every corner.

=================================================  ========  ========  ========  ========
figure                                             tt        slow      fast      cold
=================================================  ========  ========  ========  ========
band code                                          70        119       13        98
ring period (ps)                                   100.52    99.34     100.18    98.74
delay step, density 0.5, 10 ps set (ps)            5.01      7.49      17.02     5.31
delay step, density 0.25, 20 ps set (ps)           10.21     17.36     31.12     10.25
lock error, density 0.5 (ps)                       +11.71    +20.33    +5.79     +20.83
lock error, density 0.25 (ps)                      +13.98    +21.35    +7.66     +22.88
Kpd, density 0.5 (V/UI)                            0.679     0.451     0.706     0.620
Kpd, density 0.25 (V/UI)                           0.369     0.227     0.414     0.279
sampled output at lock, density 0.5 (mV)           -7.0      -6.8      -4.1      -7.6
pulse width, density 0.5 (ps)                      63.4      67.3      55.4      59.4
pulse width, density 0.25 (ps)                     79.2      104.7     72.9      95.5
d_pd (ps)                                          47.4      60.1      36.9      64.1
least non-overlap at 0.4 V (ps)                    -21.4     -21.5     -19.8     -29.2
flip depth, mean (V)                               0.195     0.173     0.233     0.171
tail floor (V)                                     0.138     0.149     0.130     0.119
tail minimum after the crossing, density 0.5 (ps)  35.1      50.9      22.1      49.4
reverse current of the open switch (uA)            0         0         0         0
window opens, density 0.5 (ps)                     +0.5      +5.0      -0.8      +6.2
window opens, density 0.25 (ps)                    -2.3      +4.9      -2.7      +2.5
windows left open, density 0.5 (of 54)             35        38        26        38
windows left open, density 0.25 (of 28)            10        16        2         16
window ends, closed ones, density 0.5 (ps)         174.1     229.2     124.7     188.8
window centre, closed ones, density 0.5 (ps)       87.1      116.9     61.9      97.2
window, closed ones, density 0.5 (UI)              1.73      2.26      1.25      1.86
charge after the window, largest (fC)              1.86      1.90      3.34      2.24
output common mode, density 0.5 (V)                0.569     0.528     0.622     0.559
output common mode, density 0.25 (V)               0.656     0.588     0.725     0.610
output common mode, span of all bins (mV)          225       172       258       153
converter mean less trip, density 0.5 (mV)         +9.9      +6.8      +13.0     +2.8
converter centre less trip, density 0.5 (mV)       +22.8     +22.0     +24.4     +16.6
converter centre less trip, density 0.25 (mV)      +3.8      +5.2      +2.2      +2.6
CPU (s)                                            98        106       126       128
=================================================  ========  ========  ========  ========

The converter figures are of ``out_p`` (``conv_p``). Over the first window the centre of
its swing sits 17 to 24 mV above the trip point and its mean 3 to 13 mV above it, and
``out_n`` sits as far below within 4 mV. Over the second window every centre and mean
is within 9 mV of the trip point. Against a swing of about 1 V, the converter's outputs
are centred on the trip point from the first window on.

Net differential charge from the window's end to the next window's opening (fC), by run
length in bits, over the windows that closed. After a single bit no window closes, and
where no closed window holds a length, it is left out (shown as a dash).

======  ======  ======  ======  ======
length  tt      slow    fast    cold
======  ======  ======  ======  ======
2       +0.78   --      +3.34   --
3       -1.06   +1.90   +2.35   -1.17
4       -1.03   +1.33   +2.04   -1.67
5       -1.58   -0.11   +1.95   -1.77
6       -1.86   +1.28   +1.96   -2.24
======  ======  ======  ======  ======

Two mismatch samples at tt (run pdring-tt-mc, ``--samples 2``, seeds 1 and 2, about 90
CPU s each) gave lock errors of +11.29 and +14.96 ps at density 0.5 and +17.66 and
+23.77 ps at density 0.25, with the sampled output at lock at +6.4 and +16.2 mV (density
0.5) and +19.5 and +34.7 mV (density 0.25). The lane's block run of the detector
(``rxlane.blocks.detector`` at tt, run pdring-lane-tt, 86 CPU s) read +11.714 ps and
0.679 V/UI, the figures of run pdring-tt.

At a tenth of the peak the present cell's window is 1.25 to 2.26 UI wide, because the pair
refills the capacitor with a fading current, and most windows after short runs never
close before the next edge. The window and charge figures are therefore figures of the
definition that a cell with a reset will be held to, not of a half-bit window. The
trapezoid-clock revision of this bench gave +13.74 and +13.46 ps at tt, +23.45 and
+22.26 ps at slow, +6.26 and +6.44 ps at fast and +24.14 and +22.60 ps at cold (runs
detector_after_C, schematic), so the ring's I phase through the level shifter moves the
density 0.5 lock point by -0.5 to -3.3 ps and the density 0.25 one by -0.9 to +1.2 ps
here. The earlier ring-driven revision (runs pd-7 to pd-12) ran with the converter's
2 ns coupling and is not comparable.

Headroom (``benches/detector_headroom.sp``, operating point, static data, schematic):

======  =====  =====  =========  ==============  ===========  ===============
corner  vcc    vdd    pair bias  converter tail  driver trip  detector output
======  =====  =====  =========  ==============  ===========  ===============
cold    2.375  1.14   0.874      0.571           0.579        0.813
cold    2.375  1.26   0.895      0.571           0.641        0.898
cold    2.625  1.14   0.874      0.809           0.579        0.813
cold    2.625  1.26   0.895      0.809           0.641        0.898
slow    2.375  1.14   0.853      0.764           0.583        0.810
slow    2.375  1.26   0.880      0.764           0.643        0.891
slow    2.625  1.14   0.853      1.002           0.583        0.810
slow    2.625  1.26   0.880      1.002           0.643        0.891
======  =====  =====  =========  ==============  ===========  ===============

The converter tail is the only lv drain near a vcc node. It stays between 0.57 V and
1.0 V, inside 0.25 V to 1.32 V. Every other lv device sits on vdd nodes.

Open
----

- The lock point lies +5.8 ps (fast, density 0.5) to +22.9 ps (cold, density 0.25) late
  in the ring-driven bench, against ±4 ps, so the lock_point row fails at every corner.
  The drivers overlap by 20 to 29 ps at 0.4 V, the tail falls by only 0.17 to 0.23 V and
  reaches its lowest point 22 to 51 ps after the gates cross, and the pair's current fades
  over more than a bit. Meeting both 25.0 ps and a 0.50 UI pulse needs the flip to start at
  the gate edge and a reset that ends the window, which the present drivers and pair do
  not reach. The spread over corners follows the pair strength, so the width must be set
  from a bias that tracks it (or trimmed) before the mismatch budget means anything.
- The pulse width (55 to 105 ps) misses 0.50 ± 0.03 UI at every corner, and it grows at
  density 0.25 because the tail rests higher after long runs. The density term of the
  lock point is 1.0 to 2.3 ps (density 0.25 later) at every corner.
- Every one of the 40 mismatch samples of run CI-11 (10 at every corner) lies outside
  ±4 ps. Their spread is given in the README's results.

Crossings
---------

The same two decks ran once at each crossing of ``benches/crossings.toml`` by ``make
crossings`` (run xc-1, ``rxlane.sim`` with no mismatch, schematic). Fast passives lie
beside slow devices at 105 °C and -20 °C, slow passives beside fast devices at -20 °C,
and fast devices and passives meet 105 °C at the low supplies.

================================================  ============  ============  ============  ============
figure                                            fast, 105 °C  slow, fast    cold, fast    fast, slow
                                                  low supplies  passives      passives      passives
================================================  ============  ============  ============  ============
band code                                         49            94            66            57
lock error, density 0.5 (ps)                      +8.67         +21.47        +24.36        +5.72
lock error, density 0.25 (ps)                     +10.09        +22.68        +26.02        +7.31
Kpd, density 0.5 (V/UI)                           0.388         0.269         0.352         0.878
pulse width, density 0.5 (ps)                     70.3          65.3          58.5          57.9
d_pd (ps)                                         40.6          58.2          64.1          40.1
least non-overlap at 0.4 V (ps)                   -18.0         -24.0         -34.7         -19.2
windows left open, density 0.5 (of 54)            37            38            38            26
charge after the window, largest (fC)             1.85          1.52          1.66          4.61
output common mode, span of all bins (mV)         226           146           122           292
converter tail, headroom deck, four supplies (V)  0.80 to 1.05  0.76 to 1.00  0.57 to 0.81  0.61 to 0.85
V/I source, headroom deck, four supplies (V)      0.41 to 0.46  0.36 to 0.43  0.30 to 0.37  0.37 to 0.43
================================================  ============  ============  ============  ============

The detector works at every crossing, with the faults of the locked corners. Four figures
are worse at one crossing than at any locked corner: the lock error (+26.0 ps) and the
drivers' overlap (-34.7 ps of non-overlap) with cold fast passives, and the output common
mode's span (292 mV) and the charge after the window (4.61 fC) with slow passives beside
fast devices. The converter tail stays inside 0.25 V to 1.32 V. The Kpd of 0.27 V/UI at
slow devices with fast passives is 40 % below that of the slow corner.

Not run
-------

The V/I common-mode loop in transient, the filter droop with
the V/I disabled, the V/I gm at the real input common mode and at other corners, the
supply currents under data, and the supply crossings at tt and fast were not run. The loop
bandwidth and damping are hand calculations from block figures, not a closed-loop run.

Supply current
--------------

Operating point at tt with static data (schematic). Pulse charge and
driver switching add to the detector current under data, which was not measured.

===============  ===========  ===========
cell             vcc (mA)     vdd (mA)
===============  ===========  ===========
pd_converter     2.70         0.02
phase_detector   0            0.52
vco_level_shift  0            0.48
vi_stage         0            0.039
loop_filter      0            0
===============  ===========  ===========

The converter tail takes 15 vbn units (1.5 mA) and the level shift one unit, both from
the lane's ``bias``.
