Design notes
============

Each failure met while the lane was designed is kept here with its cause and its fix,
block by block. Failures that are still open are listed in ``signoff/pending``.

Lane and its bench
------------------

- The operating point of the whole lane did not converge: gmin stepping and source
  stepping both failed and left NaN on every node. Dozens of CML latches, the decision
  loop and the dividers sit half clocked at the ring's balanced point. The lane bench now
  takes ngspice's transient operating point from zero with both stepping methods skipped.
- The first bench line was AC coupled through 100 nF. With no valid operating point the
  coupling capacitors started empty and held the receiver's common mode near 0.2 V for
  microseconds. The bench line is now DC coupled, with the transmitter's common mode at
  the termination's centre tap (0.8 vcc).
- ``vbn`` reaches 3300 um2 of tail gates, about 30 pF. Fed from the 50 uA reference diode it
  took some 40 ns to charge after power-up, which stalled every tail in a run from zero.
  ``bias`` now mirrors iref by ten and then by four into a diode of twenty units (2 mA), so
  ``vbn`` sees about 50 ohm and settles within 10 ns. The bias cell draws 2.5 mA from vdd,
  1 mA above its budget line.
- A start from zero with ``.ic`` values lost them on MOS gates, because the PSP model's own
  charges start empty, and on cap_cmim, whose 55 mohm series resistor hides an inner node.
  The bench now sets the inner plate of every MIM capacitor with its net, and the lane run
  holds every net of the ring-and-detector run's end state while ngspice solves the rest.
- With vdd ramped from zero, the preset gate of the loop filter conducted while its pmos
  gate was still low and emptied the filter. vdd is now present from the start of a run.
- ngspice's ``rshunt`` option, added to help the lane's operating point, stopped the
  operating point of small decks such as the ring's. It was removed.
- In a noiseless run from zero the ring stayed at its balanced point. A 100 uA pulse into
  one load started it in some runs and latched it into a 5 ns relaxation in others. A
  10 uA pulse of 50 ps now stands for the noise that starts the ring.
- In the first ring-and-detector run the ring ran 2.3 % fast (97.9 ps against 100.3 ps in
  its block run) and the loop slipped cycles. The transient operating point had run
  12 ns, about two thermal time constants of an Nx=1 npn13G2 (11 kK/W, 0.43 pJ/K), so the
  devices were still cold. The transient operating point then ran 30 ns (20 ns now, see below).
- The switched plates of the ring's band bank and of the delay line floated while their
  switch was open. A run from zero left them charged near 1.9 V through the supply ramp,
  which put 1.9 V across an open lv switch and ran the ring 3 % fast until leakage would
  have discharged them, while a run from a DC operating point found them near 0 V. An
  rhigh keeper of about 24 kohm now holds every plate. An rppd keeper of 21 kohm was tried
  first: its 1.8 fF on each plate upset the binary weights of the delay line, whose
  largest step rose from 1.9 ps to 3.8 ps at tt. The rhigh keeper's 0.4 fF leaves 2.1 ps.
- With Q selected, the latch clock stayed static at band 68 at tt in the path table run,
  although the ring ran. The lane bench leaves such quadrant and delay pairs out of its
  table and prints their count. The cause lay in the clock run's own bench (Retiming
  paths, below).
- The ring-and-detector run of 30 ns from mid-scale never locked at tt. In the lane the
  ring ran at 100.25 ps with the filter at mid-scale, 0.35 % slower than in the band
  search's clock run, whose loads differ. At about 0.5 GHz/V the loop needed some 45 mV on
  its filter, and with a bandwidth near 38 MHz it slipped cycles instead: the detector
  output beat between +70 and -85 mV and the filter swung by 25 mV either way. The bench
  now runs lane_core first with ``vi_enable`` low, measures the ring there, and starts the
  loop with the filter at the voltage that puts the ring on 10 GHz, using the ring's gain
  from two clock runs 100 mV either side of mid-scale.
- The end state carried from one lane run to the next by ``.ic`` lost the npn13G2
  thermal nodes: ngspice ignores ``.ic`` on them, with or without ``uic``, and starts each
  from zero, so every run restarted with cold devices and the ring ran fast until they
  warmed. No run now takes over another's state. Each warms up in a 20 ns transient
  operating point, four thermal time constants (4.9 ns at Nx=1), with ``vi_enable`` low
  so that the filter holds its start voltage, and only the filter voltage passes from one
  run to the next. Transient operating points in steps of 5 or 10 ps, tried to make the
  warm-up cheaper, failed in the CML 1:8.
- With the filter started where the loop-open run put the ring on 10 GHz (51.5 mV at
  tt), the 20 ns ring-and-detector run still did not settle. In the loop-open run the
  period rose from 99.68 ps to 100.25 ps over the first 6 ns after the ring started, and
  the closed loop met the same start: the ring ran 0.5 % fast, the detector output beat
  down to -79 mV, and the filter fell from 55 mV to 23 mV while the period passed
  100.2 ps. The ring sits at its balanced point through the transient operating point
  and warms to a different state once it swings, a step of about 60 MHz that decays over
  a few nanoseconds, beyond what the loop tracks. Starting the ring's swing inside the
  transient operating point did not help: an unequal ``.ic`` on the ring's two loads,
  and a 1 uA DC current into one of them in place of the 50 ps pulse, both gave the same
  drift within 0.02 ps (99.66 ps in the first nanosecond, 100.28 ps at 9 ns), so every
  run leaves the operating point with the ring balanced. The loop now closes 10 ns after
  the kick, once the period has settled (100.27 to 100.30 ps from 8 to 12 ns at tt), and
  the loop-open run measures the ring over 8.5 to 12.5 ns.
- With the loop closing on a warm ring at 10.000 GHz (filter started at 59.1 mV, lane-2
  at tt), the 35 ns ring-and-detector run still did not settle. The ring's phase at the
  closing is set by its start from the kick, not by the loop: the I crossing came 85 ps
  after the data edge at the switch gates (D), the detector output was +58 mV, and after
  the closing the loop ran the ring 13 MHz fast for 25 ns (D falling 1.2 ps a
  nanosecond, filter 59 to 97 mV) without reaching its lock point. Runs of the same deck
  with only the transmitter moved (lane_core at tt, outside the bench) showed:

  - The ring's start does not depend on the data: its first crossings fell at the same
    times within 0.1 ps with the data 30 or 40 ps later. The start does depend on the
    filter voltage (the first crossing moved by 70 ps between 0 and 59 mV), so one run
    cannot set the phase of a run that starts from another voltage.
  - With the data 30 ps later (D = 52.5 ps at the closing), the phase held within
    ±1 ps about D = 59 ps from 22 to 34 ns at a period of 99.97 to 100.02 ps, but the
    filter still rose (74 to 79 mV) and the detector output sat at +35 to +57 mV, so
    the settling test was not met by 35 ns.
  - With the loop open and the data at 100.5 ps a bit (the phase slipping 5 ps a
    nanosecond), the detector output crossed zero at D = 75 ps going one way and at
    D = 44 ps the other way: it lags the phase by some 3 ns, a pole near 50 MHz beside
    a loop bandwidth planned at 15 to 45 MHz, which fits the ringing seen in every
    closed-loop run.

  - Run for 70 ns with the data 30 ps later, the loop at V/I gain code 0 had still not
    locked: the phase wandered from D = 59 ps to 43 ps between 24 and 68 ns, the filter
    stayed near 82 to 87 mV and the detector output fell from +66 to +10 mV.
  - The same 70 ns run at gain code 3 (10.5 uA against 6 uA) locked. Its ring came to
    the closing at another phase (D = 86.5 ps against 53.7 ps at code 0, with the loop
    still open; the cause is not known), the loop pulled it in by 40 ns, and from 40
    to 70 ns D stayed at 39.6 to 41.3 ps, the ring at 99.99 to 100.01 ps, the filter at
    73 to 77 mV and the detector output at -1 to -11 mV. A lock at D = 40 ps agrees with
    the detector bench at tt, which locks 25 + 13.7 ps after the gate edge at the pair,
    behind the level shifter.
  - Even in that locked stretch the settling test failed: the 4 ns means of the filter
    moved by up to 3.9 mV from one window to the next, because the transition density
    of PRBS7 changes along its 12.7 ns period and the loop follows it.

  Next on the CDR: acquisition at gain code 3, a settling test on the sampling phase over
  whole pattern periods, and the detector's output pole; the bench still starts each
  run at whatever phase the kick gives.
- In lane-2 the whole lane (20 ns transient operating point, then 60 ns of lane) was
  stopped by the bench's own wall-clock limit of 5400 s on a run, after about 85 CPU minutes,
  before its end: the whole lane costs more than 60 CPU seconds a nanosecond, against 20
  for lane_core. A limit in seconds stops a run by the machine's load rather than by
  what it simulates, so the project's runs now have none; each is bounded by the
  simulated time its deck asks for, and under signoff by the bench's own limit.
- The whole lane costs about three times lane_core for each nanosecond (the CMOS bank),
  so a tt lane bench of block runs, loop-open run, ring-and-detector run and whole lane
  came to well over two hours of one core, beyond CI's 120 minutes for everything. Even
  the loop-open and ring-and-detector runs brought a whole CI run near 115 minutes. The
  bench stops after its block runs in CI, and ``make lane-tt`` runs the rest. The rows that need the whole lane stand in ``signoff/pending``.
- With a 1 ps largest step, lane_core cost 46 CPU seconds a nanosecond, which put a corner
  of the lane bench near 100 minutes. On the ring alone a 2 ps step moved the period by
  0.06 % (100.38 ps against 100.32 ps) and a 5 ps step by 0.5 %. The lane runs now take
  2 ps, at 20 CPU seconds a nanosecond, and measure the ring at the step they run at.
- In the latch bench, 6 of the 20 mismatch samples at tt give NaN on every node at the
  first operating point, before any iteration, with the HBT model's message on its
  temperature limit. A transient operating point in 5 ps steps did not help. The cause is
  open and stands in ``signoff/pending``.
- The latch bench spent 7 of the 14 CPU seconds of each of its 26 trials in an operating
  point, where the first iteration meets the NaN above and dynamic gmin stepping fails
  before true gmin stepping converges; 80 mismatch runs of it and 40 of the detector
  bench took more of CI's time than the 8 cores give. One transient through all 26
  trials, stopped at the end of each to set the next codes, halved the time but gave
  other codes (32 and 56 against 37 and 25 at tt, residual 15.9 mV): after each code
  change the decision followed the devices' self-heating, whose 4.9 ns time constant is
  longer than a 400 ps trial. Each trial keeps its own operating point. Both benches now
  take a 2 ps largest step: the latch bench gave the same codes and residuals as with
  1 ps (286 against 356 CPU seconds at tt), and the detector bench moved the lock error
  by 0.013 ps, the pulse widths by 0.1 ps and d_pd by 0.01 ps (350 against 623 CPU
  seconds at tt).
