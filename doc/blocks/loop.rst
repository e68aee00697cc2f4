Loop notes: V/I stage and loop filter
=====================================

The V/I stage turns the detector's differential output into a differential current
into the loop filter, and the filter's differential voltage steers the ring
(``ctl_p - ctl_n``). Both cells are sg13_lv and rppd and cap_cmim on vdd. Every figure
below is from the schematic with junction areas and estimated wire loads.

V/I stage
---------

``vi_stage`` is an nmos pair (16 um / 0.13 um, in weak inversion) with split tails and
the degeneration resistor between the two sources, so the resistor carries only the
signal current. Each tail is four vbn slices (about 14 uA at tt) and runs in every mode.
The gain code shorts sections of the degeneration: ``gain1`` the longer (130 um of
rppd), ``gain0`` the shorter (56 um). Code 3 keeps an 8 um piece and the two switches.
The pair's drains are pmos diodes (4 um / 0.35 um), each mirrored 1:1 through a pmos
cascode (4 um / 0.4 um) in its own well to a source branch (``source_p``,
``source_n``). The mirrors are short and narrow so that their poles stay near 1 GHz: the
earlier 20 um / 1 um mirrors and 40 um pair gave the V/I -48.5 degrees of phase at 30 MHz
at code 3 (ac run vi-ac-1), which left the loop working on its integral path alone. Two sink branches (``sink_top_p``, ``sink_top_n``) draw the tail current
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
included (each part doubled in series at half the current), so the loop aims at the
common mode that the preset leaves, which lies below vdd/2 (0.590 V at tt in the results
below). A change of the preset divider must be copied into ``vref``. At the cold corner
the common-mode loop runs out of range while the V/I is enabled, so the filter's common
mode falls away from ``vref``. The cold loop figures hold at the preset's common mode
only.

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
in series with C1 (47 um by 47 um) to ground, and C2 (4 um by 4 um, about 24 fF)
from the node to ground. R C1 is 31.5 ns at tt. ``preset`` high connects ``p``, ``n``
and both C1 plates (``zero_p``, ``zero_n``) through transmission gates to a vdd/2
divider, which draws current only while ``preset`` is high. C1 is set directly, not
through R. With ``preset`` low the divider's middle floats and every gate sees a
reverse voltage.

Acquisition
-----------

The loop closes at gain code 3 and steps down to the band's code once settled. The
sequencer takes that code from its ``GAIN_TABLE``: code 0 for bands 0 to 31, 1 for 32 to
95 and 2 for 96 to 127. The lane bench steps down to the code of
``rxlane.loop.gain_code`` instead (code 2 from band 40 up, code 1 below). Code 3 serves
acquisition only. Its Gm (68.8 uS at tt) is set for phase margin once the detector's
output node and the V/I are counted, which leaves its lock-in short of 50 MHz at slow
and cold (``acquisition_lock_in``). Codes 0 to 2 keep the loop inside
its window (15 to 45 MHz at density 0.5, damping at least 0.5 at density 0.25).

