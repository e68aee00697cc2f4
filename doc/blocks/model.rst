Lane model
==========

``model/`` is a real-number SystemVerilog model of the analog lane, written to stand in
for it around the training logic. Each block is a module of its own file and is
evaluated once a ring period. It runs in Icarus Verilog 13 (``iverilog -g2012``) and
Verilator 5 (``--binary --timing``) and is not synthesisable.

Design
------

The ring is the model's only clock. At each rising edge of its I phase it toggles
``tick``, and every block reads the outputs of the others and computes its next state.
One femtosecond later the ring toggles ``publish``, and every block shows its results.
A block therefore always reads the values of the previous ring cycle, whatever order a
simulator runs the blocks in, and both simulators give the same figures. Time is real
picoseconds throughout (``timescale 1ps/1fs``).

The transmitter runs ahead of the ring by 600 ps plus the reach of its jitter and keeps
the last 32 bits with their edge times. The front end samples at the latch clock, the
ring's edge plus the retiming path, so the sample of one ring edge is formed one cycle
later and decided two cycles after that. The detector compares the same ring edge with
the data edge at its switch gates. These latencies are those of a pipeline and do not
change the sampling instant.

=================  ==================  =========================================================
file               module              function
=================  ==================  =========================================================
lane_params.sv     ``lane_params``     parameter file reader and the parameters (package)
lane_model.sv      ``lane_model``      top, wiring and the signals that benches read
transmitter.sv     ``transmitter``     PRBS7 or PRBS31, bit period, sinusoidal and random jitter
front_end.sv       ``front_end``       channel and CTLE as cursor tables against phase, noise
dfe_latch.sv       ``dfe_latch``       one latch with its trim DAC and its output of the h1 DAC
dfe_mux.sv         ``dfe_mux``         mux on the last decision or on ``cal_a``/``cal_b``, decision flip-flop
bank.sv            ``bank``            32 decided bits to ``bus``, the ÷4 divider, ``clk4``
phase_detector.sv  ``phase_detector``  charge a data edge, Kpd and lock point against density
vi_stage.sv        ``vi_stage``        transconductance by gain code, pumps, offset
loop_filter.sv     ``loop_filter``     R, C1, C2, preset and hold leakage
ring_vco.sv        ``ring_vco``        band table, K_VCO, start, stop and power-down
retiming.sv        ``retiming``        quadrant and delay-line tables
alignment.sv       ``alignment``       alignment mixer and its comparator
lane_checks.sv     ``lane_checks``     assertions
cursor_table.py                        prints the cursor tables of a parameter file
=================  ==================  =========================================================

Ports
-----

The ports are those of the analog lane towards the logic, in the order of the interface
contract. The model's parameter file is named by the ``PARAMS`` parameter, or by the
plusarg ``+params=FILE`` when ``PARAMS`` is empty.