- The failed operating points of the latch bench were followed at fast, nominal: the
  first trial (cal_a high, trim bit 5 set) fails dynamic gmin, true gmin and source
  stepping and then ngspice's own transient operating point ("timestep too small"), when
  it follows the bench's first operating point in the same run. In a run of its own the
  same trial converges by source stepping. The operating points that converge sit the
  held latches at their balanced point (q_p equal to q_n within nanovolts at tt). Tried,
  each on that trial at tt and at fast, and none converged at both without gmin
  stepping: a larger iteration limit (itl1 = 1000), gmin = 1e-10, rshunt = 1e10, source
  stepping first (fails at tt after 110 CPU seconds), .nodeset values that put the held
  latches in one state, a transient operating point of 10 ns in 1 ps steps before the
  trial, and a bench clock at its crossing at time zero. The cause stays open.
- With KLU, a 3 ps step and the bank of 410 MOSFETs, the whole lane at tt cost 3.11 CPU
  seconds a bit, its 10 ns warm-up included (lane-3, ``make lane`` at tt with eight other
  simulations on the machine), against 8.9 for the first lane on SPARSE at 2 ps with its
  20 ns warm-up left out. The old bank alone gave 30.4 CPU seconds a nanosecond over 2 ns
  of transient under the same solver and step. The warm-up was cut to 10 ns to keep the
  corner near 60 CPU minutes: lane-3 took 59.8 CPU minutes in all.
- The first loop-open run with a 10 ns warm-up measured the ring still slowing as it
  warmed: 10.043 GHz over 3 to 5 ns, 10.016 GHz over 9 to 11 ns and 10.013 GHz over 10.5
  to 12.5 ns at tt. The second run, started 51.5 mV lower on the filter, put the ring on
  9.9997 GHz at the closing. Over the whole lane the ring then drifted further down by
  about 25 MHz beyond what its filter voltage explains, which the loop has to follow.
- In lane-3 the data were placed from a second loop-open run of lane_core, which put the
  I crossing at the pair 41.6 ps after the gate edge at the closing, and the transmitter
  was delayed by 2.8 ps to meet the lock point of 38.7 ps. In the whole lane the crossing
  came 10.5 ps after the gate edge instead: the bank's loads and supply currents moved
  the ring's frequency by about 0.01 % during its warm-up, which adds up to 28 ps over the
  100 periods before the closing. The loop started near the detector's unstable zero,
  pushed the ring the wrong way, and with the ring slowing as it warmed slipped through
  the stable zero at about 44 ns. Its phase was still moving at 75 ns, so no bits were
  compared; the eye at the latch inputs over the last pattern period was closed
  (-22.6 mV, 43 ps off its centre) and the energy was 17.98 pJ a bit. The second
  loop-open run is now of the whole lane, which starts exactly as the lane does.
- With the second loop-open run of the whole lane (CI-5 at tt), the data met the lock
  point at the closing (I crossing 38.1 ps after the gate edge against 38.7 ps) and the
  loop held the phase within 6 ps from 8 to 20 ns. The ring, still warming after its
  10 ns warm-up, then slowed from 10.003 GHz to 9.970 GHz by 32 ns, more than the
  detector's own pull of about 20 MHz (``doc/blocks/loop.rst``), and the loop slipped a
  whole cycle between 26 and 68 ns. The sampling phase never settled, so no bits were
  compared. Over the last PRBS7 period the eye at the latch inputs was 218 mV, 6 ps from
  its centre, and the energy 17.98 pJ a bit. A longer warm-up or a stronger proportional
  path is the next step; the first costs about 6 CPU minutes a corner.
- The drift that slipped the loop in CI-5 is the npn13G2 self-heating. Clock runs of the
  ring, level shifter and retiming path at band 70 and tt (run warm-1, 40 ns each) gave
  a ring that slowed from 10.010 GHz to 9.968 GHz over 37 ns after a 10 ns transient
  operating point, by 1.7 MHz/ns at 9 ns and 0.16 MHz/ns at 37 ns. From a dc operating
  point it settled at 9.965 GHz within 3 ns of the kick and then moved by less than
  0.1 MHz in 35 ns, and with ``selft=0`` on every npn13G2 after the same transient
  operating point it moved by less than 2 MHz in 20 ns. The thermal node of the ring's
  pair stood at 4.85 K when the transient operating point handed over against 10.48 K
  at the dc point, and rose to 6.82, 8.08 and 9.44 K at 5, 10 and 20 ns, a time constant
  near 12 ns rather than the 4.9 ns of one device. None of the ways to start warm
  worked: ngspice ignores ``.ic`` on the thermal nodes in the transient operating point
  too, the lane's dc operating point gives NaN at its first iteration and fails with or
  without ``.nodeset`` values taken from a transient operating point (KLU refuses such
  ``.nodeset`` lines outright), transient operating points in steps of 10 or 20 ps and
  with a 2 ns supply ramp failed with NaN, and a behavioural negative capacitance of
  90 % of each device's nominal thermal capacitance on its thermal node did nothing
  inside the transient operating point and, over the first 4 ns of the run, changed the
  ring's frequency at 13 ns by 3 MHz.
- The lane bench at tt with the loop closing 20 ns after the kick, 80 ns of lane and the
  V/I of run vi-2 (lane-4, ``make lane`` on the working tree with five cores and seven
  other simulations on the machine) placed the data at D = 39.3 ps at the closing, against
  a lock point of 38.8 ps from the detector's own run, with the ring at 10.0013 GHz. The
  detector's output there was -63 to -80 mV instead of zero. With the loop open it fell by
  about 12 mV a nanosecond from 15 to 19 ns in this run and in its loop-open run alike,
  while D moved by only 2 to 3 ps (about 20 mV at the detector gain of 7.3 mV/ps), and
  from 4 to 9 ns it stayed within ±10 mV while D moved by 10 ps or more. Over such
  stretches the detector's output follows something other than D, most likely the
  pattern's transition density, on which its lock error depends (R17); the two were not
  separated. A lock point from the detector's own bench therefore places the data only to
  some 10 ps. The loop slowed the ring to 9.977 GHz, D walked to 72 ps, where the detector
  gave +90 mV, and at 77 ns the ring ran at 10.013 GHz with D at 61 ps. A loop of 24 MHz
  with damping 0.93 needs some 70 ns (4 over its damping times its natural frequency) to
  take out a start error of that size, so the phase never settled and no bits were
  compared. The eye over the last pattern period was 155 mV, 26 ps from its centre, and
  the energy 18.00 pJ a bit, at 3.51 CPU seconds a bit and 88.7 CPU minutes. A closing at
  20 ns costs more than the lane bench's 90 minutes allow in CI, so the bench closes at 10
  ns again.
- In CI-6 the lane bench at tt stopped after its whole lane, in the analysis: the loop
  had slipped and left the latch clock on the data's crossings, where the signs agreed
  with the sent bits in fewer than 90 % of the instants at every latency, so no eye,
  energy or d_pd was printed and the energy row failed. The sent bits are now looked for
  at the latch clock and at phases up to 50 ps either side of it, and the eye is still
  read at the clock itself. Read again that way, the same waveforms gave an eye of
  -98.5 mV with the clock 42.5 ps from the eye centre, 18.00 pJ a bit and a d_pd of
  57.6 ps.
- The detector bench's lock errors spread further with the V/I of run vi-2 than with
  that of vi-1 (-5.1 to 35.7 ps against 10.7 to 24.3 ps over the 10 samples at tt, CI-6
  against CI-5). The cause was not looked for.
- The band and gain runs read a ring that was still starting. A run of band 70 at tt
  from its dc operating point without the kick read 9.9977 GHz over 1.5 to 3 ns, the
  window of the 3 ns runs, and settled at 9.9927 GHz from 3.5 ns; with the lane's kick
  it settled from 2.5 ns (run dclong-1, 12 ns each). Band and gain runs now kick the ring
  and read the second half of 4 ns. With 3 ns unkicked runs at slow the search chose band
  117, its whole lane ran for the first time, and gave an eye of 180.7 mV, 19 ps from its
  centre, and 15.26 pJ a bit, but did not settle (run slow3-1, ``signoff sim`` with two
  cores).
- Runs e1 to e9 took the whole-lane deck of the tt lane bench on the final code of the
  previous revision (band 70, filter start -56.4 mV, data placed at the lock point for a
  closing at 10 ns) and changed only the gain code, the closing and the filter start, one
  ngspice each, five at a time. With the filter's own share taken out through the ring
  gain, the ring in every run slowed by 23 to 33 MHz after 10 ns, at 1.5 MHz/ns near
  15 ns, and stood still from about 30 ns. None of the runs that started at the old
  filter voltage locked: at code 3 from 10 ns (e1), code 3 then 2 at 35 ns (e2), a
  closing at 15 ns at code 2 (e3) or 3 then 2 (e4), at 25 ns at code 3 (e5) or 3 then 2
  (e7) and at 30 ns at code 3 (e6, 85 ns), the ring beat against the data with the
  detector output swinging about ±80 mV, and over each beat its mean stayed near zero, so
  the filter's integral never moved the ring towards the bit rate. e6 pulled in at 40 ns
  and overshot to 10.022 GHz. With the filter started 57.8 mV higher (e8 at code 3, e9 at
  code 2), where the warm ring meets the bit rate, the ring ran 30 MHz fast at the
  closing and no cycle slipped. The start had moved the ring's phase at the closing by
  60 ps, near the detector's unstable zero, so both first travelled 60 ps. e9 then held
  D at 34 to 35 ps from 52 ns with the eye 255.6 mV and the clock 4 ps from its centre,
  but its filter still moved by 0.7 mV/ns and its period means of the sampling phase
  stepped by 10.2 and 2.3 ps, so it did not settle within 75 ns; e8 rang, its filter
  swinging between -18 and +41 mV. The lane bench now starts the filter where the ring will meet the bit rate
  once warm, from a block run of the ring warmed as in the lane (``thermal_drift``), and
  places the data from a loop-open run that starts there.
- With that start (run pre-1, the lane bench at each corner, five benches at a time on 8
  cores) the ring ran 24.3 to 35.0 MHz fast at the closing. At tt the detector then
  reported a late crossing (+18 to +96 mV) from 10 to 50 ns while the crossing moved
  earlier, from D = 30.7 ps through 0 to 68 ps, so the loop sped the ring up to
  10.022 GHz and slipped a cycle; near 65 ns its output crossed zero at D = 40 ps again.
  A tt bench at gain code 3 throughout (run tt3-1) slipped the same way. Slow, fast and
  cold did not settle either. The eye over the last PRBS7 period was 170 to 253 mV at
  every corner. The detector's output early in the run is not a function of D alone;
  what moves it was not found, and the detector's repair (R17) is open.
