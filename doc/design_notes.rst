Design notes
============

Each failure met while the lane was designed is kept here as one short note with its
cause, its fix and the run that showed it, block by block. Figures of the lane as it
stands are given once, in the README's results, and items still open stand in
``signoff/pending``. Every run named here is a schematic run.

Lane operating point and start
------------------------------

- The whole lane's DC operating point did not converge, and gmin and source stepping left
  NaN on every node, because dozens of half-clocked CML latches, the decision loop and the
  dividers sit at the ring's balanced point. The lane takes ngspice's transient operating
  point from zero with both stepping methods skipped.
- Taken apart by blocks (runs dcop-2), the DC operating point failed in the DFE and the
  CML 1:8. This was not pursued, because the DC paths of R22 come first.
- A bench line AC coupled through 100 nF started empty and held the receiver's common
  mode near 0.2 V for microseconds. The line is DC coupled, with the transmitter's common
  mode at the termination's centre tap (0.8 vcc).
- ``vbn`` (3300 um2 of tail gates, about 30 pF) took some 40 ns to charge from the 50 uA
  reference diode, which stalled every tail and left the dividers balanced. ``bias`` now
  mirrors iref by ten and then by four into a diode of twenty units (2 mA), so ``vbn``
  settles within 10 ns. The bias cell draws 2.5 mA from vdd, 1 mA above its budget line.
- ``.ic`` values were lost on MOS gates, whose PSP charges start empty, and on cap_cmim,
  whose 55 mohm series resistor hides an inner node. The bench sets the inner plate of
  every MIM capacitor with its net.
- With vdd ramped from zero, the loop filter's preset gate conducted while its pmos gate
  was still low and emptied the filter. vdd is present from the start of every run.
- ngspice's ``rshunt`` option, added for the lane's operating point, stopped the operating
  point of small decks such as the ring's, and was removed.
- A noiseless ring stayed at its balanced point, and a 100 uA start pulse latched it into
  a 5 ns relaxation in some runs. A 10 uA pulse of 50 ps replaced it, and the ring is now
  started by ``.ic`` on its loads (Thermal start).
- The switched plates of the band bank and the delay line floated while their switch was
  open, near 1.9 V after a start from zero (1.9 V across an open lv switch, the ring 3 %
  fast) and near 0 V after a DC start. An rhigh keeper of about 24 kohm (0.4 fF) holds
  every plate. An rppd keeper of 21 kohm, tried first, put 1.8 fF on each plate and raised
  the delay line's largest step from 1.9 to 3.8 ps at tt.

Thermal start
-------------

The ring must be within 2 MHz of its settled frequency when the loop closes. The notes
below record six attempts at it (the longer transient operating point, the warm starts of
run warm-1, the fitted drift constant, the cut thermal capacitance, the held thermal nets
and the held ``vbn_core``) and the failures met on the way.

- In the first ring-and-detector run the ring ran 2.3 % fast (97.9 ps against 100.3 ps),
  because a 12 ns transient operating point left the npn13G2s cold. The transient
  operating point was lengthened to 30 ns and then 20 ns, which cost too much CPU time
  (Simulation time) and was replaced by the held start below.
- ngspice ignores ``.ic`` on the npn13G2 thermal nodes, with or without ``uic``, so an end
  state carried from one run to the next restarted every device cold. No run takes over
  another's state.
- The ring warms to another state once it swings, a step of about 60 MHz that decays over
  a few nanoseconds, and starting its swing inside the transient operating point gave the
  same drift.
- After a 10 ns warm-up the ring went on slowing, by about 25 MHz over the lane (lane-3)
  and from 10.003 to 9.970 GHz by 32 ns in CI-5, where the loop slipped a cycle. VBIC
  raises any thermal capacitance below 1 pF to 1 pF, so the ring's pair has a time
  constant near 12 ns and stood at 4.85 K at the handover against 10.48 K settled (run
  warm-1). No warm start worked there, neither ``.ic`` nor ``.nodeset`` on the thermal
  nodes, stepped transient operating points, a supply ramp, nor a negative capacitance on
  each thermal node.
- The filter start then took the drift of a warmed block run of the ring, scaled by a
  constant of 1.3 fitted at tt (run warm-2). A fitted constant cannot hold at every
  corner, and it was removed with the held start.
- Thermal capacitances cut twentyfold by ``altermod`` through the transient operating
  point and restored at 0.05 ns left 3 MHz of drift (run th-1), but restored at 3 ns the
  ring fell 20 MHz below settled (run th-2), likely because the node keeps its charge when
  its capacitance changes. It was not used.
- Every npn13G2 thermal net is now held at its settled rise by a bench source switched off
  at t = 0, which kept the ring within about 2 MHz of settled in a block run (runs th-4,
  th-5). Most of the 25 MHz that remained in the lane came from the bench channel, below.
- The bench channel's 1 ns delay was a pair of lossless t lines, whose history ngspice
  keeps empty through a transient operating point, so the front end came up only after
  t = 0 (run fe-1). Holding the lines' ends sent a wave to 3.45 V (run fe-2). A ladder of
  100 LC sections delayed 10 GHz 1.7 % more than DC, turned h1 negative and stopped the
  lane bench (run th-lane-2). The delay is now 400 LC sections of 2.5 ps, with the channel
  and pulse figures unchanged (runs chan-2, pulse-2).
- A ring started by ``.ic`` on its first pair alone latched its other stage and ran about
  6 MHz slow (runs ic-1, ic-2). All four loads are set at the bench's balanced level with
  the first pair 1 mV apart (run ic-3).
- A thermal start read from a 4 ns run missed the CTLE's input devices, which the data
  reach inside that window and which went on warming (run th-lane-2). The start is read
  from the late window of the held loop-open run.
- The pd_converter's outputs, held at the mean of a 4 ns run, went on falling with their
  20 ns bias (run th-lane-1). They are held at the trip point, where they sit under data
  (run th-lane-2).
