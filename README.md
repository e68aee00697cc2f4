# vitalsample-receiver

vitalsample-receiver is a 10 Gb/s NRZ receiver lane, from the pads to a 32-bit CMOS bus,
delivered as hard IP in IHP SG13G2. The data path is npn13G2 current-mode logic on a
2.5 V supply (vcc). Bias, DACs, the phase detector and control are sg13_lv CMOS on 1.2 V
(vdd). A 100 ohm termination feeds one degenerated CTLE stage and a full-rate,
loop-unrolled one-tap DFE. Clock recovery uses a complementary charge-sampling phase
detector steering a two-stage HBT ring oscillator, and the retiming clock is the ring's
quadrature phase trimmed by a switched-capacitor delay line. A CML 1:8 and a CMOS 1:4
bank deliver 32 bits at 312.5 MHz. The last 1:2 to the 64-bit word and the training
logic are SystemVerilog, which is not part of this release.

```
 rx_p/rx_n -> pad+ESD -> termination -> CTLE -+-> latch A (+h1) --+
                                              |                   +-> mux -> decision FF -> CML 1:8 -> 9 x CML-to-CMOS -> CMOS 1:4 x 8 -> bus[31:0]
                                              +-> latch B (-h1) --+    ^ last decision, or cal_a / cal_b
                                              |
                                              +-> CML-to-CMOS -> switch drivers -> charge-sampling PD -> V/I -> RC filter -> ring VCO (7-bit band)
                                                                                     ^ I phase, level shifted <------------------------+ I, Q
                        retiming clock (10 GHz) <- clock buffers <- delay line (5 b) <- quadrant select (I, Q, /I, /Q) <---------------+
```

## Results

All figures come from schematics with junction areas and estimated wire loads; no block
is drawn, no layout is extracted, and the real-number model is not built. Each names its
run. **CI-6** is a local `bash .ci/run` with an empty HOME on a clean clone of commit
46765d4 (2026-12-21, 89 minutes on 8 cores); the block rows below it have not changed
since. **pre-1** is `signoff sim signoff/lane.toml lane --corner C -j 2 --samples 0` at
each corner on the code of commit dbbcf38, the four corners and one more tt bench at a
time on 8 cores (2026-12-21). Its CPU figures are higher than a bench alone on the machine
gives (48.7 CPU minutes at tt on the earlier code) and lower than in CI. The lane now
runs 70 ns instead of 75 ns, so the figures marked "to 70 ns" were read again by the
bench's analysis from pre-1's waveforms up to 70 ns. **CI-7**, a local `bash .ci/run`
with an empty HOME on a clean clone of commit e3b9a2d (2026-12-21, 87 minutes on 8 cores,
SIGNOFF OPEN with every failing row in `signoff/pending`), ran the lane for 70 ns and gave
the same eye and energy at every corner to the digits shown, 700 bits simulated and none
compared; its fast bench took 85 of its 90 minutes.

| row | limit | tt | slow | fast | cold | run |
|---|---|---|---|---|---|---|
| channel_loss, bench channel at 5 GHz | 14 to 14.5 dB | 14.21 dB | (passive) | | | CI-6 |
| return_loss, worst 10 MHz to 5 GHz | at least 10 dB | 14.56 dB | 13.69 dB | 15.08 dB | 13.85 dB | CI-6 |
| delay_range, delay line | at least 35 ps | 41.3 | 47.2 | 37.6 | 45.9 | CI-6 |
| delay_step, delay line | at most 2.5 ps | 1.77 | 2.32 | 1.51 | 2.06 | CI-6 |
| delay_monotonic, smallest step | above 0 ps | 0.72 | 0.88 | 0.64 | 0.85 | CI-6 |
| latch_offset, 20 mismatch samples | at most 6 mV | all 20 voided by the memory test | all voided | all voided | all voided | CI-6 |
| lock_point, 10 mismatch samples | -4 to +4 ps | -5.1 to 35.7 ps | 8.6 to 51.9 ps | -10.7 to 25.2 ps | 9.4 to 49.0 ps | CI-6 |
| prbs_typical, prbs_bits_typical | 0 errors in at least 127 bits | not met: no bits compared, the loop slipped | | | | pre-1 |
| prbs_corners, prbs_bits_corners | the same at every corner | as tt | not met: no bits compared | not met: no bits compared | not met: no bits compared | pre-1 |
| eye_height, whole lane, h1 applied | at least 50 mVppd | 225.0 mV | 84.7 mV | 207.9 mV | 164.0 mV | pre-1, to 70 ns |
| energy, whole lane | at most 25 pJ/bit at tt | 18.00 pJ/bit | 15.26 pJ/bit | 21.58 pJ/bit | 14.22 pJ/bit | pre-1, to 70 ns |