- The lane bench at fast took 86.8 of its 90 minutes in CI-6, and the band runs of 4 ns
  and the warmed ring run add some 4 minutes, so the lane now runs 70 ns instead of 75.
  Read up to 70 ns, pre-1's eye over the last PRBS7 period is 225.0, 84.7, 207.9 and
  164.0 mV at tt, slow, fast and cold.
- The block run of the ring, level shifter and retiming path at band 70 and tt, warmed as
  the lane, ran 10.0136 GHz over 8.5 to 12.5 ns against 9.9927 GHz settled (run warm-2),
  a drift of 20.9 MHz still to come, while the lane's ring came 23.5 to 32.5 MHz (lane-4,
  e3, the tt lane of CI-6). Over the window itself both drifted alike (3.6 and 3.2 MHz
  between its halves, the lane's from the first loop-open run of lane_core), so their
  ratio does not predict the lane's; the block's drift is
  scaled by 1.3, the mean ratio at tt, until the lane's later warming is found.
- The ring and bias alone at tt, with every npn13G2's thermal capacitance cut twentyfold
  by ``altermod`` through the transient operating point and put back with ``stop`` and
  ``resume`` 0.05 ns into the run, drifted 3 MHz from 5 ns on, against 22 MHz without the
  cut (run th-1). Put back at 3 ns (run th-2), the ring fell from 9.9436 GHz to 9.9277 GHz,
  20 MHz below its settled frequency, and took some 20 ns to return. The likely cause is
  that the thermal node keeps its charge when its capacitance changes, so its temperature
  falls with it; this was not checked. A start warmed that way lasts about as long as the
  warm-up it replaces, and it was not used.
- The lane's dc operating point was taken apart (runs dcop-2, ``op`` on ``lane_core``
  with blocks left out and their nets tied through 1 Gohm). Bias with ring and filter,
  ring with level shifter, the front end and the detector path converge. The V/I and the
  retiming path print the HBT model's NaN message at the first iteration but converge
  after gmin stepping; the dfe and the CML 1:8 do not converge. With ``selft=0`` on every
  npn13G2 the CML 1:8 converges and the dfe still meets a singular matrix at an emitter
  resistor of latch B. The DC paths of R22 come first, so this was not pursued.
- The ring, level shifter and retiming path at band 70 and tt from a dc operating point,
  kicked, ran 9.9931 GHz over 2 to 4 ns and stayed within 0.5 MHz of it to 30 ns (run
  th-3). The same bench through the lane's 10 ns transient operating point, all 92
  npn13G2 thermal nets held at their rise from the dc operating point by switched bench
  sources and let go at t = 0, ran 9.9953 GHz over 0 to 2 ns, 9.9942 GHz over 2 to
  4 ns and 9.9934 GHz from 8 ns (run th-4), and alike with the ring started by .ic and
  running through the warm-up (run th-5). The 2 MHz that remained followed the ring's
  output buffers cooling from their balanced to their switching rise (15.6 K to
  15.0 K). No other slow state was found in this bench, so the 25 MHz seen before with
  the thermal nets held came from the rest of the lane.
- The rest was the bench channel. Its 1 ns delay was a pair of lossless t lines, and
  ngspice keeps a t line's history empty through a transient operating point, so each
  end stayed 50 ohm to ground through the warm-up: at t = 0 the receiver's inputs stood
  at 0.06 V, the CTLE carried no current and its devices had no rise, and the front end
  came up over the first 0.5 ns (run fe-1). With that channel and every thermal net
  held, lane_core ran 10.0407 GHz over 0 to 1 ns and fell to 10.0118 GHz by 7 ns, while
  vbn_core fell from 0.4426 V to 0.4406 V (runs th-lane-1 and diag-1). Holding the t
  lines' ends at their dc values did not help: let go at t = 0, the lines sent a wave
  that took the receiver's inputs to 3.45 V (run fe-2). The delay is now 400 LC
  sections of 2.5 ps a line. The channel bench gave 14.2114 dB at 5 GHz as before and
  the pulse peak within 0.05 mV and 0.7 ps, the pulse run's cursors within 0.7 mV
  (runs chan-2 and pulse-2). A first ladder of 100 sections of 10 ps kept the front end
  biased through the warm-up (receiver inputs at 2.036 V at t = 0, run fe-3), but it
  delays 10 GHz by 1.7 % more than DC: it turned h1 from +5.1 mV to -2.2 mV, which
  left the h1 code at 0 with the DAC's -7.0 mV there, and the lane bench stopped in the
  eye scan of its loop-open run, which refuses a negative h1 (run th-lane-2).
- The ring's start by .ic holds its loads through a dc operating point. With only its
  first pair set apart, the other stage latched and started at a latched temperature,
  and the band run read 9.9868 GHz over 2 to 4 ns at band 70 and tt (run ic-1, 160 mV
  apart) or 9.9877 GHz (run ic-2, 1 mV apart) against 9.9931 GHz kicked. With all four
  loads at the level of the bench's own balanced operating point and the first pair
  1 mV apart it read 9.9922 GHz, and 9.9927 GHz over 4 to 6 ns (run ic-3). Through a
  transient operating point the .ic only starts the ring, which then runs through the
  warm-up.
- The thermal start came from a 4 ns run of lane_core after a plain warm-up, read over
  1.5 to 4 ns as the mean rise plus rth cth times its slope. At tt the CTLE's input
  devices went on warming after that start (5.2 K to 6.7 K over 13 ns, run th-lane-2),
  because the data reach them inside that window, so the lane takes its start from the
  late window of the thermally started loop-open run instead. 76 of the 477 devices
  show no rise at all after the warm-up: the sides of the CML 1:8 latches held off by
  static data, the CTLE's zero-input pair and the quadrants not selected.
- The pd_converter's outputs settle with some 20 ns (100 kohm to the trip point), and
  held at the mean of a 4 ns run they went on falling (0.918 V to 0.766 V common mode
  over 13 ns, th-lane-1), and the detector's output common mode with them (0.851 V to
  0.724 V). They carry no dc current, so under data they sit at the trip point on
  average, and held there they stayed within 8 mV over 13 ns while the detector's
  output common mode settled at 0.58 V within some 4 ns (run th-lane-2).
- Run th-lane-1 (the lane bench at tt with the t-line channel, the pd_converter held at
  its 4 ns mean, three cores) ran the ring 36.2 MHz fast over the last 2 ns before the
  closing with the loop open, drifting -1.05 MHz/ns after it, and 37.6 MHz fast in the
  lane, with the detector's output common mode at 0.822 V. The loop did not settle in
  80 ns and no bit was compared. The eye over the last PRBS7 period was 253.2 mV, 7 ps
  from its centre, 17.99 pJ a bit, d_pd 57.5 ps. It took 64.5 CPU minutes: 41.3 for the
  lane deck (5.1 of them its warm-up, 3.10 CPU s a bit), 13.2 for the two loop-open runs
  and 10.0 for the block runs.
- With the LC delay, the pd_converter held at its trip point and the thermal start of
  the first run, the loop-open run of lane_core at tt ran the ring 9.9906 GHz over 0 to
  1 ns, 10.0027 GHz over the last 2 ns before the closing and 10.0138 GHz over 11 to
  13 ns, so 11 MHz below where it went and drifting 0.39 MHz/ns after the closing
  (run th-lane-3). The ring's own thermal nets stayed within 0.01 K of their start.
  Holding the detector's outputs at their common mode under data (0.578 V) left the
  ring the same, and that common mode rose to 0.79 V again before the data arrived
  (run pdo-1), because the first data reach the detector some 1.7 ns after t = 0 and
  its output common mode follows the data with about 1.5 ns. The ring follows
  vbn_core instead: it stood 1.1 mV below its later level at t = 0 and settled with
  about 1.5 ns while the ring rose (run diag-3), and with the t-line channel it stood
  1.3 mV above and the ring fell (diag-1), some 15 MHz a millivolt. Why the warm-up
  leaves vbn_core there was not found.
- The same run with vbn_core also held at its later level (0.44046 V) ran the ring
  10.0066, 10.0098, 10.0080, 10.0114 and 10.0096 GHz over the first five nanoseconds,
  within about 3 MHz of its later level from t = 0 (run vbn-1, 5 ns). The lane bench now
  holds vbn_core through every warm-up at its level under data from the loop-open
  runs. The whole bench was not run again with that hold.
- The whole lane of run th-lane-3 (the lane bench at tt with the LC delay, without the
  vbn_core hold, three cores) ran its ring 4.7 MHz above the bit rate over the last 2 ns
  before the closing, with the detector's output common mode at 0.769 V there (0.58 V
  under data). The loop did not lock: the ring ran between 10.004 and 10.043 GHz in 5 ns
  means and the filter swung between 6 and 85 mV, still moving at 80 ns, so no bit was
  compared. The eye over the last PRBS7 period was -64.5 mV with the clock 46 ps from
  its centre, 18.00 pJ a bit, d_pd 56.8 ps. It took 70.9 CPU minutes: 45.3 for the lane
  deck (5.2 of them its warm-up, 3.40 CPU s a bit), 14.1 for the two loop-open runs and
  11.5 for the block runs, beyond the 60 minutes of a corner.

Front end
---------

- The first zero-input pair was a single undegenerated Nx=2 pair on a tail of its own.
  Its output offset reached 19 mV, against 7 mV for the degenerated signal pair, so the
  residual reached 16 mV (tt, sample 2). The zero-input pair became a copy of the signal
  pair with the same degeneration.
- With a copied pair the residual still reached 12 mV (tt, sample 5). The operating
  point showed 7 to 8 mV of Vbe mismatch in each Nx=4 device, because the kit's
  mismatch model applies one 10 % area factor to an instance of any size. Each side
  became four Nx=1 devices, and the two pairs now share the tail devices. The residual
  fell to 7.2 mV at most.
- The tails were first steered by switching the nmos gates between ``vbn`` and gnd, which
  left the tail mismatch out of calibration. Steering moved to the cascode bases.
- npn13G2 switches that pulled the unused cascode base to gnd worked at DC and in AC, but
  every transient stopped at its first time point ("timestep too small") in the saturated
  switch. The bases are now lowered by a sg13_lv nmos across the lower divider resistor,
  and no device saturates.
- The first pulse run drove 1.6 Vppd at the CTLE input because the open source voltage
  was taken as the launch level, which drove the CTLE into limiting. The source is now
  1.6 Vppd open, 800 mVppd into 100 ohm.

Every run prints the HBT model's message "The temperature limiting function received
NaN", and several print rppd warnings on ``vmax``. A bare npn13G2 operating point at the slow corner
prints the same message. No figure was seen to change with it, but this was not
investigated further.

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

Detector, V/I and loop filter
-----------------------------

- The first converter was a pair of self-biased inverters behind coupling capacitors.
  With 130 mV around the trip point it drove the switch drivers too slowly (d_pd about
  140 ps) and gave runts on single bits. It was replaced by the npn follower and
  switching pair, whose 0.9 V swing is coupled onto the driver trip point (d_pd 48 ps).
