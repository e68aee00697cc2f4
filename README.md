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
46765d4 (2026-12-21, 89 minutes on 8 cores). Its lane bench at tt stopped in its analysis,
after the whole lane had run, because the sent bits were looked for only at the latch
clock, which the slipped loop had left on the data's crossings; the tt figures marked
"re-read" come from the same lane waveforms read again by the analysis of commit 0783322,
which looks up to half a UI either side. **lane-4** is a `make lane` at tt with the loop
closing 20 ns after the ring's kick (`doc/design_notes.rst`). **sim-tt** is `signoff sim
signoff/lane.toml lane --corner tt` on commit 445d896, alone on the machine: it gave the
same tt figures as CI-6 re-read, and its CPU figures, which rise by some 40 % when
eight simulations share the machine as in CI.

| row | limit | tt | slow | fast | cold | run |
|---|---|---|---|---|---|---|
| channel_loss, bench channel at 5 GHz | 14 to 14.5 dB | 14.21 dB | (passive) | | | CI-6 |
| return_loss, worst 10 MHz to 5 GHz | at least 10 dB | 14.56 dB | 13.69 dB | 15.08 dB | 13.85 dB | CI-6 |
| delay_range, delay line | at least 35 ps | 41.3 | 47.2 | 37.6 | 45.9 | CI-6 |
| delay_step, delay line | at most 2.5 ps | 1.77 | 2.32 | 1.51 | 2.06 | CI-6 |
| delay_monotonic, smallest step | above 0 ps | 0.72 | 0.88 | 0.64 | 0.85 | CI-6 |
| latch_offset, 20 mismatch samples | at most 6 mV | all 20 voided by the memory test | all voided | all voided | all voided | CI-6 |
| lock_point, 10 mismatch samples | -4 to +4 ps | -5.1 to 35.7 ps | 8.6 to 51.9 ps | -10.7 to 25.2 ps | 9.4 to 49.0 ps | CI-6 |
| prbs_typical, prbs_bits_typical | 0 errors in at least 127 bits | not met: no bits compared, the loop slipped | | | | CI-6, re-read |
| prbs_corners, prbs_bits_corners | the same at every corner | as tt | not met: bench stops at its first loop-open run | not met: no bits compared | not met: no bits compared | CI-6 |
| eye_height, whole lane, h1 applied | at least 50 mVppd | -98.5 mV (clock 42.5 ps from the eye centre) | no figure | 63.3 mV | 265 mV | CI-6, re-read at tt |
| energy, whole lane | at most 25 pJ/bit at tt | 18.00 pJ/bit | | 21.58 pJ/bit | 14.22 pJ/bit | CI-6, re-read at tt |

The lane bench prints, at each corner, the figures of its whole transistor lane:

| figure | tt | slow | fast | cold |
|---|---|---|---|---|
| bits simulated, compared, errors | 750, 0, none (re-read) | no whole lane | 750, 0, none | 750, 0, none |
| eye at the latch inputs, last PRBS7 period | -98.5 mV, clock 42.5 ps late of the centre (re-read) | | 63.3 mV, 22.5 ps early | 265 mV, 6.5 ps early |
| energy | 18.00 pJ/bit (re-read) | | 21.58 pJ/bit | 14.22 pJ/bit |
| d_pd in the lane | 57.6 ps (re-read) | | 46.3 ps | 70.0 ps |
| settled_ns | never (re-read) | | never | never |
| cpu_s_per_bit (lane deck, warm-up included) | 2.35 (sim-tt, alone on the machine) | | 3.44 | 3.42 |
| cpu_minutes (whole bench, one core) | 48.7 (sim-tt, alone on the machine) | | 85.1 | 81.1 |

The loop closes 10 ns after the ring's kick, while the npn13G2 thermal nodes are still
warming from the transient operating point and slow the ring by some 1.7 MHz/ns, and it
slips. Closing at 20 ns (lane-4) met a detector whose output follows the pattern more than
the phase, and costs more than the bench's 90 minutes in CI (`doc/design_notes.rst`). At
slow the band search reads the ring during its start, so lane_core runs 3 % slow and the
bench stops at its first loop-open run. The eye plot (`doc/plots/eye_tt.png`) still comes
from the tt lane of CI-5, folded about its latch clock over the last PRBS7 period.

Only a `signoff run` whose last line is SIGNOFF PASS is signed off. Rows still open are
listed in `signoff/pending`, which CI prints.

## Quick start

On a fresh machine with the tools below, the first command installs the Python packages
of `requirements.txt`, builds the cells and runs the lane bench at the typical corner:
block runs, two loop-open runs and the whole transistor lane with PRBS7 (about 70 CPU
minutes, of which the block runs share `JOBS` cores). The second installs the same
packages, runs the tests and then the whole sign-off on `JOBS` cores:

```
make lane CORNER=tt
make check
```

`bash .ci/run` does the same as CI: it installs make and rsync from Debian if they are
missing and the Python packages, builds every netlist from source, runs `make check`
and prints `signoff/pending`. The lane bench runs whole at each of the four corners
inside `signoff run`.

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
| `cells/` | leaf cells as xschem schematics; `vi_stage.sch` is written by `cells/vi_stage_sch.py` |
| `spice/` | the levels above (CML 1:8, CMOS 1:32 bank, lane), bench channel and transmitter |
| `benches/` | ngspice decks and bench scripts |
| `rxlane/` | measurement and run code of the benches |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, interfaces, design review and design notes |
| `tests/` | pytest suite of the measurement and run code, with known answers |