The lane bench measures the phase of the detector's output node and the V/I together
(``rxlane.blocks.loop_path``, an ac run of the two cells with the filter, a differential
current into the detector's outputs) and counts it at the crossover in the phase margin
that it prints. At tt this path gives -17.2 degrees at 50 MHz and -34.2 degrees at 100
MHz at code 3, and -13.2 and -26.4 degrees at code 2 (run lp-1). The lane figures at
each corner are those of run CI-11 in the README.

The lock-in range is 2 Kpd Gm R K_VCO with Kpd in V/rad, capped at the reach
2 I_fs R K_VCO where the V/I runs into its full scale before the detector's output
peaks. The crossover and the phase margin are those of the type II loop with C2. The
frequency error at the closing must be at most half of code 3's lock-in.

The tables below come from run vg-3, on the V/I before its mirrors and pair were resized
for bandwidth, and are kept as the record of that design. Code 3 from run vg-3
(``rxlane.blocks.vi_gains`` at each corner on the schematic, see below), with the detector and ring gains of the loop arithmetic below. The last column
is the lock-in range from the V/I's own current at the detector's sine peak,
Kpd / (2 pi), measured in run pk-1 (an operating point of the V/I bench's circuit at that
input, code 3):

======  ========  =========  =========  =========  ======  ===========  ========  ===============
corner  Gm        lock-in    reach      crossover  margin  error ratio  at peak   lock-in at peak
======  ========  =========  =========  =========  ======  ===========  ========  ===============
tt      128.5 uS  122.5 MHz  122.5 MHz  89.9 MHz   40.9°   0.33         10.81 uA  98.8 MHz
slow    99.7 uS   53.9 MHz   71.4 MHz   44.3 MHz   54.5°   0.76         7.47 uA   44.7 MHz
fast    168.7 uS  198.0 MHz  198.0 MHz  146.8 MHz  32.6°   0.21         14.61 uA  177.1 MHz
cold    108.9 uS  83.7 MHz   83.7 MHz   86.1 MHz   43.4°   0.49         7.79 uA   75.4 MHz
======  ========  =========  =========  =========  ======  ===========  ========  ===============

The error ratio is 20.5 MHz (a count of the last pull, 19.5 MHz, and 1 MHz for 100 ppm)
over half the lock-in. On the previous schematic (10 um / 0.5 um pair, run vg-1) code 3
gave 40.0, 31.9, 48.6 and 35.0 uS and a lock-in of 42.5, 17.2, 78.4 and 40.2 MHz at tt,
slow, fast and cold. The reach is at least 44 MHz, twice the error left at
the closing, for a ring gain down to 0.176, 0.185, 0.160 and 0.252 GHz/V at tt, slow,
fast and cold, against 0.49, 0.30, 0.72 and 0.48 GHz/V at the bands used.

At slow the V/I delivers only 63 % of its full scale at the detector's peak, so the
lock-in that it reaches there (44.7 MHz) falls short of 50 MHz although the small-signal
figure passes. The margins count the filter only. A 1 ns pole at the detector's output
takes a further 29.5°, 15.6°, 42.7° and 28.4° at the crossovers above, which leaves
11.4°, 38.9°, -10.1° and 15.0°.

The level shifter's bias (19.8 kohm of rppd on the 10 um by 10 um coupling capacitor) is
a high-pass pole at 47.7 MHz at tt, 39.2 MHz at slow, 59.0 MHz at fast and 40.0 MHz at
cold (run ls-1: an AC run of ``vco_level_shift`` with the detector as its load, the
-3 dB point of ``lo_p - lo_n`` against 10 GHz). Ten times the crossover at code 3 asks
for 899, 443, 1468 and 861 MHz. The pole lies inside the acquisition loop's bandwidth,
and no run has shown that it does not act.

Loop arithmetic
---------------

``rxlane.loop`` holds the loop's equations. With the detector gain Kpd in V/UI, the V/I
transconductance Gm (current into one output per volt of input), one filter half
R, C1, C2 and the ring gain K_VCO in Hz/V on ``ctl_p - ctl_n``, the open loop is
``2 Kpd Gm K_VCO Z(s) / s``. Without C2 the natural frequency is
``sqrt(2 Kpd Gm K_VCO / C1)``, the damping ``wn R C1 / 2``, and the reach of the
proportional path at full current ``2 I_fs R K_VCO``. The -3 dB bandwidth, the crossover
(``crossover_hz``) and the phase margin (``phase_margin_deg``) are found on the
third-order loop with C2, and ``lock_in_hz`` gives the lock-in range.
``code_figures`` takes the measured figures and returns, for each gain code asked for,
``lock_in_mhz_codeN``, ``crossover_mhz_codeN`` and ``phase_margin_deg_codeN``, and
``closing_error_over_half_lock_in`` for the highest code asked for. It refuses a missing
or garbled figure.

``rxlane.blocks.vi_gains`` measures what ``code_figures`` needs from the V/I and the
filter in a short run of the V/I bench's circuit under KLU (about 20 CPU s): Gm at each
code at an input common mode of 0.6 V, the full scale (a pump into the held filter), and
R, C1 and C2 of one half from the filter's admittance at 1 MHz and 100 MHz, with the V/I
enabled at zero input and a differential AC current into the filter
(``rxlane.loop.filter_elements``). C2 therefore includes the V/I's outputs and the
wiring, but not the ring's control gates.

The detector gains are those of the detector bench as released (slope 2 ps either side
of the lock point): 0.731 and 0.480 V/UI at tt, 0.568 and 0.354 at slow, 0.835 and 0.542
at fast, 0.745 and 0.439 at cold, at densities 0.5 and 0.25. The ring gains are those of
the clock notes (ring bench): 0.49 GHz/V at tt, 0.30 at slow, 0.72 at fast and 0.48 at
cold. Neither was measured again with this V/I.

Loop figures at each gain code from run vg-3 (bandwidth and lock-in at density 0.5,
damping at 0.25). At the lane's bands (70, 117, 13 and 96 at tt, slow, fast and cold) the
sequencer sets code 1 at tt, 2 at slow, 0 at fast and 2 at cold, and the lane bench sets
code 2 at tt, slow and cold and code 1 at fast. Both close at code 3:

======  ====  ========  =========  ============  =========  =========  ======  =========  ===========
corner  code  Gm        bw, 0.5    damping 0.25  lock-in    crossover  margin  in window  use
======  ====  ========  =========  ============  =========  =========  ======  =========  ===========
tt      0     11.2 uS   17.9 MHz   0.62          12.0 MHz   12.1 MHz   59.2°   yes
tt      1     14.2 uS   22.1 MHz   0.70          15.1 MHz   14.8 MHz   61.3°   yes        sequencer
tt      2     25.7 uS   39.1 MHz   0.94          27.3 MHz   25.2 MHz   62.4°   yes        lane bench
tt      3     128.5 uS  145.9 MHz  2.09          122.5 MHz  89.9 MHz   40.9°   no         acquisition
slow    0     10.0 uS   9.3 MHz    0.44          5.4 MHz    6.2 MHz    50.3°   no
slow    1     12.5 uS   10.9 MHz   0.49          6.7 MHz    7.4 MHz    53.9°   no
slow    2     22.0 uS   17.5 MHz   0.65          11.9 MHz   11.8 MHz   61.1°   yes        both
slow    3     99.7 uS   72.9 MHz   1.39          53.9 MHz   44.3 MHz   54.5°   no         acquisition
fast    0     13.0 uS   30.3 MHz   0.73          20.9 MHz   20.2 MHz   61.6°   yes        sequencer
fast    1     16.4 uS   38.1 MHz   0.83          26.5 MHz   24.9 MHz   62.2°   yes        lane bench
fast    2     30.0 uS   68.7 MHz   1.12          48.4 MHz   42.5 MHz   59.2°   no
fast    3     168.7 uS  234.8 MHz  2.65          198.0 MHz  146.8 MHz  32.6°   no         acquisition
cold    0     10.6 uS   17.7 MHz   0.65          12.2 MHz   12.2 MHz   62.8°   yes
cold    1     13.3 uS   21.6 MHz   0.72          15.2 MHz   14.9 MHz   64.5°   yes
cold    2     23.3 uS   37.9 MHz   0.96          26.7 MHz   24.9 MHz   64.7°   yes        both
cold    3     108.9 uS  140.0 MHz  2.07          83.7 MHz   86.1 MHz   43.4°   no         acquisition
======  ====  ========  =========  ============  =========  =========  ======  =========  ===========

The operating codes of both lie inside the window at every corner. Code 3 lies outside
it at every corner, which the window allows during acquisition only.

Results
-------

Every figure in this section comes from run vi-3: ``benches/vi_stage.sp`` on the
schematic at each corner (``python3 -m rxlane.sim benches/vi_stage.sp --corner C``),
unless another run is named. The outputs are held at a differential voltage by a
floating source, so the common mode is left to the V/I. The offset is the input at which
the output current is zero, which is the detector output that the closed loop settles
to. The bench runs on ngspice's SPARSE solver, because under KLU two of its operating
points (a gain sweep at slow, a pump state at fast) did not converge in run vi-1.

V/I transconductance at an input common mode of 0.6 V:

======  =======  =======  =======  ========  =================================
corner  code 0   code 1   code 2   code 3    code 0 at input 0.5 / 0.7 / 0.8 V
======  =======  =======  =======  ========  =================================
tt      11.2 uS  14.2 uS  25.7 uS  128.5 uS  15.6 / 10.6 / 10.2 uS
slow    10.0 uS  12.5 uS  22.0 uS  99.7 uS   14.8 / 9.0 / 8.6 uS
fast    13.0 uS  16.4 uS  30.0 uS  168.7 uS  16.0 / 12.4 / 12.0 uS
cold    10.6 uS  13.3 uS  23.3 uS  108.9 uS  23.4 / 9.4 / 9.1 uS
======  =======  =======  =======  ========  =================================

Against run vi-2, the same bench on the previous schematic (10.1, 13.1, 17.1 and 40.0 uS
at tt), codes 0 and 1 rose by 7 to 21 %, code 2 by 49 to 55 % (its shorter degeneration)
and code 3 by 211 to 247 %. At an input common mode of 0.5 V code 0 rises further, to
15.6 uS at tt and 23.4 uS at cold (11.5 and 11.1 uS in run vi-2).

Full scale, and R and C1 from a 20 ns pump into the real filter (the step across R and
the slope of the C1 plates):

======  ==========  ==============  =======  ========  =======
corner  full scale  pumps over      R, pump  C1, pump  R C1
======  ==========  ==============  =======  ========  =======
tt      13.40 uA    13.39 to 13.40  8.69 k   3.57 pF   31.0 ns
slow    11.94 uA    11.91 to 11.95  9.59 k   3.98 pF   38.2 ns
fast    16.33 uA    16.32 to 16.33  7.74 k   3.22 pF   24.9 ns
cold    8.65 uA     8.65 to 8.66    9.62 k   3.87 pF   37.3 ns
======  ==========  ==============  =======  ========  =======

The full scale does not depend on the gain code. It lies 2.2 to 5.1 % below run vi-2
(13.74, 12.26, 16.69 and 9.12 uA at tt, slow, fast and cold). During the pump part of the
current charges C2 along the ramp, so the pump reads R about 7 % low and C1 with C2 in
it. The loop figures take R, C1 and C2 from the filter's admittance instead (run vg-3,
``rxlane.blocks.vi_gains``):

