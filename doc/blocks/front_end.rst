Front end
=========

The front end contains the pads (``rx_pad``, one a side), the 100 ohm termination
(``rx_termination``) and the CTLE (``ctle``). Every figure below is from the schematic.

Design
------

Each pad carries the kit's ESD diodes to vcc and gnd and a plain capacitor for the pad
metal, because the kit's bondpad model is empty. The capacitor (153 fF) brings pad and
ESD to 200 fF at the input common mode, of which the diodes take 47 fF.

The termination is two 50 ohm rppd resistors to the centre tap ``vcm``. A 1k / 4k rppd
divider holds ``vcm`` at 0.8 vcc (vcc - 0.5 V at tt) and draws 0.5 mA. A 2.4 pF cap_cmim
decouples the tap. The divider has an output resistance of 800 ohm, so the line must be
AC-coupled or driven at a common mode of vcc - 0.5 V. The benches copy ``vcm`` into the
transmitter's common mode.

The CTLE is one npn13G2 pair with split tails and 165 ohm rppd in parallel with 0.6 pF
cap_cmim between the emitters (zero near 1.6 GHz). The 65 ohm rppd loads carry 2.3 mA
each, which puts the output common mode at vcc - 0.15 V. Each side of the pair is four
separate Nx=1 devices, because the kit's HBT mismatch model draws one area factor per
instance whatever its Nx. The tails are two groups of 24 unit nmos devices on ``vbn``
below npn13G2 cascodes, because the emitters reach 1.4 V at the fast corner with full
input.

The zero-input pair is a copy of the signal pair with its bases on ``vcm``. It shares the
loads and the tail devices with the signal pair through its own cascodes, so tail
mismatch is removed together with the latch offset. ``cal_zero`` selects the pair by
lowering the base of the other cascode pair by 0.33 V. Each cascode base comes from its
own divider (rppd from vcc, a diode-connected npn13G2 and two rppd to gnd), and a sg13_lv
nmos shorts the lower resistor. These switches stay below 0.45 V at every corner.

Ports
-----

==============  ===================================================  ======================
cell            ports, in order                                      supply current (tt)
==============  ===================================================  ======================
rx_pad          pad vcc gnd                                          leakage only
rx_termination  in_p in_n vcm vcc gnd                                0.51 mA from vcc
ctle            in_p in_n vcm cal_zero out_p out_n vbn vcc vdd gnd   4.92 mA from vcc,
                                                                     leakage only from vdd
==============  ===================================================  ======================

The port lists follow the interface document. ``cal_zero`` loads the logic with three
gates. ``vbn`` sees 48 unit gates. After ``cal_zero`` changes, the cascode bases settle
through about 10k and 0.34 pF, so the latches should not be read for 20 ns.

Results
-------

All runs are schematic runs of ``benches/input.sp``, ``benches/ctle.sp`` and
``benches/ctle_pulse.sp`` at the named corner. The CTLE output is loaded in every bench
with three npn13G2 pairs of Nx=2 (2 mA tails) and 15 fF a side, standing in for the two
latches and the detector's converter. The pads carry 10 fF of route a side.

=======================================  =======  =======  =======  =======
figure (deck)                            tt       slow     fast     cold
=======================================  =======  =======  =======  =======
return loss, worst to 5 GHz (input)      14.6 dB  13.7 dB  15.1 dB  13.8 dB
differential input resistance (input)    99.8     108.1    91.9     108.2
shunt capacitance a side at 5 GHz        240 fF   250 fF   232 fF   243 fF
pad and ESD alone (input)                200 fF   202 fF   198 fF   199 fF
termination current (input)              0.51 mA  0.45 mA  0.60 mA  0.45 mA
vcc - vcm (input)                        0.51 V   0.49 V   0.54 V   0.49 V
CTLE peaking, 5 GHz over DC (ctle)       8.93 dB  9.25 dB  8.21 dB  9.86 dB
CTLE DC gain (ctle)                      -4.20    -4.55    -3.99    -4.14
CTLE gain at 5 GHz (ctle)                4.73     4.70     4.22     5.73
frequency of peak gain (ctle)            14.2     11.3     17.9     12.6
output common mode below vcc (ctle)      151 mV   154 mV   145 mV   154 mV
CTLE vcc current (ctle)                  4.92 mA  4.63 mA  5.18 mA  4.60 mA
output at 800 mVppd DC input (ctle)      490      485      484      514
compression at 800 mVppd (ctle)          -0.34    -0.34    -0.35    -0.30
tail drain voltage (ctle)                0.374    0.286    0.435    0.318
steering switch drain, off (ctle)        0.388    0.339    0.420    0.343
lowest cascode Vce, DC sweep (ctle)      0.63     0.67     0.64     0.53
gain in calibration, largest (ctle)      -33.1    -31.5    -34.6    -31.8
pulse height at the pads (ctle_pulse)    309 mV   321 mV   297 mV   322 mV
pulse height after the CTLE              317 mV   332 mV   291 mV   363 mV
h1 after the CTLE                        17.9 mV  15.6 mV  25.3 mV  8.6 mV
other ISI, 2 pre and 19 post cursors     86 mV    74 mV    95 mV    76 mV
eye estimate with h1 removed             231      257      196      286
=======================================  =======  =======  =======  =======