- With everything above, the ring still came to the closing about 11 MHz below the level
  it reached later (run th-lane-3). It follows ``vbn_core``, which the warm-up leaves
  about 1 mV off its level under data (about 15 MHz a millivolt, runs diag-1, diag-3).
  ``vbn_core`` is held through the warm-up at its level from the loop-open runs (run
  vbn-1). Why the warm-up leaves it there was not found, and ``ring_start`` stays open.
- Holding the detector's outputs at their common mode under data did not change the ring,
  and the common mode climbed back before the first data arrived (run pdo-1), because the
  data reach the detector about 1.7 ns after t = 0. This is open as ``detector_settled``.

Lane placement and closing
--------------------------

- The first 30 ns ring-and-detector run from mid-scale never locked at tt. The lane's ring
  ran 0.35 % slower than in the band search's clock run, whose loads differ, and the loop
  slipped cycles rather than build the 45 mV it needed. The bench runs lane_core with the
  loop open first and starts the filter where that run puts the ring on 10 GHz.
- With the loop closing on a warm ring (lane-2), the ring's phase at the closing came from
  its start, which depends on the filter voltage and not on the data, and the loop did not
  reach its lock point in 35 ns. Gain code 0 did not lock in 70 ns, while code 3 locked at
  the detector bench's lock point. The loop now closes at code 3, steps down, and meets
  data placed at the lock point from the loop-open run.
- In lane-3 the data placed from a loop-open run of lane_core met the whole lane's ring
  28 ps early, because the CMOS bank's loads moved the ring by about 0.01 % over the
  warm-up. The loop started near the detector's unstable zero and slipped. The placement
  now reads the loop-open run's gate-to-pair delays after the closing (below).
- Runs e1 to e9 changed the gain code, the closing time and the filter start of one
  whole-lane deck. From the old filter voltage the ring beat against the data with the
  detector's mean output near zero, so the integral never moved the ring towards the bit
  rate. The filter now starts where the warm ring meets the bit rate.
- In lane-4 and pre-1 the detector's output followed something other than the phase early
  in the run (a late crossing reported while the crossing moved earlier), and the loop
  sped a ring that was already fast. R47 traced this to the detector path, which had not
  settled at the closing, and the lane holds that path's slow nets through the warm-up
  (Thermal start).
- Run tr-3 sent its data from the transmitter's own start. The loop pulled in without a
  slip, but the filter's integral state was left about 40 mV off at the step-down, a phase
  offset that decays with R·C1 (31 ns), and nothing settled within 60 ns. The lane sends
  its data late enough to meet the lock point at the closing, and
  ``acquisition_any_phase`` stays open for the model (R48).
- The first placement read the gate-to-pair delay over the 2 ns before the closing and
  stopped the bench (run tr-4), because only 4 gate crossings fell there. The delay is a
  straight line through the loop-open run's delays after the closing, taken back to it.

Simulation time
---------------

Five attempts brought a lane corner from over two hours towards its 60 CPU minutes, listed
below with the failures that led to them. The figures of the present lane are in the
README's results, and ``lane_cpu`` stays open.

- In lane-2 the bench's own wall-clock limit of 5400 s stopped the whole lane, which says
  more about the machine's load than about the run. Runs are bounded by their simulated
  time and under signoff by the bench's own limit.
- lane_core cost 46 CPU s a nanosecond at a 1 ps largest step. A 2 ps step moved the
  ring's period by 0.06 % and a 5 ps step by 0.5 %, so the runs took 2 ps and measure the
  ring at the step they run at.
- The whole lane cost about three times lane_core a nanosecond, because of the CMOS bank,
  and a tt corner took well over two hours. KLU and a 3 ps step (R16) and a bank of 410
  MOSFETs against 1349 brought lane-3 to 3.11 CPU s a bit.
- The warm-up was cut to 10 ns to keep the corner near 60 CPU minutes (lane-3, 59.8 CPU
  minutes). Transient operating points in 5 or 10 ps steps, tried to make it cheaper,
  failed in the CML 1:8.
- The fast lane bench took 86.8 of its 90 minutes in CI-6. The lane ran 70 ns, and then
  60 ns with the step-down 20 ns after the closing.

Front end
---------

- The first zero-input pair, a single undegenerated Nx=2 pair on its own tail, had 19 mV
  of output offset and left a 16 mV residual (tt, sample 2). It became a copy of the
  degenerated signal pair.
- The copied pair still left 12 mV (tt, sample 5), because the kit's mismatch model
  applies one 10 % area factor to an instance of any size. Each side is four Nx=1 devices
  and both pairs share the tail devices, which brought the residual to 7.2 mV at most.
- Steering the tails at the nmos gates left the tail mismatch out of calibration. Steering
  moved to the cascode bases.
- npn13G2 switches that pulled the unused cascode base to ground stopped every transient
  at its first time point in saturation. A sg13_lv nmos across the lower divider resistor
  lowers the base, and no device saturates.
- The first pulse run took the open source voltage as the launch level and drove the CTLE
  into limiting. The source is 1.6 Vppd open, 800 mVppd into 100 ohm.

Every run prints the HBT model's message "The temperature limiting function received
NaN", and several print rppd warnings on ``vmax``. No figure was seen to change with them,
and neither was investigated further.

Testbench channel and measurements
----------------------------------

==========================================  ==================================================
problem and cause                           fix
==========================================  ==================================================
A free least-squares fit of the skin loss   The fit was limited to 15 GHz with four poles
up to 30 GHz put 1.2 kohm on a 128 GHz      between 0.05 and 10.8 GHz and two dielectric
pole and gave 155 dB of loss at 40 GHz.     poles at 1 and 25 GHz.
ngspice writes some time points twice at    Repeated time points are dropped, keeping the
breakpoints, so the waveform checks         last copy (``rxlane.waveform.checked``). Time
refused a real transient.                   that falls is still refused.
The inverse FFT of a delay-only Sdd21       The known-answer test uses a grid up to
truncated at 50 GHz rippled by 1 %          200 GHz. The real channel is more than 90 dB
(Gibbs), more than the test allowed.        down at 40 GHz, so its check is unaffected.
==========================================  ==================================================