======  =======  =======  ========  =======
corner  R        C1       C2        R C1
======  =======  =======  ========  =======
tt      9.33 k   3.33 pF  0.207 pF  31.1 ns
slow    9.97 k   3.67 pF  0.219 pF  36.5 ns
fast    8.42 k   3.00 pF  0.195 pF  25.3 ns
cold    10.08 k  3.66 pF  0.184 pF  36.9 ns
======  =======  =======  ========  =======

Offset (input referred) and common mode across the filter's range:

======  ===============  ===============  ===============  ===============  =======  ================  ================
corner  code 0, ±150 mV  code 0, ±300 mV  code 3, ±150 mV  code 3, ±300 mV  cm at 0  cm, ±150 mV       cm, ±300 mV
======  ===============  ===============  ===============  ===============  =======  ================  ================
tt      0.33 mV          0.77 mV          0.03 mV          0.07 mV          0.590 V  0.590 to 0.590 V  0.590 to 0.594 V
slow    0.64 mV          2.06 mV          0.06 mV          0.20 mV          0.560 V  0.560 to 0.561 V  0.560 to 0.570 V
fast    0.30 mV          0.67 mV          0.02 mV          0.05 mV          0.623 V  0.623 to 0.623 V  0.623 to 0.626 V
cold    0.24 mV          0.52 mV          0.02 mV          0.05 mV          0.558 V  0.557 to 0.558 V  0.557 to 0.558 V
======  ===============  ===============  ===============  ===============  =======  ================  ================