Gains are in dB, frequencies in GHz, resistances in ohm and the output, compression and
eye figures in mVppd and dB as printed by the decks. Node voltages are in volts. The eye
estimate is
the pulse height less the sum of the other cursors' magnitudes, from one pulse through
the bench channel (``spice/channel.sp``) with 800 mVppd launched. It includes no noise or
jitter. Cursors are on the scale of the full step, so the main cursor for ±A signalling is
half the pulse height. On that scale it is 159 mV at tt, below the 250 mV of the eye
budget if the budget means that scale.

Mismatch at tt, samples 1 to 8 of ``benches/ctle.sp`` (statistical models, schematic):

======  ======================  =========================  =====================
sample  output offset, signal   output offset, zero pair   difference (residual)
======  ======================  =========================  =====================
1       0.19 mV                 -2.77 mV                   2.96 mV
2       -2.77 mV                1.29 mV                    -4.07 mV
3       2.07 mV                 -2.28 mV                   4.35 mV
4       -1.69 mV                -0.87 mV                   -0.83 mV
5       2.93 mV                 2.70 mV                    0.23 mV
6       1.76 mV                 -0.38 mV                   2.14 mV
7       -3.59 mV                3.56 mV                    -7.15 mV
8       1.70 mV                 -1.15 mV                   2.85 mV
======  ======================  =========================  =====================

The residual is the part of the CTLE offset that offset calibration can't see. It is
3.7 mV rms over these samples and adds to the latch's own residual at the latch inputs.

Crossings
---------

``benches/input.sp`` and ``benches/ctle.sp`` ran once at each crossing of
``benches/crossings.toml`` by ``make crossings`` (run xc-1, schematic). The input deck
failed its operating point under KLU with slow devices and fast passives, and the
figures there come from the same deck on SPARSE, the solver it now uses (run
input_after_slow_fast_passives).

=====================================  ============  ==========  ==========  ==========
figure (deck)                          fast, 105 °C  slow, fast  cold, fast  fast, slow
                                       low supplies  passives    passives    passives
=====================================  ============  ==========  ==========  ==========
return loss, worst to 5 GHz (input)    14.9 dB       14.6 dB     14.8 dB     14.1 dB
differential input resistance (input)  91.5          91.4        91.9        108.3
shunt capacitance a side at 5 GHz      238 fF        245 fF      238 fF      236 fF
termination current (input)            0.53 mA       0.54 mA     0.54 mA     0.49 mA
vcc - vcm (input)                      0.48 V        0.49 V      0.49 V      0.53 V
CTLE peaking, 5 GHz over DC (ctle)     7.72 dB       7.21 dB     7.69 dB     10.58 dB
CTLE DC gain (ctle)                    -4.40         -5.02       -4.57       -3.62
CTLE gain at 5 GHz (ctle)              3.32          2.18        3.12        6.95
frequency of peak gain (ctle)          15.9          13.4        15.0        15.0
output common mode below vcc (ctle)    145 mV        124 mV      121 mV      183 mV
CTLE vcc current (ctle)                5.18 mA       4.48 mA     4.33 mA     5.46 mA
output at 800 mVppd DC input (ctle)    455           415         439         553
compression at 800 mVppd (ctle)        -0.40         -0.56       -0.59       -0.19
tail drain voltage (ctle)              0.357         0.312       0.336       0.424
lowest cascode Vce, DC sweep (ctle)    0.63          0.67        0.54        0.62
=====================================  ============  ==========  ==========  ==========

The return loss and the termination hold at every crossing. The peaking leaves the 8 to
10 dB window at every crossing. It is 7.2 to 7.7 dB with fast passives, whatever the
devices and the temperature, and 10.6 dB with slow passives beside fast devices. The zero and the
degeneration are rppd and cap_cmim, and the peaking follows their corner. How much of the
move comes from the degeneration's share of the gain and how much from the zero's
frequency was not separated. The CTLE has no peaking trim, and no repair is recorded
(``signoff/pending``).

Open items and what was not run
-------------------------------

- The calibration residual (up to 7.2 mV at tt) is open. More copies in each pair will
  lower it, at the cost of input capacitance.
- The peak of the CTLE gain lies at 11 to 18 GHz, well above 5 GHz. Peaking at the fast
  corner (8.21 dB) and the cold corner (9.86 dB) is close to the edges of the 8 to 10 dB
  window.
- Mismatch was run at tt only, with 8 samples.
- The supply crossings (vcc and vdd at opposite extremes), power-down (``vbn`` at 0 V)
  and an unpowered vdd were not run. The sg13_lv limit was checked only from the node
  voltages of the four corner runs (tail drains at most 0.44 V, switch drains at most
  0.42 V, gates at most vdd).
- No PRBS transient, noise or common-mode return loss was run. The loads are npn13G2
  stand-ins, not the real latch and converter cells.
- ``benches/ctle_pulse.sp`` uses the bench channel as it stood when the runs were made.