DFE
---

- The operating point of any deck holding ``dfe_mux`` and another cell on the same
  ``vbn`` stopped at the first iteration with NaN on every node. The mux switched its tail
  gates with nmos pass devices from ``vbn``. A series resistor, a longer pass device and
  swapped terminals did not help, and a 1 ohm resistor in place of the pass device did.
  Each tail gate now has its own mirror (unit sink at ``vbn``, pmos mirror, diode) and
  the enable acts on the pmos side, so nothing switches ``vbn`` itself.
- The emitters of the mux forcing devices float while their tails are off and also
  stopped the operating point. A 100 kohm rppd keeper holds each one.
- The latch bench first read one latch for both searches, because the ``if $latch eq a``
  test of the control language never matched. The calibration inputs are now set by
  name (``vcal{$latch}``).
- The first latch run showed about +20 mV of threshold on A and -20 mV on B at h1 code 0
  with no mismatch. The fixed 63-unit sink of the h1 DAC sat at a higher drain voltage
  than the switched sinks and carried about 10 % more. It now has an always-on switch in
  series, so every sink sees the same drain voltage.
- That one series switch (1 um) carried all 63 units, so the fixed sink still sat in
  triode and set -7.0 mV of threshold at code 0 at tt (run th-lane-2) and -15.8 mV at
  cold, opposite in B (old cell in the threshold sweep, run h1old-cold). Every switch is
  now sized with its bit and the fixed sink's switch with its 63 units, so all tails sit
  at one drain voltage, and the threshold at code 0 is within 3 uV at every corner in
  either sign (run h1dac-3).
- The lane bench counted that threshold at code 0 twice. The latch trims are searched
  with the h1 DAC in the slice at code 0, so they already cancel it, and the bench then
  chose the h1 code from the cursor less the same threshold (code 5 at tt for a 4.8 mV
  cursor) and read the eye against code times step plus that threshold. A channel whose
  cursor came out below the threshold stopped the bench in the eye measure. The code and
  sign now come from the cursor and the step alone, and the eye is read against both
  latches' thresholds from a DC run at the final codes.
- With the fixed sinks at their full current the threshold sweep's operating point
  failed every method at slow (code 63) and cold (code 0), under KLU, with gshunt,
  larger gmin and more iterations too. 1 Gohm from every node to ground (rshunt) mended
  those two runs but broke slow at code 0 (run h1dac-1). Starting the DAC's cascode
  emitters at 0.74 V and its cascode bias at 1.55 V by ``.nodeset`` let all 32 sweeps of
  runs h1dac-2 and h1dac-3 converge. The cause inside the model's iteration was not found.
- rppd resistors tied to vcc raise a model warning (``V(i1,c) greater than vmax``) at
  every corner, because their body is at gnd. It is kept as a warning.

Latch bench
-----------

- The bench's operating point before each trial failed under KLU at tt, took half of each
  trial's CPU time, and gave NaN at the first iteration in 6 of 20 mismatch samples. The
  bench takes one operating point for each latch, with the clock low, and runs its
  trials in one transient that the control block stops twice a trial, so no run is voided
  by an operating point.
- Before that, the first trial's operating point failed every method at fast when it
  followed the bench's first one, and a larger iteration limit, gmin, rshunt, source
  stepping first, ``.nodeset``, a 10 ns transient operating point and a clock at its
  crossing each failed somewhere. The cause stays open.
- The first operating point at slow failed under KLU with a singular matrix at a clock
  buffer's thermal node. ``gshunt=1e-12`` lets both converge by dynamic gmin stepping.
- In one transient with a constant input each trial followed the history of the ones
  before (residuals of -24.1 and +16.1 mV at tt), through self-heating of the hold pair
  and the master's trace. Each trial has a second edge forced 100 mV beyond the level,
  opposite to the decision just made, so both hold pairs carry the same heat.
- An operating point with the clock at its crossing resolved the master (6.3 K on one hold
  device) and the threshold drifted 10 mV over 7 ns. The operating point is taken with the
  clock low.
- A static-clock operating point is far from the running slice (clock buffers at 28 K and
  0.2 K), and moved a threshold by 4 mV. The bench runs the 10 GHz clock with alternating
  bits for 0.36 ns before its trials, and clocks the trials with a 50 % duty pattern.
- At fast and cold the bisection still followed the forced edge of the trial before and
  converged on ±5.375 mV, so the master keeps more than 5 mV of its last decision for at
  least 200 ps. The cause is the slave's kick through the input pair's base-collector
  capacitance (R37). The bench tests the levels 1 mV either side of its result after a
  forced edge of the other sign and voids a run whose decision follows that edge, so every
  run is voided (``latch_offset``, ``latch_memory``). The two bisections with fixed
  history of R38 are not built.
- A 5 ps largest step stopped the run with "timestep too small" in a clock buffer follower
  after a stop. The bench keeps 2 ps, since 3 ps gained only 1.13 times.
- At 87 CPU s at fast and cold the bench was too slow for its mismatch runs in CI. The
  warm-up was cut from 0.66 to 0.36 ns and the bisection from seven steps to five (1 mV).

Detector and its bench
----------------------

- The first pd_converter, self-biased inverters behind coupling capacitors, drove the
  switch drivers too slowly (d_pd about 140 ps) and gave runts on single bits. An npn
  follower and switching pair now couple a 0.9 V swing onto the driver trip point.
- Bench sources that started at a rail charged the coupling capacitors and showed a false
  10 mV offset. The sources start at their mid level.
- The tail recovers slowly near cut-off, so the window was wide. A larger pair bias (50 to
  400 uA), a wider pair and stronger drivers took it from about 90 ps to 59 ps at density
  0.5, still above 50 ps. R53 gives the cause.
