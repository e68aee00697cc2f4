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
tail is four vbn slices (about 14 uA at tt) and runs in every mode. The gain code shorts
sections of the degeneration: ``gain1`` the longer, ``gain0`` the shorter, so code 3 has
the least resistance and the highest Gm. The pair's drains are pmos diodes, each mirrored
1:1 through a pmos cascode in its own well to a source branch (``source_p``,
``source_n``). Two sink branches (``sink_top_p``, ``sink_top_n``) draw the tail current
through an nmos cascode whose gate is regulated by one booster device, which holds the
sink's drain near 0.3 V.

Every branch runs in every mode, and transmission gates only choose the node that it
feeds. A source feeds its own output, the other output (for the pumps) or the dump node.
A sink feeds its own output or the dump. In hold all four branches feed the dump, which a
divider holds near vdd/2 and the common-mode loop balances. The mirror diodes, the
cascodes and the loop therefore stay at their operating point in hold, and ``enable`` or
a pump only moves the currents from the dump to the filter.

=========  =========  ===========  ============  ============  ===========  ===============================
enable     pump_up    pump_down    ``source_p``  ``source_n``  sinks        outputs
=========  =========  ===========  ============  ============  ===========  ===============================
1          0          0            ``out_p``     ``out_n``     own output   Gm times the input
0          0          0            dump          dump          dump         hold, no current
x          1          0            ``out_p``     ``out_p``     own output   full scale into ``out_p``
x          0          1            ``out_n``     ``out_n``     own output   full scale into ``out_n``
=========  =========  ===========  ============  ============  ===========  ===============================

With a pump both sources feed one output, whose sum is twice the tail current whatever
the input, and the two sinks take one tail current from each output. The filter therefore
sees the full tail current, into ``out_p`` for ``pump_up`` and into ``out_n`` for
``pump_down``, and the input is ignored. Setting both pumps exchanges the two sources,
which inverts the sign of Gm. It is not used.

All output gates are driven through the same nor gate (``home_p``, ``home_n`` and
``sink_on``), and the dump gates by ``park``, the nand of ``active_x`` and ``sink_on``.
The dump therefore connects before the outputs open and opens after they connect, so no
branch is left without a path.

Three of every sink's four parts are fixed vbn slices matched to the tail slices. The
fourth part is a long device driven by the common-mode loop. Its amplifier compares each
output with ``vref`` in a pair of its own, so a differential voltage on the filter does
not move the common mode it settles to. Each pair has split tails with 40 kohm between
them, which keeps the loop gain with up to 150 mV on each output. In hold a copy of the
two pairs compares the dump with ``vref``. Both groups run all the time and are steered
at their drains, either into the shared mirror or to vdd, so the gates on the filter
nodes never switch and the mirror carries the same current in both modes. nmos cascodes
on a 0.65 vdd tap raise the amplifier's gain, because cmfb sits up to 0.16 V away from
the mirror's diode voltage. The loop is compensated by 0.49 pF on cmfb, meant to put its
crossing above the filter zero. Its stability was seen only in transient, after the
steps of ``enable`` and of the pumps.

``vref`` is a half-scale copy of the loop filter's preset divider, its switches
included (each part doubled in series at half the current). The loop therefore
regulates the filter to the common mode that the preset leaves, which lies below vdd/2
(0.590 V at tt in the results below). A change of the preset divider must be copied
into ``vref``.

A positive ``in_p - in_n`` drives current into ``out_p`` and out of ``out_n``, so the
ring speeds up when the detector reports a late crossing.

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

The detector gains come from run det-1, ``benches/detector.sp`` on the schematic at each
corner with the V/I of run vi-1 and this filter in the bench (slope of the mean sampled
output 4 ps either side of the lock point): 0.740 and 0.495 V/UI at tt, 0.574 and 0.366
at slow, 0.847 and 0.557 at fast, 0.755 and 0.456 at cold, at densities 0.5 and 0.25.
The lock errors of that run lie within 0.8 ps of those in the detector notes. Run det-1
used an earlier form of the detector bench, 4 ps either side of the lock point; the
bench as released reads the slope 2 ps either side and gives 0.731 and 0.480 V/UI at tt,
0.568 and 0.354 at slow, 0.835 and 0.542 at fast, 0.745 and 0.439 at cold
(``doc/blocks/detector.rst``), within 6 % of det-1. The loop figures below keep det-1's
gains. The ring gains are those of the clock notes (ring bench): 0.49 GHz/V at tt, 0.30
at slow, 0.72 at fast and 0.48 at cold. They were not measured again with this filter.

