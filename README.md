# vitalsample-receiver

vitalsample-receiver is a 10 Gb/s NRZ receiver lane, from the pads to a 64-bit word,
delivered as hard IP in IHP SG13G2. The data path is npn13G2 current-mode logic on a
2.5 V supply (vcc). Bias, DACs, the phase detector and control are sg13_lv CMOS on 1.2 V
(vdd). A 100 ohm termination feeds one degenerated CTLE stage and a full-rate,
loop-unrolled one-tap DFE. Clock recovery uses a complementary charge-sampling phase
detector steering a two-stage HBT ring oscillator, and the retiming clock is the ring's
quadrature phase trimmed by a switched-capacitor delay line. A CML 1:8 and a CMOS 1:4
bank deliver 32 bits at 312.5 MHz. The last 1:2 and the training logic are SystemVerilog
in `rtl/`, around a real-number model in `model/`.

```
 rx_p/rx_n -> pad+ESD -> termination -> CTLE -+-> latch A (+h1) --+
                                              |                   +-> mux -> decision FF -> CML 1:8 -> 9 x CML-to-CMOS -> CMOS 1:4 x 8 -> bus[31:0] -> RTL 1:2 -> word[63:0]
                                              +-> latch B (-h1) --+    ^ last decision, or cal_a / cal_b
                                              |
                                              +-> CML-to-CMOS -> switch drivers -> charge-sampling PD -> V/I -> RC filter -> ring VCO (7-bit band)
                                                                                     ^ I phase, level shifted <------------------------+ I, Q
                        retiming clock (10 GHz) <- clock buffers <- delay line (5 b) <- quadrant select (I, Q, /I, /Q) <---------------+
```

## Results

All figures come from schematics with junction areas and estimated wire loads. No block is
drawn and no layout is extracted. The lane's figures come from run CI-11, which predates
the training logic and the model and ended SIGNOFF OPEN, every failing row being in
`signoff/pending`. The runs cited here and in `signoff/pending` are listed below with the
commit whose sources they ran. A trial cell that was never committed has no commit. The CI runs did not record their commits, so theirs are read from the log's dates and from what each release notes as changed after its run.

