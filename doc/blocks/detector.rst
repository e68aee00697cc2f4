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
384 fF sampling capacitors. Each output is loaded by an rppd divider (3.1 k to vdd,
7.8 k to ground), which holds the common mode near 0.85 V without pulses and about
0.6 V at transition density 0.5. ``lo_p`` drains into ``out_p``, so ``out_p - out_n``
rises when the I crossing is late.

``vco_level_shift`` couples the ring's I phase through 150 fF cap_cmim onto a bias made
by a diode-connected quarter replica of one pair device at 400 uA (mirrored from one vbn
unit). The bias depends only on vdd and the replica, never on vcc.

``vi_stage`` is an nmos pair in weak inversion (2 x 10 um / 1 um) with pmos mirrors to
the outputs, nmos sinks driven by a common-mode loop to vdd/2, and a tail of vbn-biased
slices: about 6 uA, plus 1.5 uA for ``gain0`` and 3 uA for ``gain1``. ``enable`` low
turns off the tail, the mirrors and the sinks, so the filter holds.

``loop_filter`` is one rppd and cap_cmim half per side: 5.47 k in series with 6.70 pF to
ground, and 169 fF directly to ground. ``preset`` high connects both nodes through
transmission gates to a vdd/2 divider that draws current only while preset is high.

Loop
----

The ring gain is taken as 0.5 GHz/V on ``ctl_p - ctl_n``. The V/I output current ``i``
drives ``+i`` into ``p`` and ``-i`` into ``n``, so the open loop is
``Kpd * gm * 2 * Z(s) * Kvco / s`` with ``Z`` one filter half. The pole of the detector
load (2.2 k and 384 fF, 190 MHz) is included.

=====================  =========================  =========================
quantity               density 0.5                density 0.25
=====================  =========================  =========================
Kpd at tt              0.698 V/UI                 0.438 V/UI
Kpd at slow            0.547 V/UI                 0.328 V/UI
Kpd at fast (*)        0.730 V/UI                 0.449 V/UI
Kpd at cold            0.754 V/UI                 0.410 V/UI
=====================  =========================  =========================

Kpd is the slope of the mean sampled output between the two clock delays 4 ps either
side of the lock point. (*) The fast figure came from the earlier bench revision, whose
two clock delays were fixed and lay away from the lock point, so it is not comparable.

V/I transconductance at tt (differential input, one output, input common mode 0.8 V,
DC sweep of the schematic):

====  ===========  =====================================  ======================================
code  gm (uS)      bandwidth at density 0.5 (MHz)         damping at density 0.25
====  ===========  =====================================  ======================================
0     41.6         38.4                                   0.96
1     49.3         46.8                                   1.04
2     55.8         54.3                                   1.11
3     62.5         61.8                                   1.17
====  ===========  =====================================  ======================================

Bandwidth and damping are computed from the measured Kpd and gm at tt. With the Kpd
measured at the lock point only code 0 stays below 45 MHz, so the gain is too high by
about 1.5. Lowering the V/I tail to about 4 uA and raising C1 to about 10 pF a side keeps
the damping and brings code 0 near 25 MHz. This change has not been made. The V/I gm
was measured at an input common mode of 0.8 V, while the detector output sits near
0.6 V at density 0.5, so gm at the real operating point is still to be measured.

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
pair, less 25.0 ps, with the residual mean output removed through the measured slope.

======  ==========  ==========  ==============  ==============  ========  =============================
corner  error 0.5   error 0.25  width 0.5 (ps)  width 0.25      d_pd      run
        (ps)        (ps)                        (ps)            (ps)
======  ==========  ==========  ==============  ==============  ========  =============================
tt      +13.7       +14.1       58.8            78.4            47.9      detector, tt, schematic
slow    +22.6       +22.1       66.7            101.5           59.5      detector, slow, schematic
fast    +6.6        +7.5        51.8            66.9            38.1      detector, fast, schematic
cold    +23.3       +23.2       61.1            95.2            62.5      detector, cold, schematic
======  ==========  ==========  ==============  ==============  ========  =============================

The fast row came from an earlier revision of the bench that started its secant search
from a fixed clock delay. The other rows came from the present bench, which scans first.
The circuit was the same for all four, and tt gave the same error and width with both
revisions.

The pulse width is the full width at half depth of the ``tail`` dip after each edge,
averaged over the edges of the pattern.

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