Results
-------

Every figure in this section comes from run vi-2: ``benches/vi_stage.sp`` on the
schematic at each corner (``python3 -m rxlane.sim benches/vi_stage.sp --corner C``).
The outputs are held at a differential voltage by a floating source, so the common mode
is left to the V/I. The offset is the input at which the output current is zero, which
is the detector output that the closed loop settles to. R and C1 are taken from a
20 ns pump into the real filter (the step across R and the slope of the C1 plates, so
C1 includes C2 and the wiring), and the reach from them and the pump current. The bench
runs on ngspice's SPARSE solver, because under KLU two of its operating points (a gain
sweep at slow, a pump state at fast) do not converge.

V/I transconductance at an input common mode of 0.6 V:

======  =======  =======  =======  =======  =================================
corner  code 0   code 1   code 2   code 3   code 0 at input 0.5 / 0.7 / 0.8 V
======  =======  =======  =======  =======  =================================
tt      10.1 uS  13.1 uS  17.1 uS  40.0 uS  11.5 / 9.7 / 9.4 uS
slow    8.6 uS   11.1 uS  14.3 uS  31.9 uS  10.4 / 8.1 / 7.8 uS
fast    11.8 uS  15.3 uS  20.1 uS  48.6 uS  12.8 / 11.4 / 11.1 uS
cold    8.8 uS   11.5 uS  15.0 uS  35.0 uS  11.1 / 8.5 / 8.3 uS
======  =======  =======  =======  =======  =================================

Gm lies within 1.2 % of run vi-1 at every code and corner, so the loop figures keep
their form.

Full scale, filter and reach (the full scale does not depend on the gain code):

======  ==========  ==============  ======  =======  =======  =======
corner  full scale  pumps over      R       C1       R C1     reach
======  ==========  ==============  ======  =======  =======  =======
tt      13.74 uA    13.73 to 13.74  8.68 k  3.57 pF  31.0 ns  117 MHz
slow    12.26 uA    12.23 to 12.27  9.56 k  3.99 pF  38.2 ns  70 MHz
fast    16.69 uA    16.68 to 16.70  7.73 k  3.22 pF  24.9 ns  186 MHz
cold    9.12 uA     9.12 to 9.13    9.60 k  3.88 pF  37.3 ns  84 MHz
======  ==========  ==============  ======  =======  =======  =======

The full scale differs from run vi-1 by -0.4 % at tt, +7.9 % at slow, -5.5 % at fast,
-1.9 % at cold.

Offset (input referred) and common mode across the filter's range:

======  ===============  ===============  ===============  ===============  =======  ================  ================
corner  code 0, ±150 mV  code 0, ±300 mV  code 3, ±150 mV  code 3, ±300 mV  cm at 0  cm, ±150 mV       cm, ±300 mV
======  ===============  ===============  ===============  ===============  =======  ================  ================
tt      0.40 mV          0.92 mV          0.10 mV          0.23 mV          0.590 V  0.590 to 0.590 V  0.590 to 0.594 V
slow    0.83 mV          2.64 mV          0.22 mV          0.71 mV          0.560 V  0.560 to 0.562 V  0.560 to 0.570 V
fast    0.34 mV          0.77 mV          0.08 mV          0.19 mV          0.624 V  0.624 to 0.624 V  0.624 to 0.626 V
cold    0.31 mV          0.70 mV          0.08 mV          0.18 mV          0.558 V  0.558 to 0.558 V  0.557 to 0.558 V
======  ===============  ===============  ===============  ===============  =======  ================  ================

The residual of a frequency pull (0.4 %) needs at most 133 mV across the filter at the
lowest ring gain (slow), so ±150 mV is the range used in lock. The offset there stays
under 1 mV at every corner, with 0.83 mV at slow the largest. Codes 0 and 3 were swept,
and the offset of codes 1 and 2, whose Gm lies between theirs, lies between theirs too.
The ±150 mV column of run vi-1 gave the largest offset over ±100 mV, because its sweep
had no ±150 mV point.