==============  =========  =================================================================
port            direction  function
==============  =========  =================================================================
trim_a, trim_b  in         6-bit trim codes, offset binary, a rise pulls the threshold up
h1, h1_sign     in         h1 DAC magnitude and sign (1 swaps the DAC's outputs)
cal_zero        in         front end input replaced by zero
cal_a, cal_b    in         mux forced to latch A or B
band            in         7-bit ring band
vi_enable       in         V/I on
vi_gain         in         V/I gain code
pump_up         in         pump current into the filter, ring faster
pump_down       in         pump current out of the filter, ring slower
preset          in         filter held at mid-scale
quad, delay     in         retiming quadrant and delay-line code
pd              in         power-down: ring stopped, divider parked
clk4            out        ring / 32
bus             out        32 decided bits, ``bus[0]`` first in time
gray            out        Gray state of the ÷4 divider
align           out        comparator decision, 1 when the retiming clock is late
==============  =========  =================================================================

Bus and divider
---------------

The divider's binary state advances once every 8 ring cycles through 0, 1, 2, 3 and its
Gray state through 00, 01, 11, 10. ``clk4`` is high in states 0 and 1, so it rises as the
state returns to 0, and a count of ``clk4`` edges times four plus the state is the count
of ring/8 cycles. A word goes to ``bus`` one ring cycle after ``clk4`` rises and is valid
on its falling edge. While ``pd`` is high the divider is parked in state 3 (Gray 10,
``clk4`` low). After each start it leaves the parked state at the first word boundary,
so the decided bit ``bank_first_bit`` after the ring's first edge is the first to land
in ``bus[0]``.

Blocks
------

Transmitter. Bit n starts at the latch inputs at
``tx_start_ps + n·T + (tx_sj_uipp/2)·T·sin(2π·tx_sj_hz·n·T) + tx_rj_ps·g``, with
``T = 100 ps·(1 + tx_ppm·1e-6)`` and g a seeded normal sample. PRBS7 follows
x^7 + x^6 + 1 and PRBS31 x^31 + x^28 + 1. After a stop longer than its history the
transmitter skips the time but not the sequence, so the bits sent stay one PRBS.

Front end. The latch clock falls at phase φ (in UI) into bit n. The sample is
``Σ c_k(φ)·s(n-k) + ctle_offset_v + noise`` over cursors k = -2 to 9, with s = ±1.
Each cursor is a table of ``cursor_phases`` points across one UI, linear between points,
and the last point joins the next cursor's first. With ``cal_zero`` high the sample is the
noise alone.

Latches. A latch's threshold is
``offset + (trim - 31.5)·trim_step + trim_dnl[trim] ± h1·h1_step + h1_zero``. Latch A
takes ``+h1·h1_step`` and B ``-h1·h1_step``, swapped by ``h1_sign``. The h1 DAC's zero
(``h1_zero_v`` on A, ``-h1_zero_v`` on B) stays with its latch, so offset calibration
with h1 at code 0 cancels it with the offset, and after trim a threshold is the sign times
the code times the step plus the residual. A full trim table is given as ``trim_dnl`` entries with a step of zero. A latch that decided 1 trips
``latch_hysteresis_v`` lower, one that decided 0 as much higher. The mux takes A after a
decided 1 and B after a 0, or the latch that ``cal_a`` or ``cal_b`` forces.

Detector. The I phase at the pair is the ring's edge plus ``level_shift_ps``, and the
data edge at the switch gates is the edge at the latch inputs plus ``d_pd_ps``. For the
data edge nearest to the lock point, the phase error is the I phase less the edge less
the lock point, in UI. Each data edge is counted once and gives ``Kpd/ρ`` times that
error, so the mean output is Kpd times the error at density ρ. Kpd and the lock point
are linear in ρ through their figures at 0.25 and 0.5, and ρ is a running mean over 64
bits. Each edge also carries a fixed charge whose mean output is ``pd_offset_v`` at
density 0.5, so the offset follows the density. No edge gives no charge. The output
passes a pole of ``pd_tau_ps``.

V/I and filter. The current into one filter half is
``vi_full_scale_a·tanh(Gm·(v + offset)/vi_full_scale_a)`` with Gm and offset of the gain
code. A single pump steers ``pump_current_a`` into the filter whatever ``vi_enable``, and
both pumps together invert Gm. One half is R in series with C1, with C2 across, solved
exactly between events under a constant current, so a long hold costs one step. The hold
leakage ``filter_leak_v_per_s`` acts on the differential voltage at all times.
``filter_v`` is the differential voltage, 0 at mid-scale, clamped to ``±filter_range_v/2``
a half. ``preset`` holds both halves at 0.

Ring. The frequency is ``band_hz[band] + vco_gain_hz_per_v·filter_v``, read at each edge.
A band's frequency comes from its ``band_hz`` entry, or from
``band_f0_hz·band_ratio^band``. The ring starts ``ring_start_ps`` after ``pd`` falls and
stops at the first edge after ``pd`` rises. With ``ring_dead`` set it never starts, and
after ``ring_stop_ps`` (when positive) it stops for good.

Retiming and alignment. The latch clock follows the ring's I edge by
``quad_ps[quad] + delay_ps[delay]``. A delay code's value comes from its ``delay_ps``
entry, or from ``delay_step_ps`` times the code. The mixer's mean output is
``mixer_gain_v·(1 - 2|φ|/π)``, with φ the phase of the latch clock against I at the pair
(plus ``align_offset_ps``), low-passed by ``mixer_tau_ps``. It is zero at quadrature and
falls as the latch clock lags. The comparator decides on each rising edge of ``clk4``.

Parameter file
--------------

One value a line, ``name value`` or ``name index value`` for a table entry. ``#`` starts a
comment, and blank lines are allowed. A name given twice takes its last value, so a case
can append its changes to a base. A missing file, an unknown name, a line with the wrong
number of words, an index out of range or a value that is not a number stops the model
with ``$fatal``, and so does any name missing from the file that has no default.

=====================  ====  =======  ==========================================================
name                   unit  default  meaning
=====================  ====  =======  ==========================================================
tx_prbs                               7 or 31
tx_seed                               start of the PRBS register, not zero
tx_ppm                 ppm            bit period offset
tx_start_ps            ps             first bit's start at the latch inputs
tx_sj_uipp             UI    0        sinusoidal jitter, peak to peak
tx_sj_hz               Hz    0        sinusoidal jitter frequency
tx_rj_ps               ps    0        random jitter, rms
tx_rj_seed                   1        seed of the random jitter
cursor_phases                         points across one UI in every cursor table
cursor_m2 to cursor_9  V     0        table by point: cursor k (m for pre-cursors)
ctle_offset_v          V     0        input offset that calibration does not see
noise_v_rms            V     0        input noise, rms
noise_seed                   1        seed of the noise
latch_offset_a_v       V              latch A offset (latch_offset_b_v for B)
latch_hysteresis_v     V              half the distance between the trip points
trim_step_a_v          V              trim DAC step of A (trim_step_b_v for B)
trim_dnl_a_v           V     0        table by code: trim DAC error of A (trim_dnl_b_v for B)
h1_step_v              V              h1 DAC step
h1_zero_v              V              h1 DAC threshold at code 0, on latch A
pd_kpd_025             V/UI           detector gain at density 0.25 (pd_kpd_050 at 0.5)
pd_lock_025_ps         ps             gate-to-pair delay at lock at 0.25 (pd_lock_050_ps at 0.5)
pd_tau_ps              ps             detector output pole
d_pd_ps                ps             converter and drivers, latch inputs to switch gates
level_shift_ps         ps             ring's I to the pair
pd_offset_v            V     0        detector output offset at density 0.5, a charge an edge
vi_gm_s                S              table by gain code: transconductance
vi_offset_v            V              table by gain code: input offset
vi_full_scale_a        A              V/I full scale, one half
pump_current_a         A              pump current, one half
filter_r_ohm           ohm            R of one filter half
filter_c1_f            F              C1 of one filter half
filter_c2_f            F              C2 of one filter half
filter_leak_v_per_s    V/s            hold drift of the differential voltage
filter_range_v         V              differential range
band_f0_hz             Hz             band 0 of the geometric law
band_ratio                            ratio between bands of the law
band_hz                Hz    law      table by band: frequency at mid-scale
vco_gain_hz_per_v      Hz/V           K_VCO on the differential filter voltage
ring_start_ps          ps             start after pd falls
ring_dead                    0        1: the ring never starts
ring_stop_ps           ps    0        positive: the ring stops for good at that time
converter_max_hz       Hz             converter's verified rate, asserted
quad_ps                ps             table by quadrant: I edge to latch clock at code 0
delay_step_ps          ps             delay-line step of the law
delay_ps               ps    law      table by code: added delay
mixer_gain_v           V              mixer output at phase zero
mixer_tau_ps           ps             mixer low-pass
align_offset_ps        ps             comparator offset as a phase
bank_first_bit                        decided bit after a start that lands in bus[0]
codes_known_after_ps   ps             time from which codes must not be x or z
=====================  ====  =======  ==========================================================

A law fills every band or delay code that has no entry of its own, so ``band_f0_hz`` and
``band_ratio`` are needed unless all 128 bands are given, and ``delay_step_ps`` unless all
32 codes are.

The tt base of the logic cases is ``tests/cases/logic/nominal.params``. Each of its groups
names the runs it was typed from and says which figures are assumed.

Signals for benches
-------------------

These are variables of ``lane_model``, read (and ``check_word`` written) through the
hierarchy.

==================  =======  ========================================================================
signal              type     meaning
==================  =======  ========================================================================
ring_hz             real     ring frequency at its last edge with the filter's ripple, 0 when stopped
filter_v            real     differential filter voltage, 0 at mid-scale
assertion_failures  integer  failed assertions
check_word          logic    set by a bench to compare every decision with the bit sent
sent                logic    the bit sampled at the last ring edge but three
decided             logic    its decision
bits_checked        longint  decisions compared while check_word was high
bit_errors          longint  of those, decisions that differed from the bit sent
sample_v            real     last sample at the latch inputs
phase_ui            real     its phase in the bit
threshold_a_v       real     threshold of latch A (threshold_b_v of B)
pd_v                real     detector output
density             real     transition density seen by the detector
mixer_v             real     alignment mixer output
==================  =======  ========================================================================

``sent`` and ``decided`` change together once a ring cycle, just after ``tick``, so a bench
that reads them on each change of ``lane_model.tick`` reads one pair a bit.

Assertions
----------

Each failed assertion increments ``assertion_failures`` and reports ``$error``, the first
ten of each kind in full. Verilator stops at the first ``$error`` unless the run is given
``+verilator+error+limit+N``.

=======================  ==========================================================================
assertion                checked
=======================  ==========================================================================
codes known              no input of the model x or z after ``codes_known_after_ps``, every ring
                         cycle and every nanosecond
calibration select       ``cal_a`` and ``cal_b`` never high together
converter rate           ring frequency at or below ``converter_max_hz``
decisions                with ``check_word`` high, every decision equal to the bit sent
=======================  ==========================================================================

Checks
------

``make model-test`` builds each bench in Icarus and runs it. A bench passes only with its
pass line and a zero exit.

================  ============================================================================
bench             what it shows
================  ============================================================================
fixed_codes_tb    with the tt base, band 70, trims at 32, h1 at code 3 and the loop closed at
                  code 3 then 2, every decision equals the bit sent over 2 us after 400 ns,
                  and the bus read on clk4's falling edge follows x^7 + x^6 + 1 in bit order.
                  The same holds over 0.5 us with the data half a bit later and with the data
                  100 ppm fast
pump_tb           with the V/I off, a 6.4 ns pump moves the ring by K_VCO times twice the pump
                  charge over C1 + C2 (24.38 MHz at tt) within 1 %, and a 12.8 ns pump down
                  while ``pd`` holds the ring stopped moves it by twice that, the other way
threshold_tb      offset calibration by successive approximation at h1 code 0, then the
                  thresholds at h1 code 10 of either sign equal the sign times the code times
                  the step plus the residual, with the h1 zero at -7.0 mV and at +7.0 mV
bank_tb           the first rising edge of ``clk4`` after a start comes on the ring edge after
                  ``bank_first_bit`` edges (0 and 5), then every 32 edges, the Gray state steps
                  00, 01, 11, 10 with ``clk4`` high in the first two, and ``pd`` parks the divider
                  at Gray 10 with ``clk4`` low
refused files     no file, a file that does not exist, an unknown name, a value that is not a
                  number, a table entry without its index, a cursor beyond the table and a
                  missing name each stop the model with their message
================  ============================================================================

Figures
-------

All figures come from the model with the tt base, one core. The speed excludes the
build (about 10 s for Verilator).

================================================  =====================================
run                                               figure
================================================  =====================================
fixed_codes_tb, 10 us, Icarus                     14.43 CPU s, 0.69 us a CPU second
fixed_codes_tb, 100 us, Verilator                 0.80 CPU s, 125 us a CPU second
fixed_codes_tb, 100 us, Verilator: bits compared  996000, no error, bus on the PRBS
pump_tb, Icarus and Verilator: 6.4 ns of pump up  +24.382 MHz (expected 24.382)
threshold_tb, h1 zero -7.0 mV: trim codes found   41 and 20, residuals -1.2 and -1.2 mV
threshold_tb, h1 zero +7.0 mV: trim codes found   31 and 31, residuals +0.8 and -2.0 mV
================================================  =====================================

Limits
------

The model has no supply, temperature or corner of its own: every figure is a parameter.
The cursor tables hold no data-dependent jitter beyond the transmitter's, and the
detector's charge does not depend on run length. The latch's memory of its last decision
is modelled only as hysteresis. Mixer and comparator parameters are assumed, because
neither cell is built.
