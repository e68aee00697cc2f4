Loop notes: V/I stage and loop filter
=====================================

The V/I stage turns the detector's differential output into a differential current
into the loop filter, and the filter's differential voltage steers the ring
(``ctl_p - ctl_n``). Both cells are sg13_lv and rppd and cap_cmim on vdd. Every figure
below is from the schematic with junction areas and estimated wire loads.

V/I stage
---------

``vi_stage`` is an nmos pair (10 um / 0.5 um) with split tails and the degeneration
resistor between the two sources, so the resistor carries only the signal current. Each
tail is four vbn slices (about 14 uA at tt). The gain code shorts sections of the
degeneration: ``gain1`` the longer, ``gain0`` the shorter, so code 3 has the least
resistance and the highest Gm. The pair's drains are pmos diodes, mirrored 1:1 to
each output through a pmos cascode in its own well. Each output is pulled down by a sink
under an nmos cascode whose gate is regulated by one booster device, which holds the
sink's drain near 0.3 V.

Three of every sink's four parts are fixed vbn slices matched to the tail slices. The
fourth part is a long device driven by the common-mode loop, which compares each output
with vdd/2 in its own pair, so a differential voltage on the filter does not move the
common mode it settles to. The loop is compensated by 0.49 pF on its output, meant to
put its crossing above the filter zero. Its stability was seen only in transient, after
the steps of ``enable`` and of the pumps.

A positive ``in_p - in_n`` drives current into ``out_p`` and out of ``out_n``, so the
ring speeds up when the detector reports a late crossing.

The pumps steer both tails into one mirror and cut off the other mirror's diode, so the
filter sees the full tail current, into ``out_p`` for ``pump_up`` and into ``out_n`` for
``pump_down``. In hold the tails are steered away from the pair, both mirror diodes
are pulled to vdd, a switch under the sinks opens and the common-mode loop's output is
parked at a replica of its nominal level. The cascode biases stay up in hold, which
shortens the start of a pump.

=========  =========  ===========  ==============================================
enable     pump_up    pump_down    outputs
=========  =========  ===========  ==============================================
1          0          0            Gm times the input, common mode at vdd/2
0          0          0            hold, no current
x          1          0            full scale into ``out_p``, input ignored
x          0          1            full scale into ``out_n``, input ignored
=========  =========  ===========  ==============================================

Setting both pumps is not used. It steers each tail half into each mirror and gives
no net current.

=========  ===  ============================================================
port       dir  function
=========  ===  ============================================================
in_p       in   detector output, common mode 0.5 to 0.8 V
in_n       in   detector output
enable     in   tracking on, from the logic's ``vi_enable``
gain0      in   gain code, LSB
gain1      in   gain code, MSB
pump_up    in   full current into ``out_p`` (ring faster)
pump_down  in   full current into ``out_n`` (ring slower)
out_p      out  filter ``p``, ring ``ctl_p``
out_n      out  filter ``n``, ring ``ctl_n``
vbn        in   bias from ``bias``
=========  ===  ============================================================

Loop filter
-----------

``loop_filter`` is one rppd and cap_cmim half for each side: R (1 um by 36 um rppd)
in series with C1 (47 um by 47 um) to ground, and C2 (8.2 um by 8.2 um, about 0.1 pF)
from the node to ground. R C1 is 31.5 ns at tt. ``preset`` high connects ``p``, ``n``
and both C1 plates (``zero_p``, ``zero_n``) through transmission gates to a vdd/2
divider, which draws current only while ``preset`` is high. C1 is set directly, not
through R. With ``preset`` low the divider's middle floats and every gate sees a
reverse voltage.

Loop arithmetic
---------------