Loop figures at each gain code, computed by ``rxlane.loop`` from the Gm, R and C1 above,
the detector gain of det-1 and the ring gain (bandwidth at density 0.5, damping at 0.25,
and the pull that the detector alone can make at density 0.5, see below):

======  ====  =========  ===========  ========  ============  ========  =========
corner  code  bw, 0.5    damping 0.5  bw, 0.25  damping 0.25  pull      in window
======  ====  =========  ===========  ========  ============  ========  =========
tt      0     15.4 MHz   0.70         11.4 MHz  0.57          10.1 MHz  yes
tt      1     19.0 MHz   0.80         13.8 MHz  0.65          13.1 MHz  yes
tt      2     24.1 MHz   0.91         17.0 MHz  0.75          17.1 MHz  yes
tt      3     56.4 MHz   1.40         37.1 MHz  1.14          40.0 MHz  no
slow    0     8.0 MHz    0.52         6.0 MHz   0.41          4.5 MHz   no
slow    1     9.6 MHz    0.59         7.1 MHz   0.47          5.8 MHz   no
slow    2     11.6 MHz   0.67         8.4 MHz   0.54          7.5 MHz   no
slow    3     23.0 MHz   1.00         15.4 MHz  0.80          16.7 MHz  yes
fast    0     25.6 MHz   0.83         18.1 MHz  0.67          17.7 MHz  yes
fast    1     32.4 MHz   0.95         22.4 MHz  0.77          23.0 MHz  yes
fast    2     42.2 MHz   1.09         28.3 MHz  0.88          30.2 MHz  yes
fast    3     103.0 MHz  1.69         68.0 MHz  1.37          73.0 MHz  no
cold    0     14.4 MHz   0.76         9.8 MHz   0.59          9.8 MHz   no
cold    1     18.0 MHz   0.86         11.9 MHz  0.67          12.7 MHz  yes
cold    2     23.0 MHz   0.99         14.7 MHz  0.77          16.6 MHz  yes
cold    3     54.7 MHz   1.51         32.2 MHz  1.17          38.8 MHz  no
======  ====  =========  ===========  ========  ============  ========  =========

Every corner has a code inside the window (15 to 45 MHz at density 0.5, damping at
least 0.5 at 0.25), the same codes as with run vi-1. With the bands that reach 10 GHz in
the ring bench (69 at tt, 114 at slow, 14 at fast, 95 at cold), code 3 from band 100 up,
code 2 from band 40 to 99 and code 1 below band 40 fits all four corners. The step from
code 2 to code 3 (2.3 times) is larger than the others (1.3 times) because the base
resistor came out shorter than planned, so slow has a single code in the window.

Leaving hold. The transient presets the filter for 100 ns, pumps up for 20 ns from hold,
raises ``enable`` at 250 ns with the filter holding the voltage in the table below, then
runs 20 ns pumps down and up with the V/I enabled and, after ``enable`` falls at 600 ns,
a pump down from hold. The excursion is the largest deviation of the filter's common
mode from its mean 90 to 100 ns after ``enable`` rises, and the time is that of its last
exit from a 5 mV band around that mean. The shift is the settled common mode less the
one before the step. The dip and the step are the largest and the final change of the
filter's differential voltage over the same 100 ns.

======  ======  ============  ===========  ========  ========  =========
corner  filter  cm excursion  within 5 mV  cm shift  diff dip  diff step
======  ======  ============  ===========  ========  ========  =========
tt      147 mV  9.6 mV        0.36 ns      +0.7 mV   36.9 mV   -2.7 mV
slow    117 mV  8.3 mV        0.50 ns      -0.3 mV   26.6 mV   -2.2 mV
fast    198 mV  10.0 mV       0.43 ns      +1.5 mV   56.6 mV   -4.3 mV
cold    91 mV   10.8 mV       0.53 ns      -1.6 mV   12.0 mV   -0.8 mV
======  ======  ============  ===========  ========  ========  =========