- Bench sources that started at a rail charged the coupling capacitors to that rail.
  The pair gates then differed by 35 mV for several time constants and the detector
  showed a false 10 mV offset. The bench sources now start at their mid level.
- The V/I gm fell as the gain code rose, because long-channel pmos diodes (1.2 - 0.57 V)
  pushed the input pair into triode. Wider, shorter mirrors (10 um / 0.5 um) fixed the
  order (41.6 to 62.5 uS) at the cost of mirror matching.
- The tail recovers slowly near cutoff, so the sampling window is wide. Raising the pair
  bias (replica current from 50 to 400 uA), widening the pair and strengthening the
  drivers shortened it from about 90 ps to 59 ps at density 0.5, still above 50 ps.
- A fixed first guess of the lock point failed at the slow corner (no stable zero between
  the two first delays). The bench now scans four clock delays a quarter period apart and
  starts its secant search at the stable zero of the first harmonic.
- In batch mode ngspice ran further analyses after the control block and their measures
  fell outside the window. The control block now ends with ``quit``.
- The slip runs of lane_core on the thermal start first gave no lag (run slip-3), because
  the data were offset from the ring at the end of the plain warm-up (10.0419 GHz) while
  the ring from the held start ran 38 MHz slower, so the slower run slipped only 1.26 ps/ns
  and could not be read. The data are now offset from the ring of a 4 ns held run over its
  last 2 ns. Run slip-4 (``make slip`` at tt, schematic, band 70, the detector's output
  capacitors at 11 um squares, about 0.45 ns with their divider) read that ring at
  10.0038 GHz, and the data slipped -5.05 and +4.94 ps/ns. Read from 3 to 40 ns, the
  S-curve crossed zero at 39.6 ps in the slower run and 45.3 ps in the faster one, with
  slopes of 4.95 and 5.08 mV/ps and peaks of 103.4 and 115.2 mV. This gives a lag of
  0.57 ns, beyond the 0.5 ns limit, and a zero of 42.5 ps without it. Read again from 10,
  20 and 25 ns to the end, the same waveforms gave 0.43, 0.64 and 0.61 ns, so the lag
  lies at the limit and moves with the window by about 0.2 ns. This is open on the
  detector.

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
==========================================  ================================================  ==============================================

Deserializer
------------

- The first converter fed the followers straight into the nmos diodes. The side
  currents differed by only 16 %, the comparator node swung 0.23 to 0.73 V and never
  crossed the threshold of the next inverter. A variant with a cross-coupled pmos load
  latched and stayed stuck. An npn pair with a 0.8 V swing now drives the followers,
  so the side currents differ by about 3 to 1.
- The converter output chain gave narrow ``clk`` pulses at the slow corner. The gates
  after the comparator were resized for a fanout near 3. With the static flops of the
  1:4 on ``clk`` the slow corner passed 1.25 GHz but not 1.4 GHz. The lighter bank of
  the CMOS 1:4 bank section below, with no 1.25 GHz flop in the 1:4 cells, passes 1.4 GHz
  at every corner.
- The true single-phase flops of the first ``cmos_demux4`` let a data change during a
  long ``clk4`` high phase through to the load outputs (``bus8`` changed 270 ps after a
  shift edge). Every flop of the 1:4 and the divider became a static transmission-gate
  flop, which the lighter bank later replaced by capture latches on decoded windows.
- A ``cmos_div4`` in true single-phase flops kept the operating point from converging.
  Static flops with set and reset replaced them.
- The dividers stayed balanced for about 20 ns after start, because ``vbn`` charged
  slowly through the bias cell (see start-up).
- The first sizes drew 14.7 mA for the 1:8 at tt with a 0.38 V swing, because the tail
  units carry more than 100 uA. The divider tails went from 4 to 3 units, the loads and
  the follower resistors were resized.
- ``tran 1p`` caps the time step at 1 ps, which made the testbench five times slower.
  The print step is now 5 ps.
- ngspice printed no ``rusage`` figures from this deck, so the CPU time is taken from
  the run and passed to ``rxlane.deser_check``.


V/I stage and loop filter
-------------------------

- With the outputs held across the filter (a floating source between ``out_p`` and
  ``out_n``), the first cascoded V/I settled ±20 mV from zero input at ±300 mV of
  filter voltage (tt). Its cmfb-driven sinks (2 um / 4 um) sat in triode at 0.22 V of
  drain, so the nmos cascode above them did nothing. The sinks were resized and their
  drain bias raised, which brought it to ±10 mV.
- The rest of that error came from the common-mode loop. The cmfb node had to sit at the
  sinks' gate voltage (0.34 V), which left the vref devices of the cmfb pairs 40 mV of
  drain, so the loop had almost no gain: the common mode sat 45 mV under vref and fell
  another 85 mV with ±300 mV across the filter, which pushed the low output into the
  cascode's triode region. The sinks are now three quarters fixed (vbn slices) and one
  quarter trimmed by a long, narrow device, so cmfb sits near 0.45 to 0.5 V.
- A fixed sink of long devices (2 um and 4 um length) did not track the 0.5 um tail slices
  over corners: at cold it carried more than the whole tail, cmfb went to 0 V and the
  filter common mode to 0.15 V. The fixed sink is now three of the tail's own four vbn
  slices, so the ratio holds at every corner.
- Even with 0.29 V of drain and 4 um length, the lv sinks gave only about 250 kohm, and the
  cascode's gain of about 30 left 1.2 mV of offset at ±150 mV. A regulated cascode on
  the nmos side (one booster device per output with a vbp-mirrored load) took that side
  below 2 nA. A longer pmos cascode with less drain margin made the offset worse (triode
  near the top of the range), so the pmos cascode stays 20 um / 2 um.
- When a pump turned off one mirror, its diode node rose only by its own falling current,
  so the idle output's current took more than 10 ns to die. A pmos switch now pulls the
  idle diode to vdd for the length of the pump.
- Pumps started from hold lagged by up to 20 ns, because the cascode bias nodes (vcp and
  the booster outputs) were pulled to the rails in hold and recharged from a few uA into
  about 1 pF of cascode gates. vcp now stays biased in hold and its branch and the booster
  loads carry more current. A 20 ns pump from hold still delivers only about three
  quarters of the charge of one started from the enabled state (tt), because the mirror
  diodes restart from vdd.
- In hold, the low-threshold nmos cascodes with their gates at 0 V and their sources
  pulled to ground by the sinks leaked 3 nA per output at tt. A switch under the sinks
  now opens in hold, so each cascode source floats up and its gate sees a reverse
  voltage. Leakage fell to about 0.01 nA at tt.
- A linear V/I whose Gm gives a 15 to 45 MHz loop reaches its full scale only at about
  0.5 V of detector output, while the detector swings about ±Kpd/(2 pi) (±0.11 V at tt).
  The proportional pull that the detector alone can make is therefore near the loop
  bandwidth (12 to 38 MHz at tt over the gain codes), not 2·I_fs·R·K_VCO. That figure is
  reached by the pumps only.
- In the whole lane at tt (CI-5), raising ``enable`` from hold pulled the filter's common
  mode from 609 mV to 485 mV within 6 ns, and it came back only after some 20 ns. The
  sinks started at once while the mirror diodes, pulled to vdd in hold, came down on the
  pair's own tail current, and the ring moved with the common mode by some 20 MHz while
  the loop was locking. In hold the V/I now keeps every current running and steers it
  into a dump node held near vdd/2, so ``enable`` and the pumps only switch where the
  currents go (run vi-2, ``doc/blocks/loop.rst``).
- In the first form with a dump node, raising ``enable`` still pulled the filter's
  common mode down by 7 mV and its differential voltage by 25 mV for a few nanoseconds
  (tt). The dump gates were driven by the weak nor3 and its inverter and opened about
  0.2 ns before the output gates closed, so the sinks had no path and their cascode
  drains fell by 0.12 V, which they then took back from the filter. Strong drivers cut
  the gap, but at slow the sources still joined the outputs later than the sinks (16 mV
  spike). Every output gate now passes the same nor (``home_p``, ``home_n``,
  ``sink_on``), and the dump is driven by ``park``, the nand of ``active_x`` and
  ``sink_on``, so it connects before the outputs open and opens after they connect.
- After a preset the filter's common mode sits where the loop filter's own preset divider
  leaves it (0.5905 V at tt against vdd/2), while the V/I regulated to vdd/2 less 3 mV.
  The common mode then moved by 6.3 mV at the CMFB's pace and took 18 ns to come within
  5 mV. ``vref`` is now a half-scale copy of the preset divider. A copy with
  half-width switches sat 1.5 to 2 mV high at every corner (narrow-width effect of the
  1 um nmos), so the copy uses the filter's own switch sizes, two in series.
- The common-mode amplifier had a gain of about 20 (gds 4.2 uS against gm 83 uS for the
  8 um / 1 um pair at 3.7 uA). Its output, cmfb, must sit where the sinks need it, up to
  0.18 V from the mirror's diode voltage, so the common mode settled 3 to 8 mV from
  ``vref`` depending on the corner (-7.5 mV at fast, +4 mV at slow). nmos cascodes on a
  0.65 vdd tap raised the gain. At slow the sense-side cascode then had 77 mV of drain
  and at fast the cmfb-side one 30 mV. The mirror was widened to 8 um / 2 um (sense
  higher), the trim sinks narrowed to 0.5 um / 4 um (cmfb higher) and the pairs narrowed
  to 4 um / 1 um (tails lower), after which both cascodes saturate at every corner.
- With 200 mV across the filter (fast), each output pair saw 100 mV and saturated, the
  loop gain fell and the common mode settled 3.6 mV low. Each pair now has split tails
  with 40 kohm between them, which keeps the loop gain up to 150 mV on each output.
- In hold the amplifier first ran on a single pair at half the current of the output
  pairs. At enable the mirror's diode had to move by 70 mV, cmfb fell by 35 mV meanwhile
  and the common mode overshot by 6 mV over 20 ns (fast). The dump pairs are now copies
  of the two output pairs, steered at their drains like them, so the mirror carries the
  same current in both modes.
- The offset table of run vi-1 headed "code 0, ±150 mV" gave the largest offset over
  ±100 mV, because the bench swept the filter in 100 mV steps. The sweep now includes
  ±150 mV.
- Under KLU the bench found no operating point for the code 1 gain sweep at slow and for
  a pump state at fast (gmin stepping, source stepping and the transient operating point
  all failed). Under SPARSE every point converges, so the bench runs on SPARSE.
- The hold leakage read 13 nA into each node at zero volts across the held filter (tt)
  and 0.0006 nA at 1 mV, and -0.6 nA at 1 mV at fast. The filter's C1 plates reach DC
  only through R, and their voltage error at the solver's tolerance reads as nanoamperes
  across R. Tightening reltol helped only when set before the deck's first analysis, and
  one such run did not finish. The hold points now hold the V/I's outputs without the
  filter. The hold figures of run vi-1 came from the same method and may carry the same
  error.
