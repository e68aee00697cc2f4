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

RESULTS_TABLE

Only a `signoff run` whose last line is SIGNOFF PASS is signed off. Rows still open are
listed in `signoff/pending`, which CI prints.

## Quick start

On a fresh machine with the tools below, the first command builds the cells and runs the
typical lane, and the second runs the tests and the whole sign-off:

```
make lane-tt
make check
```

`bash .ci/run` does the same as CI: it installs the Python packages of
`requirements.txt`, builds every netlist from source, runs the tests and `signoff run`
on `signoff/lane.toml`, and prints `signoff/pending`.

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