The common mode in this table comes from operating points, so it does not show the fall
at cold while the V/I is enabled.

The residual of a frequency pull (0.4 %) needs at most 133 mV across the filter at the
lowest ring gain (slow), so ±150 mV is the range used in lock. The offset there stays
under 1 mV at every corner, with 0.64 mV at slow the largest. Codes 0 and 3 were
swept, and the offset of codes 1 and 2, whose Gm lies between theirs, lies between theirs
too.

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
tt      143 mV  9.9 mV        0.36 ns      +0.3 mV   36.0 mV   -2.6 mV
slow    114 mV  8.8 mV        0.50 ns      -0.8 mV   26.0 mV   -2.1 mV
fast    194 mV  10.3 mV       0.38 ns      +1.1 mV   55.4 mV   -4.2 mV
cold    86 mV   11.9 mV       0.53 ns      -2.8 mV   11.4 mV   -0.8 mV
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
tt      143.3 / 147.6 mV    97.1 %  147.6 / 150.1 mV      98.3 %
slow    113.8 / 118.7 mV    95.8 %  118.1 / 121.2 mV      97.5 %
fast    193.8 / 199.0 mV    97.4 %  200.8 / 203.2 mV      98.8 %
cold    86.0 / 88.4 mV      97.2 %  87.4 / 89.0 mV        98.1 %
======  ==================  ======  ====================  ======

