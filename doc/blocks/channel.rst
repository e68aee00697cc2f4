Bench channel, transmitter and measurements
===========================================

Channel
-------

The bench channel (``spice/channel.sp``, subcircuit ``channel in_p in_n out_p out_n gnd``)
is a coupled RLGC ladder of 12 sections followed by a lossless delay line on each side.
The ladder carries the loss and the delay lines carry the delay, so each ladder section
can stay short (about 6 ps) and its lumped cut-off lies far above the band of interest.
Each delay line is 1 ns of 50 ohm to ground, built as 400 LC sections of 2.5 ps, because
ngspice keeps a T line's history empty through a transient operating point and the
receiver would then start unbiased.

Each section holds, per line:

=====================  ======================================================================
part                   values
=====================  ======================================================================
DC resistance          0.29 ohm
external inductance    360 pH, coupled to the other line with k = 0.1667
skin loss              four parallel R-L pairs in series: 1.61 ohm with 5.12 nH, 0.691 ohm with
                       367 pH, 4.97 ohm with 440 pH, 10.0 ohm with 148 pH (corners 0.05, 0.3,
                       1.8 and 10.8 GHz)
capacitance            100 fF to ground, 10 fF to the other line
dielectric loss        two series R-C branches to ground: 1053 ohm with 151 fF, 51.1 ohm with
                       124.5 fF (corners 1 and 25 GHz)
=====================  ======================================================================

The odd mode sees 300 pH and 120 fF per section (50 ohm at high frequency). The pair
values were fitted to a loss of 0.3 dB + 4.0 dB sqrt(f / GHz) + 1.0 dB f / GHz between
20 MHz and 15 GHz and then scaled to place the loss at 5 GHz near 14.2 dB. The ladder
holds no net named ``eq``. LTRA, TXL and CPL are not used, because LTRA stalls and TXL and
CPL give no valid AC result in ngspice.

Short channel case
------------------

``tests/cases/channel_short.sp`` holds ``channel_short``, the first 6 of the bench
channel's 12 ladder sections with 0.5 ns of lossless delay, built from the bench channel's
own subcircuits. It stands for a short twinax link that the fixed CTLE over-equalises.
``make lane CHANNEL=short`` runs the lane bench on it (``LANE_CHANNEL=short``), and
``python3 -m rxlane.channel --channel short`` prints its insertion loss between 50 ohm
ports.

=========  =============  =============
frequency  bench channel  short channel
=========  =============  =============
1 GHz      5.07 dB        2.57 dB
2.5 GHz    9.30 dB        4.62 dB
5 GHz      14.21 dB       7.11 dB
10 GHz     24.09 dB       12.14 dB
=========  =============  =============

The figures are from runs chan-bench-2 and chan-short-2 (``python3 -m rxlane.channel``).
The short channel's pulse check against an FFT of its S21 was not run.

Bench transmitter
-----------------

``spice/transmitter.sp`` holds the transmitter (``transmitter drive_p drive_n tx_p tx_n gnd``),
which is 50 ohm per side from the source nodes and 200 fF of pad per side at its output.
The sources are written by ``rxlane.prbs.pwl`` or ``pwl_pair``. Each side swings 0.8 Vpp
open circuit around its common mode, which is 1.6 Vppd open circuit and 800 mVppd into a
matched 100 ohm differential load. Edge times are 10-90 % times. A 25 ps edge is drawn as a linear ramp of
31.25 ps centred on the bit boundary. Before the first bit the source holds the mid level.

The lane bench couples the line DC to the pads. The transmitter's common mode sits at the
termination's centre-tap voltage (0.8 vcc), so no DC current flows through the
termination. A run that continues a pattern holds the level of the last bit sent
before its first edge.

Measurement library
-------------------

=====================  ========================================================================
module                 function
=====================  ========================================================================
``rxlane.channel``     Sdd21 and Sdd11 from node voltages of a balanced 50 ohm run, AC and pulse
                       decks, pulse response from Sdd21 by inverse FFT, pulse comparison
``rxlane.prbs``        PRBS7 (x^7 + x^6 + 1) from a seed of 1 to 127, PWL text for the sources
``rxlane.compare``     alignment of received bits to the sent stream and error count over at
                       least 127 bits, polarity fixed
``rxlane.bus``         32-bit bus words to a serial stream by a bit order given as a permutation
``rxlane.eye``         vertical eye against the two latches' thresholds, in mVppd
``rxlane.energy``      energy per bit from supply voltages and currents, in pJ/bit
``rxlane.plots``       PNG of the insertion loss (``python3 -m rxlane.plots channel OUT.png``)
``rxlane.waveform``    checks shared by the functions above, repeated time points dropped
=====================  ========================================================================

The eye height is taken at the given sampling instants. A sample whose previous sent bit
is 1 is judged against the threshold of latch A, otherwise against that of latch B, and
its margin is v minus that threshold. Either threshold may have either sign. The eye height is the smallest margin of the ones less the largest margin of
the zeros, so a closed eye reads negative. The energy function takes the current that a
supply delivers, which is ``-i(vsource)`` in ngspice. A negative total is refused.

The ``channel`` bench (``benches/channel.py``) runs the AC sweep from 0 to 20 GHz in
10 MHz steps and the pulse check, and prints ``insertion_loss_db`` (positive dB at 5 GHz)
with the other figures below. It exits non-zero when a simulation fails. No corner bears
on it, since the channel contains no device of the PDK.

Results
-------

All figures come from ngspice runs of the channel netlist between 50 ohm ports, which is
the same at every corner.

============================  ==========  ============================================
figure                        value       run
============================  ==========  ============================================
insertion loss at 5 GHz       14.21 dB    ``benches/channel.py``, corner-independent
insertion loss at 1 GHz       5.07 dB     ``benches/channel.py``
insertion loss at 2.5 GHz     9.30 dB     ``benches/channel.py``
insertion loss at 10 GHz      24.09 dB    ``benches/channel.py``
DC loss                       0.30 dB     ``benches/channel.py``
return loss, worst to 5 GHz   14.4 dB     ``benches/channel.py``, worst at 220 MHz
group delay                   1.11 ns     at 5 GHz (1.19 ns at 100 MHz)
pulse peak error              0.0005 %    transient against inverse FFT of Sdd21
pulse peak time error         0.002 ps    transient against inverse FFT of Sdd21
pulse RMS error               0.0004 %    of the peak, 8 ns window
============================  ==========  ============================================

The pulse check sends one 100 ps bit with 25 ps edges. For an 800 mVppd launch the
differential cursors at matched 50 ohm loads, one UI apart from the peak, are:

=======  ======  ======  ======  ======  ======  ======
cursor   h-1     h0      h1      h2      h3      h4
=======  ======  ======  ======  ======  ======  ======
mV       14.1    155.2   68.2    35.4    20.9    13.1
=======  ======  ======  ======  ======  ======  ======

A 60 ns PRBS7 run of the transmitter, channel, 100 nF coupling capacitors and a plain 50 ohm
termination with 200 fF pads gave an eye of 127 mVppd at the pads with h1 = 64 mV applied
and 2.6 mVppd without it. That run took 12.9 s of CPU, against 0.7 s with the channel
replaced by resistors, so the ladder adds about 0.2 s per ns of simulated time.

Not run
-------

The channel bench has not been run under ``signoff run`` or ``signoff sim``, and its
``[[bench]]`` entry needs ``no_corners`` because the channel contains no device of the PDK.
No whole-lane run was made with this channel. No insertion loss plot was drawn, because
matplotlib is not installed on this machine.