- A fixed first guess of the lock point found no stable zero at slow. The bench scans the
  clock delay at points spread over a period and starts from the stable zero of the first
  harmonic of the sampled output, because a scan on the V/I current put slow on a false
  zero.
- In batch mode ngspice ran further analyses after the control block. It ends with
  ``quit``.
- On the trapezoid-clock bench the V/I current settled for several nanoseconds after the
  operating point, and a slope read there was 4.5 times too small. Its windows started at
  4 ns.
- A ring started from its operating point took its phase from the first data edges, so
  two clock delays 4 ps apart gave the same delay (run pd-p8). The bench kicks the ring at
  10 ps with 300 uA for 30 ps and takes the slope against the measured delay.
- ``reset`` dropped the band code set by ``alter`` and the ``save`` list. The band code is
  a parameter of the band sources, and ``save`` follows each ``reset``.
- Data from a behavioural ``pwl(time...)`` source registered no breakpoints and stopped
  the converter's HBT with "timestep too small". The data are piecewise-linear sources
  whose times are expressions of the ring's period.
- ngspice's ``vector(N)`` holds 0 to N - 1, so the charge sums read 6e14 fC. Every
  accumulator is ``vector(N)*0``.
- At slow the band run's periods did not fit 2 ns (run pd-4) and a single correction
  clamped at code 127 (run pd-5). The bench makes two corrections over five periods each.
- With both densities in one run the data pulled the two runs' delays to 0.93 ps apart
  (run pdring-dev3). Density 0.25 starts another 5 ps further out on each side.
- The window at a tenth of the peak current never closes after a single bit on the present
  cell. Such windows are counted and left out, and the opening is taken from the current's
  lowest point before the peak. ``meas ... when`` with ``from`` missed crossings near the
  bound (run pdring-dev2), so the search starts 40 ps before the flip.
- The ring-driven bench cost 167 CPU s at fast (run pdring-dev5). Shorter windows and scan
  runs brought it to 98 to 128 CPU s.
- With a data-to-gate delay above one bit the path delay, taken from the first edge of a
  window, read a single bit's crossing about 50 ps short. It is taken from the first edge
  after at least 2.5 quiet bits, and an edge whose gates do not cross within half a bit
  fails the run.
- A 2 ns pd_converter coupling, to settle the detector path within the warm-up (R47), made
  the lane's h1 threshold sweep fail its operating point at fast in CI-8, while the 10 ns
  coupling passed (run h1-fast-1). The converter kept 10 ns, and the ring-driven bench
  first built with 2 ns (runs pd-7 to pd-12) was rebuilt on it (runs pdring-tt to
  pdring-cold).
- The lock errors of the mismatch samples spread wider with the V/I of run vi-2 than with
  that of vi-1 (CI-6 against CI-5). R32 traced it to the V/I's offset, which R42 bounds
  and which is not yet mended.
- On the ring-driven bench the mismatch samples of CI-11 spread wider than those of the
  trapezoid-clock bench in CI-10. The cause was not looked for.
- One cold sample of CI-11 was voided, because at one edge the pair's current was largest
  1.6 ps after the flip with no later rise above it, so the window-opening measure found
  no crossing. The measure is unchanged.

Detector drivers and window
---------------------------

Three attempts at the lock point are recorded: the driver trials, and two cells whose
window a cut ends (drain paths and source link). None was taken into the product. Both
cuts point at the same limit. The converter swings only about 0.3 to 1.0 V with 40 to
50 ps edges, so window logic needs two or three driver stages, and each stage shortens a
single bit by some 15 ps at cold. R53 gives the repair, a cut timed by a replica of the
ring's stage.

Driver trials (runs pd-p1 to pd-p4) and plate and reset trials (runs pd-p5 to pd-p7), on
the earlier ring-driven bench with the 2 ns coupling, at tt:

- A break-before-make driver of a cross-coupled nand pair behind input inverters put the
  switch gates about 185 ps behind the data edge and swallowed single bits (runs pd-p1,
  pd-p2). A single nor stage with the other phase as its second input reached the gates
  about 250 ps late with the same loss (run pd-p3).
- Single-stage drivers skewed towards the break gave 10.7 ps of non-overlap but moved the
  window later, and the lock error from +16.9 to +25.3 ps (runs pd-4, pd-p4).
- A plate ground raised to 0.1 to 0.3 V left too little swing on the tail, and Kpd fell
  below 0.04 V/UI (runs pd-p5 to pd-p7). A reset from a replica of the pair's threshold
  had a time constant near 160 ps and did not restore the tail within a bit.

Drain paths (runs named ``pdc-``, ring-driven bench at tt in run pdc-ring-tt):

- A window signal from an exclusive or of the converter's outputs never switched within a
  bit, because the converter's swing is small (runs pdc-e1 to pdc-e3). Every window edge
  is taken from the rail-to-rail switch-gate phases.
- And-or-invert gates driving drain cascodes ended the window about 125 ps late (+23.7 ps,
  run pdc-e9). Each output reaches its pair drain through two series nmos, gated by a
  phase and by the delayed inverse of that phase.
- With three inverters behind the converter the operating point failed in about half the
  sizings (runs pdc-e6, pdc-e7, pdc-e21c). A narrower input nmos puts both phases high at
  the operating point.
- One delay inverter ended the window too early (Kpd 0.05 V/UI) and three kept it open to
  the next edge. Two inverters read within the lock error at tt (run pdc-1), on a bench
  that still paired a single bit's crossing with both of its edges.
- Drivers skewed towards the break made the tail-dip measure fail (runs pdc-e19a,
  pdc-e19b), and the drivers still overlapped by 19 to 30 ps (run pdc-w1).
- At cold the inverters behind the converter lost single bits, each stage shortening a
  single bit by about 15 ps because no node settles within a bit (runs pdc-w2, pdc-c0 to
  pdc-c6). Lighter stages, a matched replica, one stage fewer or more and keepers all lost
  bits.