A pump from hold delivers at least 95.8 % of the charge of one started with the V/I
enabled.

Hold and supply:

======  ====================  ============================  ================
corner  hold, cm (p / n)      hold, diff at -300 / +300 mV  supply on / hold
======  ====================  ============================  ================
tt      -3.5991 / -3.6004 nA  0.0017 / 0.0017 nA            214 / 213 uA
slow    0.0811 / 0.0811 nA    0.0212 / 0.0212 nA            186 / 187 uA
fast    -0.0002 / -0.0002 nA  0.0044 / 0.0044 nA            257 / 257 uA
cold    -0.0001 / -0.0001 nA  0.0004 / 0.0004 nA            163 / 163 uA
======  ====================  ============================  ================

The hold columns are the currents into the V/I's outputs with enable and both pumps
low, each output held at its voltage. The filter is left out of these points, because
its C1 plates reach DC only through R and their solver error across R reads as
nanoamperes. The common-mode column is the current into each node at zero differential
voltage (positive charges the node), the differential column half the difference of the
two nodes' currents at -300 and +300 mV (positive draws the filter voltage towards
zero). At tt the common-mode point reads -3.6 nA against 0.002 nA at ±300 mV. Both held
outputs sit exactly at vdd/2 there and the solution is ill-conditioned at that point, so
the common-mode figure at tt is not established by this run. Every branch and both
amplifier groups run in hold, so the supply current does not change with ``enable``.

Hold time. At the hot corner (slow, 105 °C) the V/I's leakage charges both filter nodes
by 0.0204 mV/us (0.0811 nA into 3.98 pF, ``rxlane.loop.hold_drift``) and, at ±300 mV,
draws the differential voltage towards zero by 0.0107 mV/us. The differential voltage
therefore stays within 10 mV (3 MHz of ring frequency at 0.30 GHz/V) for at least 938 us
after the loop lets go, and the common mode moves 10 mV in 490 us. These are nominal
figures of the V/I alone. The filter's own leakage and mismatch between the two sides
were not simulated, and mismatch adds a differential leakage of the order of the
common-mode one.

Slip runs
---------

``make slip CORNER=C`` (``rxlane.slip``, outside CI) runs ``lane_core`` with the loop
open as the lane bench's loop-open runs build it (``rxlane.lanerun.core_deck``), at the
band found for 10 GHz, the filter at mid-scale, code 3, trims at mid-scale and h1 at zero.
A first run of 4 ns after a plain warm-up, with the data at the bit rate (``open_warm``),
gives the settled rise of every npn13G2 and the detector path's held nets, as in the lane
bench. A second run of 4 ns starts from those holds with the data at the bit rate
(``open_held``) and gives the ring's frequency over its last 2 ns. The ring from the held
start runs about 38 MHz slower than at the end of the plain warm-up (run slip-3), so the
data must not be offset from the first run's ring. Two runs then start from the same
holds, side by side, with the data 0.5 % slower and 0.5 % faster than the held ring.
Each lasts 40 ns after the transient operating point and is read from 3 to 40 ns. For
each data edge at the switch gates the delay to the next rising I crossing at the pair is taken, as
in ``pair_delay``, with the detector's output (``pdo_p - pdo_n``) averaged over 0.4 ns
centred on the edge. The S-curve's zero is the one where the output rises with the delay
(a late crossing speeds the ring): the first harmonic places it and a cubic through the
samples within 15 ps of it gives the zero and slope. A lag of the detector path moves the
zero by the slip rate times the lag, in opposite directions in the two runs, while a
pattern term moves both alike. The script fails when the lag exceeds 0.5 ns.
``python3 -m rxlane.slip --corner C --window A B`` reads the runs again over another
window.

