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
run: **CI-3** is a local `bash .ci/run` with an empty HOME on a clean clone of the
commit that changed the latch and detector benches to a 2 ps step (2026-12-20, exit 0,
SIGNOFF OPEN, 110 minutes of wall time with two other simulations on the machine), and
**lane-2** a `make lane-tt` run of 2026-12-20 at the same commit. In the latch row,
a sample counts only where ngspice reported no error; the others are voided by failed
operating points and give no figure.

| row | limit | tt | slow | fast | cold | run |
|---|---|---|---|---|---|---|
| channel_loss, bench channel at 5 GHz | 14 to 14.5 dB | 14.21 dB | (passive) | | | CI-3 |
| return_loss, worst 10 MHz to 5 GHz | at least 10 dB | 14.6 dB | 13.7 dB | 15.1 dB | 13.8 dB | CI-3 |
| delay_range, delay line | at least 35 ps | 42.3 | 46.6 | 38.3 | 47.0 | CI-3 |
| delay_step, delay line | at most 2.5 ps | 2.06 | 2.25 | 1.75 | 2.44 | CI-3 |
| delay_monotonic, smallest step | above 0 ps | 1.01 | 1.18 | 0.96 | 1.15 | CI-3 |
| latch_offset, 20 mismatch samples | at most 6 mV | 13.6 mV worst of 14; 6 voided | 10.1 mV of 19; 1 voided | 13.1 mV of 13; 7 voided | 13.9 mV of 14; 6 voided | CI-3 |
| lock_point, 10 mismatch samples | -4 to +4 ps | 11.4 to 17.8 ps | 19.5 to 28.1 ps | 5.1 to 10.0 ps | 19.6 to 30.2 ps | CI-3 |
| prbs_typical, prbs_bits_typical | 0 errors in at least 127 bits | not met: no bits compared (the whole lane did not run to its end) | | | | lane-2 |
| prbs_corners, eye_height, energy | 0 errors, at least 50 mV, at most 25 pJ/bit | not run; in CI the lane bench stops after its block runs, and at slow and fast within them | | | | CI-3 |

Figures of the lane bench at tt without a limit of their own (lane-2, schematic): band
69, ring gain 0.483 GHz/V, trims 37 and 25 with 0.6 mV left, h1 code 2; ring at 9.971 GHz
with the loop open at mid-scale filter, once warm; the filter started at 59.1 mV, which put
the ring on 10.000 GHz when the loop closed. In the 35 ns ring-and-detector run the loop
did not settle: the ring's phase at the closing lay far from the lock point, and the
loop ran the ring 11 to 13 MHz fast to the end (filter 59 to 95 mV). Over its last 8 ns,
d_pd was 58.2 ps and the eye at the latch inputs was open to 258 mV with h1 applied at
its centre, 26 ps before the latch clock edge, and to 176 mV at the edge
(`doc/plots/eye_tt.png`). The whole lane then ran past the bench's wall-clock limit of
90 minutes a run and gave no figure; it costs more than 60 CPU seconds a nanosecond
against 20 for lane_core. Outside the bench, the same ring-and-detector deck run for
70 ns with the V/I gain code at 3 locked (sampling phase within ±1 ps, ring at 99.99 to
100.01 ps, from 40 ns on), but its 4 ns filter means still moved by up to 3.9 mV, so the
bench's settling test was not met (`doc/design_notes.rst`). The channel's loss is in
`doc/plots/channel_loss.png`.

Only a `signoff run` whose last line is SIGNOFF PASS is signed off. Rows still open are
listed in `signoff/pending`, which CI prints.

## Quick start

On a fresh machine with the tools below, the first command installs the Python packages
of `requirements.txt`, builds the cells and runs the lane bench at the typical corner:
block runs, two loop-open runs and the whole transistor lane with PRBS7 (about 45 minutes
on one core, less with `JOBS=4` for its block runs). The second installs the same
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
| `cells/` | leaf cells as xschem schematics |
| `spice/` | the levels above (CML 1:8, CMOS 1:32 bank, lane), bench channel and transmitter |
| `benches/` | ngspice decks and bench scripts |
| `rxlane/` | measurement and run code of the benches |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, interfaces, design review and design notes |
| `tests/` | pytest suite, with `cases/` written here and `fixtures/` from elsewhere |