- The last trial cell, with a larger converter coupling and lighter stages, kept a single
  bit at 80 % of vdd at cold (run pdc-c10) and met the lock error on the ring-driven bench
  at tt (run pdc-ring-tt). At slow and cold the bench stopped in a stretch of single bits
  whose flip was too weak for a pulse (runs pdc-ring-slow, pdc-ring-cold).

Source link (runs named ``pds-``, trapezoid-clock bench, tt unless named):

- Two series switches between the tail and the pair's common source opened the window 25
  to 48 ps after the gate crossing (runs pds-1, pds-3), because the common source had to
  discharge first. A link driven one stage ahead of the switch gates joins the common
  source to the tail before the flip.
- The delay chains for the window's end ran slow from the closing phase's slow rise. The
  chain starts from the second driver stage.
- With the tail floating between windows it settled at 0.04 to 0.1 V and Kpd fell to
  0.22 V/UI (run pds-4). The tail is restored from a level of its own.
- Three-stage drivers that also drove the link, lift and restore gates lost single bits
  (run pds-18), so runs pds-6 to pds-19 read density 0.5 on displaced edges. The lift and
  restore are gated by the phases themselves.
- A 9 um / 6 um first driver stage gave at least 7.0 ps of non-overlap. Lowering the
  tail's rest level below 0.36 V moved the density 0.25 lock error from +14.9 to +4.2 ps
  (runs pds-6, pds-15).
- The last cell met the lock error at tt and fast (run pds-23) with a quarter of the
  previous Kpd, but lost single bits at slow (run pds-23s), found no lock point at cold,
  and left -0.3 to -2.1 fC after the window by run length at tt (runs pds-23w).

V/I stage and loop filter
-------------------------

- The first V/I's Gm fell as its gain code rose, because long pmos diodes pushed the input
  pair into triode. Wider, shorter mirrors fixed it before that V/I was replaced.
- With the outputs held across the filter the first cascoded V/I settled ±20 mV from zero
  input, because its cmfb-driven sinks sat in triode. The sinks were resized and their
  drain bias raised (±10 mV).
- The common-mode loop had almost no gain, because its vref devices had 40 mV of drain.
  The sinks are three quarters fixed vbn slices and one quarter trimmed.
- A fixed sink of long devices did not track the tail slices, and at cold the filter's
  common mode fell to 0.15 V. The fixed sink is three of the tail's own four vbn slices.
- The lv sinks gave only about 250 kohm, which left 1.2 mV of offset at ±150 mV. A
  regulated cascode on the nmos side took that side below 2 nA.
- When a pump turned off one mirror its idle output's current took over 10 ns to die. A
  pmos switch pulls the idle diode to vdd for the length of the pump.
- Pumps from hold lagged by up to 20 ns, because the cascode bias nodes were pulled to the
  rails. vcp stays biased in hold and its branch carries more current.
- In hold the low-threshold nmos cascodes leaked 3 nA per output at tt. A switch under the
  sinks opens in hold, and leakage fell to about 0.01 nA.
- A linear V/I whose Gm gives a 15 to 45 MHz loop reaches full scale only at about 0.5 V
  of detector output, so the detector alone pulls about as far as the loop bandwidth and
  2·I_fs·R·K_VCO is reached by the pumps only.
- In CI-5 raising ``enable`` pulled the filter's common mode from 609 to 485 mV for some
  20 ns, and the ring moved with it. In hold the V/I keeps every current running into a
  dump node near vdd/2 (run vi-2).
- The first dump node still moved the filter at ``enable``, because its gates opened
  before the output gates closed. Every output gate passes the same nor, and the dump is
  driven by ``park``, so it connects before the outputs open.
- After a preset the filter's common mode sits where the filter's own preset divider
  leaves it, below vdd/2, and took 18 ns to reach the V/I's regulated level. ``vref`` is a
  half-scale copy of that divider with the filter's own switch sizes, since a half-width
  copy sat 1.5 to 2 mV high. The divider itself stays open as ``loop_filter_preset``.
- The common-mode amplifier's gain of about 20 left the common mode 3 to 8 mV from
  ``vref``. nmos cascodes on a 0.65 vdd tap raised it.
- With 200 mV across the filter each output pair saturated at fast. Split tails with
  40 kohm between them keep the loop gain up to 150 mV on each output.
- In hold the amplifier ran on one pair at half current, and the common mode overshot at
  ``enable``. The dump pairs are copies of the output pairs.
- The offset table of run vi-1 headed ±150 mV gave the largest offset over ±100 mV. The
  sweep includes ±150 mV.
- Under KLU the bench found no operating point for the code 1 sweep at slow and for a pump
  state at fast. The bench runs on SPARSE.
- The hold leakage across the filter read 13 nA at zero volts, an error of the solver's
  tolerance across R. The hold points hold the V/I's outputs without the filter, and
  the hold figures of run vi-1 may carry the same error.
- Without the filter the point at exactly zero still read -6.5 nA at tt. The cause was not
  found, and the tt figure is marked as not established in the loop notes.

Loop acquisition
----------------

- Code 3's lock-in was 42.5 MHz at tt and 17.2 MHz at slow (run vg-1), against a ring 24
  to 35 MHz off at the closing. An 80 um / 0.25 um pair with a short code-3 degeneration,
  and then a 40 um / 0.13 um pair in weak inversion with a third of the input capacitance,
  raised it to 53.9 MHz at slow (run vg-3). These are the two attempts at
  ``acquisition_lock_in``.
- Code 3 had been slow's operating code. Code 2 was raised instead and became the lane
  bench's operating code from band 40 up, so code 3 serves acquisition only.
- The V/I bench read R and C1 from a pump's step and ramp, which part of the current spent
  on C2. The loop figures take R, C1 and C2 from the filter's admittance.
- At the detector's sine peak the V/I delivers 7.47 uA at slow, a lock-in of 44.7 MHz (run
  pk-1). Even an undegenerated pair gives at most 0.8 of the full scale there, so the full
  scale at code 3 must rise, which waits on the pull's own pump.
