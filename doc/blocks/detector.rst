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

- Filter mid-scale is vdd/2 (0.60 V at tt), set by ``preset`` or by the V/I common-mode
  loop.
- To start from a given filter voltage, set with ``.ic`` the nodes ``p``, ``n``,
  ``zero_p`` and ``zero_n`` of the ``loop_filter`` instance (``zero_*`` are the series
  capacitor nodes), each side to its own voltage.
- Mean output at lock is zero V/I current. The sampled detector output at lock is
  within 1 mV of zero at tt (this is the V/I offset seen at its input).
- The detector output common mode drops with transition density (about 0.85 V without
  data, 0.6 V at density 0.5).

Results
-------

All from ``benches/detector.sp`` (schematic, nominal models, no mismatch sample). The
error is the time from the data edge at the switch gates to the rising I crossing at the
pair, less 25.0 ps, with the residual mean V/I output current removed through the
measured slope. The pulse width is the full width at half depth of the ``tail`` dip after
each edge, averaged over the edges of the window.

The bench first runs four clock delays a quarter period apart for 3 ns each and takes the
stable zero of the first harmonic of the sampled output over 2 to 3 ns. The V/I output
current has not settled by then, but the sampled output has. Two runs of 16.9 ns follow,
2 ps either side of that zero. Each carries PRBS7 (density 0.5) up to 9.4 ns, a mid-bit
where both patterns agree, and PRBS7 with every bit doubled (density 0.25) after it. The
density 0.5 window is 4.0 to 9.35 ns (28 edges, density 0.52) and the density 0.25
window 11.4 to 16.75 ns (14 edges, density 0.26). In each window the mean current of the
two runs gives the slope, each run's lock point is corrected to zero current through
it, and the two corrected points are averaged. Widths and d_pd are averages of the two
runs, Kpd is the slope of the sampled output and the sampled output at lock is
interpolated to zero current. The deck runs under KLU with a 5 ps largest step, which
moved the lock errors by +0.1 ps, the widths by -0.4 ps and d_pd by +0.1 ps from a 2 ps
step at tt.

======  ==========  ==========  ==============  ==============  ========  =======  ========
corner  error 0.5   error 0.25  width 0.5 (ps)  width 0.25      d_pd      CPU (s)  run
        (ps)        (ps)                        (ps)            (ps)
======  ==========  ==========  ==============  ==============  ========  =======  ========
tt      +13.74      +13.46      57.8            78.2            47.7      80       after
slow    +23.45      +22.26      62.7            99.6            60.3      65       after
fast    +6.26       +6.44       49.5            64.3            37.2      77       after
cold    +24.14      +22.60      58.6            92.2            64.3      78       after
tt      +13.39      +13.80      58.8            78.8            47.7      441      before
slow    +23.11      +22.70      66.6            101.2           60.3      526      before
======  ==========  ==========  ==============  ==============  ========  =======  ========

The runs marked after are ``signoff sim signoff/lane.toml detector --corner C -j 1
--samples 0`` in ``build/work/benches/detector_after_C``. Those marked before are the
previous revision of the bench, run with ``python3 -m rxlane.sim`` in
``build/work/benches/probe/run_det_diag_tt`` (with a print of each step) and
``build/work/benches/detector_before_slow``.
That revision ran twelve transients of 16.7 ns (four scan delays, then four secant steps
at each density) under SPARSE with a 2 ps step and read 62 and 33 edges over 4.0 to
16.4 ns. CPU times are of one core while other runs shared the machine. At tt the worst
error moved from +13.80 ps to +13.74 ps, at slow from +23.11 ps to +23.45 ps. The
density 0.5 error moved by +0.35 ps at both corners, the density 0.25 error by -0.34 ps
(tt) and -0.44 ps (slow), the widths by -0.6 to -3.9 ps and d_pd by less than 0.1 ps.
Apart from the 5 ps step, the windows now hold about half as many edges, from another
part of each pattern.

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

- The lock point lies 7 ps (fast) to 23 ps (cold) late, against ±4 ps, so the lock_point
  row fails at every corner. The tail dip reaches half depth about 12 ps after the data
  edge at the switch gates and lasts 52 to 101 ps, so the window centre sits 32 to 48 ps
  after the edge. Meeting both 25.0 ps and a 0.50 UI pulse needs the flip to start at the
  gate edge and a recovery that ends sharply, which the present drivers and pair do not
  reach. The spread over corners follows the pair strength, so the width must be set
  from a bias that tracks it (or trimmed) before the mismatch budget means anything.
- The pulse width (52 to 101 ps) misses 0.50 ± 0.03 UI at every corner, and it grows at
  density 0.25 because the tail rests higher after long runs. The density term of the
  lock point is within 0.9 ps at every corner.
- The mismatch run (10 samples at every corner) ran in the CI run on record before this
  release: its 40 lock errors lay from 5.1 ps to 30.1 ps, every one outside ±4 ps (worst
  at cold).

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
