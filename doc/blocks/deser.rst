Deserializer
============

The deserializer turns the retimed 10 Gb/s data into a 32-bit bus and its 312.5 MHz
half-word clock. The CML 1:8 (``spice/cml_demux8.sp``) is a binary tree of three
``cml_div2`` and seven ``cml_demux2`` cells on vcc. Nine ``cml_to_cmos`` converters,
one ``cmos_div4`` and eight ``cmos_demux4`` cells form the CMOS 1:4 bank
(``spice/cmos_demux32.sp``). Every figure below comes from the schematic with estimated
wire loads.

Cells
-----

===========  =====================================================================
cell         circuit
===========  =====================================================================
cml_div2     master-slave npn13G2 divider, 0.35 mA a latch into 860 ohm, clock
             shifted by two resistor-biased followers (about 0.18 mA each)
cml_demux2   five npn13G2 latches, 0.25 mA each into 1.2 kohm: two for the bit taken
             on the rising edge, three for the bit taken on the falling edge and
             retimed, followers as in the divider (about 0.12 mA each)
cml_to_cmos  follower and npn pair with a 0.8 V swing, a second pair of followers
             driving 3.2 kohm into nmos diodes, a mirror comparator and four gates
             (``pd`` forces ``out`` low)
cmos_div4    two-bit Johnson counter (Gray state) in static flops on the rising
             ``clk`` edge, two hold flops set by ``pd``
cmos_demux4  four-stage static shift register on ``clk``, four static load flops on
             ``clk4``, local clock buffers
===========  =====================================================================

The tail devices are units of ``sg13_lv_nmos w=10u l=0.5u ng=2`` on ``vbn``. At the drain
voltage of a CML tail (0.6 to 0.9 V) a unit carries about 120 uA rather than 100 uA,
so the load resistors are sized for the measured current. The ports of every cell are
those of the interface list.

Every input expects a cml driver. The capacitance of one side of an input, from an AC
run at 5 GHz at tt with the clock held, is below.

======================  ========
input                   per side
======================  ========
cml_demux2 d            10 fF
cml_demux2 clk          2.2 fF
cml_div2 clk            2.0 fF
cml_to_cmos in          2.1 fF
======================  ========

Clock phases
------------

Each ``cml_div2`` gives ``i`` (master) toggling on the falling edge of its clock and
``q`` (slave) toggling on the rising edge. Every stage of the tree is clocked by the
``i`` phase of the divider before it, so each ``cml_demux2`` samples a little after the
centre of its bits. At the first stage ``q`` would sample 50 ps earlier and an inverted
phase moves the sample by a whole bit, so ``i`` is the phase closest to the centre over
a clock-to-q of 15 to 25 ps. The 1.25 GHz converter takes ``c`` inverted, so ``clk``
rises near the centre of each converted bit.

``cmos_div4`` counts on the rising ``clk`` edge. Its own delay puts the rising
``clk4`` edge well inside the shift cycle of the 1:4 cells, away from the shift edge.

Bit order
---------

Within each 32-bit word, ``bus n`` carries the nth received bit, ``bus0`` first. Stream
``bk`` of the 1:8 carries bits k, k + 8, k + 16 and k + 24 of the word, and ``qj`` of the
1:4 on stream k drives ``bus 8j+k``. The path of ``bk`` through the tree follows the bits
of k.

======  ==============================  ==============
stream  path (stage 1, 2, 3)            bus lines
======  ==============================  ==============
b0      o, o, o                         0, 8, 16, 24
b1      e, o, o                         1, 9, 17, 25
b2      o, e, o                         2, 10, 18, 26
b3      e, e, o                         3, 11, 19, 27
b4      o, o, e                         4, 12, 20, 28
b5      e, o, e                         5, 13, 21, 29
b6      o, e, e                         6, 14, 22, 30
b7      e, e, e                         7, 15, 23, 31
======  ==============================  ==============

The dividers start in either state, so the word boundary falls on an arbitrary bit
after each start. The order inside the word does not depend on it. The logic aligns the
word.

The bus changes 0.2 to 0.4 ns after the rising ``clk4`` edge and holds for a full
``clk4`` period. It should be sampled on the falling ``clk4`` edge, which leaves at
least 1.2 ns on either side.

Start-up and power-down
-----------------------

``pd`` high forces every converter output low and holds ``cmos_div4`` at state 00 at
once. After ``pd`` falls the hold flops clear on the second rising ``clk`` edge and the
count starts on the third. ``clk4`` rises on the fourth edge after the release.

``vbn`` carries 115 tail units of this group (about 6 pF of gate, estimated). The bias cell
feeds it from ``iref`` through 3 kohm, so ``vbn`` takes tens of nanoseconds to settle
after power-up or wake. With ``vbn`` starting from zero the testbench dividers did not
toggle for about 20 ns. The testbench precharges ``vbn`` to 0.45 V for the first 1.5 ns.