- Without the filter the hold points at ±300 mV read 0.0004 to 0.02 nA at every corner,
  but the point at exactly zero still read -6.5 nA at tt (0.08 nA at slow, 0.0002 nA at
  fast and cold). The cause was not found in the time left, and the tt figure is marked
  as not established in the block notes.

Latch and detector benches
--------------------------

- Under KLU the latch bench's own operating point before each trial failed at tt (dynamic
  gmin, true gmin, source stepping and ngspice's transient operating point all failed,
  "timestep too small" in a clock buffer follower). A deck of 26 operating points could
  therefore neither use KLU nor fall under 90 CPU seconds. The bench now takes one
  operating point for each latch and runs its 13 trials in one transient that the
  control block stops twice a trial.
- In one transient with a constant input in each trial, the decisions followed their own
  history: the search ended at codes 32 and 28 with residuals of -24.1 and +16.1 mV (tt),
  against 42 and 21 with about 2 mV once each trial was balanced. The hold pair that is
  on warms by about 0.1 K in one 60 ps hold (0.44 K after five equal decisions), and the
  master keeps a trace of the last decision. Each trial now has a second clock edge
  whose input is forced 100 mV beyond the level, opposite to the decision just sensed on
  the latch output, so that both hold pairs carry the same heat.
- An operating point with the bench clock at its crossing resolved the master latch in
  the operating point (6.3 K on one hold device, 0.1 K on the other), and the threshold
  then drifted by about 10 mV over the next 7 ns (A at code 42 read -10.6, -10.1 and
  -8.6 mV in three 2.4 ns bisections). The operating point is taken with the clock low,
  as before, where the master tracks and no hold pair conducts.
- The static-clock operating point itself is far from the running slice: with it the
  clock buffers sit at 28 K and 0.2 K and the master tail switches at 13 K and 0.2 K,
  and the threshold of A at a fixed code 40 read +6.6 mV in the old bench against
  +10.6 mV right after the operating point in a clocked run. After 20 ns of 10 GHz
  clock with alternating data, A at code 42 read -0.6 mV, where the old bench's search
  had stopped at code 37. The bench now runs the 10 GHz clock with alternating bits for
  0.36 ns before its trials (warm-ups of 0 to 3 ns gave the same codes at tt) and clocks
  its trials with a 50 % duty pattern. The warm-up data start at zero, so that the
  operating point holds the input pair balanced as before.
- With the clock held in a track phase of 80 ps or 200 ps before each trial's edge, the
  bisection at fast and cold still followed the forced decision of the trial before:
  the decisions alternated from one trial to the next and the residuals converged on
  +5.375 mV (fast, A at code 41 and B at code 33) and -5.375 and +5.375 mV (cold). At
  code 41 the same input gave a positive decision after a positive forced edge and a
  negative one after a negative forced edge. The master thus keeps more than 5 mV of
  memory of its last hold for at least 200 ps at fast and cold (slow behaves the same
  way), and the residual that the bench prints there is where the bisection stopped
  inside that band, not its centre. The cause in the latch is open. Setting the next
  trim code at the first stop of the trial before, 190 ps ahead of its decision, did
  not change it.