- The level shifter's bias pole lies inside the acquisition loop (run ls-1). It is open.
- The first slip runs gave a lag of 0.84 to 2.08 ns (runs slip-1, slip-2), of which the
  detector's output node took about 1 ns. The smaller V/I pair and output capacitors of
  16 um to 11 um squares brought it near the limit (run slip-4).
- Slip runs on the thermal start first gave no lag (run slip-3), because the data were
  offset from the plain warm-up's ring while the held start's ring ran 38 MHz slower. The
  data are offset from the ring of a short held run.
- At code 3 the loop swung in a limit cycle of about 30 ns (runs tr-1, tr-2), because
  the V/I's Gm had -48.5 degrees of phase at 30 MHz (run vi-ac-1). Smaller mirrors,
  cascodes and pair took that to -11 degrees at 50 MHz (run vi-ac-2), at the cost of about
  3.8 times the V/I's offset (R42).
- Code 3's crossover near 90 MHz left little margin beside the detector's output node. Its
  degeneration went from 1 to 8 um (68.8 uS at tt), the detector's output and filter
  ripple capacitors were made smaller, and the lane bench counts the measured phase of the
  detector's output node and the V/I in its margin. The lower code-3 Gm cost lock-in at
  slow and cold.

Ring, quadrant select and delay line
------------------------------------

==========================================  ================================================  ==============================================
failure                                     cause                                             fix
==========================================  ================================================  ==============================================
ring held a DC state                        both stages non-inverting, loop was positive      feedback crossed into stage a
small band bits 3 to 5 times too weak       keeper nmos (5 um long) put 10 fF on each plate   keepers removed, the open switch holds the plate
band0 weight varied 2x across the range     series and shunt cap_cmim divider cell            band0 put on stage a alone with a plain cell
upper band bits too heavy                   ring delay grows faster than linearly with load   band4 to band6 trimmed 3.5 to 5 % below binary
10 GHz not reached at slow                  R·C and HBT spread of 1.7 between slow and fast   fixed 22 fF a node, span about 2.1 at tt
slow bands erratic by up to 1.8 %           lowest bands had not settled at 2.2 ns            measurement moved to 4 to 6 ns
Kvco 0.25 GHz/V                             control devices too weak                          width doubled, degeneration halved
delay range 34 ps at fast                   four banked stages at 250 ohm                     five banked stages at 400 mV swing
delay line stuck at code 31, slow           AC gain under 1, DC offset grew down the chain    smaller bank per stage, npn Nx=1, more stages
quadrant select tail at 0.247 V, cold       cascode base too low                              cascode bias resistor raised to 21 um
delay range 33.6 to 34.5 ps as placed       bank sized on a stand-in driver, not the ring     open after three attempts, rows pending
==========================================  ================================================  ==============================================

- The delay line drew 7.2 mA against 6 mA. Four lines at 1.0 mA a stage each missed, or
  came too close to, the range at fast, the step at cold or the swing at slow. The kept
  line has 400 ohm loads and bits 1 to 4 at 1.55, 2.21, 3.07 and 4.37 um square, with thin
  margins at fast (range) and slow (swing).