The full operating point of the testbench does not converge, so the run starts from
zero with the supplies ramped over 0.5 ns (``uic``) and every source rides on vcc. The
dividers leave the balanced state by themselves once ``vbn`` is up. No ``.ic`` is needed
on the divider nodes.

Power-down leaves every tail off while the followers stay biased, so the tail nodes
float up. The highest lv drain voltage then seen in a DC check is 1.19 V (fast corner),
below the 1.32 V limit. In operation the tail nodes sit at 0.65 V or more (cold corner).

Results
-------

The testbench (``benches/deser.sp``) drives a 10 Gb/s PRBS7 with 20 ps edges from
50 ohm, changing 20 ps after each rising edge of the 10 GHz clock, loads the bus with one
lv inverter per line and runs 30 ns. ``rxlane.deser_check`` samples the bus on each
falling ``clk4`` edge after 12 ns and aligns the bits with the PRBS7 that was sent. A
30 ns run proves that the order and the timing are right, not a low error rate.

=======  ====================  ===============  ===========  ===========  ===========  =========
corner   bit errors in 192     latency (UI)     vcc, 1:8     vcc, 1:4     vdd, 1:4     CPU
         compared bits         bus0, bus31      bank (mA)    bank (mA)    bank (mA)    s/bit
=======  ====================  ===============  ===========  ===========  ===========  =========
tt       0                     47.0, 16.0       12.98        9.05         4.38         2.54
slow     0                     50.5, 19.5       11.78        7.74         3.62         2.31
fast     0                     44.8, 13.8       14.62        10.80        5.39         2.72
cold     0                     49.7, 18.7       10.88        7.16         3.51         2.70
=======  ====================  ===============  ===========  ===========  ===========  =========

Latency runs from the crossing of a bit at the 1:8 input to the rising ``clk4`` edge
that loads its word. The 1:8 meets its 14 mA budget at tt and draws 14.6 mA at the fast
corner. The 1:4 bank figures hold the nine converters, the divider and the eight 1:4 cells. CPU
time is ngspice user time for the 300 bits of the run, with a second run on another
core.

=======  =================  ===========  ===========  ===========  =================
corner   stage 1 (ps),      stage 2      stage 3      CMOS         ``clk`` high
         after, before      least (ps)   least (ps)   least (ps)   time (ps)
=======  =================  ===========  ===========  ===========  =================
tt       64.1, 35.5         98.6         197.7        353.2        340
slow     76.4, 22.9         95.6         195.5        321.3        310
fast     55.6, 44.0         99.1         198.4        369.9        358
cold     69.9, 29.4         95.9         197.8        346.7        340
=======  =================  ===========  ===========  ===========  =================

Sampling margin is the time between the sampling clock crossing inside a cell and the
data crossings at its input, after the last one and before the next, as the least over
every bit in the run (stage 1:
``xdm1``, stage 2: ``xdm2e``, stage 3: ``xdm3ee``, CMOS: the ``clk`` rise against the
converted ``b0``). The first stage moves 1 ps for each ps of decision flip-flop
clock-to-q.

The highest toggle rates come from block runs whose decks are not kept in the
repository. The divider run drives ``cml_div2`` from 50 ohm with edges of 20 % of the
period and loads it with a ``cml_demux2`` and a ``cml_div2``. The clock run drives
``cml_to_cmos`` from 750 ohm with a 0.28 V swing and loads ``cmos_div4`` with eight
``cmos_demux4``. A rate passes when the output period is exactly 2 (or 4) input periods.

==========================  ======  ==============  ==============
block run                   corner  passes at       fails at
==========================  ======  ==============  ==============
cml_div2                    tt      10 GHz          not run
cml_div2                    slow    15.3 GHz        25 GHz
cml_div2                    fast    30 GHz          40 GHz
cml_to_cmos and cmos_div4   tt      1.25 GHz        not run
cml_to_cmos and cmos_div4   slow    1.25 GHz        1.4 GHz
cml_to_cmos and cmos_div4   fast    2.5 GHz         3.0 GHz
==========================  ======  ==============  ==============

At the slow corner ``cml_div2`` still divides at 20 GHz with a swing of 0.2 V. The
clock converter has little margin at the slow corner, because its output stays high for
only 290 ps of the 800 ps period at 1.25 GHz.

Not run
-------

Mismatch samples, the supply crossings of the slow and cold corners, a decision
flip-flop clock-to-q other than 20 ps, PRBS31, ``pd`` asserted and released during a
run, the real ``decision_ff`` and ``clock_buffer`` as drivers, and transient checks of
the lv limit were not run.