The common mode returns within 5 mV in about half a nanosecond at every corner. Its
excursion is a spike of under 0.5 ns from the charge of the branch nodes, which waited
at the dump voltage. The same charge pulls the differential voltage towards zero by
13 to 29 % for about 2 ns (on C2) and leaves it 0.9 to 2.2 % lower (on C1).

Charge of a 20 ns pump, as the change of the C1 plates' differential voltage, started
from hold and with the V/I enabled:

======  ==================  ======  ====================  ======
corner  up, hold / enabled  ratio   down, hold / enabled  ratio
======  ==================  ======  ====================  ======
tt      146.8 / 151.3 mV    97.0 %  151.3 / 153.9 mV      98.3 %
slow    116.6 / 121.8 mV    95.7 %  121.2 / 124.5 mV      97.4 %
fast    197.9 / 203.3 mV    97.4 %  205.2 / 207.7 mV      98.8 %
cold    90.6 / 93.3 mV      97.1 %  92.1 / 93.9 mV        98.1 %
======  ==================  ======  ====================  ======

A pump from hold delivers at least 95.7 % of the charge of one started with the V/I
enabled. At tt most of the difference (2.5 of 4.5 mV) arises after the pump ends, while
the enabled V/I settles back into tracking, and the rest at the start.

Hold and supply:

======  ====================  ============================  ================
corner  hold, cm (p / n)      hold, diff at -300 / +300 mV  supply on / hold
======  ====================  ============================  ================
tt      -6.5453 / -6.5457 nA  0.0017 / 0.0017 nA            215 / 215 uA
slow    0.0811 / 0.0811 nA    0.0212 / 0.0212 nA            187 / 188 uA
fast    -0.0002 / -0.0002 nA  0.0044 / 0.0044 nA            258 / 258 uA
cold    -0.0001 / -0.0001 nA  0.0004 / 0.0004 nA            165 / 165 uA
======  ====================  ============================  ================

The hold columns are the currents into the V/I's outputs with enable and both pumps
low, each output held at its voltage. The filter is left out of these points, because
its C1 plates reach DC only through R and their solver error across R reads as
nanoamperes. The common-mode column
is the current into each node at zero differential voltage (positive charges the node),
the differential column half the difference of the two nodes' currents at -300 and
+300 mV (positive draws the filter voltage towards zero). At tt the common-mode point
reads -6.5 nA against 0.002 to 0.003 nA at ±300 mV. Both held outputs sit exactly at
vdd/2 there and the solution is ill-conditioned at that point, so the common-mode
figure at tt is not established by this run. Every branch and both
amplifier groups run in hold, so the supply current does not change with ``enable``.

Hold time. At the hot corner (slow, 105 °C) the V/I's leakage charges both filter nodes
by 0.0203 mV/us (0.0811 nA into 3.99 pF, ``rxlane.loop.hold_drift``) and, at ±300 mV,
draws the differential voltage towards zero by 0.0106 mV/us. The differential voltage
therefore stays within 10 mV (3 MHz of ring frequency at 0.30 GHz/V) for at least 939 us
after the loop lets go, and the common mode moves 10 mV in 492 us. These are nominal
figures of the V/I alone. The filter's own leakage and mismatch between the two sides
were not simulated, and mismatch adds a differential leakage of the order of the
common-mode one.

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
- Raising ``enable`` pulls the differential voltage towards zero by 13 to 29 % for about
  2 ns, because the branch nodes wait at the dump voltage, not at their outputs'. A dump
  node for each side that follows its output would remove it.
- The offset at ±300 mV at slow is 2.64 mV, against 1.30 mV in run vi-1. It lies
  outside the range used in lock and its cause was not traced.
- The hold leakage at exactly zero volts across the outputs is ill-conditioned in this
  bench (-6.5 nA at tt against 0.002 nA at ±300 mV). A bench point that avoids it is
  still needed.
- The lane runs the V/I under KLU from a transient operating point. This bench found no
  DC operating point for two of its states under KLU, and the lane's start was not run
  with this V/I.

Not run
-------

Mismatch, supply crossings, noise of the V/I into the ring, a closed loop with the real
detector and ring, the lane, the step of ``enable`` falling into hold, and the V/I's
common-mode loop with the ring's control gates as its load were not run. K_VCO was taken
from the clock notes, not measured with this filter, and the ring's sensitivity to the
filter's common mode was not measured here.