| run | what ran | commit |
|---|---|---|
| CI-11 | `bash .ci/run` with an empty HOME on a clean clone, 8 cores, 72.0 minutes | 8c5cced |
| CI-10 | the same, 67.8 minutes | 518c73f |
| CI-9 | the same, 80.5 minutes, sharing the cores with other runs | 8e375bb |
| pdring-tt, pdring-slow, pdring-fast, pdring-cold | ring-driven detector bench with no mismatch, one core | e22e76a |
| pd-p1 to pd-p4 | driver trials on trial copies of `phase_detector`, earlier ring-driven bench, tt | commit not recorded |
| pdc-ring-tt | drain-path window cut on a trial copy, ring-driven bench, tt | commit not recorded |
| pds-23 | source-link window cut on a trial copy, trapezoid-clock bench, tt | commit not recorded |
| th-lane-2 | lane bench at tt with a 100-section channel delay | 6b8527f |
| tr-3 | lane bench at tt with the data from the transmitter's own start | commit not recorded |
| vi-2 | V/I bench at every corner | 46765d4 |
| ls-1 | AC run of `vco_level_shift` loaded by the detector, every corner | 885d846 |
| slip-4 | `make slip CORNER=tt` | 7f9255f |
| dlp-old | `signoff sim signoff/lane.toml delay_line` at tt, slow, fast and cold, which also runs fast at 105 °C | df90ca1 |
| dlp-new | the same with the larger bank and tail filter that was not kept | 5c74838 |
| CI-12 | `bash .ci/run` with an empty HOME on a clean clone, 8 cores, 74.8 minutes, SIGNOFF FAIL (slow lane) | b4bcd33 |
| dl7-0.85, dl7-0.9, dl7-1.0 | the delay line deck with signoff's corner headers, plain ngspice beside the kit's `.spiceinit`, on seven-stage trial cells with banks at 0.85, 0.9 and 1.0 of the area | 5bb36f1 for 0.9, the others never committed |
| clk-b6 | `rxlane.blocks.clock_run` at slow, band 117, 3 ns, every quadrant at code 31 and quadrant 1 at code 27, seven-stage cell | 5bb36f1 |
| op-7 | operating point of `bias`, `quadrant_select` and `delay_line` with DC inputs, tt, SPARSE | 5bb36f1 |
| CI-13 | `bash .ci/run` with an empty HOME on a clean clone, 8 cores, 82.0 minutes, SIGNOFF FAIL (cold lane), seven-stage cell that was not kept | 5bb36f1 |
| CI-14 | `bash .ci/run` with an empty HOME on a clean clone, 8 cores, 78.0 minutes, SIGNOFF OPEN | c39061c |
| qs-cold, qs-slow | loop-open runs of lane_core built by `rxlane.lanerun.core_deck` from one held start, by a script outside the project: quadrant 0 and code 0 against the codes of the lanes, five-bank cell | e225472 |
| CI-15 | `bash .ci/run` with an empty HOME on a clean clone, 8 cores, 45.7 minutes, SIGNOFF FAIL (cold lane), seven-stage cell and a third loop-open run at the lane's codes, neither kept | 382e0d7, not landed: e225472 with the cell of 5bb36f1 and that run |
| fd-seven-cold, fd-five-cold-q1 | the lane bench at cold with its choice of quadrant restricted by a script outside the project: quadrant 1 left out on the tree of CI-15, and quadrant 1 alone on the landed tree | 382e0d7, e225472 |
| xc-1 | `make crossings JOBS=8`: every block's shortest bench once at the four crossings of `benches/crossings.toml`, 33 minutes, 172 CPU minutes | 31ef94d with `make crossings` added, cells as landed there |
| xc-ring-low | `benches/ring.sp` at codes 2 to 11 with 16 ns runs, slow devices with fast passives | 31ef94d |
| op-1, cm-1, vi-4, vi-5 | operating points, common-mode loop gain and `benches/vi_stage.sp` at every corner and crossing; vi-4 on the landed sinks, vi-5 on the two-slice sinks that were not kept | 31ef94d with the V/I sinks changed |
| sfp0, s7_slow_fast_passives, clock_rate_after_C, clock_rate_1g6_after_C, deser_before_C, deser_after_C | `benches/clock_rate.sp` and `benches/deser.sp` with the landed comparator of `cml_to_cmos` and the resized one that was not kept | 31ef94d with `cml_to_cmos` changed |
| input_after_C, h1sweep_after, h1each_after2, latch_after_C, dl_ot10_C | the input deck on SPARSE, the h1 sweep with gshunt, and the latch and delay line decks with a transient start that was not kept | 31ef94d with those decks changed |
| CI-17 | `bash .ci/run` with an empty HOME on a clean clone, 8 cores, 59 minutes, SIGNOFF FAIL: the fast lane did not settle and the cold lane's final thresholds run failed, with the V/I sinks, the `cml_to_cmos` comparator and the thresholds' gshunt of run xc-1's mends, none kept | 354788f |

| row | limit | tt | slow | fast | cold |
|---|---|---|---|---|---|
| channel_loss, bench channel at 5 GHz | 14 to 14.5 dB | 14.21 dB | (passive) | | |
| return_loss, worst 10 MHz to 5 GHz | at least 10 dB | 14.56 dB | 13.69 dB | 15.08 dB | 13.85 dB |
| delay_range, delay line as placed (run dlp-old) | at least 35 ps | 36.4 ps | not met: 34.2 ps | not met: 34.5 ps, 33.6 ps at 105 °C | 36.9 ps |
| delay_step, largest step (run dlp-old) | at most 2.5 ps | 1.63 ps | 1.73 ps | 1.39 ps, 1.37 ps at 105 °C | 2.19 ps |
| delay_monotonic, smallest step (run dlp-old) | above 0 ps | 0.73 ps | 0.59 ps | 0.52 ps, 0.52 ps at 105 °C | 0.65 ps |
| latch_offset, 20 mismatch samples | at most 6 mV | not met: all voided by the memory test | not met | not met | not met |
| lock_point, 10 mismatch samples | -4 to +4 ps | not met: -32.3 to 53.6 ps | not met: -26.8 to 64.3 ps | not met: -42.0 to 60.4 ps | not met: -22.4 to 57.7 ps, one sample voided |
| prbs_typical, prbs_corners: errors | 0 | 0 | 0 | 0 | 0 |
| prbs_bits_typical, prbs_bits_corners: bits compared | at least 127 | 480 | 224 | 480 | 352 |
| eye_height, whole lane, h1 applied | at least 50 mVppd | 246.7 mV | 256.2 mV | 214.1 mV | 281.0 mV |
| energy, whole lane | at most 25 pJ/bit at tt | 17.99 pJ/bit | 15.26 pJ/bit | 21.58 pJ/bit | 14.22 pJ/bit |