- The latch deck's first operating point at slow failed every method under KLU
  (singular matrix at a clock buffer's thermal node). With ``gshunt=1e-12`` both
  operating points of the deck converge by dynamic gmin stepping at slow, fast and
  cold, so the deck keeps KLU with that option.
- A largest step of 5 ps stopped the latch run at 4.4 ns with "timestep too small" in a
  clock buffer follower right after a stop. The latch bench keeps 2 ps. 3 ps gave the
  same codes and residuals at only 1.13 times the speed.
- In the detector bench the V/I output current takes several nanoseconds to settle
  after the operating point: in a 1 ns window starting at 2 ns the scan currents were
  about 20 times smaller than in the 4 to 16.4 ns window, and two clock delays 8 ps
  apart measured there gave a slope 4.5 times too small, which put the lock error of
  density 0.5 at +7.1 ps against +13.4 ps. Windows that feed the slope and the zero
  start at 4 ns again. The scan keeps 2 to 3 ns, where the first harmonic's phase came
  out within 0.2 ps of the lock point at tt (but see the next item).
- The detector bench with both bracket runs over 19.3 ns cost 91 CPU seconds at cold
  with other runs on the machine. Its windows were cut from 6.35 ns to 5.35 ns and the
  settling after the density switch from 2.5 ns to 2.0 ns, for 65 to 80 seconds at the
  four corners.
- The scan on the V/I current over 2 to 3 ns put the slow corner on a false zero
  (Kpd 0.12 V/UI, lock error +76 ps). The scan now reads the sampled output, whose
  harmonic gave the same lock point at tt within 0.01 ps.
- With that memory, a bisection that ends inside the band prints a residual that may be
  several millivolts closer to zero than the latch's worst threshold, and 3 of 4
  mismatch samples at tt printed 5.375 mV, inside the 6 mV row, where the previous
  bench had failed it. The bench now tests the levels 1 mV either side of its result,
  each after a forced edge of the other sign, and voids the run with an error when a
  decision follows the forced edge. It then fails at every corner, tt nominal included
  (two of the three tests at tt), until the memory is removed from the latch.
- The fixes above brought the latch bench to 87 CPU seconds at fast and cold with other
  runs on the machine. The warm-up was cut from 0.66 ns to 0.36 ns and the bisection from
  seven steps (0.25 mV) to five (1 mV).

Measurements and their tests
----------------------------

- The settling test on 4 ns means of the filter and detector voltages failed on a locked
  loop, because the loop follows the transition density of PRBS7 along its 12.7 ns period.
  ``waves.settled_phase`` now takes the delay from each data edge to the next rising clock
  edge, averages it on the circle over each whole pattern period, and returns the start of
  the first period from which consecutive period means stay within the tolerance. The same
  pattern-periodic ripple judged over 4 ns windows never settles, which a test keeps.
- The period boundaries were first placed at the first data edge after the start. Edge
  times that move by a fraction of a picosecond then fell on either side of a boundary
  and moved whole edges between periods. The boundaries now sit half a bit before a data
  edge, where no edge can fall.
- A clock cycle missing where no data edge fell went unnoticed, because only the cycles
  that hold a data edge were checked. Every clock interval inside a period is now checked.
  A clock that stopped before the data made the measure judge only the periods before the
  stop and report a settled loop. A signal that stays quiet for more than 16 bits before the
  end now fails the measure.
- The polarity check of the single-bit response compared the main cursor with zero. On an
  inverted response the peak search found the smallest negative post-cursor and returned a
  small positive main cursor. The response's largest rise is now compared with its largest
  dip.
- The energy check refused only a negative total, so a vdd current of the wrong sign beside
  the larger vcc power passed. Each supply must now deliver a positive energy.
- A deck made only of the delay line's post-processing lines did not run, because ngspice
  in batch mode refuses a deck with no analysis. The test deck runs an ``op`` first.
- A rectangular current pulse on the sample grid integrated to half a sample more at each
  edge under the trapezoid rule, so a known answer of 2.4 pJ came out 1 % high. The test
  pulse now has its edges between samples.
- One planted fault is not caught: the lane analysis taking its energy over one bit fewer
  with the window shortened to match. Its figure moves by less than 0.01 %, which is no
  fault in the energy per bit.

Retiming paths
--------------

- With Q or /Q selected, the latch clock of the clock runs ran at half rate at some delay
  codes and stopped at others (quadrants 1 and 3 at tt). The cause was the clock run's
  bench, not the cells: its load latch had its outputs on nets named ``q_p`` and ``q_n``,
  which are also the ring's Q outputs. The latch's output resistors and slave pair sat on
  the Q phase, which then swung from +16 to +370 mV about a mean of +149 mV and never
  crossed zero, and with Q selected the latch's own output fed its clock through the
  quadrant select and the delay line, a loop that divides by two. The latch outputs of the
  clock run now have nets of their own (``latch_p``, ``latch_n``), and the run loads the
  delay line with four clock buffers as ``lane_core`` does. The same decks then gave a
  full-rate clock at quadrant 1, code 20 and quadrant 3, code 31 (tt, band 69, 3 ps step).
- With the outputs shorted onto Q and quadrant 1 or 3 selected, the operating point of the
  clock run failed under KLU (dynamic and true gmin stepping, source stepping and the
  transient operating point). With the nets separated it converges under KLU at every
  quadrant. A static operating point of quadrant_select and delay_line alone, with DC
  inputs, also failed under KLU and converged under SPARSE (a scratch deck for the supply
  current, not a bench).
- The delay line drew 7.2 mA against its 6 mA budget (six stages of 1.2 mA). Three
  attempts at 1.0 mA a stage (0.9 mA in the output stage) were run before the one kept:

  - 400 ohm loads with the bank scaled to 0.8 and the smallest capacitor taken out of the
    first stage kept the largest step (1.92 ps at tt) but cut the range to 39.3 ps at tt,
    which scales to about 35.5 ps at fast (not run there).
  - The earlier 333 ohm loads and bank, at 333 mV of swing, gave 39.0 ps at fast but
    steps of 2.49 ps at cold (bits 3 and 4 over binary), and with those two bits trimmed
    by 4 % the swing at slow fell to 178 mV at code 31 and the last steps reached 2.8 ps.
  - 400 ohm loads with bits 1 to 4 at about 0.87 of their area passed slow and cold
    (43.8 ps, largest step 1.91 ps at cold), but the slow-to-fast ratio of the earlier
    runs put its fast range near 35 ps, so its fast run was stopped and the bank enlarged.

  - The same line with bits 1 to 4 at 1.58, 2.25, 3.13 and 4.46 um square gave 38.8 ps at
    fast and a largest step of 2.18 ps at cold, but at slow the swing fell to 177 mV at
    the top codes and the largest step reached 4.4 ps.

  The kept line has 400 ohm loads at 1.0 mA (400 mV inside the line, as before), the
  smallest cap_cmim for bit 0 in every stage, and bits 1 to 4 at 1.55, 2.21, 3.07 and
  4.37 um square, between the last two. Its margins are thin at both ends: range at fast
  and swing at slow. The slow corner's swing at the top codes is what limits a line of
  1.0 mA a stage.
- The delay line bench averaged the delays read at the first and fifth input edges before
  unwrapping them. Where the delay came within a picosecond of one period (code 29 or 30
  at slow and cold), one reading wrapped and the other did not, and the bench printed
  about 50 ps for that code and a negative range. Each reading is now unwrapped against
  the other before the two are averaged.
- With the period check in the clock runs, the band search stopped at slow and cold on
  its first trial (band 64, 2 ns runs read from 1 ns). At cold the first interval of the
  latch clock was 108.4 ps against 122 ps for the ring, because the path was still
  starting, and at slow the ring itself was still drifting. The latch clock is now
  checked over the last 3/8 of each run, and every interval is compared with the ring's
  own interval at the same time instead of its mean. That cured cold, but not slow: at
  band 64 the ring ran at 125.8 ps from 0.35 to 1.2 ns and then slowed to 131.0 and
  138.6 ps by 1.9 ns, and the path's delay moved with it, so the latch clock's intervals
  fell to 122.1 ps while the ring's stood near 125.5 ps. The band search's 2 ns runs are
  too short for the low bands at slow, which also makes its frequency reading there a
  mean over a drifting ring. This is open. The slow paths were run at band 114 (the ring
  bench's band for 10 GHz at slow) without the band search.
- At slow, with Q selected at band 114, the operating point of the clock run failed at
  codes 0, 10 and 20 under KLU and at code 0 under SPARSE as well (gmin stepping, source
  stepping and the transient operating point), while the I paths at the same band ran.
  The cause is open, so the Q, /I and /Q paths at slow are not proven.
- The failing operating point at slow gives NaN at the first dc iteration ("the
  temperature limiting function received NaN"), with singular-matrix warnings at a
  switched plate of the ring's band bank, and every later method starts from it. A
  transient operating point of 4 ns in 2 ps steps, with nothing tried before it, reaches
  the operating point. A clock run whose dc operating point fails now runs again that
  way, for 6 ns, and the lane bench prints how many did (``transient_op_runs``). At band
  112 and slow, Q, /I and /Q at code 0 then gave full-rate clocks with interval errors
  of 0.009 to 0.012 % (run slowq-2). The lane bench's path table at band 112 and slow,
  codes 0, 16 and 31 of each quadrant (run slowtable-1, nine of its twelve runs from a
  transient operating point), gave full rate on every path, the largest interval error
  1.16 % at quadrant 0, code 31.
- With every path table run through, the lane bench at slow (run lane-4) stopped at its
  first loop-open run: lane_core ran at 9.70 GHz at band 112, against 10 GHz in the band
  search, and needed 625 mV on its filter. The band search reads the ring from 1 to 2 ns
  of its clock runs. At slow the ring starts at 97.2 ps and steps to 102.9 ps at about
  1.3 ns, once its swing has grown (at tt it steps from 85.9 ps to 99.9 ps before 1 ns),
  so the reading mixes the two. With clock runs of 3 ns read from 1.5 ns (run band3-1),
  band 112 read 9.708 GHz at slow, as lane_core ran there, and the search chose band 117
  at 10.020 GHz. The band search does not take 3 ns runs yet.

CMOS 1:4 bank
-------------

- The first capture windows were decoded from the divider with ``clk`` taken inverted, so
  that ``clk`` rose near the middle of each converted bit as before. The divider and the
  decoder closed the windows 420 to 640 ps after the ``clk`` edge at tt (measured in the
  next run, same cells), at or past the end of the bit, and the deser bench gave 17 bit
  errors in 160 compared bits at tt. ``clk`` is now taken from ``c`` without inversion,
  so it rises as the converted bits change and the same delay puts each closing near the
  middle of a bit (0 errors at tt).
- With ``clk`` rising at the bit change the windows still closed 600 to 710 ps after the
  edge at slow, 40 to 150 ps before the next change of the converted bit. The decoder
  gates were too small for the 16 to 26 fF of each window line, and the Gray port
  inverters and ``clk4`` hung on the counter's own nodes. The decoder was sized up, the
  port drivers were moved behind ``a_n`` and ``b_n``, and the data now reach the capture
  latches through one inverter (q2, q3) or two (q0, q1), which delays them with the same
  corner spread as the divider.
- The clock rate testbench at first measured the input period from ``v(c_p)-v(c_n)`` in a
  ``meas`` statement, which ngspice refuses. The difference is now a vector of its own.
- ``clk4`` was first taken as not a, which rises as the bus starts to change and falls as
  window 3 closes. The last bus lines (``q3``) then settled only 272 ps (tt) before the
  falling edge, with 1.68 ns after it. ``clk4`` is now not b, which falls one ``clk``
  period later: 1085 ps before and 872 ps after at tt.
- The tail check in the deser bench looped over converter names with ``v(xd32.$name.t)``.
  ngspice read ``$name.t`` as one variable, every ``meas`` failed and the printed maximum
  stayed at its start value of 0. The loop now runs over whole node names, and the
  maximum starts from the first measurement, so a failed one leaves no figure.
- The ratio of the ``clk4`` period to the input period read 3.9998 at slow, from crossing
  times interpolated between time points. The testbench now counts the input edges over
  nine ``clk4`` periods for ``div_ratio`` and prints the single-period ratios beside it.

Loop acquisition
----------------

- The loop could not capture the ring at the closing. Its lock-in range at gain code 3 was
  42.5 MHz at tt and 17.2 MHz at slow (run vg-1), against a ring 24 to 35 MHz off. Code 3
  was set by the degeneration, and the 10 um / 0.5 um pair alone allowed at most about
  60 uS at slow. The pair is now 40 um / 0.13 um in weak inversion with a 1 um piece of
  degeneration left at code 3, which gives 99.7 uS and a lock-in of 53.9 MHz at slow
  (run vg-3). The loop closes at code 3 and steps down to the band's code.
- Code 3 was the operating code of the slow corner (band 117). With its Gm raised for
  acquisition, slow's loop would have run at 73 MHz. Code 2 was raised instead (R6 from
  68 um to 56 um, 22.0 uS at slow, 17.5 MHz) and ``rxlane.loop.gain_code`` now gives
  code 2 from band 40 up, so code 3 serves acquisition only.
- A first 80 um / 0.25 um pair gave the same Gm but 209 fF of input capacitance at code 3
  (37.5 fF before), which added about 40 % to the detector's output node (2.2 kohm with
  about 0.45 pF). The 0.13 um pair has 78 fF and the old gate area, so its offset from
  mismatch is not worse.
- The V/I bench reads R from the step across it during a pump and C1 from the slope of
  the plates. Part of the pump current then charges C2 along the ramp (about 0.8 uA of
  14 uA at tt), so R read 8.66 kohm and C1 3.58 pF, against 9.33 kohm, 3.33 pF and
  0.207 pF from the filter's admittance (run vg-3). R·C1 agrees within 0.2 %. The loop
  figures now take R, C1 and C2 from the admittance (``rxlane.blocks.vi_gains``).
- The lock-in range printed by the lane bench is the small-signal 2·Kpd·Gm·R·K_VCO,
  capped at the reach. At the detector's sine peak the V/I delivers 7.47 uA at slow
  (run pk-1), which gives 44.7 MHz, short of 50 MHz. Even a pair without degeneration
  cannot give more than about 0.8 of the full scale at 90 mV, so the full scale at code 3
  must rise. This is open.
- The level shifter's bias pole lies at 39 to 59 MHz (run ls-1), against 10 times the
  crossover at the acquisition code (at least 440 MHz). It is open on the level shifter.
- With the data slipping past the ring in each direction (runs slip-1 and slip-2), the
  detector's S-curve zero came 8 to 21 ps later in the faster run than in the slower one,
  a lag of 0.84 to 2.08 ns depending on the window read, against at most 0.5 ns. The
  detector's output node (2.2 kohm with about 0.45 pF) accounts for about 1 ns, and the
  rest moves with the window while the detector's output common mode falls over the run.
  This is open on the detector.

- Runs tr-1 and tr-2 are the lane bench at tt on the thermal start with the V/I of run
  vg-3, an 80 ns lane and the step-down at 33 ns, tr-2 also with the ring-driven detector
  bench and the 2 ns pd_converter coupling. The ring came 2.6 and 2.5 MHz from the bit
  rate over the last 2 ns before the closing, 0.042 of half the code-3 lock-in. At code
  3 the loop then swung in a limit cycle of about 30 ns. In tr-1 the ring went from
  +22 MHz to -67 MHz and back to +58 MHz, the filter through ±150 mV, and the
  detector's output sat at -80 mV or +60 to +90 mV for 8 to 12 ns at a time. The lag of
  the detector path (0.84 ns in run slip-2) and its output node of about 1 ns take the
  41° that the filter leaves at code 3's 90 MHz crossover to below zero. After the
  step-down to code 2 the ring was still 15 to 21 MHz slow from 56 to 70 ns, slipping, and
  neither run settled. The unsettled eyes were 238.5 and 248.0 mV, the energy 17.99 and
  18.00 pJ/bit, and each bench took about 81 CPU minutes with the two side by side. The
  closing error is no longer what stops the loop. The detector's output pole or a lower
  acquisition Gm with the same reach must come first (``acquisition_phase_margin`` in
  ``signoff/pending``). The lane now steps down 20 ns after the closing and runs 60 ns,
  so that the fast corner fits CI.

- Run CI-8, a local CI run with the vbn_core hold, the 60 ns lane and the 2 ns
  pd_converter coupling, ran the ring 9.16 MHz (tt) and 13.66 MHz (slow) above the bit
  rate over the last 2 ns before the closing, with a drift of 0.03 and -0.20 MHz/ns after
  it. Neither lane settled: the unsettled eye over the last PRBS7 period was -46.4 mV
  (tt, clock 37.5 ps from the centre) and 206.2 mV (slow). With the detector gain that the
  lane measures at slow (0.405 V/UI) code 3's lock-in is 39.3 MHz. The fast bench stopped
  in the h1 sweep (see the detector section below).

- The limit cycle of runs tr-1 and tr-2 came from the V/I, not from the detector. Its
  transconductance at code 3 had -48.5 degrees of phase at 30 MHz and -137 degrees at
  100 MHz (ac run vi-ac-1, schematic, tt; -47 and -131 degrees at code 2). In tr-1 the
  filter voltage lagged the detector's output by about 2 ns and showed no proportional
  step when the output changed sign: the loop worked on its integral path alone and
  swung at about 33 MHz, the frequency at which the V/I's lag used up the filter's
  margin. The mirrors and cascodes had been sized for matching (20 um by 1 and 2 um
  pmos), so their gate capacitance put poles near 80 to 90 MHz on d_p and mirror_p (-19
  and -20 degrees each at 30 MHz, and -9 more on source_p), and the 40 um input pair
  added its drain to d_p. The mirrors are now 4 um
  by 0.35 um, the cascodes and their replica 4 um by 0.4 um, and the pair 16 um; the
  V/I's phase at 50 MHz fell to -11 degrees at code 3 and -6 degrees at code 2 (vi-ac-2).
  The cost is matching: the mirrors' area fell by 14, so their current mismatch, and with
  it the V/I's offset, grows by about 3.8 (``lock_point`` and R42 stay open).
- Code 3 also gave a crossover near 90 MHz, where even a V/I without lag leaves little
  margin beside the detector's output node and the filter's ripple pole. The code-3
  degeneration resistor R7 went from 1 um to 8 um (68.8 uS at tt against 128.5 uS), the
  detector's output capacitors from 16 um to 11 um squares (about 0.45 ns with their
  divider) and the filter's ripple capacitors from 8.2 um to 4 um squares (C2 from 207 to
  117 fF). The lane bench now measures the phase of the detector's output node and the
  V/I at each code in an ac run (``loop_path``) and counts it in the phase margin that it
  prints. At tt this gives a code-3 crossover of 66 MHz, a margin of 38 degrees with the
  path (62 with the filter alone) and a lock-in of 74 MHz. The lower code-3 gain lowers
  the lock-in at the slow and cold corners as well (``acquisition_lock_in``).