``rxlane.loop`` holds the loop's equations. With the detector gain Kpd in V/UI, the V/I
transconductance Gm (current into one output per volt of input), one filter half
R, C1, C2 and the ring gain K_VCO in Hz/V on ``ctl_p - ctl_n``, the open loop is
``2 Kpd Gm K_VCO Z(s) / s``. Without C2 the natural frequency is
``sqrt(2 Kpd Gm K_VCO / C1)``, the damping ``wn R C1 / 2``, and the reach of the
proportional path at full current ``2 I_fs R K_VCO``. The -3 dB bandwidths below are
searched on the third-order transfer with C2 taken as 0.15 pF (the 0.1 pF capacitor,
the V/I output, the ring's control gates and the wire).

The detector gains come from run det-1, ``benches/detector.sp`` on the schematic at
each corner with this V/I and filter in the bench (slope of the mean sampled output
4 ps either side of the lock point): 0.740 and 0.495 V/UI at tt, 0.574 and 0.366 at
slow, 0.847 and 0.557 at fast, 0.755 and 0.456 at cold, at densities 0.5 and 0.25. The
lock errors of that run lie within 0.8 ps of those in the detector notes. Run det-1
used an earlier form of the detector bench, 4 ps either side of the lock point; the
bench as released reads the slope 2 ps either side and gives 0.731 and 0.480 V/UI at tt,
0.568 and 0.354 at slow, 0.835 and 0.542 at fast, 0.745 and 0.439 at cold
(``doc/blocks/detector.rst``), within 6 % of det-1. The loop figures below keep det-1's
gains. The ring
gains are those of the clock notes (ring bench): 0.49 GHz/V at tt, 0.30 at slow, 0.72
at fast and 0.48 at cold. They were not measured again with this filter.

Results
-------

Every figure in this section comes from run vi-1: ``benches/vi_stage.sp`` on the
schematic at each corner (``python3 -m rxlane.sim benches/vi_stage.sp --corner C``).
The outputs are held at a differential voltage by a floating source, so the common mode
is left to the V/I. The offset is the input at which the output current is zero, which
is the detector output that the closed loop settles to. R and C1 are taken from a
20 ns pump into the real filter (the step across R and the slope of the C1 plates, so
C1 includes C2 and the wiring), and the reach from them and the pump current.

V/I transconductance at an input common mode of 0.6 V:

======  =========  =========  =========  =========  ==================================
corner  code 0     code 1     code 2     code 3     code 0 at input 0.5 / 0.7 / 0.8 V
======  =========  =========  =========  =========  ==================================
tt      10.0 uS    13.0 uS    17.0 uS    39.9 uS    11.9 / 9.5 / 9.1 uS
slow    8.6 uS     11.0 uS    14.3 uS    31.8 uS    11.0 / 7.9 / 7.3 uS
fast    11.7 uS    15.3 uS    20.0 uS    48.5 uS    13.1 / 11.3 / 10.8 uS
cold    8.7 uS     11.4 uS    15.0 uS    35.0 uS    11.7 / 8.3 / 7.9 uS
======  =========  =========  =========  =========  ==================================

Full scale, filter and reach (the full scale does not depend on the gain code):

======  ==========  ==============  ========  =======  =========  =========
corner  full scale  pumps over      R         C1       R C1       reach
                    ±300 mV
======  ==========  ==============  ========  =======  =========  =========
tt      13.79 uA    13.74 to 13.82  8.84 k    3.56 pF  31.5 ns    119 MHz
slow    11.36 uA    11.29 to 11.39  9.92 k    3.98 pF  39.5 ns    68 MHz
fast    17.67 uA    17.64 to 17.70  7.83 k    3.21 pF  25.1 ns    199 MHz
cold    9.30 uA     9.28 to 9.33    9.71 k    3.94 pF  38.3 ns    87 MHz
======  ==========  ==============  ========  =======  =========  =========

Offset (input referred) and common mode across the filter's range:

======  ===============  ===============  ===============  ====================
corner  code 0, ±150 mV  code 0, ±300 mV  code 3, ±300 mV  common mode 0 / ±300
======  ===============  ===============  ===============  ====================
tt      0.20 mV          0.62 mV          0.16 mV          0.598 / 0.575 V
slow    0.32 mV          1.30 mV          0.35 mV          0.576 / 0.570 V
fast    0.18 mV          0.54 mV          0.13 mV          0.623 / 0.589 V
cold    0.17 mV          0.60 mV          0.15 mV          0.569 / 0.527 V
======  ===============  ===============  ===============  ====================

The residual of a frequency pull (0.4 %) needs at most 133 mV across the filter at the
lowest ring gain (slow), so ±150 mV is the range used in lock. The offset there stays
under 1 mV at every corner. Codes 0 and 3 were swept, and the offset of codes 1 and 2,
whose Gm lies between theirs, lies between theirs too. Only code 0 at slow exceeds
1 mV at ±300 mV.

Loop figures at each gain code, computed by ``rxlane.loop`` from the Gm, R and C1 above,
the detector gain of det-1 and the ring gain (bandwidth at density 0.5, damping at 0.25,
and the pull that the detector alone can make at density 0.5, see below):

======  ====  =============  ============  =============  ============  ==========  ========
corner  code  bw, 0.5        damping 0.5   bw, 0.25       damping 0.25  pull        in window
======  ====  =============  ============  =============  ============  ==========  ========
tt      0     15.5 MHz       0.71          11.4 MHz       0.58          10.2 MHz    yes
tt      1     19.2 MHz       0.81          13.9 MHz       0.66          13.3 MHz    yes
tt      2     24.4 MHz       0.93          17.2 MHz       0.76          17.4 MHz    yes
tt      3     57.4 MHz       1.42          37.8 MHz       1.16          40.7 MHz    no
slow    0     8.1 MHz        0.54          6.1 MHz        0.43          4.7 MHz     no
slow    1     9.7 MHz        0.61          7.1 MHz        0.49          6.0 MHz     no
slow    2     11.9 MHz       0.69          8.5 MHz        0.56          7.8 MHz     no
slow    3     23.8 MHz       1.04          15.8 MHz       0.83          17.3 MHz    yes
fast    0     25.7 MHz       0.84          18.1 MHz       0.68          17.8 MHz    yes
fast    1     32.7 MHz       0.96          22.5 MHz       0.78          23.2 MHz    yes
fast    2     42.6 MHz       1.10          28.5 MHz       0.89          30.4 MHz    yes
fast    3     104.0 MHz      1.71          68.8 MHz       1.38          73.8 MHz    no
cold    0     14.3 MHz       0.77          9.7 MHz        0.60          9.8 MHz     no
cold    1     18.0 MHz       0.88          11.9 MHz       0.68          12.8 MHz    yes
cold    2     23.1 MHz       1.00          14.7 MHz       0.78          16.7 MHz    yes
cold    3     55.2 MHz       1.53          32.4 MHz       1.19          39.1 MHz    no
======  ====  =============  ============  =============  ============  ==========  ========

Every corner has a code inside the window (15 to 45 MHz at density 0.5, damping at
least 0.5 at 0.25). With the bands that reach 10 GHz in the ring bench (69 at tt, 114 at
slow, 14 at fast, 95 at cold), code 3 from band 100 up, code 2 from band 40 to 99 and
code 1 below band 40 fits all four corners. The step from code 2 to code 3 (2.3 times)
is larger than the others (1.3 times) because the base resistor came out shorter than
planned, so slow has a single code in the window.

Hold, pumps and supply:

======  ==========  ============  ===========  ==========  ===========
corner  hold, cm    hold, diff    20 ns pump   20 ns pump  supply
        (per node)  at ±300 mV    enabled      from hold   on / hold
======  ==========  ============  ===========  ==========  ===========
tt      0.005 nA    0.012 nA      161 mV       115 mV      132 / 87 uA
slow    0.78 nA     0.096 nA      122 mV       82 mV       117 / 72 uA
fast    -0.011 nA   0.019 nA      225 mV       174 mV      157 / 81 uA
cold    -0.001 nA   0.001 nA      99 mV        65 mV       95 / 62 uA
======  ==========  ============  ===========  ==========  ===========

The hold columns are the currents into the filter nodes with the V/I (enable and both
pumps low) and the filter in hold, each node held at its voltage. The common-mode
column is the current into each node at zero differential voltage (positive charges the
node), the differential column half the difference of the two nodes' currents at
±300 mV (positive draws the filter voltage towards zero). The pump columns are the
change of the C1 plates' differential voltage after a 20 ns pump, started once with the
V/I enabled and once from hold.

Hold time. At the hot corner (slow, 105 °C) the leakage charges both filter nodes by
0.20 mV/us (0.78 nA into 3.98 pF) and, at ±300 mV, draws the differential voltage towards
zero by 0.048 mV/us. The differential voltage therefore stays within 10 mV (3 MHz of ring
frequency at 0.30 GHz/V) for at least 200 us after the loop lets go, and the common
mode rises 10 mV in 50 us. These are nominal figures. Mismatch between the two sides
was not simulated and adds a differential leakage of the order of the common-mode one.

Open items
----------

- A linear V/I whose Gm puts the loop in its window reaches full scale only with
  0.35 V (code 3) to more than 1 V (code 0) of input, while the detector's output peaks
  near Kpd / (2 pi), about 0.12 V at tt. Through the detector the proportional path
  pulls the ring at most 2 Gm (Kpd / 2 pi) R K_VCO (``detector_pull_hz``), which is 17
  to 23 MHz at density 0.5 and 10 to 15 MHz at 0.25 with the codes chosen above. The
  reach of 60 MHz and more in the table above is reached by the pumps only, so
  acquisition beyond about 15 MHz relies on the frequency pull (or on the integral path
  slipping cycles).
- A pump started from hold delivers 66 to 77 % of the charge of one started with the
  V/I enabled, because the mirror diodes restart from vdd. A wake that replays the net
  pump time on ``ref_clk`` with ``enable`` low needs a correction for this, or a V/I
  that steers its currents to a dump node in hold.
- Raising ``enable`` from hold pulls the filter's common mode down by 100 to 145 mV (to
  0.43 V at slow) for some 40 ns at tt, because the sinks start before the mirror
  diodes come down from vdd. The ring's sensitivity to the common mode was not measured.
- In the hold and pump operating points the degeneration network floats, and ngspice
  reaches two of them at cold by source stepping after both gmin methods fail.

Not run
-------

Mismatch, supply crossings, noise of the V/I into the ring, a closed loop with the real
detector and ring, and the V/I's common-mode loop with the ring's control gates as its
load were not run. K_VCO was taken from the clock notes, not measured with this filter.