The lock point is read by the ring-driven detector bench (the pair on the ring's I phase
through the level shifter). Its lock error with no mismatch is given below, with the
figures behind the other open items.

The lane bench prints, at each corner, the figures of its block runs, its two loop-open
runs of lane_core and its whole transistor lane. The eye and energy are read over the
compared bits, from the time the sampling phase settled to the end of the 60 ns lane.

| figure | tt | slow | fast | cold |
|---|---|---|---|---|
| band, its frequency at mid-scale | 70, 9.992 GHz | 117, 10.012 GHz | 13, 10.002 GHz | 96, 10.065 GHz |
| ring less 10 GHz, last 2 ns before the closing, loop open | +9.13 MHz | +13.55 MHz | +9.21 MHz | +18.52 MHz |
| the same in the lane, with the filter started on the bit rate | +3.23 MHz | +4.14 MHz | +3.96 MHz | +1.17 MHz |
| ring drift over the 10 ns after the closing, loop open | 0.08 MHz/ns | -0.14 MHz/ns | 0.41 MHz/ns | -0.61 MHz/ns |
| transmitter delay that meets the lock point at the closing | 64.3 ps | 73.1 ps | 5.7 ps | 53.8 ps |
| gate-to-pair delay 0 to 5 ns after the closing, against the lock point | 40.6, 36.7 ps | 41.2, 45.3 ps | 36.6, 30.8 ps | 60.8, 45.8 ps |
| code 3: lock-in, crossover, phase margin with the detector output and V/I | 68.3 MHz, 61.4 MHz, 40.9° | 24.4 MHz, 23.7 MHz, 59.2° | 115.6 MHz, 97.3 MHz, 29.7° | 26.5 MHz, 26.1 MHz, 55.8° |
| lane bench's operating code: lock-in, crossover, phase margin | 2: 21.3 MHz, 20.9 MHz, 62.9° | 2: 8.2 MHz, 8.9 MHz, 57.7° | 1: 19.8 MHz, 19.9 MHz, 63.3° | 2: 9.2 MHz, 10.4 MHz, 51.3° |
| settled after the closing | 0.04 ns | 25.4 ns | 0.4 ns | 12.7 ns |
| bits simulated, compared, errors | 600, 480, 0 | 600, 224, 0 | 600, 480, 0 | 600, 352, 0 |
| sampling phase from the eye centre | 2 ps | 11 ps | 4.5 ps | 8.5 ps |
| d_pd in the lane | 56.8 ps | 71.8 ps | 45.9 ps | 71.5 ps |
| CPU minutes: whole bench, lane deck, warm-up, loop-open runs, block runs | 54.6, 29.5, 5.7, 15.2, 9.9 | 56.5, 28.6, 5.8, 13.7, 14.2 | 69.6, 38.3, 7.7, 19.2, 12.1 | 65.3, 36.8, 7.4, 17.4, 11.1 |

The operating-code figures were taken at the lane bench's codes (`rxlane.loop.gain_code`),
which are those of the sequencer's `GAIN_TABLE` at slow and cold only. At the same bands
the sequencer sets code 1 at tt and code 0 at fast, against the bench's 2 and 1. At the
cold corner the common-mode loop runs out of range while the V/I is enabled, so the
filter's common mode falls away from vref, and the cold loop figures hold at the
preset's common mode only.