- Run tr-3, the lane bench at tt with the V/I, detector and filter above and the data
  still sent from the transmitter's own start, pulled in without a slip. The gate-to-pair
  delay went from 93.5 ps at the closing to 22 ps by 30 ns, the ring reaching +62 MHz on
  the way. The acquisition and the 12.3 MHz that the ring still ran fast at the closing
  left the filter's integral state about 40 mV from its final value at the step-down, so
  code 2 held the phase about 10 ps from the lock point with the detector's output near
  -75 mV. That offset decays with the filter's zero (R C1 = 31 ns) and was still about
  8 ps at 60 ns, so the sampling phase did not settle (unsettled eye 243.4 mV, 70.4 CPU
  minutes).
  The fast corner's run of the same code (cf-1), where the data happened to meet the
  ring within 3 ps of the lock point at the closing, settled 25.8 ns after the closing and
  compared 224 bits with no error (eye 220.8 mV).
  The lane now sends its data late enough to meet the lock point at the closing, and starts
  its filter where its loop-open run's ring would have been on the bit rate. The first
  placement read the gate-to-pair delay over the 2 ns before the closing and stopped the
  bench (run tr-4): only 4 gate crossings fell there, because the first data reach the
  detector about 1.7 ns after t = 0 and the pattern starts with long runs. The delay is
  now a straight line through the loop-open run's delays from the closing to its end,
  taken back to the closing. Acquisition from an
  arbitrary phase is therefore not shown by the lane bench. With the tail of tr-3 it would
  need a lane well beyond the 60 ns that the CPU budget allows.

- Run CI-9, a local CI run on a clean clone, is the first in which the lane compared bits:
  with the data placed and the filter started on the bit rate, every corner settled (12.7,
  25.4, 0.4 and 12.7 ns after the closing at tt, slow, fast and cold) and compared 352,
  224, 480 and 352 bits with no error. The eye over the compared bits was 250.4, 266.6,
  214.2 and 289.3 mV. The placement came within 3.7 ps of the lock point at tt and 14 ps at
  cold, read as the gate-to-pair delay over the first 5 ns after the closing. Run CI-10,
  the same lane code with the met rows taken off the pending list, gave the same lane
  figures at every corner and took 67.8 minutes against CI-9's 80.5, which had shared the
  cores with other runs.
- The ring-driven detector bench reads a lock error 2.0 ps smaller at tt than the
  trapezoid clock did (+11.71 against +13.74 ps at density 0.5) and a Kpd of 0.679 against
  0.73 V/UI, so the lane now sends its data 0.1 to 2.9 ps off its earlier placement and its code-3
  lock-in fell with the measured Kpd (68.3 MHz at tt, 24.4 MHz at slow, run CI-11). In run
  CI-11 every corner still compared bits with no error (480, 224, 480 and 352 bits), and the
  tt lane settled 0.04 ns after the closing instead of 12.7 ns. The mismatch samples of the
  lock point spread over -42.0 to 64.3 ps, against -10.8 to 39.2 ps with the trapezoid
  clock in CI-10. One cold sample was voided: at one edge the pair's current was largest
  1.6 ps after the flip and no later rise exceeded it, so the bench found no crossing for
  that window's opening (its measures in the log of cold sample 3). CI-11 took
  72.0 minutes.

Detector switch drivers and the ring-driven detector bench
-----------------------------------------------------------

- The ring-driven detector bench of these runs (the pair on the ring's I phase through
  the level shifter, printing non-overlap, flip depth, window, charge after the window by
  run length and the output common mode in 0.5 ns bins) was run with the pd_converter's
  coupling cut from 10 ns to about 2 ns (runs pd-7 to pd-12). In the local CI run CI-8
  that coupling stopped the lane bench at fast: the h1 threshold sweep, which loads the
  CTLE with the pd_converter, failed its operating point at vin_p = -0.2 V in latch A,
  and the same deck with the 10 ns coupling passed (threshold -4.98 mV at code 0, run
  h1-fast-1). The converter and the detector bench are therefore back as they were, and
  the ring-driven bench was not kept, because it was only run with the 2 ns coupling.
  Its figures below stand as a record of those runs.
- A break-before-make driver built as a cross-coupled nand pair behind input inverters
  (three stages from the converter) swallowed single bits. At tt an 8 um / 4 um inverter
  into about 25 fF takes 21 ps to fall and 30 ps to rise (run pd-p1), so the three stages
  put the switch gates about 185 ps behind the data edge with 35 to 45 ps of non-overlap
  at 0.4 V, and three edges one bit apart gave one closing in the ring-driven bench (run
  pd-p2). A single nor stage with the other phase as its second input reached the gates
  about 250 ps late with the same loss (run pd-p3). All schematic, tt. Neither was kept.
  Any break-before-make logic must stay within one stage of the converter here, which
  points at ratioed output stages or at a converter that delivers the non-overlap itself.
- Single-stage drivers skewed towards the break (6 um pmos, 12 um nmos) gave 10.7 ps of
  non-overlap at 0.4 V at tt but moved the window later, and the lock error at tt went
  from +16.9 to +25.3 ps (density 0.5) and from +19.9 to +27.3 ps (density 0.25) in the
  ring-driven bench (runs pd-4 and pd-p4, schematic). Not kept, because the lock point got
  worse. A non-overlapping driver needs a window that is timed from the closing gate, so
  that a later flip does not move the lock point.
- Grounding the plates at a raised level (0.1 to 0.3 V from an rppd divider) to keep the
  flipped plate above the open switch's threshold left only twice the difference between
  the tail's rest level (0.40 to 0.45 V) and that level across the capacitor, shared with
  about 40 fF of tail (pair sources, switch junctions). The tail fell by only 0.09 to 0.16
  V and Kpd fell to 0.001 to 0.035 V/UI in the ring-driven bench (runs pd-p5 to pd-p7,
  schematic, tt). A reset through two series 6 to 8 um switches from a replica of the
  pair's threshold (followers on lo_p and lo_n) had a time constant near 160 ps with the
  capacitor and the tail, so the tail was not back at its rest level by the next bit.
  Neither was kept. A reset must cut the pair from the capacitor and restore a small node,
  and the flip needs the plate low at ground.
- With the ring started from its operating point, its phase was set by the first data
  edges (kickback through the pair and the level shifter), and two clock delays 4 ps apart
  measured 80.43 ps and 80.41 ps of delay (run pd-p8). The bench now kicks the ring at 10
  ps with 300 uA for 30 ps, steps the clock delay 5 ps either side, and takes the slope
  against the measured delay. The data still pull the ring: at tt the measured step was
  6.4 ps at density 0.5 and 2.0 ps at density 0.25 for 10 ps set (run pd-6).
- ``reset`` reloads the circuit, which dropped the band code set by ``alter`` and the
  ``save`` list (every node was then saved and the run slowed). The band code is now a
  parameter of the band sources, and the ``save`` line follows each ``reset``.
- The data as a behavioural source of ``pwl(time...)`` registers no breakpoints, and the
  converter's HBT stopped the run with "timestep too small" at 9.58 ns. The data are now
  piecewise-linear sources whose times are parameter expressions of the ring's period.
- ngspice's ``vector(N)`` holds 0 to N - 1, so the charge sums started from their index
  and read 6e14 fC. Every accumulator is now ``vector(N)*0``.
- At slow the band run's ten periods did not fit in 2 ns at code 70 (run pd-4), and with
  five periods (136 ps each) a single correction from the geometric band table clamped at
  code 127 (94.1 ps, run pd-5). The bench now makes two corrections over five periods
  each, and times the data from fifteen periods of the last code. Its last transient ends
  0.35 ns after the last window in ring time, since at slow the ring's period stretches
  the pattern beyond 16.9 ns.
- The ring-driven bench now runs with the converter's 10 ns coupling (runs pdring-tt to
  pdring-cold, schematic). Because the data start at zero differential, the converter's
  outputs start at its trip point, and over the first window the centre of their swing
  lay within 24 mV of it. With both densities in one run, the data had pulled the two runs'
  delays to 0.93 ps apart by the density 0.25 window at tt (run pdring-dev3), so the
  slope rested on less than a picosecond. The density 0.25 data now start another 5 ps
  further out on each side, which gave 10.2 ps at tt (run pdring-tt).
- The window at a tenth of the pair's peak current never closes before the next edge
  after a single bit on the present cell, because the current left from one edge is still
  above that level when the next flip starts. The bench counts such windows and leaves them
  out of the end, the centre and the charge after the window, and takes the opening from
  the current's lowest point before the peak. ngspice's ``meas ... when`` with ``from`` or
  ``td`` misses a crossing whose earlier sample lies before that bound, which at the 5 ps
  step lost the opening of the fastest rises (run pdring-dev2), so the search for the
  opening starts 40 ps before the flip.
- The ring-driven bench cost 167 CPU s at fast (run pdring-dev5), nearly all of it in the
  transient analyses. The windows now start at 2.0 and 8.9 ns of ring time, with 1.5 ns of
  settling after the density change, the scan takes three runs of 1.2 ns, and the band
  runs take 1.6 ns with the band sources altered in place. The bench then took 98 to 128
  CPU s over the corners (runs pdring-tt to pdring-cold).

Window cut trials
-----------------

Two cells with a window that a cut ends were built and run on trial copies of
``phase_detector`` (drain paths: runs pdc-*, source link: runs pds-*). Both met the lock
error at tt, the drain paths on the ring-driven bench and the source link only on the
trapezoid-clock bench, and neither was taken into the product, because each lost single bits at slow
and cold, where the whole lane compares bits today with the plain drivers. The notes in
each list follow the trial cell from one revision to the next. Both point at the same
limit. The converter swings about 0.3 to 1.0 V with 40 to 50 ps edges, and the window
logic needs drivers of two or three stages behind it. Each stage shortens a single bit by
some 15 ps at cold, so the next cell needs a converter with a full swing or window
switches light enough for the single driver stage.

Drain paths (runs pdc-*)

- A window signal made as an exclusive or of the converter's outputs and a delayed copy,
  one gate from the converter beside the switch drivers, never switched within a bit.
  The converter swings only about 0.3 to 1.0 V around its trip point with 40 to 50 ps
  edges, so every gate that it drives beside the drivers was slow, and its load slowed the
  drivers as well (runs pdc-e1 to pdc-e3, tt, schematic). Every window edge is now taken
  from the rail-to-rail switch-gate phases.