- The delay line bank was sized on a bench that drove the line from a stand-in pair with
  22 ps edges and loaded it with one follower base, which read 41.3 ps at tt and 47.2 ps
  at slow. Fed from the quadrant select on the running ring, with ``rt`` loaded as in
  ``lane_core``, the same cell spans 36.4, 34.2, 34.5 and 36.9 ps at tt, slow, fast and
  cold, and 33.6 ps at fast with 105 °C (runs dlp-old, schematic). The bench now runs
  the line that way. The trials below ran its deck with the corner header of signoff by
  plain ngspice beside the kit's ``.spiceinit`` (runs dlv-1 to dlv-16, schematic).

  - A limiting stage before the first bank, at 0.6 mA on 500 ohm or at 1.5 mA on the
    quadrant select's own loads, moved the range by 0.3 ps or less (dlv-3, dlv-4), and
    440 ohm loads lowered it (dlv-2). Each stage's delay at 10 GHz grows less than
    linearly with its load, so sharper input edges alone do not give the range back.
  - A bank 20 % larger in area added 2.4 ps at slow and 4.1 ps at fast with 105 °C
    (dlv-14). Wider switches with their junction areas gave back about 0.8 ps (dlv-11
    against dlv-12) and half-width switches lost 2 ps at slow (dlv-10). A bank 32 %
    larger added only 0.3 ps more at slow, with a step of 0.05 ps (dlv-15).
  - Heavier code3 and code4 moved the code4 carry to 3.46 ps at slow and 2.87 ps at cold
    (dlv-6, dlv-8), and a lighter code4 made it negative (dlv-11, dlv-12). The carry
    spreads by about 1.9 ps over the corners.
  - With the larger bank the retiming path's clock run at slow, quadrant 0 and code 31
    failed the lane bench's period check: its latch clock rang at about 1.2 GHz after the
    ring's start, 3.1 % off the ring's interval (runs sweep-slow-1 and ck-new). Feeding
    the tails from ``vbn`` through a filter removed it, while a large capacitor on the
    cascode base did not (ck-vcas), so the kick travels through the shared ``vbn``. A
    series rppd of 500 ohm settled the path within 0.5 ns (ck-500, 0.12 %), while 5 kohm
    left the paths that start from a transient operating point at 26 ps at slow
    (sweep-slow-2).
  - The attempt kept bits of 1.25, 1.70, 2.42, 3.41 and 4.76 um square and the 500 ohm
    tail filter. It met every delay row, 40.3, 36.9, 39.2 and 40.7 ps at tt, slow, fast
    and cold and 37.6 ps at fast with 105 °C, with steps of 0.37 to 2.21 ps (run
    dlp-new), and every retiming path at codes 0, 10, 20 and 31 passed (run paths-2). In
    run CI-12 the whole lane at slow with it did not settle within 60 ns: the latch clock
    took delay code 27 of quadrant 1, the ring came to the closing 9.4 MHz off the bit
    rate (4.1 MHz in CI-11), and the sampling phase still moved 1.5 ps over the last
    PRBS7 period against 1.0 ps, so no bit was compared. tt, fast and cold compared
    their bits with no error. The cell was returned to the earlier bank, and this was
    the first recorded attempt.
  - The second attempt added a sixth banked stage, each bank at 0.9 of the earlier area
    (bits of 1.08, 1.47, 2.10, 2.91 and 4.15 um square), with the tails on ``vbn`` as
    before, since more stages with lighter banks give more range than heavier banks.
    Banks at 0.85, 0.9 and 1.0 of the area gave 35.7, 37.3 and 40.1 ps at fast with
    105 °C and largest steps at cold of 2.05, 2.24 and 2.56 ps (runs dl7-0.85, dl7-0.9
    and dl7-1.0, the bench's deck with signoff's headers). At 0.9 run CI-13 met every
    delay row: 40.6, 39.4, 38.5 and 41.8 ps at tt, slow, fast and cold, 37.3 ps at fast
    with 105 °C, steps of 0.57 to 2.24 ps. In the slow clock runs at code 31 the latch
    clock's worst interval error after the ring's start was 0.35 % at quadrant 0,
    against 0.87 % with the larger five-stage bank (clk-b6). The stage drew 0.97 mA more
    (op-7, tt). In CI-13 the lanes at tt, slow and fast compared 352, 224 and 352 bits
    with no error. The cold lane took quadrant 1, code 25, and its sampling phase read
    60.66, 57.07, 56.19 and 55.14 ps over the four PRBS7 periods from the closing, so
    the last period moved 1.05 ps against 1.0 ps and no bit was compared. The path's
    own delay from the ring's I to the latch clock held 35.7 to 35.8 ps over the run,
    so the drift is the loop's at cold (the ring drifted -0.70 MHz/ns with the loop
    open, -0.61 in CI-11). The cell was returned to the five-bank line, and this was the
    second recorded attempt.
  - Both attempts failed in lanes that took quadrant 1. Those lanes (slow in CI-12 and
    CI-13, cold in CI-13) came to the closing 3.8 to 9.4 MHz off the bit rate and settled
    at 25.4 ns or not at all. The other lanes of CI-13 and CI-14 took quadrants 0, 2 and
    3, came within 0.8 to 3.5 MHz and settled within 13.1 ns. The loop-open runs that set
    the lane's filter start run at quadrant 0 and delay code 0. With the five-bank line,
    run CI-14 took quadrants 3, 2, 0 and 2 at tt, slow, fast and cold.
  - The third attempt kept the seven-stage line and started the lane at its own codes.
    Loop-open runs of lane_core with the five-bank line, each from the same held start,
    read the ring over the 2 ns before the closing 2.2 to 4.0 MHz faster at codes on Q
    and /Q, and 1.4 to 2.6 MHz slower at codes on /I, than at quadrant 0 and code 0
    (runs qs-cold and qs-slow). The lane bench took a third loop-open run at the lane's
    codes for the filter start, the data's placement and the held nets. In run CI-15 the
    delay rows read as in CI-13, and the lanes at tt, slow and fast compared 352 bits
    each with no error, slow on quadrant 1, code 17. The cold lane took quadrant 1, code
    25 again. Its ring came to the closing 1.85 MHz off the bit rate (the loop-open run
    at its codes read 22.93 MHz, the one at quadrant 0 and code 0 20.38 MHz), then ran
    19.4 and 14.5 MHz fast over the two 5 ns spans after the closing. Read from the
    lane's waveform by a script outside the project, its sampling phase was 63.8, 56.7,
    56.4 and 55.4 ps over the four PRBS7 periods from the closing, and the bench found
    no settling, so no bit was compared. The cell and the bench were returned to the
    landed ones, and this was the third recorded attempt.
  - Two cold lane runs then had the bench's choice of quadrant restricted by a script
    outside the project. With the seven-stage line and the third loop-open run, and
    quadrant 1 left out, the lane took quadrant 2, code 4, settled 12.7 ns after the
    closing and compared 352 bits with no error, with an eye of 288.3 mV (run
    fd-seven-cold). The landed five-bank line and bench, held to quadrant 1, took code 31
    with the phase 6.8 ps short of the needed one and did not settle: its sampling phase
    read 50.8, 48.3, 47.2 and 46.2 ps over the four periods (run fd-five-cold-q1). So at
    cold the lane does not settle on quadrant 1 with either line, and the seven-stage
    repair waits on that fault (``cold_quadrant_settling`` in ``signoff/pending``), whose
    cause was not looked for.
  - The bench reads each code over three periods at a 1 ps largest step. At 2 ps the
    smallest step at slow read -0.64 ps (dlv-16), while 0.5 ps and longer slots moved
    the range by under 0.01 ps.
- The delay line bench averaged two readings before unwrapping them, so a code within a
  picosecond of one period read about 50 ps. Each reading is unwrapped against the other.
- With Q or /Q selected the latch clock ran at half rate or stopped, because the clock
  run's load latch drove nets named like the ring's Q outputs and clocked itself through
  the path. The run has nets of its own and loads the line as lane_core does, and a path
  off the ring's period fails the lane bench.
- With the outputs shorted onto Q the clock run's operating point failed under KLU. With
  the nets separated it converges at every quadrant.
- The period check stopped the band search at slow and cold on its first trial, because
  the path and the ring were still starting. The latch clock is checked over the last 3/8
  of a run against the ring's own interval at the same time.
- At slow the band search read the ring over its start (97.2 ps, then 102.9 ps at band
  112), and lane_core then ran at 9.70 GHz (runs lane-4, band3-1). Band and gain runs
  start the ring as the lane does and read the second half of 4 ns (run dclong-1).