Every lane run starts with each npn13G2 thermal net, the detector path's slow nets and the
bias net held at their settled values through the warm-up. The loop closes 3 ns later at
the V/I's acquisition code 3 and steps down to the band's code at 23 ns. The data are sent
so that they meet the detector's lock point at the closing, and the filter starts where the
loop-open run's ring would have been on the bit rate, both from the loop-open run of the
same corner. Acquisition from an arbitrary phase is therefore not shown by the lane bench.
In run tr-3 at tt, 0.6 UI from the lock point, the loop left a phase offset that decays
with the filter's zero (31 ns) and did not settle within 60 ns. The eye plot
(`doc/plots/eye_tt.png`) is the tt lane of CI-11 folded about its latch clock from settling
(3.1 ns) to 60 ns, drawn by `python3 -m rxlane.plots eye`, as `make plots` draws it from
`make lane`.

The figures behind the open items of `signoff/pending` that the tables above do not hold
come from block runs. Their targets are those of the design's own budgets.

| figure | target | tt | slow | fast | cold | run |
|---|---|---|---|---|---|---|
| detector lock error with no mismatch, densities 0.5 and 0.25 | within ±1.5 ps of 25.0 ps | +11.71, +13.98 ps | +20.33, +21.35 ps | +5.79, +7.66 ps | +20.83, +22.88 ps | pdring-tt to pdring-cold |
| least non-overlap of the switch gates at 0.4 V | at least 5 ps | -21.4 ps | -21.5 ps | -19.8 ps | -29.2 ps | pdring-tt to pdring-cold |
| windows still open at the next edge, density 0.5, of 54 | none (0.40 to 0.50 UI) | 35 | 38 | 26 | 38 | pdring-tt to pdring-cold |
| net charge after the window, largest by run length | at most 0.1 fC | 1.86 fC | 1.90 fC | 3.34 fC | 2.24 fC | pdring-tt to pdring-cold |
| detector output common mode, span of the 0.5 ns bins | within ±20 mV | 225 mV | 172 mV | 258 mV | 153 mV | pdring-tt to pdring-cold |
| level shifter's bias pole | ten times the code-3 crossover | 47.7 MHz | 39.2 MHz | 59.0 MHz | 40.0 MHz | ls-1 |
| loop filter common mode after a preset | vdd/2 | 0.5905 V | 0.559 V | 0.625 V | 0.558 V | vi-2 |
| detector lag of the slip runs, read from 3 ns and from later starts | at most 0.5 ns | 0.57 ns, 0.43 to 0.64 ns | | | | slip-4 |

In run CI-9 the detector's output common mode stood at 0.762 to 0.791 V over the corners
at the closing, against about 0.58 V under data.

Only a `signoff run` whose last line is SIGNOFF PASS is signed off. Rows still open are
listed in `signoff/pending`, which CI prints.

## Quick start

On a fresh machine with the tools below, the first command creates a virtual environment
under `build/venv`, installs the Python packages of `requirements.txt` into it, builds the
cells and runs the lane bench at the typical corner: block runs, two loop-open runs of
lane_core that give the thermal start, and the whole transistor lane with PRBS7 (about 60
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
`make lane CORNER=tt CHANNEL=short` runs the lane bench on the short channel case of
`tests/cases/`, whose first post-cursor is negative, in `build/work/lane_tt_short`, and
`make h1sweep CORNER="tt slow fast cold"` sweeps the h1 DAC at both signs, and `make
crossings` runs each block's shortest bench once at every crossing of
`benches/crossings.toml` (about 170 CPU minutes), a run folder and a figures file each
under `build/work/crossings`. None of these runs in CI.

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
| `rtl/` | the last 1:2 and the training logic, SystemVerilog |
| `model/` | the real-number model of the lane around the logic |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, interfaces, design review and design notes |
| `tests/` | pytest suite of the measurement and run code, with known answers, and the project's own cases (`tests/cases/`) |