Results at tt, schematic, band 70 (10.0008 GHz for the warmed ring), data bits of
100.494 ps and 99.494 ps. Run slip-2 is ``python3 -m rxlane.slip --corner tt --band 70``
on the V/I as released, run slip-1 is ``make slip CORNER=tt`` (the band search gave
band 70) on the V/I with the first 80 um / 0.25 um pair, whose input capacitance at
code 3 was 209 fF against 78 fF. Each column pair gives the slower run, then the faster.
The later windows were read again from the same waveforms:

======  ===========  =============  ==============  =============  ==============  =======  =============
run     window       slip (ps/ns)   zero            slope (mV/ps)  peak            lag      zero less lag
======  ===========  =============  ==============  =============  ==============  =======  =============
slip-2  10 to 40 ns  -6.35 / +3.62  51.9 / 60.3 ps  3.72 / 5.82    92.5 / 86.9 mV  0.84 ns  57.3 ps
slip-2  20 to 40 ns  -5.94 / +3.99  45.0 / 60.7 ps  6.87 / 5.53    92.5 / 86.9 mV  1.58 ns  54.4 ps
slip-2  25 to 40 ns  -5.79 / +4.13  42.3 / 60.2 ps  5.47 / 5.41    92.5 / 85.5 mV  1.81 ns  52.8 ps
slip-1  10 to 40 ns  -6.35 / +3.62  48.2 / 61.7 ps  4.39 / 5.89    89.6 / 87.7 mV  1.35 ns  56.8 ps
slip-1  25 to 40 ns  -5.79 / +4.14  40.6 / 61.2 ps  4.61 / 5.37    86.4 / 87.7 mV  2.08 ns  52.6 ps
======  ===========  =============  ==============  =============  ==============  =======  =============

The ring ran 19 MHz above its warmed block run from 10 to 20 ns and 7 MHz above it from
30 to 40 ns, so the two slips are unequal. In every window the faster run's zero lies
later than the slower run's, which reads as a lag of 0.84 to 2.08 ns, beyond 0.5 ns. The
figure depends on the window by a factor of two, because the slower run's zero moves
from 52 ps to 42 ps as the window starts later, while the detector's output common mode
falls from 0.75 V to 0.59 V over the run, as in the lane. The runs therefore show that
the detector path is not settled over these 30 ns and lags by about a nanosecond or
more, but do not give its lag to better than a factor of two. The zero less the lag lies at 52.8 to 57.3 ps, 14 to
19 ps later than the detector bench's lock point at tt (38.7 ps), and the S-curve peaks
at 86 to 93 mV, against the 116 mV of a sine of slope Kpd.

Run slip-4 is ``make slip CORNER=tt`` on the thermal start (schematic, band 70, the
V/I's 4 um by 0.35 um mirrors and the detector's 11 um output capacitors). The held ring
ran at 10.0038 GHz against 10.0419 GHz at the end of ``open_warm``, and the data bits were
100.464 ps and 99.464 ps. The later windows were read again from the same waveforms:

=======  ============  ==============  ===============  ==============  =================  ========  =============
run      window        slip (ps/ns)    zero             slope (mV/ps)   peak               lag       zero less lag
=======  ============  ==============  ===============  ==============  =================  ========  =============
slip-4   3 to 40 ns    -5.05 / +4.94   39.6 / 45.3 ps   4.95 / 5.08     103.4 / 115.2 mV   0.57 ns   42.5 ps
slip-4   10 to 40 ns   -5.03 / +4.93   39.4 / 43.8 ps   4.90 / 4.10     103.4 / 115.2 mV   0.43 ns   41.6 ps
slip-4   20 to 40 ns   -5.01 / +4.92   37.7 / 44.0 ps   5.34 / 3.84     103.4 / 101.8 mV   0.64 ns   40.8 ps
slip-4   25 to 40 ns   -4.98 / +4.98   37.5 / 43.7 ps   5.28 / 3.55     103.4 / 94.5 mV    0.61 ns   40.6 ps
=======  ============  ==============  ===============  ==============  =================  ========  =============