The lane bench prints, at each corner, the figures of its whole transistor lane (run
pre-1):

| figure | tt | slow | fast | cold |
|---|---|---|---|---|
| band, its settled frequency | 70, 9.993 GHz | 117, 10.014 GHz | 13, 10.003 GHz | 96, 10.066 GHz |
| ring drift still to come at the closing | -26.6 MHz | -21.7 MHz | -30.2 MHz | -24.5 MHz |
| ring at the closing, loop open | 30.6 MHz fast | 24.3 MHz fast | 35.0 MHz fast | 26.3 MHz fast |
| bits simulated, compared, errors | 750, 0, none | 750, 0, none | 750, 0, none | 750, 0, none |
| eye at the latch inputs, last PRBS7 period of 75 ns | 252.6 mV, clock 4.5 ps late of the centre | 170.3 mV, 22 ps late | 223.6 mV, 9.5 ps late | 221.6 mV, 20.5 ps late |
| the same, last PRBS7 period of 70 ns | 225.0 mV, 13 ps late | 84.7 mV, 30 ps late | 207.9 mV, 14 ps late | 164.0 mV, 26 ps late |
| energy | 18.00 pJ/bit | 15.26 pJ/bit | 21.58 pJ/bit | 14.22 pJ/bit |
| d_pd in the lane | 57.4 ps | 71.3 ps | 46.6 ps | 70.9 ps |
| settled_ns | never | never | never | never |
| cpu_s_per_bit (lane deck, warm-up included) | 2.86 | 2.72 | 3.75 | 3.64 |
| cpu_minutes (whole bench, 75 ns) | 65.7 | 67.8 | 84.7 | 79.7 |

The lane's ring warms from its transient operating point and slows by 23 to 33 MHz after
the loop closes at 10 ns, more than the loop's integral path followed in any of nine
trial runs (`doc/design_notes.rst`). The filter now starts where the ring will meet the
bit rate once warm, from a block run of the ring warmed alike, so the ring runs fast at
the closing. At every corner the detector then reported a late crossing while the
crossing moved earlier, the loop sped the ring up further and slipped, and no bits were
compared; the detector's repair (R17) is open. Every corner now runs its whole lane: at
slow the band runs read the ring after a kick and over 2 to 4 ns, where it has started.
The eye plot (`doc/plots/eye_tt.png`) comes from the tt lane of pre-1, folded about its
latch clock over the last PRBS7 period (from 62.3 ns), drawn by `python3 -m rxlane.plots
eye` from that run's raw file as `make plots` draws it from `make lane`.

Only a `signoff run` whose last line is SIGNOFF PASS is signed off. Rows still open are
listed in `signoff/pending`, which CI prints.

## Quick start

On a fresh machine with the tools below, the first command creates a virtual environment
under `build/venv`, installs the Python packages of `requirements.txt` into it, builds the
cells and runs the lane bench at the typical corner: block runs, two loop-open runs of
lane_core that give the thermal start, and the whole transistor lane with PRBS7 (about 75
CPU minutes, of which the block runs share `JOBS` cores). The second does the same set-up,
runs the tests and then the whole sign-off on `JOBS` cores:

```
make lane CORNER=tt
make check
```

Every make target runs the environment's Python and puts `build/venv/bin` first on PATH,
so the benches that signoff starts with `python3` use it too. Debian's own Python refuses
`pip install`, and its `venv` needs the `python3-venv` package. `bash .ci/run` does the
same as CI: it installs make, rsync and python3-venv from Debian if they are missing,
builds every netlist from source, runs `make check` and prints `signoff/pending`. It runs
with an empty HOME. The lane bench runs whole at each of the four corners inside
`signoff run`. `make slip CORNER=tt` runs lane_core with the loop open and the data 0.5 %
either side of the ring, for the detector's S-curve and lag, outside CI.

## Tools

| tool | used for |
|---|---|
| `signoff` | the project's sign-off: it runs every bench of `signoff/lane.toml` at each corner and judges the rows |
| ngspice 45 with the kit's OSDI models | every simulation |
| xschem | netlists of the leaf cells |
| IHP SG13G2 PDK under `$PDK_ROOT` | devices and corner models |
| Python 3.11 with numpy, pytest, matplotlib | bench scripts, measurements, plots |

## Layout of the sources

| folder | contents |
|---|---|
| `cells/` | leaf cells as xschem schematics |
| `spice/` | the levels above (CML 1:8, CMOS 1:32 bank, lane), bench channel and transmitter |
| `benches/` | ngspice decks and bench scripts |
| `rxlane/` | measurement and run code of the benches |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, interfaces, design review and design notes |
| `tests/` | pytest suite of the measurement and run code, with known answers |