- Complex gates (and-or-invert) of the phases and their delayed copies, driving 12 um
  cascodes between the pair drains and the outputs and a restore switch from their
  complement, ended the window about 125 ps after its edge, because their two-high pmos
  stacks drove about 35 fF. The lock error was +23.7 ps at density 0.5 and +27.9 ps at
  0.25 with Kpd 0.35 V/UI (run pdc-e9, tt, schematic). The window is now made in the
  signal path: each output reaches its pair drain through two series nmos, one gated by
  a phase and one by the delayed inverse of that phase, so a path opens with the rising
  phase itself and closes when the delayed copy falls. The tail is restored from a
  follower level through the same kind of series pair, and the drains are equalised
  after the window.
- With three inverters behind the converter, the operating point under KLU failed
  ("timestep too small" in the converter's input HBT) in about half of the sizings tried
  (runs pdc-e6, pdc-e7 and pdc-e21c). The bench starts with equal inputs, so every
  inverter sat at its trip point. The input inverters' nmos is now 5 um instead of 6 um,
  which puts their trip point just above the converter's replica and gives both phases
  high at the operating point. A 100 kohm pull-up on the input inverters' outputs in its
  place failed at cold.
- The window's end is set by the delay from a phase to its delayed inverse. One inverter
  (8/4 or 12/6 um) ended the window too early, and Kpd fell to 0.05 V/UI (runs pdc-e20a
  and pdc-e20b). Three inverters kept a single bit's window open until the next
  edge and gave +11.2 to +15.0 ps (runs pdc-e19c and pdc-e20c). Two inverters of 8/4 and
  24/12 um from the same phase gave -0.2 ps and +1.1 ps (run pdc-e21d), and the cell as
  last revised gave -0.17 ps and +1.07 ps with Kpd 0.742 and 0.474 V/UI (run pdc-1, ``signoff
  sim`` at tt, schematic).
- Drivers skewed towards the break (16/16 um) made the bench's tail-dip measure fail, with
  no half-depth crossing after the gate edge (runs pdc-e19a and pdc-e19b). The cause was
  not found in the time. The drivers overlap by 19 to 30 ps at 0.4 V (run pdc-w1, tt, a
  waveform run of that cell near its lock point), so the non-overlap is still
  open.
- At cold the three inverters behind the converter lose single bits: the phase of a
  single bit reaches only 0.41 V (run pdc-w2, a cold waveform run), so the lock error and
  the d_pd of 357.6 ps of run pdc-2-cold come from skipped edges. Lighter second inverters (6/3 or 8/4 um, with 16/8 um drivers) let one
  phase of a single bit through but not its complement, and moved tt to +6.1 and +9.8 ps
  (runs pdc-e22 and pdc-e23). With the input inverters' nmos back at 6 um the operating
  point failed at cold and tt moved to +9.6 and +11.9 ps (run pdc-e24). The stage after
  the converter must carry no more load than the old single driver, so the window logic
  needs fewer stages or a converter with a larger swing.
- The bench takes the first gate crossing after each source edge. With a data-to-gate
  delay above one bit (116.6 ps at density 0.5 and 119.1 ps at 0.25 in run pdc-w1) it
  pairs the first crossing of a single bit with both of its edges, so d_pd printed
  93.8 ps at tt (run pdc-1), and the lock error and widths are averages over that set of
  crossings.
- The single bits at cold were lost in the inverters behind the converter, not in the
  converter. A run of the converter and the cell alone with isolated bits (run pdc-c0,
  cold, schematic) showed the converter's outputs crossing its trip point 98 ps apart for a
  single bit, the first inverters' outputs 71 to 95 ps apart, the second ones 40 to 85 ps,
  and one phase not reaching the switch threshold. At cold every stage took 45 to 55 ps
  for the first edge after a run and 30 to 40 ps for the next one, because no node settled
  within a bit, so each stage shortened a single bit by about 15 ps. The 12/5 um first
  inverters added about 12 ps more on the side whose output falls first. The phases
  carried about 118 fF (a run with forced driver inputs, pdc-c1), of which the window
  devices took 30 fF, the delay inverter 23 fF and the restore devices 13 fF.
- A replica matched to the 12/5 um inverters moved the converter's centre by 2 mV and kept
  the loss (run pdc-c2). One stage fewer (12/6 um into the drivers), a fourth stage,
  matched 12/6 um stages and cross-coupled keepers on the first or second stage all lost
  single bits at cold (runs pdc-c3 to pdc-c6).
- The final trial cell had 6 um window and restore devices, 12/6 um first inverters, 10/5 um second
  inverters and 16/12 um drivers, and the converter coupled through 17 um squares instead
  of 8.2 um (its swing at the first inverters rose from 0.24 to 0.92 V to 0.14 to 0.99 V at
  cold, run pdc-c7) with its bias resistors shortened to keep 10 ns. The converter's replica
  is 6/3.3 um, one finger of the first inverters with an nmos a tenth wider, so equal inputs
  sit just below their trip and both phases are high at the operating point. With the
  replica's trip above the inverters' (both phases low), the tail, plates and window nodes
  floated and the ring-driven bench's operating point failed under KLU at tt. Lighter
  drivers kept more of a single bit (12/12 um reached 89 % of vdd at cold, run pdc-c9),
  but they slowed the flip and Kpd fell to 0.32 V/UI (run pdc-q2), and a 4/2 um delay
  inverter moved the lock point about 11 ps later (run pdc-q1). Runs pdc-q1 and pdc-q2
  used the trapezoid-clock bench of the previous revision at tt. Those sizes keep a
  single bit at 80 % of vdd at cold and 92 % at slow (run pdc-c10) and put the lock point at
  +1.38 and +1.36 ps on the ring-driven bench at tt (run pdc-ring-tt). At slow and cold the
  ring-driven runs stopped in a stretch of four single bits, where the phases switch but the
  flip is too weak for the pair to draw a pulse (runs pdc-ring-slow and pdc-ring-cold), so
  the loss of single bits at those corners is mended at the switch gates but not yet at
  the pair.
- The ring-driven bench took the path delay from the first edge of each window, which
  follows a single bit. With a data-to-gate delay above one bit the first crossing after
  that edge was the single bit's, the path delay read about 50 ps short, and the next edge
  after a run failed the half-bit check ("the gates did not cross", the present cell and
  the first revision of this one at tt). The path delay is now taken from the first edge
  after at least 2.5 quiet bits, with a known-answer test of a 150 ps path after a single
  bit.

Source link (runs pds-*)

- The window network of the first tries put two series switches between the tail and the
  pair's common source, one on the closing phase and one on a copy of the other phase
  delayed by half a bit, and lifted the common source above the pair's cut-off outside
  the window. The window opened far too late. The switch on the closing phase has its
  source at the tail's rest level, so it conducts well only once that phase is above about
  0.8 V, and the common source, held at 0.47 to 0.53 V, has to discharge into the tail
  before the pair conducts. In waveform runs at a fixed clock delay the pair first
  conducted 25 to 48 ps after the gate crossing, and the bench read lock errors of +31.5
  and +33.2 ps (densities 0.5 and 0.25, run pds-1) and +35.4 and +33.0 ps (pds-3),
  against +13.0 and +13.9 ps for the previous cell on the same branch (pds-0). All
  schematic, tt. The common source is now joined to the tail by a link whose gates come
  from the drivers' second stage, one stage ahead of the switch gates, so the pair sits at
  the tail's rest level when the flip starts. A copy of the closing phase cuts the link.
- The delay chains for the window's end were slower than their sizes suggested, because
  they start from the closing phase's slow rise and drive the lift and restore gates.
  Three inverters put the end 107 to 125 ps after the gate crossing, and a single inverter
  left both series switches half on, so the pair took 0.3 to 2.6 fC per edge (waveform
  runs, tt). The chain now starts from the second driver stage, with one inverter for the
  restore and lift and one more for the cut.
- With the tail floating between windows and no restore (pds-4, pds-5), the tail settled
  where the flip's charge balanced the pair's and the lifted common source's, at 0.04 to
  0.1 V. The pair took only 4 to 5 fC per edge, and the bench read +17.9 and +18.2 ps
  with a Kpd of 0.26 and 0.22 V/UI (pds-4). The tail is now restored from a level of its
  own.
- Single-stage drivers loaded with about 46 um of switch gates left single-bit pulses at
  the switch gates at 0.7 to 0.8 V. Three inverter stages whose second stage also drove the
  link, lift and restore gates (about 100 um of gate) lost single bits in the density 0.5
  pattern. The run behind pds-18 showed 23 gate crossings for 28 data edges, two of them
  14 ps apart, where the previous single stage keeps the shortest interval at 94 ps.
  Runs pds-6 to pds-19 used that driver, so their density 0.5 figures are not used
  (pds-18 read -3.1 and +3.7 ps), and the slow and cold runs of pds-18 read d_pd of 413
  and 408 ps. The lift and restore are now gated by the phases themselves, the link and
  chain inputs are smaller, and all 28 edges pass with a shortest interval of 64 ps.
- The first driver stage sets the non-overlap. With a 12 um / 6 um first stage the phases
  overlapped by up to 9 ps at 0.4 V, 10 um / 6 um left 1.1 ps, 8 um / 6 um gave at least
  15 ps and moved the lock error to +27.5 ps (pds-21), and 9 um / 6 um gives at least
  7.0 ps (waveform runs, tt). A first stage other than 2:1 no longer matches the
  converter's trip replica, which the converter's swing of 0.2 to 1.0 V still covers.
- The tail's rest level sets how early the pair conducts, because the link joins the pair
  to the tail before the flip. Lowering it from about 0.43 V to below 0.36 V moved the
  density 0.25 lock error from +14.9 ps (pds-6) to +4.2 ps (pds-15). A restore that is
  not complete after one bit leaves the tail lower after short runs, so the restore
  switches are 24 um.
- The final cell of this topology (run pds-23, schematic) meets the lock error at tt, -0.06 ps at density
  0.5 and +1.15 ps at 0.25, and at fast (-3.30 and +0.94 ps), with Kpd of 0.184 and
  0.313 V/UI at tt. Kpd at density 0.5 is a quarter of the previous cell's 0.721 V/UI.
  At slow the drivers lose single bits (17 gate crossings for 28 edges, waveform run
  pds-23s) and the bench read -10.8 and -12.3 ps on displaced gate edges. At cold the bench
  found no stable lock point. The charge after the window is far from 0.1 fC: at tt it
  averages -0.3 to -2.1 fC by run length at density 0.5 and +0.1 to +0.7 fC at 0.25,
  with single edges from -5.3 to +2.2 fC (waveform runs pds-23w at the two lock points).
  For 11 of the 14 single-bit runs ``a_early`` or ``b_early`` did not fall below 0.6 V
  before the next edge, so the link stayed closed for the whole bit. A driver that passes
  single bits at slow and a cut that completes within one bit are still needed.