With the slips now equal within 3 %, the lag reads 0.43 to 0.64 ns depending on the
window, at the 0.5 ns limit and well below the 0.84 to 2.08 ns of runs slip-1 and slip-2.
The zero less the lag lies at 40.6 to 42.5 ps, 2 to 4 ps later than the detector bench's
lock point at tt (38.7 ps), and the S-curve peaks at 94.5 to 115.2 mV, against the 116 mV
of a sine of slope Kpd. Each slip run took about 20 CPU minutes with the two side by side.

Crossings
---------

``benches/vi_stage.sp`` ran once at each crossing of ``benches/crossings.toml`` by ``make
crossings`` (run xc-1, schematic), and again at the four corners on the present cell
(run vi-4). With slow devices, fast passives and -20 °C the bench stopped with no offset
crossing inside its ±30 mV window. The common-mode loop has no gain there and at the
locked cold corner. The three fixed slices of each sink draw all that the sources
deliver, because the tail slices run in triode at cold, so the common-mode devices are
cut off and the outputs fall to 0.28 V and 0.31 V against ``vref`` near 0.56 V (run
op-1). On that state code 0 reads 20.9 mV of offset at ±150 mV at cold. Code 0 also
exceeds 1 mV at tt, slow and fast (1.53, 2.27 and 1.36 mV in run vi-4) and at fast
devices with 105 °C and the low supplies (4.41 mV), against the 0.24 to 0.64 mV of run
vi-3 above, which predates the shorter mirrors.

Sinks of two fixed slices and three common-mode devices held the outputs within 3 mV of
``vref`` at every corner and crossing in block runs (runs op-1, cm-1 and vi-5), with Gm
at tt, slow and fast unchanged. In the whole lane, together with a resized clock
converter of the CMOS bank, the fast lane then did not settle (run CI-17), so both were
taken back and the cause was not separated. The item stands in ``signoff/pending``.

Open items
----------

- At slow the V/I's current at the detector's sine peak gives a lock-in of 44.7 MHz
  (run pk-1), short of 50 MHz, and the S-curve of run slip-2 peaked at 87 to 93 mV at tt
  against Kpd / (2 pi) = 116 mV. A pair cannot give more than about 0.8 of its full
  scale at 90 mV, so the full scale at code 3 must rise, with the frequency pull on a
  pump current of its own.
- The phase margin at code 3 counts the filter only. With the detector's 1 ns output
  node it falls to -10° at fast and 11° at tt. The detector's output pole must lie at
  least 5 times above code 3's crossover at fast (734 MHz).
- The level shifter's bias pole (39 to 59 MHz, run ls-1) lies inside the acquisition
  loop. A bias resistor of about 0.8 kohm puts it at 10 times the crossover at fast
  (1.47 GHz) and shifts the 10 GHz clock by about 8°, or the bias must be shown not to
  act.
- The detector path lags the phase by more than 0.5 ns (runs slip-1 and slip-2).
- Raising ``enable`` pulls the differential voltage towards zero by 13 to 29 % for about
  2 ns, because the branch nodes wait at the dump voltage, not at their outputs'. A dump
  node for each side that follows its output would remove it.
- The hold leakage at exactly zero volts across the outputs is ill-conditioned in this
  bench (-3.6 nA at tt against 0.002 nA at ±300 mV). A bench point that avoids it is
  still needed.
- Code 0's Gm rises to 15.6 to 23.4 uS at an input common mode of 0.5 V. Codes 1 to 3
  were not swept against the input common mode, which falls towards 0.6 V over the
  lane's first 30 ns.
- The lane runs the V/I under KLU from a transient operating point. This bench found no
  DC operating point for two of its states under KLU (run vi-1), and ``vi_gains`` runs
  under KLU at every corner.

Not run
-------

Mismatch, supply crossings, noise of the V/I into the ring, a closed loop with the real
detector and ring, the lane with the loop closing at code 3 and stepping down, the step
of ``enable`` falling into hold, and the V/I's common-mode loop with the ring's control
gates as its load were not run. K_VCO was taken from the clock notes, not measured with
this filter, and the ring's sensitivity to the filter's common mode was not measured
here. The slip runs were made at tt only.
