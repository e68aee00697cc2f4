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
trip point of a replica of the switch driver. The coupling capacitors (14 um x 14 um
cap_cmim) and the 13.3 um x 0.5 um rppd bias resistors give a coupling time constant near
2 ns (estimated from the kit's sheet values), so the converter settles within the lane's
10 ns warm-up under data. The larger capacitors also keep more of the swing across the
driver's gate load than the 8.2 um ones with the 10 ns resistors that came before.

``phase_detector`` contains the two switch-driver inverters (``phase_a``, ``phase_b``),
four nmos switches that flip the 80 fF tail capacitor between ``tail`` and ground at
every data edge, the pair (2 x 12 um / 0.13 um) on the level-shifted I phase, and
384 fF sampling capacitors. Each output is loaded by an rppd divider (3.1 k to vdd,
7.8 k to ground), which holds the common mode near 0.85 V without pulses and about
0.6 V at transition density 0.5. ``lo_p`` drains into ``out_p``, so ``out_p - out_n``
rises when the I crossing is late.

``vco_level_shift`` couples the ring's I phase through 150 fF cap_cmim onto a bias made
by a diode-connected quarter replica of one pair device at 400 uA (mirrored from one vbn
unit). The bias depends only on vdd and the replica, never on vcc.

``vi_stage`` and ``loop_filter`` are described, with the loop's gains, bandwidth,
damping and reach at every corner, in ``doc/blocks/loop.rst``. The V/I that this page
described before (a weak-inversion pair of about 6 uA, 41.6 to 62.5 uS at tt, and a
filter of 5.47 kohm and 6.70 pF) has been replaced.

Sizes
-----

Both cells carry junction areas and estimated wire loads (1 to 5 fF a net) in the
schematic.

==============  =======  ==========================================  =============================================
cell            device   nets (d g s, or terminals)                  size
==============  =======  ==========================================  =============================================
phase_detector  M1, M3   phase_a d_n vdd, phase_b d_p vdd            pmos 12 um / 0.13 um, 4 fingers
phase_detector  M2, M4   phase_a d_n gnd, phase_b d_p gnd            nmos 6 um / 0.13 um, 2 fingers
phase_detector  M5, M7   plate_a phase_a tail, plate_b phase_b tail  nmos 6 um / 0.13 um, 2 fingers
phase_detector  M6, M8   plate_b phase_a gnd, plate_a phase_b gnd    nmos 6 um / 0.13 um, 2 fingers
phase_detector  C1       plate_a plate_b                             cap_cmim 7.3 um x 7.3 um (80 fF)
phase_detector  M9, M10  out_p lo_p tail, out_n lo_n tail            nmos 12 um / 0.13 um, 6 fingers
phase_detector  R1, R3   vdd to out_p, out_n                         rppd 2 um x 24 um
phase_detector  R2, R4   out_p, out_n to gnd                         rppd 2 um x 60 um
phase_detector  C2, C3   out_p, out_n to gnd                         cap_cmim 16 um x 16 um
pd_converter    Q1, Q2   followers                                   npn13G2, Nx=1, rppd 1 um x 11.5 um tails
pd_converter    Q3, Q4   switching pair                              npn13G2, Nx=2
pd_converter    M1       pair tail                                   nmos 10 um / 0.5 um, 2 fingers, m=15 (1.5 mA)
pd_converter    R3, R4   collector loads                             rppd 2 um x 4.6 um
pd_converter    C1, C2   swing_p to out_p, swing_n to out_n          cap_cmim 14 um x 14 um
pd_converter    R5, R6   trip to out_p, out_n                        rppd 0.5 um x 13.3 um
pd_converter    M2, M3   trip replica of the driver                  pmos 2 um, nmos 1 um, 0.13 um
pd_converter    C3       trip to gnd                                 cap_cmim 8 um x 8 um
==============  =======  ==========================================  =============================================

Levels for the lane
-------------------

- Filter mid-scale is vdd/2 (0.60 V at tt), set by ``preset`` or by the V/I common-mode
  loop.
- To start from a given filter voltage, set with ``.ic`` the nodes ``p``, ``n``,
  ``zero_p`` and ``zero_n`` of the ``loop_filter`` instance (``zero_*`` are the series
  capacitor nodes), each side to its own voltage.
- Mean output at lock is zero V/I current. The sampled detector output at lock is
  within 1 mV of zero at tt (this is the V/I offset seen at its input).
- The detector output common mode drops with transition density: without data it is
  near 0.85 V, and in run pd-8 (tt) its 0.5 ns bins lay from 0.50 V to 0.60 V at density
  0.5 and from 0.59 V to 0.71 V at density 0.25.

Results
-------

``benches/detector.sp`` drives the pair with the ring's I phase through the real
``vco_level_shift``. A ``ring_vco`` at mid-scale control is kicked at 10 ps so that its
phase is set before the first data edge. Its band is found by a run at code 70 and two
corrections from the band table taken as geometric (0.485 % a code), and the period of
the last code over 15 periods times the data, which are PRBS7 at the CTLE output level
as piecewise-linear sources whose times scale with that period. Density 0.5 runs to 9.4
ns of ring time and density 0.25 (every bit doubled) after it. Four runs a quarter
period apart place the stable zero from the first harmonic of the sampled output. Two
runs then set the clock 5 ps either side of it, and in each density window the mean V/I
output current is regressed on the measured delay from the closing gate's crossing
(vdd/2) to the next rising I crossing at the pair. The data pull the free-running ring,
so the measured delay moves less than the set one. The bench voids the run when it moves
less than 0.5 ps at density 0.5 and leaves lock_error_ps out when it does so at 0.25.
Per edge it reads the gate crossings at 0.4 V for the non-overlap, the tail's level
before the break and its lowest point within 60 ps, the pair current (the window opens
and closes where the pair current passes a quarter of its peak over its level before the
break), the current of the open ground switch on the flipped plate, and the differential
charge from the window's end to the next edge, pooled by run length. The output common
mode is averaged in 0.5 ns bins.

The figures below are schematic runs with estimated wire loads, of
``signoff sim signoff/lane.toml detector --corner C --samples 0`` with the present cells
(``pd_converter`` with its 2 ns coupling). Runs pd-8 (tt) and pd-12 (tt and fast) are the
bench as committed (pd-12 repeated pd-8's tt figures exactly). Runs pd-7 (slow) and pd-9
(cold) are the same bench before the drift figure was added and before density 0.25 could
fail alone, which changes no other figure.

=====================================================  ======  ======  ======  ============
figure                                                 tt      slow    cold    fast
=====================================================  ======  ======  ======  ============
run                                                    pd-8    pd-7    pd-9    pd-12
band code                                              71      114     92      13
ring period (ps)                                       99.83   102.49  103.05  100.23
lock error, density 0.5 (ps)                           +17.89  +22.82  +25.29  +2.18
lock error, density 0.25 (ps)                          +21.02  +22.82  +24.68  not measured
Kpd, density 0.5 (V/UI)                                0.737   0.406   0.495   1.038
Kpd, density 0.25 (V/UI)                               0.435   0.272   0.314   not measured
delay step for 10 ps set, density 0.5 (ps)             4.26    15.65   18.80   2.70
delay step for 10 ps set, density 0.25 (ps)            1.29    21.07   24.35   0.27
smallest non-overlap at 0.4 V (ps)                     -21.6   -22.5   -30.2   -20.6
flip depth, mean (V)                                   0.160   0.167   0.162   0.204
tail floor (V)                                         0.143   0.148   0.118   0.132
open switch reverse current (uA)                       0       0       0       0
window opens, density 0.5 (ps)                         12.7    15.9    20.6    10.9
window closes, density 0.5 (ps)                        73.2    93.5    89.4    54.9
window, density 0.5 (UI)                               0.61    0.78    0.69    0.44
window, density 0.25 (UI)                              0.72    1.03    0.87    0.51
window centre, density 0.5 (ps)                        42.9    54.7    55.0    32.9
window centre, density 0.25 (ps)                       49.1    68.5    64.3    36.1
charge after the window, spread over run lengths (fC)  6.63    6.52    3.82    5.16
output common mode, density 0.5 (V)                    0.550   0.512   0.537   0.611
output common mode, density 0.25 (V)                   0.650   0.593   0.617   0.716
output common mode, span of all bins (mV)              205     164     157     217
d_pd (ps)                                              40.6    51.6    52.2    31.6
=====================================================  ======  ======  ======  ============

Net differential charge from the window's end to the next data edge (fC), by run length in
bits, both clock delays and both densities pooled. No run of seven bits falls inside a
window, so the bench prints lengths 1 to 6.

======  ======  ======  ======  ======
length  tt      slow    cold    fast
======  ======  ======  ======  ======
1       +3.46   +0.14   +0.39   +0.67
2       +1.19   -0.44   -1.72   -1.66
3       -1.70   +0.20   -2.69   -2.13
4       +0.36   -2.19   -2.42   -2.29
5       -1.08   -4.21   -3.43   -1.01
6       -3.17   +2.30   -1.29   -4.49
======  ======  ======  ======  ======

Times are from the closing gate's crossing at vdd/2. The tail never fell below ground, so
the open switch carried no reverse current, but the plates were shorted rather than
flipped: the tail fell by only 0.16 V on average, where a clean flip takes it below
ground.

At fast the data pulled the ring so that 10 ps of set delay moved the measured delay by
2.7 ps at density 0.5 and by 0.27 ps at density 0.25. When the measured delay moves less
than 0.5 ps at density 0.25, the bench prints the density 0.5 figures, which the lane
reads, and no lock_error_ps, so the lock_point row fails there. At density 0.5 the slope
rests on 2.7 ps, and the +2.18 ps with the sampled output at -35.6 mV is a weak figure.
A separate bias cell for the ring moved the second figure only to 0.41 ps (run pd-p9,
outside signoff), so the pull comes through the level shifter, not through vbn. Earlier
forms of the bench, which read the ring's period over ten and five periods, gave +16.94
and +19.90 ps (pd-4) and +14.80 and +16.90 ps (pd-6) at tt, against +17.89 and +21.02 ps
now (pd-8), with the ring's period read as 99.865, 99.926 and 99.834 ps. A period off by
0.05 ps slides the data by about 2.5 ps over a window (drift_d50_ps is 2.5 ps and
drift_d25_ps 4.4 ps in pd-8), so the bench repeats the lock point to about ±2 ps.

Ten mismatch samples at tt (run pd-10, ``--samples 10``, seeds 1 to 10) gave lock errors
of 13.0 to 46.9 ps (worst of the two densities), every one outside ±4 ps. At density 0.5
they lay from -9.1 to +46.9 ps, with the sampled output at lock from -158 to +197 mV,
so the V/I's offset under mismatch dominates the spread, as the design review (R32, R42)
expects. Kpd at density 0.5 lay from 0.59 to 0.80 V/UI.

With the same detector the trapezoid-clock bench that this one replaces gave +13.74 and
+13.46 ps at tt with the 10 ns converter, and +12.11 and +11.89 ps (Kpd 0.736 and
0.484 V/UI) with the 2 ns converter (run pd-0, ``python3 -m rxlane.sim``). The ring's I
phase through the level shifter therefore moves the lock point by about +6 to +9 ps at
tt, which is the reason the bench changed.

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

Under PRBS7 from the ring-driven probe deck the converter outputs stayed within 0.08 V to
1.22 V at fast (vdd 1.26 V) and 0.05 V to 1.17 V at tt (run pd-p10, schematic), so no
driver gate sees more than 1.18 V against its source.

Open
----

- The lock point lies 18 to 25 ps late at tt, slow and cold in the ring-driven bench,
  against ±4 ps, so the lock_point row fails, and at fast only density 0.5 can be read
  (+2.2 ps on a weak slope). With mismatch the ten tt samples lie from 13.0 to 46.9 ps
  (run pd-10). The switch drivers are still the single inverters: their gates overlap by
  20.6 to 30.2 ps at 0.4 V, the plates are shorted rather than flipped, and nothing ends
  the window, which stays open 0.44 to 1.03 UI with its centre 33 to 68 ps after the
  closing gate's crossing.
- Break-before-make drivers, a raised ground level for the plates and a reset from a
  replica of the pair's threshold were each tried and not kept (Design notes, detector
  switch drivers and the ring-driven detector bench). At tt the sg13_lv gates take 20 to
  40 ps a stage, so logic with feedback between the phases costs more than a bit and loses
  single bits, and the flip cannot start from a raised level without losing most of its
  depth.
- The net differential charge after the window spreads 3.8 to 6.6 fC over run lengths 1 to
  6 against 0.1 fC, and the output common mode spans 157 to 217 mV against ±20 mV over
  densities 0.25 and 0.5.
- The data pull the free-running ring through the level shifter, strongly at fast and at
  density 0.25. In the lane the loop holds the ring, but the same kick reaches it there.
- The bench costs about 150 CPU seconds a run at tt (147 s in a run outside signoff),
  against 90 s a mismatch sample.

Not run
-------

The fast corner gave no lock error at density 0.25 (see above). Mismatch samples ran at tt only,
not at slow, fast or cold. The V/I common-mode loop in
transient, the filter droop with the V/I disabled, the V/I gm at the real input common
mode and at other corners, the supply currents under data, and the supply crossings at
tt and fast were not run. The headroom bench was not rerun after the converter change,
which moved only its coupling capacitors and the resistors to the trip point, where no
DC current flows. The loop bandwidth and damping are hand calculations from block
figures, not a closed-loop run.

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
