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

All figures come from schematics with junction areas and estimated wire loads. No block is
drawn, no layout is extracted, and the real-number model is not built. Each figure names
its run:

- **CI-6** is a local `bash .ci/run` with an empty HOME on a clean clone of the release
  before last. The channel, input, delay line and latch have not changed since.
- **tr-1** is the lane bench at tt (`python3 benches/lane.py`) on this release's thermal
  start, V/I and analysis, with an 80 ns lane and the step-down at 33 ns. It ran beside
  another bench on 8 cores.
- **CI-8** is a local `bash .ci/run` with an empty HOME on a clean clone of this release
  with a pd_converter coupling of 2 ns and a ring-driven detector bench. Neither was kept:
  the lane bench stopped at fast in its h1 threshold sweep, whose operating point that
  coupling breaks. Its tt, slow and cold lanes ran whole. It took about 95 minutes on 8
  cores and ended SIGNOFF OPEN, every failing row being in `signoff/pending`.

No CI run was made on this release as it stands.

| row | limit | tt | slow | fast | cold | run |
|---|---|---|---|---|---|---|
| channel_loss, bench channel at 5 GHz | 14 to 14.5 dB | 14.21 dB | (passive) | | | CI-6 |
| return_loss, worst 10 MHz to 5 GHz | at least 10 dB | 14.56 dB | 13.69 dB | 15.08 dB | 13.85 dB | CI-6 |
| delay_range, delay line | at least 35 ps | 41.3 | 47.2 | 37.6 | 45.9 | CI-6 |
| delay_step, delay line | at most 2.5 ps | 1.77 | 2.32 | 1.51 | 2.06 | CI-6 |
| delay_monotonic, smallest step | above 0 ps | 0.72 | 0.88 | 0.64 | 0.85 | CI-6 |
| latch_offset, 20 mismatch samples | at most 6 mV | all 20 voided by the memory test | all voided | all voided | all voided | CI-6 |
| lock_point, 10 mismatch samples | -4 to +4 ps | -5.1 to 35.7 ps | 8.6 to 51.9 ps | -10.7 to 25.2 ps | 9.4 to 49.0 ps | CI-6, V/I before this release |
| prbs_typical, prbs_bits_typical | 0 errors in at least 127 bits | not met: 800 bits simulated, none compared | | | | tr-1 |
| prbs_corners, prbs_bits_corners | the same at every corner | as tt | not met: 600 bits simulated, none compared | not run | not met: 600 bits simulated, none compared | CI-8 |
| eye_height, whole lane, h1 applied | at least 50 mVppd | not read: the lane did not settle | not read | not run | not read | tr-1, CI-8 |
| energy, whole lane | at most 25 pJ/bit at tt | 17.99 pJ/bit | 15.26 pJ/bit | not run | 14.22 pJ/bit | tr-1, CI-8 |

The lane bench prints, at each corner, the figures of its block runs, its two loop-open
runs of lane_core and its whole transistor lane:

| figure | tt (tr-1) | tt (CI-8) | slow (CI-8) |
|---|---|---|---|
| band, its frequency at mid-scale | 70, 9.992 GHz | 70, 9.992 GHz | 117, 10.012 GHz |
| ring less 10 GHz, last 2 ns before the closing, loop open | +2.60 MHz | +9.16 MHz | +13.66 MHz |
| ring drift over the 10 ns after the closing, loop open | 0.41 MHz/ns | 0.03 MHz/ns | -0.20 MHz/ns |
| detector output common mode before the closing | 0.768 V | 0.756 V | 0.709 V |
| code 3: lock-in, crossover, phase margin of the filter | 123.2 MHz, 90.3 MHz, 40.8° | 123.2 MHz, 90.9 MHz, 40.7° | 39.3 MHz, 34.2 MHz, 58.9° |
| closing error over half the code-3 lock-in | 0.042 | 0.149 | 0.695 |
| bits simulated, compared | 800, none compared | 600, none compared | 600, none compared |
| unsettled eye, last PRBS7 period, and the clock's distance from its centre | 238.5 mV, 1 ps | -46.4 mV, 37.5 ps | 206.2 mV, 10 ps |
| energy over the same period | 17.99 pJ/bit | 18.00 pJ/bit | 15.26 pJ/bit |
| d_pd in the lane | 56.8 ps | 53.2 ps | 65.7 ps |
| settled_ns | never | never | never |
| CPU minutes: whole bench, lane deck, warm-up, loop-open runs, block runs | 81.4, 52.0, 7.5, 17.0, 12.3 | 74.7, 42.1, 8.7, 17.8, 14.8 | 77.0, 38.8, 8.1, 17.5, 20.6 |

Every lane run now starts with each npn13G2 thermal net, the detector path's slow nets and
the bias net held at their settled values through the warm-up, so the ring comes to the
closing 2.6 to 18.8 MHz from the bit rate, against 24 to 35 MHz before. The loop closes at
the V/I's acquisition code 3 and steps down to the band's code at 23 ns. Code 3's
small-signal lock-in is 123 MHz at tt but 39.3 MHz at slow with the detector gain that the
lane measures there, short of 50 MHz. At tt, the detector path's lag (0.84 ns) and its output node of about
1 ns leave no phase margin at a 90 MHz crossover, and the loop swings in a limit cycle of
about 30 ns (`doc/design_notes.rst`, runs tr-1 and tr-2). No corner settled and no bits
were compared. The eye plot (`doc/plots/eye_tt.png`) is the unsettled eye of run tr-1,
folded about its latch clock over the last PRBS7 period (67.3 to 80 ns) by
`python3 -m rxlane.plots eye`, as `make plots` draws it from `make lane`.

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