- At slow the Q, /I and /Q paths failed their DC operating point with NaN at the first
  iteration. A clock run whose DC operating point fails runs again from a 4 ns transient
  operating point, which passed every path of the slow table (runs slowq-2, slowtable-1).

Deserializer and CMOS 1:4 bank
------------------------------

- The first converter's followers fed nmos diodes directly, and its comparator node never
  crossed the next inverter's threshold. An npn pair with a 0.8 V swing drives the
  followers.
- The converter's output chain gave narrow ``clk`` pulses at slow. The gates were resized
  for a fanout near 3, and the lighter bank passes 1.4 GHz at every corner.
- True single-phase flops in ``cmos_demux4`` let data through during a long ``clk4`` high
  phase, and in ``cmos_div4`` they kept the operating point from converging. Static flops
  replaced both, and the lighter bank later replaced them by capture latches.
- The 1:8 drew 14.7 mA at tt with a 0.38 V swing. The divider tails went from 4 to 3
  units, with the loads and follower resistors resized.
- ``tran 1p`` capped the time step and slowed the testbench five times. The print step is
  5 ps.
- ngspice printed no ``rusage`` figures from the deser deck, so the run's CPU time is
  passed to ``rxlane.deser_check``.
- Capture windows decoded from an inverted ``clk`` closed at or past the end of the bit
  (17 errors in 160 bits at tt). ``clk`` is taken from ``c`` without inversion.
- At slow the windows still closed 40 to 150 ps before the next bit change, because the
  decoder gates were small and the Gray and ``clk4`` outputs loaded the counter. The
  decoder was sized up and the data reach the latches through one or two inverters that
  track the divider.
- ``clk4`` taken as not a left the last bus lines 272 ps of setup. It is not b, one
  ``clk`` period later.
- The clock rate testbench measured a difference inside ``meas``, which ngspice refuses.
  The difference is a vector of its own.
- The deser bench's tail check read ``$name.t`` as one variable, so every ``meas`` failed
  and a maximum of 0 was printed. The loop runs over whole node names, and a failed
  measure leaves no figure.
- ``div_ratio`` read 3.9998 at slow from interpolated crossings. The testbench counts
  input edges over nine ``clk4`` periods.

Crossed corners
---------------

``make crossings`` runs each block's shortest bench once at the crossings of
``benches/crossings.toml``, beyond the four locked corners (run xc-1). Slow devices with
cold is the locked corner cold.

- The V/I's common-mode loop had no gain at the locked cold corner and at cold with fast
  passives. Its three fixed sink slices drew all that the sources delivered, because the
  tail slices run in triode at cold, so the common-mode devices were cut off and the
  outputs fell to 0.31 V and 0.28 V against ``vref`` near 0.56 V. The V/I bench stopped
  at that crossing with no offset crossing inside its window (runs xc-1 and op-1).
- With slow devices and fast passives at 105 °C the clock converter of the CMOS bank gave
  a runt ``clk`` (0.95 V peak, 142 ps high at 1.4 GHz), because the lower swing left the
  off side with about 85 uA and its pmos mirror ran out of headroom. The divider skipped
  edges, and the deser testbench had 47 errors in 128 bits at the lane's 1.25 GHz (runs
  sfp0 and deser_before_slow_fast_passives).
- Sinks of two fixed slices and three common-mode devices, and a comparator mirroring 7/8
  of each side current into a 7 um pmos mirror, mended both in block runs (runs vi-5,
  cm-1, clock_rate_after_C and deser_after_slow_fast_passives). With both in the lane the
  fast lane did not settle, and with ``gshunt`` in the h1 thresholds the cold lane's
  final thresholds run failed its DC sweep (run CI-17). All three were taken back, and
  the cause of the fast lane was not separated.
- The operating points of four decks failed under KLU at crossings, each a numerical
  failure, because another solver or start found a sound point. The input deck runs on
  SPARSE, with the locked corners' figures unchanged. The h1 sweep keeps its start,
  because ``gshunt`` there failed the cold lane (above). The latch bench and the delay
  line bench keep their DC starts, because a transient start changes the delay line's
  locked figures and more than doubles the latch bench's CPU time, so those crossings
  stay open (runs input_after_slow_fast_passives, h1sweep_after,
  latch_after_fast_hot_low, latch_after_slow_fast_passives and
  dl_ot10_slow_fast_passives).
- The ring bench read steps of -0.67 % and +2.14 % at codes 3 to 9 with slow devices and
  fast passives, from a ring that had not settled 4 ns into each run. Read 10 ns later,
  every step of codes 2 to 11 is positive (run xc-ring-low). The bench was left as it is.

Measurements and their tests
----------------------------

- The settling test on 4 ns means of the filter and detector failed on a locked loop,
  because the loop follows PRBS7's transition density along its 12.7 ns period.
  ``waves.settled_phase`` judges the sampling phase over whole pattern periods.
- Period boundaries at a data edge moved whole edges between periods. The boundaries sit
  half a bit before a data edge.
- A clock that missed a cycle with no data edge in it, or stopped before the data, passed
  the settling measure. Every clock interval is checked, and a signal quiet for more than
  16 bits before the end fails.
- In CI-6 the loop slipped and the bench stopped in its analysis, because fewer than 90 %
  of the signs at the latch clock matched the sent bits. The sent bits are looked for up
  to 50 ps either side of the clock, and the eye is still read at the clock (R36).
- The polarity check of the single-bit response compared the main cursor with zero, and an
  inverted response passed. The largest rise is compared with the largest dip.
- The energy check refused only a negative total, so a vdd current of the wrong sign
  passed. Each supply must deliver a positive energy.
- A deck of the delay line's post-processing lines alone did not run, because ngspice in
  batch mode refuses a deck with no analysis. The test deck runs an ``op`` first.
- A rectangular test pulse on the sample grid integrated half a sample high at each edge.
  The pulse has its edges between samples.
- One planted fault is not caught, an energy taken over one bit fewer with a window
  shortened to match. It moves the figure by less than 0.01 %.
